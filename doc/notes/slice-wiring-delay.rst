Slice wiring and the logic delay
================================

The first drawn slice passed DRC and LVS, but with it extracted the delay bench gave 176 ps
at tt and 319 ps at ss_cold, against 129.1 ps and 222.7 ps on the schematic. The row allows
400 ps, while the logic-delay budget of the architecture is 250 ps at ss_cold.

Cause
-----

The latch outputs and the latch's own nodes ran as Metal2 tracks over the whole width of
the cell, and the devices of one stage sat far apart. The extraction put 2.5 fF on inp and
inn, 4.0 to 4.4 fF on LP and LN and 5.5 to 6.1 fF on LPB and LNB, about as much as the
gates that these nets drive. The X pulldowns gated by LPB and LNB sat at the far left, so
LPB and LNB crossed the cell. The CP and CN taps were long as well (4.0 and 5.7 fF a slice,
which the column repeats ten times).

Fix
---

Each latch half is drawn as one column beside the right edge, in the order transmission
gate, hold device, input pair with its load, keeper, inverter, X pulldown and code buffer,
and the two halves are mirror images about the VDD rail. The domino node X runs back to the
window logic on a track over the VSS rail, with a track tied to VSS over the other rail so
that both halves see the same wiring. The extracted wiring is now 1.6 fF on inp and inn, 2.4
to 2.6 fF on LP and LN, 2.2 fF on LPB and LNB, and 1.7 and 2.5 fF on CP and CN. The delay
bench with the slice extracted and the comparator on its schematic gives 139.6 ps at tt and
249.1 ps at ss_cold (``signoff sim`` of commit 0a55470). The cell grew from 249.7 to 311.2 um2, mostly for the wider spacing
of the bus strips.

X, window, windowb and armed carried 1.5 to 2.6 fF more wire than before, which slowed
every bit's hand-over. The delay bench does not time the hand-over, and the converter
benches showed it (``conversion-wiring.rst``). The later rework of those nets widened the
cell to 23.25 um (318.1 um2) and left the latch path at 251.0 ps at ss_cold (clean-clone run of commit 5e3d767).
