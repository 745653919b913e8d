pll_div design failures
=======================

The divider is a 9-transistor TSPC toggle stage on ``ck`` followed by three
TSPC ripple stages that count down. The MSB is retimed in two steps, first by
a TSPC flop clocked from the first stage (the edge where ``q0`` falls) and
then by a flop clocked from the falling edge of ``ck``. The failures below were
found in transient simulation of the schematic with ``ck`` driven through two
kit inverters (Wp 1.5 um, Wn 0.75 um).

Glitch on the held output of a TSPC retimer
-------------------------------------------

The first version used the 9-transistor TSPC flop for both retimer steps.
When such a flop holds a 1 across a clock edge, the clocked output foot turns
on while the precharged node is still high, so the output is pulled down
until that node discharges. The second retimer holds ``fb`` high for eight
cycles, and at tt its output dipped below mid-rail on several edges of ``ck``
at 1 GHz as well as at 2.4 GHz, which the detector would take as extra ``fb``
edges.

The second retimer is now a flop made of two single-phase latches without a
precharged node, so its output does not move while the data is steady. The
first retimer keeps the faster 9-transistor flop because the second retimer
samples it half a period after its dip has recovered.

``fb`` duty cycle wrong between 2.0 and 2.5 GHz
-----------------------------------------------

With the first retimer clocked through two inverters from the first stage and
the second clocked through a single inverter from ``ck``, the first retimer's
output reached the second flop right at its clock edge near 2 GHz at tt. The
rising and falling edges of the MSB were then caught on different edges of
``ck`` and ``fb`` came out with a 7/16 or 10/16 duty cycle, although its period
was still 16 cycles.

The first retimer is now clocked straight from the first stage's output node
(``x0``), and the falling-edge clock goes through five inverters. The data then
arrives well before the second flop's edge at every frequency up to the
measured limit, and ``fb`` always follows the same edge of ``ck``.

MSB too late for the first retimer
----------------------------------

Clocking the first retimer earlier left the ripple less time. At 2.4 GHz tt
the falling ``q3`` (the slow rising edge of the last TSPC stage plus its
inverter) reached the retimer after its clock edge, so the falling edge of
``fb`` slipped by two cycles.

The retimer now samples the last stage's node ``x3`` instead of ``q3``, which
removes one inverter from the path and turns the slow edge into a fast one for
the retimer's input stage. The ``q`` output inverters were also widened. The
limit at tt moved from between 2.2 and 2.4 GHz to 2.7 GHz.
