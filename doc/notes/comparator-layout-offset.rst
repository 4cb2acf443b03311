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
outer side. That gave 7.768 fF and 7.770 fF of wiring on cpb and cnb, and the delay bench
resolved both half-LSB decisions. So much wire on the latch nodes slowed regeneration, though,
and with the slice also drawn the conversion at ss_cold no longer fitted its 80 ns window
(``conversion-wiring.rst``). The latch was then redrawn with its nmos and pmos gates joined in
poly across the gap between the rows, the cross-coupling made by short poly straps into the
opposite drain strip, and the output inverters beside the latch. The channel tracks are gone,
cpb and cnb carry 2.429 fF each with 0.024 fF to CLKC, and the delay bench still resolves both
half-LSB decisions. Because that bench fails on an offset of about 1 mV, it also guards the
symmetry of the drawn comparator.
