Oscillator floorplan and wire loads
===================================

The schematic of ``pll_vco`` carries one estimated wire load on each ring node (Cw1 to Cw3).
The estimate comes from the sketch below, which is also the plan for the drawn oscillator.

Floorplan
---------

Each stage is a column 35 um wide, with its starving and inverter devices on top and its band
bank right below. The bank holds four MIM strips 3.2 um wide (1, 2, 4 and 8 units, so 3.2, 6.4,
12.8 and 25.6 um long) with their NMOS switches in a row underneath. The top plates take the ring
node on metal4, and the bottom plates (metal3) go to the switches.

The inverters (MPI, MNI) sit on either side of the channel that carries pbias, nbias and the ring
links. The starving devices are taller than the inverters (5 um fingers for MPS, 8 um for MNS), so
they grow away from the channel: MPS up to the VDDA rail at y = 44.96 um and MNS down to the VSS
rail at y = 26.7 um. The inverters' guard rings are strapped on metal1 to those rails. MNS sits
under the left part of the MSB strip, which only uses metal3 and up there, so the bank and the ring
node's spine keep their old places.

::

     bias, V-to-I, hold follower      stage 1            stage 2            stage 3        restorer
    +---------------------------+  +--------------+   +--------------+   +--------------+   +-------+
    | MPB MPM MEP MPDO MCP      |  | MPS1   MPI1  |   | MPS2   MPI2  |   | MPS3   MPI3  |   | NAND  |
    |   MPD     MPN       MHE   |  |   (nwell)    |   |   (nwell)    |   |   (nwell)    |   | 2 inv |
    | ~~~~ channel tracks ~~~~  |  | MNI1         |   | MNI2         |   | MNI3         |   |       |
    | MEN MCN MNMS MNVS MNV MND |  | MNS1 over    |   | MNS2 over    |   | MNS3 over    |   +---+---+
    | MNDO MHC MHR MHF          |  | the MSB strip|   | the MSB strip|   | the MSB strip|       |
    +=========== VSS ===========+  +------+-------+   +------+-------+   +------+-------+       |
    | RV   MNM (8 fingers)  RHB |         | r1 ------------> r2 ------------> r3 ------------>+
    | MNMD  RF (61 legs)        |  +------v-------+   +------v-------+   +------v-------+
    | MNMD                      |  | C10 .. C13   |   | C20 .. C23   |   | C30 .. C33   |
    | MBYP MBY                  |  | MB10 .. MB13 |   | MB20 .. MB23 |   | MB30 .. MB33 |
    | MCF (8)    MCF (8)        |  +--------------+   +--------------+   +--------------+
    +---------------------------+
          r3 <==================== return to the stage 1 gates, metal2, 70 um ==========

Per-node estimate
-----------------

Line capacitance to substrate uses the kit's extraction coefficients (area in aF/um2,
perimeter in aF/um): li1 36.99 and 40.70, metal1 25.78 and 40.57, metal2 17.5 and 37.76,
metal3 12.37 and 40.99, metal4 8.42 and 36.68. A 0.3 um line (li1 0.17 um) then costs:

==========  ===========================  =========
Layer       Arithmetic                   aF per um
==========  ===========================  =========
li1         0.17 x 36.99 + 2 x 40.70     87.7
metal1      0.3 x 25.78 + 2 x 40.57      88.9
metal2      0.3 x 17.5 + 2 x 37.76       80.8
metal4      0.3 x 8.42 + 2 x 36.68       75.9
==========  ===========================  =========

The MIM bottom plates extend 0.14 um past the top plate on each side, so the four strips of one
bank cover 3.48 x (3.48 + 6.68 + 13.08 + 25.88) = 171 um2 with a perimeter of 126 um. That is
171 x 12.37 + 126 x 40.99 aF = 2.1 + 5.2 = 7.3 fF per bank.

===================================  ====================  =======
Part of node r1 (r2 the same)        Length or area        fF
===================================  ====================  =======
Drain straps in the stage, metal1    26 um                 2.3
Next stage gate straps, li1          16 um                 1.4
Link to those gates, metal1          10 um                 0.9
Route to the next stage, metal2      35 um                 2.8
Drop and strap over the bank, met4   31 um                 2.4
MIM bottom plates                    171 um2, 126 um       7.3
Vias and contacts                                          1.0
Sum                                                        18.1
With 30 % for coupling                                     23.5
===================================  ====================  =======

Node r3 adds the second half of the return route (35 um of metal2, 2.8 fF) and the restorer tap
(10 um of metal1, 0.9 fF), so it comes to 21.8 fF, or 28.3 fF with coupling.

The schematic uses Cw1 = Cw2 = 24 fF and Cw3 = 30 fF. The bottom-plate part really sits on the
switch side and reaches the ring node through the MIM only while its switch is off. Lumping it
on the ring node is therefore exact for band code 0, the fastest, and slightly pessimistic for
the heavy codes.

Plate holds
-----------

The resistors that hold the off plates at ``vhold`` run in a strip under each switch row, one
0.35 um wide res_xhigh_po for each plate (54.3, 19.0, 7.9 and 3.15 um long). The LSB's resistor is
longer than the 35 um column, so it folds once. Each resistor's plate end takes about 3 um of li1
from its switch's drain (0.3 fF, on the ``b`` node and not on the ring node), and its other end
meets its gating PMOS at the bottom of the strip, where the ``vhold`` rail runs along all three
columns. The follower that drives ``vhold`` and its replica sit beside the bias and V-to-I devices.
None of this adds to Cw1 to Cw3.

Extracted rings in this process usually run at 0.45 to 0.8 of the bare schematic. The loads above
were meant to bring the schematic close to the drawn oscillator.

Bias block and floor mirror
---------------------------

The bias, V-to-I and hold-follower devices fill the 97 um left of the stages. Their PMOS hang from
the VDDA rail, their NMOS stand on a ground rail at y = 16.5 um, and the nets between the two rows
run on metal3 tracks in the channel, one track per net at a 0.8 um pitch. The pbias and nbias
tracks are the same lines that run over the stages.

The floor mirror hangs below that ground rail. MNM (8 fingers of 7.075 um at L = 8 um) fills the
row right under the rail, with its sources strapped up to the rail and its drains on a metal3 line
(fd) that runs to MNMS. RF lies below MNM as one serpentine res_xhigh_po from the kit's generator,
61 legs of 21.075 um. Magic extracts it as one device of 1299.96 um against the schematic's
1300 um. The generator leaves the serpentine's end contacts on li, and an mcon stacked on them is
lost in extraction, so the li is carried 0.65 um back along the end legs and the mcon is placed
there. RV (L = 11.2 um) and MNMD stand left of RF. MNMD, the nmin diode of 4 fingers of 8 um, is
drawn as two devices of 2 fingers, one above the other, and LVS merges them. MBYP and MBY sit side
by side under MNMD, and MCF (16 fingers of 5 um) is drawn as two devices of 8 fingers side by side
along the bottom. The whole block stays above the bottom of the stages' hold rows, so the cell is
no taller than the stages.

nmin comes down from its track on metal4 to both halves of MNMD and ends on a metal2 line that
joins the drains of MBYP and MBY to RF's lower end. RF's upper end, the sources of MBYP and MBY and
the gates of MNM and MCF share metal3 (nmf). The gates of MBY and MBYP come down on metal4 from the
cp_b and cp_en tracks, and a third metal4 line ties MBYP's n-well to the VDDA rail. A metal2 spine
along the left edge carries VSS from the rail down to MNMD, RV and MCF.

Note that RF's end vias must land on the 5 nm grid. With the serpentine's centre on an odd 2.5 nm
step, a via1 pad rounds to 0.255 um, Magic writes no cut for it, and RF is left open at nmf.

The drawn oscillator against the estimate
-----------------------------------------

``layout/pll_vco.tcl`` follows this floorplan (``doc/pll_vco_layout.png``), and the schematic lost
Cw1 to Cw3 when it was drawn, since LVS compares devices only. Magic's extraction (capacitance
only, ``make layout``) puts 43.8, 44.1 and 51.4 fF on r1, r2 and r3, about twice the 24, 24 and
30 fF of the estimate. The extracted netlist gives the split below for r1 (r2 is the same).

==========================================  =======  ======================================
Part of node r1                             fF       Against the estimate
==========================================  =======  ======================================
Its own plates b10 to b13 (edges of the     16.8     Not estimated. It sits in parallel
MIM top plate and the plate lanes)                   with the MIMs and costs almost nothing
Its own stage's starved node p1             6.1      Not estimated (interleaved strips)
VSS and VDDA                                9.5      Close to the strap and route estimate
pbias, nbias and the other ring nodes       7.5      Not estimated (coupling)
Rest                                        3.9
==========================================  =======  ======================================

The bottom plates were the larger miss. Each bank's plates carry about 20 fF to VSS, against
7.3 fF in the estimate, because the metal3 lanes from the plates down to their switches add to the
plates' own area. With every switch off that load reaches the ring node through the MIMs in series.

Bench osc on the extracted oscillator (``signoff run signoff/vco.toml``) gives the following top of
the highest band.

==============  ==================
Corner          range_high_drawn
==============  ==================
tt_027C_1v80    1791.0 MHz
ss_125C_1v71    1464.4 MHz
ff_n40C_1v89    2231.5 MHz
==============  ==================

The same run reports a cell area of 18157 um2.
