Code range on the first extracted core
======================================

The first extracted core, run through tau_codes at tt on a copy of signoff/lewleak.toml whose
lewleak_core entry named the layout with ``parasitics = "c"``, gave τ(1) = 8.47 us and
τ(8) = 1.056 us, with 2.12 pF on vmem. τ(8) missed its 1 us bound. Resizing C_mem alone could not
have centred the range, because τ(1)/τ(8) had fallen from 8.21 on the schematic to 8.03.

Two effects were found in the extracted netlist. The membrane wiring adds about 110 fF (the
schematic estimated 20 fF), most of it on the vmem trunk and its tracks in the leak units' channels.
This is the same for every code and only shifts both time constants. The ratio fell because the
dummy nodes p1 to p7 were routed about 40 um from the dummy caps over the units to their switches.
While a unit is on, its dummy switch is open and the dummy reaches vmem in series with the wiring
capacitance of its node, so each connected unit added that series capacitance back to vmem.

The dummy caps now lie over the array's switch rows, each with its bottom-plate tab above the drain
of its own switch, so every dummy node is a few microns long. τ(1)/τ(8) became 8.15. The membrane
cap_cmim was then resized from 30.7 um to 29.6 um square, and the extracted core gives τ(1) =
8.08 us and τ(8) = 0.991 us with 2.03 pF (about 0.9 % margin at each end) at tt.

Resizing after the servo amplifier changed
------------------------------------------

The servo amplifier was resized after this, and the core's inner nets were given local trunks.
The same tau_codes run on the extracted core at tt then gave τ(1) = 7.87 us, below its 8 us
bound, and τ(8) = 0.966 us, with 1.99 pF on vmem against 2.03 pF before. The ratio τ(1)/τ(8)
held at 8.15, so only the scale had moved, mostly with the capacitance. C_mem was enlarged to 30.15 um square
(τ(1) = 8.09 us, τ(8) = 0.992 us) and then trimmed to 30.12 um square, which centres the range.

.. list-table:: tau_codes at tt on the extracted core
   :header-rows: 1

   * - C_mem
     - τ(1)
     - τ(8)
     - Total on vmem
     - Code error
   * - 29.6 um
     - 7.875 us
     - 0.966 us
     - 1.985 pF
     - 1.85 %
   * - 30.15 um
     - 8.086 us
     - 0.992 us
     - 2.035 pF
     - 1.82 %
   * - 30.12 um
     - 8.075 us
     - 0.991 us
     - 2.033 pF
     - 1.82 %

With 30.12 um both ends clear their bounds by 0.9 %. On the core with the comparator's latch
redrawn, and with the decay's 1 pS node shunt (design note "Cold decay stopped at the latch's
snap"), the same run gives τ(1) = 8.078 us, τ(8) = 0.992 us, 2.033 pF and a code error of 1.76 %
(signoff sim of tau_codes at tt, slow_cold and fast_hot). The wiring capacitors that extraction puts on
vmem in this netlist sum to 76 fF, 49 fF of it to the supplies and vrest and 26 fF to other nets (9 fF to the
switched gate lines, 2 fF to the buffered code lines and none to the clock). τ(1) and τ(8) move
by about 0.055 % for each femtofarad on vmem, so C_mem must be trimmed again whenever the servo,
the array or the routing of vmem changes.
