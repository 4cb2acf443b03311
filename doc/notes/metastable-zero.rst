Metastable decisions and the supply node
========================================

A check of three conversions at ss_cold (-0.94 V, +0.94 V and exactly 0 V) stopped in the
third conversion with "timestep too small" at 337.5 ns, while CP and CN rose together for
more than 2 ns. Later, with every bench on ``method=trap reltol=1e-4``, the same stop came
back wherever a decision was nearly balanced: in a clean-clone run of commit 6b37e99 both
ss_cold runs of the ramp's pass one stopped (one at 290 ns, in the last decisions of a
conversion near the low end), and so did sample 14 of the tt offset bench at 197 ns, near
its trip point. ngspice named the supply node every time.

Cause
-----

The converter had no supply decoupling of its own. Its VDD node sat behind the bench's
1 ohm with only device capacitance, so every current step of the comparator moved it. In a
noiseless simulation a nearly balanced StrongARM regenerates from almost nothing, and the
solver lost its step on the supply node while both sides drew current together. An
earlier fix of this note repeated such runs with another integration method, which hid
the failure from the sign-off and is gone.

Fix
---

A supply decoupling cell, ``vddcap`` (four 1.25 pF cap_cmim units, 5 pF), sits across VDD
and VSS inside the converter, and every block bench that feeds its block through the 1 ohm
supply carries it too. With it, offset sample 14 converged with 2 pF, 5 pF and 10 pF
across the supply (1.863 mV each time), and the tt offset bench then converged in all 31
runs (sigma 4.41 mV). Looser tolerances still stop with the cell in place
(``integration-setting.rst``).

The decoupling did not end it. In the second clean-clone run (commit 678ba77) three runs of
the ramp's second pass, which places its levels at code edges, still stopped on last
decisions with residues of tens of microvolts. In each, CP and CN rose together to about
0.05 V before one of them won. A comparator alone at ss_cold with both inputs at 0.5 V
shows why: its latch nodes settle at 0.54 V while the clock is high, and the output
inverters (2 um PMOS over 2 um NMOS) trip at 0.549 V, so a balanced decision leaves both
outputs partly high. In silicon that state passes a partial CP and CN into the open slice
at once. The output stage must keep the losing side low, for example with a trip point well
below the balanced level or with gating by the other side, and that redesign is open in
``signoff/pending``.

No bench converts an exactly balanced input. In silicon the comparator's noise and offset
break the balance.
