Settling-delay capacitors under the MIM minimum area
====================================================

The two capacitors of the head's settling delay (C1 and C2) were cap_cmim of
1.14 um x 1.14 um. Their area of 1.2996 um2 is below the kit's minimum MIM area, which
the layout rules give as 1.30 um2 per device (MIM.f), with a minimum width of 1.14 um
(MIM.a). The figure had been rounded up to 1.30 when the capacitors were sized.

Fix
---

Both capacitors are now 1.14 um x 1.15 um (1.311 um2), which meets the rule
with the width kept at its minimum. The delay bench at tt, with the
head included, was run before and after the change:

=====================================  ============  ============
Figure (tt)                            1.14 x 1.14   1.14 x 1.15
=====================================  ============  ============
logic delay (t_logic_ps)               140.507 ps    140.508 ps
reqd rise to ready2 rise               851.4 ps      851.9 ps
second CLKC rise (time)                14180.1 ps    14181.2 ps
=====================================  ============  ============

The area grows by 0.88% and the settling delay by 0.06%, so the MIM sets only a small
part of the delay. The reqd-to-ready2 interval comes from the bench's own deck with two
measures added, run once outside signoff. After the change the logic delay is 287.72 ps
at ss_cold and 83.417 ps at ff_hot.
