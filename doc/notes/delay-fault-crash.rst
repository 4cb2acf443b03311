Delay bench crashed under the planted logic fault
=================================================

In the first clean-clone run the planted fault ``arm_without_idle`` was not counted as caught.
The delay bench did not print a wrong figure. It stopped with ngspice errors ("Wrong format in
line 'alterparam vp='"), and a crash is no catch.

Cause
-----

The bench corrects its held sample from the residue at the second comparator clock. With the
fault, slice 8 arms while CP is still high and takes the stale decision at once, so no second
comparator clock comes. The measure of that clock failed, and every line that used it failed
after it.

Fix
---

The bench sets the measured values to zero before measuring, skips the correction when there
is no second decision, and lists those three measures as ones that may fail. A wrong capture
now runs to the end and prints no t_logic_ps, so the row fails as not measured. The clean
design still gives 140.5 ps at tt, 287.7 ps at ss_cold and 83.4 ps at ff_hot.
