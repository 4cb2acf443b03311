Sampler overstress at the start of sampling
===========================================

The sampler deck (``make sampler``) printed a largest gate-drain voltage of 1.399 V and a
largest gate-source voltage of 1.360 V at ff_hot, against the 1.32 V device stress budget.
The peaks last about 200 ps after every rising SAMP edge.

Cause
-----

The worst device is the anchor M3, between its gate (anchor) and its drain (the bottom
plate of the boost capacitor). When SAMP rises, the gate pull-up M5 charges the switch gate
from the boost capacitor, and that current is drawn through the bottom plate against M3.
The bottom plate dips 44 mV below VSS. At the same moment the anchor is lifted 37 mV above
VDD, partly by the overlap of its pull-up M15 as SAMP rises and partly by M16 as the
discharge node follows the gate up. The same edge drives discharge and the switch gate
about 30 mV below VSS through the overlap of M13 as the hold inverter falls, and in
power-down it lifts control above VDD through M10.

Fix
---

M3 is widened from 4 um to 8 um, which halves the bottom-plate dip. M15 is cut to the
minimum width and M10 to 1 um (still twice M7), so their overlaps lift the anchor and
control less. M19 is cut to the minimum width, so hold falls more slowly and no longer
kicks the discharge node and the gate below VSS. On resistance moves by less than 1%, and
settling and droop by about 2%, all far inside their budgets. The figures below are from
``make sampler`` before and after the change.

=========  ============  ============  =========  ==========
Corner     Largest VGS   Largest VGD   Ron max    Droop
=========  ============  ============  =========  ==========
tt         1.245 V       1.273 V       84.3 ohm   0.012 mV
(after)    1.227 V       1.230 V       84.1 ohm   0.012 mV
ss_cold    1.137 V       1.166 V       129.4 ohm  0.00002 mV
(after)    1.123 V       1.131 V       128.2 ohm  0.00003 mV
ff_hot     1.360 V       1.399 V       70.4 ohm   0.731 mV
(after)    1.350 V       1.353 V       70.7 ohm   0.747 mV
=========  ============  ============  =========  ==========

The remaining peaks at ff_hot are about 30 mV above the 1.32 V supply, spread over several
devices (M3, M5 and M7 with SAMP pulsed in power-down, M8 and M9 in the first window). Note
that the budget equals the supply at ff_hot, so no node may move past a rail at all. The
plain hold inverter alone overshoots VDD by 11 mV when SAMP rises, so the budget cannot be
met to the millivolt by resizing, and it needs a stated allowance for edge overshoot.

Third attempt
-------------

Every remaining peak is an edge kick on a node that should sit at a rail at that moment, so
each change either holds such a node harder or slows the edge that kicks it.

======  ===============  ============================================================
Device  Change           Reason
======  ===============  ============================================================
M3      8u to 24u        The gate's charging current pulled the bottom plate 22 mV
                         below VSS at every SAMP rise. It now dips by 7 mV.
M8      0.5u to 0.15u    Control falls more slowly, so M5 turns on gently and the
                         charging current peaks lower.
M6      0.5u to 1u       In windows that sample 0 V, the falling anchor pulled the
                         floating bottom plate up to 31 mV below VSS through the
                         overlap of M3. M6 now holds the plate at VIN.
M17     1u to 0.15u      The anchor falls more slowly and kicks the plate less.
M13     2u to 1u         Less charge is pushed into discharge and the gate as M13
                         turns off at the SAMP rise.
M19     L 0.13u to 0.4u  Hold falls more slowly for the same reason.
M11     0.5u to 1u       Holds control at VDD in power-down when SAMP is pulsed.
M20     0.3u to 2u       Holds pdb at VDD when the SAMP fall lifts control and link,
                         which had kicked pdb 30 mV above VDD at every SAMP fall.
======  ===============  ============================================================

Widening M14 to 2u lowered the power-down peak by 2 mV and left the largest figures as they
were, so it was not kept. A wider M15 speeds the anchor's rise but raises its overshoot, and
was not kept either. The figures below are from ``make sampler`` before and after the change.

=========  ============  ============  =========  ==========
Corner     Largest VGS   Largest VGD   Ron max    Droop
=========  ============  ============  =========  ==========
tt         1.228 V       1.230 V       84.1 ohm   0.012 mV
(after)    1.215 V       1.218 V       84.2 ohm   0.012 mV
ss_cold    1.105 V       1.112 V       128.3 ohm  0.00003 mV
(after)    1.106 V       1.106 V       128.6 ohm  0.0004 mV
ff_hot     1.352 V       1.353 V       70.8 ohm   0.746 mV
(after)    1.331 V       1.334 V       70.8 ohm   0.726 mV
=========  ============  ============  =========  ==========

Settling stays below 19 uV at ff_hot and the largest VDS is 1.52 V, on M8 as power-down
starts. The supply current rises by 0.3 to 0.4 uA at every corner (1.30 uA at tt), because
the wider M3 gate is charged in every cycle. The switch's start-up row (``bootstart``)
leaves 0.006 mV at ff_hot and less than 0.0001 mV at ss_cold, against 0.98 mV.

The 1.32 V budget is still not met at ff_hot. The peaks that remain are these.

=====================  ========  =====================================================
Device and voltage     Peak      Moment
=====================  ========  =====================================================
M2, VGD                1.334 V   SAMP fall with VIN near 1 V, as the gate reaches VSS
                                 before the bottom plate does
M5 and M7, VGD         1.333 V   SAMP pulsed in power-down
M8, M10 and M11        1.331 V   Windows that sample 0 V
M3, VGD                1.331 V   Every SAMP rise (anchor 4 mV above VDD, bottom plate
                                 7 mV below VSS)
M13, VGS               1.330 V   SAMP rise, hold overshoots VDD
=====================  ========  =====================================================

Note that the deck cannot print 1.320 V at ff_hot whatever the sizes. While a window samples
0 V with the 20 uA test current drawn, VIN sits 1 mV below VSS behind the 50 ohm source.
The bottom plate, link and control follow VIN, so M8, with SAMP at VDD on its gate, holds
1.3207 V in steady state. Meeting the budget needs an allowance for edge overshoot and for
an input below VSS, which only the budget's owner can grant.
