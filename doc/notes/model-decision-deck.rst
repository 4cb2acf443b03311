Decision-time deck of the model
===============================

The first run of the model bench at tt (``signoff sim`` of the model bench on the working tree
after commit 1195c0a) stopped with "the comparator decided cp at -0.3 mV from its trip point".
Every input from +100 mV down to -30 mV had raised CP, and only -100 mV raised CN, as if the
comparator's trip point lay near -50 mV instead of the offset bench's +0.46 mV.

Cause
-----

The deck's inputs were written as two points of the same level in each clock period. A PWL
source interpolates between successive points, so each input ramped linearly from one level
to the next over the whole period instead of stepping at its start. The comparator then saw
the mean of two neighbouring levels, and the levels alternate in sign with growing size, so
most periods were decided by the larger, positive neighbour.

Fix
---

Each level now holds until 0.5 ns into its period and steps to the next within 0.1 ns, after
the comparator's reset and 2.5 ns before the clock rises. The next run decided every input
with its own sign and fitted 0.541 ns + 79.8 ps ``ln(1 V/|v|)`` at tt. The deck also checks the
sign of every decision, which is how the stimulus error showed at once rather than as a wrong
fit.
