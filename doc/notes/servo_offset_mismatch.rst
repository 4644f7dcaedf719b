Time-constant spread from the servo offset
==========================================

Every leak unit shares the servo's gate, so an offset at the servo input moves every code alike,
at about 4 % of G per mV. Ten mismatch samples of tau_codes at tt on the schematic gave σ(τ(1)) of
5.5 %, against a budget of 2 % for a servo offset of 0.5 mV. The input pair was then
5 um x 5 um (W/L = 1, 25 um²) with a gm/Id of about 15 /V, and its NMOS load mirror, one
2 um x 10 um device a side, ran close to weak inversion, so the load's threshold mismatch reached
the input nearly in full.

The pair was changed to W/L = 8 at 20 um x 2.5 um a side (four fingers), which doubles the gate area
to 50 um² and raises gm/Id to 26 /V at tt (servo_loop prints it as pair_gm_id). Each side of the
load became two 2 um x 10 um devices in series, which runs the load in strong inversion at about
10 /V, so its threshold mismatch reaches the input scaled by the ratio of the two transconductances
(about 0.4).

tau_codes reports, besides the time constants, the servo's lock error v(m) − v(mid) and the
conductance of the code-1 unit against the replica's mean unit (unit_ratio). benches/tau_spread.py
regresses ln τ(1) over a mismatch run on both and prints the share of the variance that each
explains.

Result on the extracted core
----------------------------

Run: ``signoff sim signoff/lewleak.toml tau_codes --corner tt --samples 30 -j 2``, extracted core,
then ``python3 benches/tau_spread.py`` on the run folder. The run was made twice, before and after
the servo's load mirror was interleaved in the layout and the membrane cap_cmim was resized from
29.6 um to 30.15 um. The extracted devices then come in another order, so the fixed seeds give
other draws. The third column is the 30-sample run of ``make check`` on the core with the
comparator's latch redrawn (doc/ci_time.rst), split by the same script on its run folder.

.. list-table::
   :header-rows: 1

   * - Figure
     - First layout
     - Interleaved load
     - Redrawn latch
     - Row
   * - σ/mean of τ(1), 30 samples
     - 2.38 %
     - 2.50 %
     - 2.91 %
     - tau_code1_mismatch, at most 3 %
   * - Worst code error in any sample
     - 3.33 %
     - 3.75 %
     - 3.94 %
     - tau_code_error_mismatch, at most 10 %
   * - σ of the lock error
     - 0.60 mV
     - 0.61 mV
     - 0.64 mV
     -
   * - Slope of ln τ(1) on the lock error
     - 3.9 % per mV
     - 3.9 % per mV
     - 4.0 % per mV
     -
   * - σ of the unit ratio
     - 1.40 %
     - 1.22 %
     - 1.17 %
     -
   * - Slope of ln τ(1) on ln unit_ratio
     - −1.02
     - −1.02
     - −1.00
     -
   * - Share of the variance, lock error
     - 97 %
     - 91 %
     - 78 %
     -
   * - Share of the variance, unit ratio
     - 35 %
     - 24 %
     - 16 %
     -
   * - Unexplained share
     - 0.5 %
     - 0.3 %
     - 0.3 %
     -

The lock error alone accounts for a spread of about 2.4 to 2.6 %, the unit ratio for about 1.2 to
1.4 %. In the first two runs the two shares add up to more than the whole because the two terms
happened to be negatively correlated in those samples (r of −0.28 and −0.17, within chance for 30
samples); in the third they add up to 94 %. Together they leave under 1 % of the variance, so R_ref, the divider and the membrane capacitance add almost
nothing. The servo offset is still the dominant term, a little above the 0.5 mV budget, and both
rows hold.
