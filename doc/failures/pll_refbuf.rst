Reference receiver design failures
==================================

These are the problems met while sizing ``pll_refbuf``, with the cause and
the fix that went into the schematic.

Unequal edges
-------------

The first cut used a 4 um output PMOS in two fingers, which gave a 100 ps
rise against a 62 ps fall into 40 fF at tt. Its first inverter (PMOS twice the
NMOS) switched below mid-supply on the 200 ps input edges, so the rising and
falling delays differed by 26 ps. The output PMOS is now 6 um and the first
PMOS 3 um. The edges are 67 and 61 ps and the delays 135 and 140 ps at tt.
