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
