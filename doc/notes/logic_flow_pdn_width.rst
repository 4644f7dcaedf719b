Logic flow stopped at the power grid
====================================

The first run of the stock OpenROAD flow on the control logic placed its 22 cells in a core of
40 um by 40 um and stopped in the power grid stage with PDN-0185 ("Insufficient width (39.36 um)
to add straps on layer TopMetal1"). The platform's grid puts TopMetal1 and TopMetal2 stripes 2.2 um
wide at an offset of 13.6 um and a pitch of 75.6 um, and the core must hold the offset and at least
one stripe with its spacing.

flow/config.mk now gives a core of 60 um by 60 um inside a die of 95 um by 95 um, which leaves the
17.5 um margin for the core rings. The cells fill about 16 % of it.
