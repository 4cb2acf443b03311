Driver sizing by weight
=======================

Bits 9 and 8 keep the three-stage ``drv``. The drivers of bits 7 to 1 are single inverters
between VREFP and VREFN, with the PMOS source and well on VREFP, so that a gate at VDD holds
the PMOS off and its gate-to-drain voltage never exceeds VDD. A single inverter inverts like
``drv``, so the latch outputs connect as before.

======== ======= ===== ============= ============= ===========================
Cell     Bits    Count NMOS W (um)   PMOS W (um)   Load of one half-bit
======== ======= ===== ============= ============= ===========================
drv      9, 8    8     0.3, 1.5, 5   0.6, 3, 15    128 or 64 units
drvmid   7       4     0.3           0.6           32 units and 11 fF of wire
drvlow   6 to 1  22    0.15          0.3           16 units and 6 fF at most
======== ======= ===== ============= ============= ===========================

Every device has L = 0.13 um. The PMOS sets the settling, because its gate drive is VREFP
(1.0 V) while the NMOS gate swings a full VDD above VREFN. ``drvmid`` has exactly the input of
``drv``, the largest that slice 7's latch may see. ``drvlow`` has half that width for half the
load of bit 6, with the NMOS at the kit's minimum width. The drivers now hold 100 transistors
instead of 204, and the converter's schematics 699 instead of 803 (751 instead of 855 with the
extracted comparator and slices that the benches simulate).

Latch load
----------

``drvmid`` presents exactly the gates of the first stage of ``drv``, and ``drvlow`` half of
them, so no slice's latch outputs carry more than those of slices 9 and 8. In the
one-conversion runs described below, the time from CP or CN rising to the slowest latch
output of each slice was 231 to 257 ps at ss_cold and 58 to 83 ps at ff_hot with the new
drivers, against 233 to 262 ps and 56 to 83 ps with the old ones. Slices 7 to 2 were up to
20 ps slower than slices 9 and 8 with the old drivers as well, so the difference does not
come from the drivers. Every figure stays below the delay bench's 263.7 ps at ss_cold.

Slot
----

A bit's slot runs from its first latch output edge (LP or LN falling through VDD/2) to the
next rise of CLKC. One-conversion runs of the converter at each corner with the new drivers
(commit b6ac63e)
(input +0.3 V, code 668), written like the converter benches' runs with the latch outputs and
the bottom plates saved as well, gave the same slot for every bit to within 0.06 ns, since
CLKC falls a fixed time after the latch resolves and the head's settling delay follows. The
ramps at ss_cold and ff_hot save CP, CN and CLKC but not the latch outputs. Their shortest
time from CP or CN rising to the next CLKC rise, over 360 decisions, less the longest latch
delay of the one-conversion run (192 ps and 56 ps), bounds the slot over many codes.

======= =============== =============== ==============
Corner  One conversion  Ramp            Used in deck
======= =============== =============== ==============
tt      3.25 to 3.31 ns not run         3.15 ns
ss_cold 5.42 to 5.46 ns 5.37 ns or more 5.35 ns
ff_hot  2.23 to 2.27 ns 2.22 ns or more 2.2 ns
======= =============== =============== ==============

Settling
--------

``benches/drivers.sp`` (``make drivers``, run at every corner on commit b6ac63e) drives both arrays with the drivers of bits 7 to 1,
takes the latch outputs from kit inverters and the references from ideal sources, and ties
the bottom plates of bits 9 and 8 to their reset levels. Each bit decides in turn, and the
deck reads the differential top plate at the end of the slot against its level 9 ns after
the edge. Both moving bottom plates are read against the ideal references. The aim is a
top-plate error below 0.1 LSB (0.195 mV differential). The deck reads the top plate to about
0.00005 LSB. The last column of each corner is the time from the edge after which the top
plate stays within 0.01 LSB of its settled level.

===== ============ ============ ============ ============ ============ ============
Bit   ss_cold      ss_cold      ss_cold      ff_hot       ff_hot       ff_hot
      top (LSB)    bottom (mV)  0.01 LSB at  top (LSB)    bottom (mV)  0.01 LSB at
===== ============ ============ ============ ============ ============ ============
7     0.0001       0.013        3.84 ns      0.0079       0.48         2.15 ns
6     < 0.0001     0.015        3.56 ns      0.0017       0.44         1.88 ns
5     < 0.0001     < 0.001      2.45 ns      0.0002       0.003        1.38 ns
4     < 0.0001     < 0.001      1.85 ns      < 0.0001     0.003        1.08 ns
3     < 0.0001     < 0.001      1.46 ns      < 0.0001     0.003        0.86 ns
2     < 0.0001     < 0.001      1.19 ns      < 0.0001     0.003        0.71 ns
1     < 0.0001     < 0.001      0.76 ns      < 0.0001     < 0.001      0.45 ns
===== ============ ============ ============ ============ ============ ============

At tt the worst bit is bit 7 with 0.0052 LSB and 0.33 mV at 3.15 ns. The binding corner is
ff_hot, where the head's settling delay is shortest. There bit 7 is within 0.01 LSB after
2.15 ns of its 2.2 ns slot, and its error at the slot's end is about a twelfth of the aim. In
the one-conversion runs of the converter, with the real references, the worst bottom plate
at the slot's end was 0.40 mV from its reference at ff_hot (bit 7, pulled up), 0.21 mV at tt
and 0.07 mV at ss_cold, which agrees with the deck.

Current and simulation time
---------------------------

The sine bench at tt (``signoff sim signoff/epistep.toml sine --corner tt``) was run on this
machine on the base of the change (commit f11eb59) and with the change (commit b6ac63e). Its
32 conversions run as four ngspice runs of eight conversions at once. The CPU time is the user time of the
whole command as bash's ``time`` printed it (the two extractions and Python included), and
the analysis time is the sum of what the four runs logged. The machine carried other work
during both runs.

======================================== ============ ============
Figure                                   Before       After
======================================== ============ ============
Current, VDD and VREFP (uA)              85.54        75.49
VREFN (uA)                               -12.57       -10.28
SNDR at -1 dBFS (dB)                     61.17        62.12
CPU time of the command (s)              1,472        1,242
CPU time per conversion (s)              46.0         38.8
ngspice analysis time, four runs (s)     1,494.7      1,243.1
======================================== ============ ============

The current fell by 10.05 uA, in line with the 11 uA that the design review of the
architecture (row R32) puts on the gate and drain charge of the old lower drivers. A
conversion costs 16% less, a little more than the 13% of transistors removed.

Sampling instant
----------------

The sine codes moved by one in 13 of the 32 conversions, each time against the sign of the
input's slope, so the array now samples slightly earlier. While the top plates track the
input, the current into the array moves each bottom plate off its reference by its
driver's output resistance times C dV/dt, and the charge sampled on the top plate then
corresponds to an earlier input. A fit of the code changes to the slope gives an advance of
about 50 ps. It is the same for every sample, since every bottom plate sits at its reset
level while the input is tracked, so it does not distort, and the SNDR did not fall. The
ramp, whose levels are held during sampling, does not see it.

Converter
---------

The ramp with the new drivers (``signoff sim signoff/epistep.toml ramp`` on commit b6ac63e) decided within
71.343 ns at ss_cold and 29.714 ns at ff_hot, and read an INL of 0.5 LSB at both, which is
the reading of an error below 1 LSB. The clean-clone run of commit 5e3d767 (README, Results)
gave 71.1 ns and 29.8 ns with the old drivers, and only documents changed between that commit
and f11eb59, whose sine run above repeated the README's current and SNDR exactly. At ss_cold
the worst conversion took 71.343 ns and the next slowest 70.589 ns, so the figure is set by
one slow decision on a small residue.
