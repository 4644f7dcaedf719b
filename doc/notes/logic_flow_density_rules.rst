Density rules in the logic block's DRC
======================================

The first routed control logic went through the kit's minimal KLayout deck (the stock flow's
``make drc``) with 15 errors, each a density rule of the whole chip: the global Activ, GatPoly,
Metal1 to Metal5, TopMetal1 and TopMetal2 densities, the Activ coverage of 800 um windows and the
metal fill rules. A 95 um block of standard cells at 16 % use cannot meet a chip's global density
with or without the stock flow's metal fill, which fills no Activ or GatPoly.

flow/logic_flow.py runs the same deck on the flow's GDS with the deck's own switch
``densityRules=false``, so that the block is judged on every other rule. Density is left to the
chip that places the neuron, where fill is drawn. The run then reported no DRC error, no routing
violation and no antenna violation (``signoff sim signoff/lewleak.toml logic_flow``), with worst
slacks of 3.41 ns setup and 0.39 ns hold at the slow corner and 3.65 ns setup and 0.13 ns hold at
the fast corner, 5 % derate included. The whole flow took 40 s of wall time on two threads.

Note that both corners are timed on one extraction with the platform's nominal rules, because the
stock flow has no minimum or maximum RC set for this kit. The wire delays in the slack reports are
at most a few picoseconds, against slacks of at least 0.13 ns.
