Integration setting of the benches
==================================

Every bench runs with the configuration's one setting, ``method=trap reltol=3e-4 xmu=0.45``
(trapezoidal integration damped slightly toward backward Euler), at every corner, and a run
that fails fails its bench. The converter-level runs and the offset and bootstart benches
limit the time step to 0.1 ns, and the other block benches step at 10 ps or less. The sections
below follow the order in which the setting was found. Looser settings were tried to cut the
cost of the converter-level benches, which spend about 90% of their CPU time evaluating
the PSP transistor models (the matrix factor and solve take the rest).

Runs of power-up and two conversions
------------------------------------

Each run below converts the levels +0.3 V and -0.5031 V at tt in one single-threaded
ngspice run with the netlists of the time. "Old head" is the settling delay before the fix
in ``head-settling-delay.rst``.

============================  ========  =============  ===========  ===============
Setting                       Circuit   CPU time (s)   Codes        Decision (ns)
============================  ========  =============  ===========  ===============
gear, reltol 1e-4             old head  161            667, 251     37.06, 36.89
trap, reltol 1e-4             old head  129            667, 251     37.20, 37.05
trap, reltol 3e-4, gmin 1e-10 old head  100            667, 251     37.35, 37.25
gear, reltol 1e-3             old head  stopped at 142.8 ns
trap, reltol 2e-4 or 3e-4     old head  stopped at 2.4 ns and 2.7 ns (power-up)
gear, reltol 1e-4             new head  191            667, 251     36.91, 36.65
trap, reltol 1e-4, trtol 30   new head  stopped at 143.0 ns
trap, reltol 2e-4, trtol 30   new head  stopped at 2.4 ns (power-up)
gear, reltol 1e-3 with KLU    new head  stopped at 135.7 ns
============================  ========  =============  ===========  ===============

Every stop was "timestep too small" with ngspice naming the supply node. The saved
waveforms of the failing runs point at two kinds of event: an internal node of a stack
whose devices are both off (the head's delay stack during power-up) and the comparator
clock's rising edge, where the clock NAND's internal node and the comparator's tail switch
on together. The earlier head made this worse, because its delay nodes swung 0.6 V past
both rails. Adding ``gmin``, ``rshunt``, ``cshunt`` or a larger iteration limit moved the
stop to another edge without removing it, and ``cshunt`` also shifted the codes by 7 and
12 LSB, because it hangs 0.1 fF on the internal node of each of the 1,024 array units.

The comparator alone shows the same failure near its trip point. In the offset bench under
mismatch, sample 21 at tt stopped with "timestep too small" at the supply node under gear
and reltol 1e-4, and converged under the same setting with 20 pF across the bench supply or
with the supply resistor at 1 mOhm. The supply node behind the bench's 1 ohm carries only
device capacitance, so it is the stiffest node of every bench.

Choice
------

``method=trap reltol=1e-4`` converged in every trial of the table that used it, including
three conversions at ss_cold and at ff_hot with an input at half an LSB (codes 667, 251 and
512 at both corners; decision times 63.7 ns at ss_cold and 26.4 ns at ff_hot). It is about
20% faster than gear at the same tolerance. Its codes equal gear's, and its decision times
are within 0.5% of gear's on those runs (gear at ss_cold: 63.39, 62.94 and 62.60 ns; trap:
63.66, 63.23 and 62.84 ns).

It was not enough on its own. The first clean-clone run with it (commit 6b37e99) lost both
ss_cold runs of the ramp's first pass, one in the operating point at time zero and one on a
nearly balanced decision, and one tt offset sample near its trip point. Two changes of the
bench and the circuit followed. The converter's inputs now rise from 0 V with the supply,
since an input held at 0.97 V against an unpowered supply left ngspice no operating point.
The converter carries its own supply decoupling (``metastable-zero.rst``). Runs at gear with
reltol 1e-3, and at trap with reltol 3e-4, still stopped with the decoupling in place.

A second clean-clone run (commit 678ba77, with both changes) still lost three runs of the
ramp's second pass, at ff_hot (556.9 ns) and at ss_cold (584.5 ns and 791.4 ns). Each was
a last decision with a residue of a few tens of microvolts, during which CP and CN rose
together (``metastable-zero.rst``). The failures are deterministic: the failing ff_hot run,
repeated alone with the same deck, stopped at the same instant with identical waveforms.

The failing runs were repeated outside the sign-off, each stopped at 600 ns or at its
failure, to compare settings on them:

==================================  ====================  ====================  ====================
Setting                             ff_hot, second run    ss_cold, second run   ss_cold, third run
==================================  ====================  ====================  ====================
trap, reltol 1e-4                   stopped at 556.9 ns   stopped at 791.4 ns   stopped at 584.5 ns
trap, reltol 1e-4, xmu 0.4          passed                stopped at 484.0 ns   passed
trap, reltol 1e-4, xmu 0.2          not run               stopped at 232.9 ns   not run
gear, reltol 1e-4                   passed                stopped at 484.4 ns   passed
gear, reltol 5e-5                   passed                not run               not run
==================================  ====================  ====================  ====================

``xmu=0.4`` damps the trapezoidal method's ringing on stiff nodes, which showed as a clock
node alternating by 1 mV from step to step at the comparator's metastable point. It costs
the same as plain trapezoidal integration and 20% less than gear. On the runs that passed
with both it and gear at reltol 1e-4, the codes are equal and its decision times are 0.77%
to 0.94% shorter (ff_hot: 26.89 against 27.11 ns; ss_cold: 61.04 against 61.62 ns).
No setting tried passes the ss_cold run that stops at 484 ns, where the residue is 35 uV.

Step limit
----------

A third clean-clone run (commit 64658c2, with ``xmu=0.4``) lost both ss_cold runs of the
ramp's first pass, at 289.4 ns and 482.8 ns. Each run was repeated alone outside the
sign-off with the same deck and stopped at the same instant. Both stops have the same shape.
A last decision is slow, the integrator has grown its step to 0.13 to 0.26 ns while the
latch sits near its balanced level, and the step that follows the first rise of CP or CN
(to about 0.03 V) fails. ngspice then cuts the step by eight, thirteen times, without a
solution, and names the supply node. A shorter step at that instant never helps, but a step
that was never allowed to grow does.

The two runs were repeated with each setting below (ngspice ran several at once, so the times
only compare within a column).

===============================================  =====================  =====================
Setting                                          ss_cold, low end       ss_cold, high end
===============================================  =====================  =====================
trap, reltol 1e-4, xmu 0.4, step up to 0.5 ns    stopped at 289.4 ns    stopped at 482.8 ns
same, itl4 100                                   stopped at 289.4 ns    not run
same, gmin 1e-10                                 stopped at 289.4 ns    not run
same, rshunt 1e12                                stopped at 189.5 ns    not run
same, chgtol 1e-12                               stopped at 133.0 ns    not run
same, vntol 1e-5                                 stopped at 189.6 ns    not run
same, vntol 1e-5, abstol 1e-10                   passed, 305 s          stopped at 482.8 ns
same, xmu 0.2 or 0.1                             stopped at 188 ns      not run
same, trtol 1                                    passed, 533 s          not run
gear, reltol 1e-4                                passed, 346 s          stopped at 482.8 ns
gear, reltol 2e-4                                passed, 340 s          not run
trap, reltol 1e-4, xmu 0.4, step up to 0.2 ns    not run                passed, 311 s
trap, reltol 1e-4, xmu 0.4, step up to 0.1 ns    passed, 334 s          passed, 336 s
trap, reltol 1e-4, step up to 0.1 ns             not run                passed, 321 s
trap, reltol 1e-4, xmu 0.4, step up to 0.05 ns   passed, 363 s          not run
===============================================  =====================  =====================

The 0.1 ns limit is kept. On the low-end run, which gear also converts, the codes are equal
(22, 23, 23, 23) and the decision times are 0.66% to 0.67% shorter than gear's (60.50
against 60.91 ns for the first conversion). The limit is set in one place for every
converter-level run, and the block benches keep their own steps, which are already at or
below 0.1 ns except in the offset bench's 0.2 ns ramp.

Tolerance under the step limit
------------------------------

With the step limited, looser tolerances no longer stopped. Each run below converts four
levels in one single-threaded ngspice run with the step limited to 0.1 ns. The tt run
converts -0.5031 V, +0.3 V, half an LSB and +0.94 V, and the two ss_cold runs are those of
the step-limit table. Several runs shared the machine, so times compare only within a
column.

==========  ===============================  ===============================  ===========================
reltol      tt: time, decision (ns)          ss_cold low end: time, decision  ss_cold high end: time
==========  ===============================  ===============================  ===========================
1e-4        257 s, 37.20 to 37.44            334 s, 60.08 to 60.50            305 s
3e-4        194 s, 37.02 to 37.29            199 s, 60.25 to 60.62            216 s
5e-4        166 s, 36.92 to 37.17            174 s, 60.21 to 60.65            197 s
==========  ===============================  ===============================  ===========================

The codes are equal in every run (249, 668, 512 and 1001 at tt; 22, 23, 23 and 23 at the low
end; 1001 four times at the high end). Against gear at reltol 1e-4 on the low-end run (60.47
to 60.91 ns), the decision times at reltol 5e-4 are 0.36% to 0.43% shorter. reltol 5e-4 cuts
the time of a conversion by about a third, but a clean-clone run with it (commit fc87891)
lost the ramp's last ff_hot run of pass two and five offset mismatch samples (tt 19, 20 and
23, ff_hot 20) with "timestep too small". The offset bench then stepped up to 0.2 ns, since
its step was not limited.

The sampler's largest VGS and VGD at ff_hot, peaks of a few tens of ps, depend on the
tolerance: 1.3315 V and 1.3355 V at reltol 2e-5, 1.3314 V and 1.3340 V at 1e-4, and 1.3403 V
and 1.3391 V at 5e-4. The looser setting reads up to 9 mV high. Its on-resistance, settling and droop move by less than 1%.

Where the time of a conversion goes
-----------------------------------

ngspice spends 86% of a converter run loading the matrix, that is evaluating the 803 PSP
transistors of the converter and the 44 of its standard-cell loads; factoring and solving
take the rest. A run of power-up and four conversions at tt (the first run of the tt ramp's
first pass, 512 ns) took 310 s alone, with 11,143 accepted and 3,719 rejected time points
and 3.4 Newton iterations a point. The same run stopped at the ends of the phases gave
these shares at reltol 1e-4:

==============================================  ==============  ==========
Phase                                           Time (ns)       CPU (s)
==============================================  ==============  ==========
supply ramp and the first CLK period            0 to 110        19
sampling window                                 20 a conversion 4 to 6
ten decisions                                   40 a conversion 54 to 66
wait for the next CLK rise                      40 a conversion 4 to 7
==============================================  ==============  ==========

The decisions take about 80% of a conversion, at a mean step of 15 ps set by the
truncation error at reltol 1e-4. The step limit only costs the quiet phases. Other changes
were timed on the same run:

- KLU in place of Sparse 1.3: 148 s against 107 s for power-up and one conversion, so
  slower.
- ``bypass=1``: no change (107.3 s both), since the kit's compiled PSP model is evaluated at
  every iteration.
- The array lumped into one ``cap_cmim`` a half-bit with ``m`` set to its unit count: 7%
  faster, with the same codes and decision times within 0.03%. The array is now built this
  way. No converter run draws capacitor mismatch (the model draws each unit on its own),
  so 512 instances a side bought nothing in ngspice.
- Eight runs of power-up and one conversion at once on the 8-core machine took 97 to
  104 s each, against 107 s alone, so runs that share the machine cost no extra CPU time
  while each has a core. Sixteen runs of the first 60 ns at once took 18.2 s each, against
  16.9 s alone and 16.4 s eight at once, so two runs a core cost about 10% more. signoff
  starts several converter benches at once, each with four runs, so every converter run now
  waits for a free core (``core`` in ``epistep/converter.py``). That took the user time of
  ``.ci/run`` from 216 to 185 CPU-minutes on commit 70548a6.

Tolerance with every step limited
---------------------------------

The stops at looser tolerances have the shape of the step-limit table. The tt offset sample
2 at reltol 3e-4 grew its step to 140 to 175 ps while both latch nodes fell together on a
balanced decision, and the step after CN's first rise to 0.03 V found no solution. The
offset bench stepped up to 0.2 ns. Its 90 mismatch samples (seeds 1 to 30 at each corner,
from the decks of commit fc87891) were run with each setting below.

=========================================  ======  =============================================
Setting                                    Stops   Samples that stopped
=========================================  ======  =============================================
trap, reltol 1e-4, step up to 0.2 ns       0
trap, reltol 2e-4, step up to 0.2 ns       2       ff_hot 7 and 27
trap, reltol 3e-4, step up to 0.2 ns       6       tt 2 and 20, ff_hot 9, 14, 22 and 30
gear, reltol 3e-4, step up to 0.2 ns       2       tt 30, ff_hot 27
gear, reltol 5e-4, step up to 0.2 ns       1       tt 6
trap, reltol 3e-4, step up to 0.1 ns       0
trap, reltol 5e-4, step up to 0.1 ns       0
trap, reltol 5e-4, step up to 0.05 ns      0
=========================================  ======  =============================================

On the six samples that stopped at reltol 3e-4, ``nodedamping``, ``newtrunc``,
``gmin=1e-15``, ``itl4=40``, KLU and ``vntol=1e-5`` left 3, 6, 6, 6, 3 and 2 of them
stopping. With the step limited to 0.1 ns, reltol 3e-4 gives offsets within 0.4 mV of
reltol 1e-4 (0.06 mV on average, against the bench's 0.1 mV resolution) and sigmas of 4.41,
4.43 and 4.30 mV against 4.40, 4.43 and 4.25 mV. The offset bench now limits its step to
0.1 ns like the converter runs.

On the converter, the four-conversion tt run gave the times below. Several runs shared the
machine, so the CPU times compare only roughly.

=========================================  ========  ====================================
Setting (step up to 0.1 ns unless given)   CPU (s)   Decision times (ns)
=========================================  ========  ====================================
gear, reltol 1e-5                          710       37.656, 37.712, 37.765, 37.662
trap, reltol 1e-5, xmu 0.4                 517       37.501, 37.554, 37.615, 37.511
gear, reltol 1e-4                          419       37.568, 37.623, 37.676, 37.571
trap, reltol 1e-4, xmu 0.4                 332       37.165, 37.216, 37.279, 37.160
trap, reltol 3e-4, xmu 0.4                 225       37.010, 37.015, 37.137, 36.948
trap, reltol 3e-4, xmu 0.45                240       37.458, 37.446, 37.535, 37.452
trap, reltol 3e-4, xmu 0.5                 247       37.937, 38.022, 38.071, 37.996
gear, reltol 5e-4                          250       37.323, 37.372, 37.399, 37.320
trap, reltol 5e-4, xmu 0.4, up to 0.05 ns  243       37.337, 37.408, 37.455, 37.346
trap, reltol 3e-4, xmu 0.4, up to 1 ns     stopped at 454.7 ns
=========================================  ========  ====================================

The codes are 22, 22, 23 and 23 in every run that finished. The damping of ``xmu=0.4``
shortens the decisions. At reltol 3e-4 it puts them 1.4% to 1.7% short of gear at reltol 1e-4
at tt, where ``xmu=0.45`` stays within 0.5%. The first run of each corner's first pass
compares the same way. Its levels are fixed, and the netlists of commits 58f789d and 8c88c5b
are equal. The reltol 1e-4 row is from the clean-clone run of 58f789d, the row of reltol 3e-4
with ``xmu=0.4`` from that of 8c88c5b, and the others are that run's decks rerun alone. The
codes are 23 four times at ss_cold, and 21, 22, 22 and 22 at ff_hot, in every run.

=================================  ===============================  ===============================
Setting                            ss_cold, decision times (ns)     ff_hot, decision times (ns)
=================================  ===============================  ===============================
gear, reltol 1e-4                  60.84, 60.56, 60.49, 60.64       26.87, 26.87, 26.84, 26.85
trap, reltol 1e-4, xmu 0.4         60.38, 60.12, 60.04, 60.19       26.64, 26.66, 26.61, 26.61
trap, reltol 3e-4, xmu 0.4         60.55, 60.24, 60.17, 60.31       26.45, 26.44, 26.44, 26.41
trap, reltol 3e-4, xmu 0.45        61.04, 60.74, 60.69, 60.82       26.78, 26.77, 26.73, 26.75
trap, reltol 3e-4, xmu 0.5         not run                          27.10, 27.07, 27.02, 27.05
=================================  ===============================  ===============================

At reltol 3e-4 and ``xmu=0.45`` the decision times lie within 0.5% of gear at reltol 1e-4 at
every corner (0.29% to 0.47% shorter at tt, 0.30% to 0.33% longer at ss_cold, 0.33% to 0.41%
shorter at ff_hot). The tt row of reltol 1e-4 with ``xmu=0.4`` was 1.07% short. The 90 offset
samples converge at reltol 3e-4 and ``xmu=0.45`` with the step limited to 0.1 ns. So do the
two ss_cold runs of pass two of commit 8c88c5b, with the same codes as under ``xmu=0.4``, and
the ff_hot run of pass two that stopped at reltol 5e-4 in the clean-clone run of commit
fc87891 (395 s). That run also converts at reltol 3e-4 with ``xmu=0.4`` (385 s) and at reltol
5e-4 with a 0.05 ns limit (400 s). A 0.05 ns limit doubles the cost of the quiet phases and
takes back most of what reltol 5e-4 saves.

``method=trap reltol=3e-4 xmu=0.45`` with the 0.1 ns limit is therefore used for every bench.
A pass-two level sits on a code edge by design, so a change of setting may move its code by
one without moving the INL reading. The sampler stress deck, which runs outside CI, keeps
reltol 1e-4, because its figure is a peak of a few tens of ps that reads high at looser
tolerances.
