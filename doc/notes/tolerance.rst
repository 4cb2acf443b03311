Simulator tolerance of the converter benches
============================================

To shorten the converter-level runs, the relative tolerance was loosened from 1e-4 to
1e-3 on a run of two conversions at tt. The run stopped at 137.6 ns with "timestep too
small" at the supply node, during the first decisions.

Cause
-----

The regenerating comparator and the ratioed WAIT node switch within picoseconds, and with
the looser tolerance the Gear integrator rejected steps down to the limit.

Fix
---

The configuration keeps ``method=gear reltol=1e-4``. The benches save only the nodes that
they read and split long records over several single-threaded runs instead.
