Detector design failures
========================

These are the problems met while sizing ``pll_pfd``, with the cause and the
fix that went into the schematic.

Reset loop too slow with a NOR and an RC stage
----------------------------------------------

The first schematic took the reset from a NOR of the two active-low flop
nodes (``up_low``, ``dn_low``), followed by an inverter, a res_high_po and MIM
RC stage and a second inverter. Up and dn overlapped for 549 ps at tt, and
still for 350 ps with the RC cut to 3 kohm and 8 fF. The loop from a flop node
through the reset and back has five gates of 50 to 65 ps each at tt, and the
series PMOS of the NOR was the slowest of them. The reset is now a NAND of the
complement nodes ``up_mid`` and ``dn_mid`` (already there for upb and dnb)
and one inverter, with no RC stage. The loop alone gives the overlap.

RC delay spreads as much as the gates
-------------------------------------

We expected the RC stage to hold the overlap steady over the corners. A
res_high_po_0p35 of L = 10 um measured 9.4 kohm (ff, -40 C) to 12.7 kohm
(ss, 125 C), and a 4 x 4 um cap_mim_m3_1 measured 29 to 40 fF, so the RC
product moves from 0.73 to 1.36 times its tt value. The gate loop moves from
0.79 to 1.35 times, so the RC stage brings nothing and was dropped. An
nfet_01v8_lvt reset path did not help either (ratio of the slowest to the
fastest corner 1.72 against 1.71), and pfet_01v8_lvt has no model at
L = 0.15 um.

Pair skew from the NAND load
----------------------------

Moving the NAND onto ``up_mid`` and ``dn_mid`` loaded the complement path, and
the skew between up and upb grew to 44 ps at tt and 52 ps at ss. The middle
inverter went from 0.5/1.0 um to 0.8/2.6 um. Its wide PMOS speeds the edge
that was late without moving the other one much, so both edges now match the
pass-gate path. The worst pair skew is 16 ps (ss, 1.71 V, -40 C).

Overlap close to 150 ps at ff
-----------------------------

With a 1.0 um discharge device in each flop and a 0.7/1.4 um reset inverter,
the overlap was 152 ps at ff. Note that the slowest corner is ss at -40 C,
not ss at 125 C, because at 1.71 V the threshold rise in the cold outweighs
the mobility gain. The discharge devices were narrowed to 0.6 um and the reset
inverter to 0.5/1.0 um, which gives 167 ps at ff and 285 ps at ss, -40 C. The
two ends differ by a factor of 1.71 and the window allows 2.0, so about 15 ps
of margin is left on each side.
