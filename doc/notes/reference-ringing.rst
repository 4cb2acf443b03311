Reference ringing with a low-impedance board source
===================================================

The reference bench (``benches/reference.sp``) runs the MSB and second DAC steps with the
real drivers and both arrays, and reads VREFP - VREFN while the second decision runs. With
the first-cut refcap (5 pF across the pins) and a board source of 1 ohm and 3 nH a pin, the
reference was 17.0 mV off its settled level at tt, 12.0 mV at ss_cold and 20.7 mV at ff_hot.
A source of 20 ohm and 1 nH a pin stayed within 0.16 mV.

Cause
-----

The 5 pF were chosen to damp the 2 x (20 ohm + 1 nH) of the bench's own source. With 1 ohm
and 3 nH a pin the loop is 6 nH and 2 ohm against 5 pF, so its characteristic impedance is
about 35 ohm and its Q about 17. The charge of the MSB step starts a ring near 800 MHz that
lasts through the next decision. The converter depended on the board's resistor for its
damping.

Fix
---

The refcap now holds 1.25 pF across the pins and 6.25 pF behind a 46 ohm rppd resistor
(6/0.8 um), near the characteristic impedance of the low-impedance loop. The resistor
absorbs the ring, and the damped branch is kept small so that a 20 ohm source still
recharges it before the next decision. The cap_cmim area grows from 3,318 um2 (four
28.8 x 28.8 um units) to 4,977 um2 (six units).

.. list-table:: Reference bench, worst |VREFP - VREFN - settled| during the second decision (schematic)
   :header-rows: 1

   * - Corner
     - 1 ohm, 3 nH, before (mV)
     - 20 ohm, 1 nH, before (mV)
     - 1 ohm, 3 nH, after (mV)
     - 20 ohm, 1 nH, after (mV)
   * - tt
     - 17.04
     - 0.138
     - 0.198
     - 0.213
   * - ss_cold
     - 11.97
     - 0.115
     - 0.157
     - 0.146
   * - ff_hot
     - 20.74
     - 0.159
     - 0.315
     - 0.269

At the crossing named in the design review (ff, 1.32 V, -40 C, run as ff_hot at -40 C), the
decisions come closest together. There the 1 ohm source gave 23.1 mV before and 0.388 mV
after, and the 20 ohm source 0.185 mV before and 0.420 mV after, so the damping leaves
0.08 mV of margin at that crossing. The figure covers the second decision only, after the
largest step.

Note that the resistor's body terminal is tied to VREFN, because the cell has no VSS pin.
