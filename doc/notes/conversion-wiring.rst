Drawn wiring and the conversion time
====================================

The first clean-clone run with both drawn cells extracted in every bench (commit 4a77450)
kept the logic delay within its row (283.2 ps at ss_cold), but the conversions slowed. The
decision time rose from 37.9 to 47.5 ns at tt and from 27.2 to 33.6 ns at ff_hot, and at
ss_cold one ramp conversion was still running when its code was read at the next CLK rise
(D0 at 0.461 V), so the ramp at ss_cold gave no figure. The 20 MS/s ramp read 2.5 LSB, and
the current at 10 MS/s rose from 77.87 to 92.05 uA.

Cause
-----

The delay bench times only the path from the comparator to the DAC drivers. Every bit's cycle
also runs through the comparator's regeneration and the slice's hand-over (X falls, ENO rises,
the window closes, WAIT is released, the comparator resets and the next slice arms), and the
drawn cells had loaded both. The comparator's latch nodes cpb and cnb carried 7.8 fF of wire
each, from gate tracks in two routing channels. The slice carried 9.0 fF on X, 11.1 fF on
windowb, 7.2 fF on window and 9.0 fF on armed, because its window logic and arming latch sat
at one end of the cell and the transmission gates and X pulldowns at the other. With one
cell drawn at a time, the wake bench at ss_cold gave 263.6 ns (comparator) and 269.9 ns
(slice) against 260.3 ns on schematics, and 277.6 ns with both.

Fix
---

The comparator's latch was redrawn with poly cross-coupling straps and its output inverters
beside it, which brought cpb and cnb to 2.43 fF each (``comparator-layout-offset.rst``). The
wake bench at ss_cold with only the comparator drawn then gave 258.9 ns. In the slice, armed,
windowb and window were moved onto alternate channel tracks, which cut their mutual coupling,
and the WAIT strip was spaced from its neighbours, since ten slices load it and the head pulls
it up through a weak pmos. That brought window to 5.5 fF, windowb to 7.7 fF and armed to
5.8 fF, while X stays at 9.0 fF because its track crosses the cell over the VSS rail. With
only the slice drawn, the wake bench at ss_cold gives 265.7 ns against 256.1 ns with every
block on its schematic and the present wire estimates, about 1.2 ns more per bit. With the
redrawn comparator and the slice before this last change, the ramp at ss_cold decided within
75.3 ns (``signoff sim`` of commit 61376ee), inside the 80 ns row but far above the 61.9 ns
of the schematics. The figures of the README come from the run with both changes.

