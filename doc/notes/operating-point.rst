Operating point of the converter bench
======================================

The first converter-level run stopped before time zero. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, and ngspice gave up with "Transient op failed,
timestep too small".

Cause
-----

With every supply at its final value the operating point has many solutions. The slices'
set-reset states, the DAC latches, the head's flip-flops and the WAIT keeper are all
bistable, and the top plates float while the switches are open. Newton iteration found no
single solution to converge on.

Fix
---

The bench fixture (``benches/fixture.spice``) powers the supply, VREFP and EN up from zero
in 5 ns. At time zero every node is then at 0 V, which ngspice reaches through its transient
operating point, and the latches settle during the power-up. The first CLK fall only takes
EN in, so the first conversion starts from states that the clock has already set.
