Clocked runs stopped by a time-out in seconds
=============================================

The model_agreement runs at the default trim code 30 on tt, slow_cold and fast_hot each stopped
after 45 minutes with "agreement1 timed out". The machine carried nine to ten single-thread runs
at the time. lewleak/spice.py bounded every ngspice run by a time-out in seconds (30 minutes, and
45 minutes for a clocked whole-neuron run), so a run of the same deck passed on a quiet machine and
failed on a loaded one.

The time-outs were removed. A run is now bounded by the accepted time points that its own row
holds, and by the bench's minutes in the sign-off configuration. The same three runs then went
through in 2337 to 2430 s on a loaded machine, and in 1623 to 1770 s in the clean-clone CI of
262dbf6 at code 28.
