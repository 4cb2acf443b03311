Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. R1 to R12
come from the first review of the architecture. R13 and R14 come from a second reading
of the plan and the specification. Each row gives the failing case, its severity, the
fix and the test or run that covers it. Where that test or run does not exist yet, the
row says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - A full-scale near-Nyquist sine clips, because a top-plate parasitic of 2% of
       the array shrinks the range to about +-0.98 V. SNDR falls to about 43 dB.
     - The sine runs at -1 dBFS of the nominal range, the ramp ends at +-0.94 V, and
       the range is reported as gain error.
     - ``sine`` bench at -1 dBFS (row sine_tt). The model's sndr_model row is not built
       yet and is pending.
   * - R2
     - serious
     - At ss_cold with a small residue, the window, the comparator's reset and the DAC
       latch all started from CP at once, so a latch could be left mid-rail.
     - The resolved latch pulls X low. The comparator clock request (WAIT) comes from
       the open window. The next slice arms only when IDLE says CP and CN are both low.
     - ``delay`` bench at every corner: its second decision has the opposite sign at minus
       half an LSB (residue measured and corrected in the bench) and the figure is printed
       only when both decisions are right. The planted fault ``arm_without_idle`` fails it.
   * - R3
     - serious
     - A line through two quantized end codes inherits their +-0.5 LSB, so an ideal
       converter reads up to 1.0 LSB.
     - Two passes. Each end level is converted four times at quarter-LSB offsets and
       the line passes through the mean codes. Pass two is placed as R14 describes.
     - ``ramp`` bench at every corner. Unit tests of the linearity code on an ideal
       quantizer, on bows of 0.8 and 1.4 LSB and on a gain and offset error.
   * - R4
     - serious
     - A large reference decoupling behind 20 ohm and 1 nH rings, and the reference
       does not recover within the settling slot at ss_cold. At ff_hot the on-chip
       delay shrinks while the bench's recovery does not.
     - ``refcap`` near 5 pF for near-critical damping. The head's settling delay is
       set at the fastest corner.
     - decisions and ramp_inl rows at ff_hot and ss_cold. The crossing run at ff,
       1.08 V, 85 C is not run yet and is pending.
   * - R5
     - serious
     - A DAC latch of cross-coupled inverters flips when its reset is released before
       its window, and a PMOS-only load floats.
     - Each DAC latch stays in reset until its own slice arms. Each side is a static
       bistable that only its own input can set, so both sides hold high while the
       bit waits for its decision.
     - ramp_inl at ff_hot; the ``delay`` bench checks that slice 8's latch holds
       before slice 8 arms.
   * - R6
     - serious
     - A wide switch leaks 30 to 60 nA at ff_hot with one input near 0 V, and a longer
       L leaks more in this kit.
     - Minimum-L switch. The droop budget is 1 mV by the last decision and is carried
       in the INL budget.
     - ramp_inl at ff_hot with ends at +-0.94 V; droop from the sampler deck
       ``benches/sampler.sp``.
   * - R7
     - serious
     - A converter-level conversion costs tens of seconds in ngspice, so a 64-point
       sine alone takes most of the CI time.
     - The sine is cut to 32 points. One conversion is timed at each corner before the
       benches grow. Planted faults aim at the short benches.
     - Conversion time per corner in the README. The first clean-clone run of ``.ci/run``
       took 59 minutes with a ``make sim`` beside it, over the 30-minute aim and inside the
       120-minute limit.
   * - R8
     - minor
     - At ff_hot with VIN = 1.0 V the discharge cascode sees about 1.5 V across it,
       above the 1.32 V that the plan claimed.
     - Device stress is budgeted as VGS and VGD at most 1.32 V and VDS at most 1.65 V.
     - Largest VGS, VGD and VDS of the sampler printed at ff_hot by
       ``benches/sampler.sp``.
   * - R9
     - minor
     - EN high and PD falling 2 ns before CLK falls opened a runt window, and a wake
       bench that only timed DONE passed a wrong code.
     - PD is released at a falling CLK edge like EN. The boost capacitor stays charged
       in power-down.
     - ``wake`` bench releases PD 2 ns before a CLK fall and checks every code. The planted
       fault ``boost_cap_on_vss`` fails it.
   * - R10
     - minor
     - The chain was indexed backwards, and a conversion cut off by the next CLK rise
       never raised DONE.
     - Slice k-1 follows slice k. The benches read D 1 ns before each CLK rise, so a
       cut conversion reads its undecided bits as 0.
     - The converter netlist ``spice/epistep.spice`` was read for the order. The
       model's late-decision test is not built yet.
   * - R11
     - minor
     - DONE from slice 0's X and D0 from its latch had nothing ordering them.
     - DONE comes from slice 0's resolved latch through ENO, which follows the same LP
       edge that D0 follows, two gates later.
     - The D-to-DONE set-up time for the datasheet is not measured yet and is pending.
   * - R12
     - minor
     - The MSB-transition DNL sigma was given as 0.15 LSB. All 1,022 switched units
       change state there, so it is 0.28 LSB.
     - Figure corrected, mismatch budgeted at the worst draw.
     - The model's mismatch draws, not built yet.
   * - R13
     - serious
     - In power-down with the switches open, the CLK fall that takes EN in also armed
       slice 9, so ten decisions ran on leftover charge and DONE flagged the result.
       A wake bench that looks for the first right code skips that DONE and passes.
     - The head takes ENQ at CLK falling and SMPD (a whole sampling window has run) at
       the next CLK rise. The slices stay in reset until the fall that ends that
       window.
     - ``wake`` bench fails when any DONE after enable carries a code other than the
       settled one.
   * - R14
     - serious
     - Pass two of the ramp placed levels at code centres of the line. Code and line
       were then both whole numbers, so an error of 1.4 LSB read 1.0 and met the row.
     - Pass two places its 32 levels at code edges of the line (half-integer codes).
       An error below 1 LSB reads 0.5 and one above reads 1.5.
     - Unit tests of the linearity code (bows of 0.8 and 1.4 LSB); ``ramp`` bench.
