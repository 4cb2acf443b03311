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
decisions with residues of tens of microvolts, and in the third (commit 64658c2) both ss_cold
runs of the first pass stopped. In each, CP and CN rose together by a few tens of millivolts
before one of them won, which pointed first at the comparator's output inverters (2 um PMOS
over 2 um NMOS). They trip at 0.549 V at ss_cold, while the latch nodes of a balanced
comparator settle at 0.54 V.

The balance bench measures how far the two outputs rise together, from a residue of 1 mV down
to exactly 0 V (where the simulator's rounding still picks a side). The common level stays
at 208 mV at ss_cold, 66 mV at tt and 46 mV at ff_hot, against 453 mV, 347 mV and 246 mV of
threshold in the slice pulldown that each output reaches through its window gate. No
pulldown starts to conduct, so the outputs are left as they are, and the bench's margin
(at least 150 mV) is a row of the project's configuration. Output inverters skewed toward
their NMOS (2 um over 8 um) would cut the common level to about 11 mV at ss_cold (with 20 fF loads and
residues down to 100 nV), but they slowed a 1 mV decision, from the clock edge to an output
difference of 0.54 V, from 1.76 ns to 2.77 ns. Cross-coupled NOR gates in their place
raised the common level, because their series PMOS had to be wider.

The stops themselves came from the integrator. Each followed a step of 0.13 to 0.26 ns,
grown while the latch waited, at the instant the winning output began to rise. With the step
limited to 0.1 ns both failing runs convert (``integration-setting.rst``).

No bench converts an exactly balanced input on the whole converter. In silicon the
comparator's noise and offset break the balance.
