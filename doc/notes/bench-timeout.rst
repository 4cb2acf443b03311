Ramp runs cut off by the run time limit
=======================================

In the first whole ``signoff run``, every ramp command stopped half-way through pass two.
Four of its eight runs had started and none had written a waveform file, and the ramp
printed nothing, so its rows were not measured.

Cause
-----

signoff ends a bench run after 30 minutes unless the bench sets ``minutes``. All the
converter benches started together and shared eight cores with more than sixteen ngspice
runs, so a run of four conversions took 11 to 14 minutes. Pass one and pass two of a ramp
then needed about 40 minutes.

Fix
---

The converter-level benches (ramp, ramp20, sine and wake) set ``minutes = 100``. Their
runs still split into groups of four to eight conversions, so the work spreads over the
cores while the other benches finish.
