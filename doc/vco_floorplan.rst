Oscillator floorplan and wire loads
===================================

The schematic of ``pll_vco`` carries one estimated wire load on each ring node (Cw1 to Cw3).
The estimate comes from the sketch below, which is also the plan for the drawn oscillator.

Floorplan
---------

Each stage is a column about 35 um wide, with its starving and inverter devices on top and its
band bank right below. The bank holds four MIM strips 3.2 um wide (1, 2, 4 and 8 units, so 3.2,
6.4, 12.8 and 25.6 um long) with their NMOS switches in a row underneath. The top plates take the
ring node on metal4, and the bottom plates (metal3) go to the switches.

::

     bias and V-to-I      stage 1            stage 2            stage 3          restorer
    +-------------+  +--------------+   +--------------+   +--------------+   +---------+
    | MPB MPM     |  | MPS1   MPI1  |   | MPS2   MPI2  |   | MPS3   MPI3  |   | NAND    |
    | MPD MPN     |  |   (nwell)    |   |   (nwell)    |   |   (nwell)    |   | 2 inv   |
    | MNV RV MND  |  | MNI1   MNS1  |   | MNI2   MNS2  |   | MNI3   MNS3  |   |         |
    +-------------+  +------+-------+   +------+-------+   +------+-------+   +----+----+
                            | r1 --------------> r2 --------------> r3 ----------->+
                     +------v-------+   +------v-------+   +------v-------+
                     | C10 C11 C12  |   | C20 C21 C22  |   | C30 C31 C32  |
                     |  1   2   4   |   |  1   2   4   |   |  1   2   4   |
                     | C13 (8 units)|   | C23          |   | C33          |
                     +--------------+   +--------------+   +--------------+
                     | MB10 .. MB13 |   | MB20 .. MB23 |   | MB30 .. MB33 |
                     +--------------+   +--------------+   +--------------+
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

The drawn oscillator against the estimate
-----------------------------------------

``layout/pll_vco.tcl`` follows this floorplan (``doc/pll_vco_layout.png``), and the schematic lost
Cw1 to Cw3 when it was drawn, since LVS compares devices only. Magic's extraction (capacitance
only, ``make layout``) puts 44.4, 44.7 and 51.3 fF on r1, r2 and r3, about twice the 24, 24 and
30 fF of the estimate. The extracted netlist gives the split below for r1 (r2 is the same).

==========================================  =======  ======================================
Part of node r1                             fF       Against the estimate
==========================================  =======  ======================================
Its own plates b10 to b13 (edges of the     16.9     Not estimated. It sits in parallel
MIM top plate and the plate lanes)                   with the MIMs and costs almost nothing
Its own stage's starved node p1             6.1      Not estimated (interleaved strips)
VSS and VDDA                                9.9      Close to the strap and route estimate
pbias, nbias and the other ring nodes       7.7      Not estimated (coupling)
Rest                                        3.8
==========================================  =======  ======================================

The bottom plates were the larger miss. Each bank's plates carry 16.8 fF to the substrate,
against 7.3 fF in the estimate, because the metal3 lanes from the plates down to their switches
add to the plates' own area. With every switch off that load reaches the ring node through the
MIMs in series. Scratch decks on the extracted netlist at ss, −40 °C and 1.71 V put the plates'
substrate capacitance at 15 % of band 0's speed, the ring node's coupling to the supplies at
12 %, to its own starved nodes at 8 % and to the other ring nodes at 6 %.

The estimate was right where the bank dominates. Against the schematic with the estimate
(CI's clean-clone run before the drawing), the extracted oscillator's lowest band at 0.45 V keeps
0.96 to 1.00 of its speed at the three corners, while the highest band at 1.25 V keeps 0.83 to
0.86. Against the bare schematic that LVS reads, the ratio is about 0.60 at the top and 0.91 at
the bottom. The datasheet tabulates both ends of every band (bench blocks at each corner, extracted
and schematic, 2026-12-21).
