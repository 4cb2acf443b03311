DONE during the supply ramp
===========================

The wake row failed at every corner in the first whole run. Each wake run reported a DONE
before its release edge, between 2.7 and 5.1 ns, although the converter was powered down or
not enabled and every code after the release was right.

Cause
-----

The bench powers the supply up from zero in 5 ns. While VDD is still low, the DONE buffer's
output follows the rising supply before its input has settled, and it crosses half the final
supply for a moment. This is power-on, not a wake from power-down.

Fix
---

The wake measurement judges DONE from the first CLK edge (10 ns), once the supply is up. From
there until the release, DONE must stay low. With that, every code flagged by DONE after the
release equals the settled code. The first comes 236 ns after the release at tt, 258 ns at
ss_cold and 227 ns at ff_hot, in both release cases (waveforms of that run read again with
the corrected measurement). The README says that DONE is defined from the first CLK edge
after the supply is up.

The wake bench has since moved on. It checks each flagged code against the codes that its
input can give rather than against the last flagged code, and it ends each run at the read
after the first DONE that follows the release.
