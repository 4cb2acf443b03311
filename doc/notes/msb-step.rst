Asymmetric first DAC step
=========================

The delay bench first set its held sample from the array's small-signal gain, so that the
residue before the second decision would be minus half an LSB. At tt the residue came out
at +2.07 mV instead of -0.98 mV, and the second decision took the wrong sign. The P top
plate had moved 249.3 mV on the MSB step and the N top plate only 246.8 mV.

Cause
-----

The comparator's input capacitance follows its gate voltage. The N top plate starts near
0.25 V, where the input device is below threshold, and ends near 0.5 V, where it conducts
and its gate capacitance has grown. The charge that this capacitance takes makes the step
on that side smaller. The converter sees the same effect as a signal-dependent step, which
the ramp and the sine benches include.

Fix
---

The bench now measures the residue just before the second comparator clock and moves the
held sample by the error before a second run. The residue then lands at -0.977 mV at tt.
The effect stays in the design and is small against the 1 LSB ramp row, but it is a
candidate for a smaller input pair or a dummy pair once the corners are closed.
