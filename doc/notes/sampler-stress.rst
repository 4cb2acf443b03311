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
