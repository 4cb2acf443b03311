Set-up time from D0 to DONE
===========================

DONE is raised by slice 0's resolved DAC latch. The head takes slice 0's ENO as DONE0 and
buffers it to the DONE pin through two inverters. D0 is the inverse of the same slice's LP
node, so it follows the same latch edge. D9 to D1 are decided earlier, so D0 is the last bit
to settle, and its lead over DONE is the set-up time that a user can count on when D[9:0] is
latched on DONE rising.

Bench
-----

``benches/setup.sp`` holds the real ``head``, ``cmp`` and ten ``slice`` cells, with the
comparator and the slices extracted. Slice 0 arms, while slices 9 to 1 never arm and stand in
as the load on CP, CN, IDLE, RST and WAIT, so CLKC comes from the head's own request and
settling delay, and DONE from its own buffer.

=====================  ===========================================================================
Net                    In the bench
=====================  ===========================================================================
CLK, EN, PD            bench sources behind 50 ohm, with the reference bench's timing (EN taken
                       in at 3 ns, one sampling window from 6 to 9 ns, slices out of reset at the
                       9 ns fall)
ENI of slice 0         a bench source through a kit ``sg13g2_buf_1``, rising at 9.7 ns after RST
                       has fallen (slice 1's ENO in the converter)
top plates             a held sample of VCM +-0.5 mV behind 1 kOhm and 1 pF a side
SAMP, SAMPB            60 fF each for the two sampling switches
D0, DONE               the converter's 10 fF of wire and a kit ``sg13g2_buf_1`` input each
other nets             the converter's wire loads (RST, START, WAIT, ENO0, CP, CN, IDLE, CLKC)
=====================  ===========================================================================

The deck runs the decision twice, once with the sample positive (D0 = 1) and once with it
negative (D0 = 0), through ``alterparam`` and ``reset``. Each run is 16 ns with a maximum
step of 20 ps. Against 10 ps, the step moved ``setup_ns`` by 1.4 ps at tt and 1.3 ps at
ff_hot (ngspice runs of the same deck outside signoff, with the step alone changed).

Figures
-------

Crossings are at VDD/2 of the corner's supply unless a figure names another level.

=====================  ===========================================================================
Figure                 Definition
=====================  ===========================================================================
``setup_ns``           DONE rising minus D0 rising, D0 = 1 run
``setup_90_ns``        DONE rising minus D0 reaching 90 % of VDD, D0 = 1 run
``d0_low_peak_mv``     highest level of D0 from slice 0's enable to the end of the record,
                       D0 = 0 run
``decision_done_ns``   from the winning comparator output (CP or CN) to DONE rising, worse of
                       the two runs
=====================  ===========================================================================

A measure that fails voids the run. The D0 = 1 run needs LP0 to fall and D0 to rise, and the
D0 = 0 run needs LN0 to fall, so a decision of the wrong sign also voids it.

.. list-table:: Set-up bench, signoff sim at each corner on commit d376f21 (extracted cmp and slice)
   :header-rows: 1

   * - Corner
     - ``setup_ns``
     - ``setup_90_ns``
     - ``d0_low_peak_mv``
     - ``decision_done_ns``
     - CPU time (s)
   * - tt
     - 0.142
     - 0.031
     - 0.65
     - 0.328
     - 19.2
   * - ss_cold
     - 0.237
     - 0.085
     - 0.55
     - 0.559
     - 20.1
   * - ff_hot
     - 0.097
     - 0.016
     - 0.78
     - 0.215
     - 18.2

The CPU time is that of the whole ``signoff sim`` command, both runs included. D0 leads DONE
at every corner, by 97 ps at the least (ff_hot). D0 is driven by a small inverter
(0.3 um / 0.6 um) into its pin load and takes 81 ps (ff_hot) to 153 ps (ss_cold) from VDD/2
to 90 % of VDD, so at ff_hot it reaches 90 % only 16 ps ahead of DONE's mid-point. A receiver that clocks D[9:0] on DONE rising therefore has about
0.1 ns of set-up margin, and one that samples later in the valid window, up to the next CLK
rise, has more. With D0 = 0, D0 stays within 1 mV of VSS while CN resolves, so LP0 holds
through the small rise of CP that comes with the decision.

Note that the deck prints its progress lines without an equals sign. In its first version a
line beginning ``d0 = one:`` was read by signoff as a figure ``d0`` with no number, and the
lines were reworded before the runs above.

Longer DONE path
----------------

A lead of 16 ps at 90 % of VDD is a race for any receiver clocked by DONE, so the first
inverter of the head's DONE buffer (M103, M104) now has 1 um long devices instead of 0.13 um.
It loads slice 0's ENO a little more and delays DONE by about 0.2 ns, by more at the slow
corner, where D0 is slow too. The project row setup_time holds D0 at 90 % of VDD at least
0.1 ns ahead of DONE's mid-point at every corner.

.. list-table:: Set-up bench after the change, clean-clone run of commit 4d12b87
   :header-rows: 1

   * - Corner
     - ``setup_ns``
     - ``setup_90_ns``
   * - tt
     - 0.328
     - 0.218
   * - ss_cold
     - 0.428
     - 0.276
   * - ff_hot
     - 0.281
     - 0.200
