First drawn core against the kit's DRC deck
===========================================

The first GDS from layout/lewleak_core.py matched the schematic in LVS at once, but the kit's
KLayout deck (``signoff run signoff/lewleak_core.toml --only drc,lvs``) reported eight kinds of
error:

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Rule
     - Cause
     - Fix
   * - NBL.a
     - The kit's ntap1 draws its own nBuLay square. Merged with the nBuLay that the deck derives
       from a PMOS row's wider NWell, it left slivers under 1 um.
     - The well ties are drawn by the script (Activ, contacts and Metal1 in the row's NWell) and
       carry no nBuLay, as in the kit's standard cells.
   * - M1.d, M2.d, M3.d
     - Via landing pads of 0.29 um and stacked-via pads of 0.36 um are under the minimum metal
       areas (0.09 and 0.144 um²), and so were tracks of a net whose two jogs share one x.
     - Landing pads of 0.31 um, stacked pads of 0.4 um, and every track at least 0.6 um long.
   * - M2.b
     - Via2 pads 0.29 um wide on adjacent jogs 0.485 um apart (the pins of a nand2).
     - The track and the jog enclose the via, so no pad is drawn there.
   * - V1.a
     - Via1 centred on the nand2 and inv A pins at x = 0.4675 um, off the 5 nm grid, came out
       0.185 um wide.
     - Centres are snapped before a shape is drawn.
   * - LU.a
     - The servo's input pair, four 11 um halves in a row, had its well ties only at the ends.
     - A well tie between the two middle halves, which keeps the ABBA row symmetric.
   * - M1.b, M1.c1
     - The guard ring's sides stopped 0.1 um short of its top and bottom strips, and the drawn
       well ties had no Metal1 endcap over their corner contacts.
     - The sides' Metal1 overlaps the strips, and the ties' Metal1 extends 0.05 um past the
       contacts.

After these changes the deck reports no error, and LVS, extraction and the core's own row pass.
