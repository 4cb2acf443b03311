Settling delay of the head
==========================

The two capacitors of the head's settling delay (C1 and C2) were cap_cmim of 1.14 um x
1.14 um. Their area of 1.2996 um2 is below the kit's minimum MIM area of 1.30 um2 (MIM.f).
Growing them to 1.14 um x 1.15 um moved the reqd-to-ready2 interval at tt from 851.4 ps to
only 851.9 ps, so the capacitors set little of the delay. That led to the fault below.

Cause
-----

Each delay node was pulled down by a 0.55 um x 4 um NMOS whose gate was reqd itself. The
gate of that long device holds about ten times the charge of the 2 fF capacitor, and its
overlap and channel charge coupled every reqd edge into the node. A run of two conversions
at tt (gear, reltol 1e-4, waveforms of the head saved) showed delay1 and delay2 reaching
1.73 V and 1.78 V when reqd rose and -0.60 V when it fell, so the junctions on those nodes
were forward biased twice per bit cycle and the inverter gates that read them saw up to
1.78 V. The delay came mostly from discharging that overshoot. Runs with looser integration
settings stopped with "timestep too small" at exactly these edges.

Fix
---

Each delay node is now pulled down by a small switch on reqd (0.5 um x 0.13 um) above the
long device, whose gate is tied to VDD, so the long device sets a steady current and only
the small switch couples into the node. The capacitors are 2.6 um x 2.6 um (about 10 fF),
so they now set the delay. The comparator clock's low time per bit at tt went from 2.41 ns
(old circuit) to 1.58 ns with the new structure and the minimum capacitors, and back to
about the old value with 2.6 um x 2.6 um. The decision time of the same two conversions at
tt (gear, reltol 1e-4) is 36.9 ns, against 37.1 ns before.
