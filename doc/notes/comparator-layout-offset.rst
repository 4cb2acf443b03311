Comparator layout offset from the clock track
=============================================

The first drawn comparator passed DRC and LVS, but the delay bench with it extracted printed
no logic delay at tt. The second decision of that bench, on a residue of -0.97 mV (half an
LSB), went the wrong way.

Cause
-----

The CLKC track ran up the left edge of the cell, next to the cnb gate track and farther from
cpb. The extraction gave cnb 1.17 fF of coupling to CLKC against 0.40 fF on cpb. When the
clock rose, that difference kicked the two latch nodes unequally, which the latch read as an
input offset of about 1 mV.

Fix
---

The clock track was moved so that both latch nodes see it equally, and the cross-coupled gate
tracks were placed side by side in both routing channels, each with a VSS or CLKC track on its
outer side. The extracted wiring on cpb and cnb is now 7.768 fF and 7.770 fF, and the delay
bench resolves both half-LSB decisions. The offset bench with the drawn comparator gives
0.26 mV at tt without mismatch, against -0.04 mV on the schematic. Because the delay bench
fails on an offset of about 1 mV, it also guards the symmetry of the drawn comparator.
