Metastable comparator at a zero input
=====================================

A check of three conversions at ss_cold (-0.94 V, +0.94 V and exactly 0 V) stopped in the
third conversion with "timestep too small" at 337.5 ns. The first decision of the 0 V
input had left CP and CN rising together for more than 2 ns.

Cause
-----

The simulation is noiseless and the comparator has no mismatch at a corner run, so an
input of exactly 0 V balances the StrongARM latch. Its regeneration starts from almost
nothing, and the solver lost the step while both outputs crossed the slices' thresholds
together.

Fix
---

No bench converts an exactly balanced input. The same check with 1.3 mV in place of 0 V
converted at ss_cold, with codes 25, 998 and 512. In silicon the comparator's noise and offset break the balance.
The window logic must still survive a slow decision, so the model's late-decision case
covers it, and that case stays on the pending list until the model exists.

The same failure came back in a clean-clone run at ss_cold, on one run of four ramp levels at
code edges (levels 21 to 24 of pass two), where the last residues are small. That run,
repeated with ``method=trap``, converted all four levels (codes 653, 684, 716 and 747), so the
converter benches now repeat a run that loses its step under Gear once with trapezoidal
integration. The log of the bench says when that happens.

In the next clean-clone run the repeat converted that run, but the bench's notice of the
repeat quoted ngspice's "timestep too small", which signoff reads as a voided run, so the
ss_cold ramp rows were still not measured. The notice now describes the repeat in its own
words.
