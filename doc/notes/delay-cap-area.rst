Settling-delay capacitors under the MIM minimum area
====================================================

The two capacitors of the head's settling delay (C1 and C2) were cap_cmim of
1.14 um x 1.14 um. Their area of 1.2996 um2 is below the kit's minimum MIM area, which
the layout rules give as 1.30 um2 per device (MIM.f), with a minimum width of 1.14 um
(MIM.a). The figure had been rounded up to 1.30 when the capacitors were sized.

Fix
---

Both capacitors are now 1.14 um x 1.15 um (1.311 um2), the smallest step on the
layout grid that meets the rule at the minimum width. The delay bench at tt, with the
head included, was run before and after the change:

=====================================  ============  ============
Figure (tt)                            1.14 x 1.14   1.14 x 1.15
=====================================  ============  ============
logic delay (t_logic_ps)               140.49 ps     140.51 ps
reqd rise to ready2 rise               851.41 ps     851.92 ps
first CLKC fall to second CLKC rise    2100.7 ps     2101.2 ps
=====================================  ============  ============

The area grows by 0.88% and the settling delay by 0.06%, so the MIM sets only a small
part of the delay. The two interval figures come from the bench's own deck with two
measures added, run once outside signoff.
