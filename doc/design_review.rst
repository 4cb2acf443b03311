Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. R1 to R12
come from the first review of the architecture. R13 and R14 come from a second reading
of the plan and the specification. R15 to R24 come from a review of the first cut (its
netlists, benches, measurement code and documents), R25 to R27 from the simulations
that chose the integration setting, and R28 and R29 from the extraction of the drawn
comparator and slice. R30 to R38 come from a review of the drawn core (its netlists,
schematics, layout scripts, benches, pending list and documents, with a timed clean-clone
run of CI). R40 to R47 and R50 to R55 come from the reviews of the model and datasheet and of the faster bit
cycle with the drawn periphery, and they are not repeated here while their fixes stand in
``signoff/pending``. R26 adds a cell to the architecture and waits for the
same review as the plan. Each row gives the failing case, its severity, the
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
     - ``sine`` bench at -1 dBFS (row sine_tt), and the model at every corner (row
       sndr_model, 58.86, 59.12 and 57.94 dB at tt, ss_cold and ff_hot, worst of 100 draws,
       clean-clone run of commit 4d12b87).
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
     - decisions and ramp_inl rows at ff_hot and ss_cold; the ``reference`` bench at every
       corner and at the crossings (``doc/crossings.rst``).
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
     - Conversion time per corner and the CPU time of ``.ci/run`` in the README (see R24).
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
     - ``wake`` bench releases PD 2 ns before a CLK fall and checks every code against
       the input. The planted fault ``boost_cap_on_vss`` fails the switch's own start-up
       row ``sampler_start`` (``bootstart`` bench).
   * - R10
     - minor
     - The chain was indexed backwards, and a conversion cut off by the next CLK rise
       never raised DONE.
     - Slice k-1 follows slice k. The benches read D 1 ns before each CLK rise, so a
       cut conversion reads its undecided bits as 0.
     - The converter netlist ``spice/epistep.spice`` was read for the order. The model's
       late-decision test: bits decided past the read leave them and every lower bit at 0
       (``tests/test_model.py``).
   * - R11
     - minor
     - DONE from slice 0's X and D0 from its latch had nothing ordering them.
     - DONE comes from slice 0's resolved latch through ENO, which follows the same LP
       edge that D0 follows, two gates later, and the head's first DONE inverter has 1 um
       long devices (R39).
     - ``setup`` bench at every corner (project row setup_time, D0 within 10% of VDD
       0.218, 0.276 and 0.200 ns before DONE at tt, ss_cold and ff_hot, clean-clone run of commit 4d12b87).
   * - R12
     - minor
     - The MSB-transition DNL sigma was given as 0.15 LSB. All 1,022 switched units
       change state there, so it is 0.28 LSB.
     - Figure corrected, mismatch budgeted at the worst draw.
     - The model's 100 mismatch draws at every corner, each unit drawn on its own: the
       worst DNL over draws and codes is 0.634 LSB (clean-clone run of commit 4d12b87).
   * - R13
     - serious
     - In power-down with the switches open, the CLK fall that takes EN in also armed
       slice 9, so ten decisions ran on leftover charge and DONE flagged the result.
       A wake bench that looks for the first right code skips that DONE and passes.
     - The head takes ENQ at CLK falling and SMPD (a whole sampling window has run) at
       the next CLK rise. The slices stay in reset until the fall that ends that
       window.
     - ``wake`` bench fails when any DONE after enable carries a code outside the range
       that the input allows, or when DONE rises before the release.
   * - R14
     - serious
     - Pass two of the ramp placed levels at code centres of the line. Code and line
       were then both whole numbers, so an error of 1.4 LSB read 1.0 and met the row.
     - Pass two places its 32 levels at code edges of the line (half-integer codes).
       An error below 1 LSB reads 0.5 and one above reads 1.5.
     - Unit tests of the linearity code (bows of 0.8 and 1.4 LSB); ``ramp`` bench.
   * - R15
     - serious
     - A low-impedance board reference (2 ohm and 2 nH a pin) rings on the 5 pF
       ``refcap`` at ff, 1.32 V, -40 C, and the top plates are 7.4 mV off at the second
       decision.
     - One 1.25 pF unit stays across the pins and five more sit behind a 46 ohm rppd, a
       damping branch near the characteristic impedance of the low-impedance source
       (``doc/notes/reference-ringing.rst``).
     - ``reference`` bench at both board sources and every corner (project row
       ``reference_settle``).
   * - R16
     - serious
     - Every leaf schematic was a grid of devices joined only by labels, typed out from a
       device table, so the StrongARM, the domino and the bootstrap loop could not be
       recognised in xschem.
     - ``bootsw``, ``cmp``, ``drv``, ``slice``, ``head`` and ``refcap`` are drawn with
       wires in the usual arrangement, each size's reason beside its device. Only the
       array is still typed out by ``scripts/gen_cdac.py``.
     - Each redrawn cell was compared once with the netlist it replaced: ``slice`` and
       ``drv`` byte-identical (also netgen: circuits match uniquely), ``bootsw`` and
       ``head`` by sorted device list (identical), ``cmp`` identical to the tabled netlist apart from its path comment, ``refcap``
       by netgen (circuits match uniquely) and by sorted device list. The ``delay`` bench gave
       140.507 ps at tt before and after.
   * - R17
     - serious
     - A converter run that lost its step under Gear was repeated with trapezoidal
       integration, worded so that signoff did not see the failed run.
     - One setting, ``method=trap reltol=3e-4 xmu=0.45``, for every run at every corner,
       with the step of converter-level runs and of the offset bench limited to 0.1 ns
       (R27). A run that fails fails its bench.
     - Comparison with Gear at reltol 1e-4 on runs that converge with both, in
       ``doc/notes/integration-setting.rst`` (codes equal, decision times within 1%).
   * - R18
     - serious
     - A 0.6 ns DONE glitch after CLK falls, on a conversion whose DONE never rises, gave
       a decision time of 1.9 ns.
     - The decision time runs to the DONE rise that stays high until the read. A
       conversion without one has no decision time, and the row is not met.
     - Unit tests with a glitch, with a glitch before the real rise and with a DONE that
       falls before the read.
   * - R19
     - serious
     - A hand estimate put the comparator's input-referred noise at 0.55 to 0.7 mV rms,
       over the 0.4 mV budget.
     - The input pair grows from 1.5/0.4 um to 6/0.4 um, and the tail switch from 2/0.13 um
       to 0.5/0.4 um, which limits the current at the fast corner and lengthens the
       integration. The output buffers double (``doc/notes/comparator-noise.rst``).
     - ``noise`` bench from ``.noise`` at every corner, an estimate (project row
       ``comparator_noise``). The model's bench reruns it at each corner and adds that
       noise to every decision, so sndr_model carries the estimate.
   * - R20
     - serious
     - The judgements of the sine, wake and ramp benches had no unit tests, so halving
       the sine amplitude or taking a best instead of a worst passed.
     - Each judgement is a function (amplitude, signal bin, current window, first DONE
       after release, code range, worst of the cases, worst decision time, conversion
       count, level timing) with a known-answer test.
     - ``tests/test_sine.py``, ``tests/test_wake.py``, ``tests/test_converter.py``, both
       orders wherever a worst is picked, and garbled inputs that fail.
   * - R21
     - serious
     - The README's results mixed a signoff run with figures from waveforms and a
       repeated run.
     - Figures come only from one whole ``signoff run`` of a named commit, each marked
       schematic, extracted or model.
     - README.
   * - R22
     - minor
     - The sampler's VGS and VGD reached 1.40 V at ff_hot clock edges, and the head's
       delay capacitors were under the MIM minimum area.
     - The sampler's anchor widened and the devices whose overlap kicks the bootstrap nodes
       past a rail resized (``doc/notes/sampler-stress.rst``).
       The head's delay capacitors are 2.6 um x 2.6 um.
     - ``make sampler`` at ff_hot: 1.334 V after a third resizing, still over the 1.32 V
       budget, in ``signoff/pending``. The MIM area waits for drc once the head is drawn in Magic.
   * - R23
     - minor
     - The delay bench timed one sign per slice, and the wake bench checked codes against
       the last flagged code, so a steady wrong code passed.
     - The delay bench also runs the mirrored input (bit 9 through CN, bit 8 through CP)
       and reports the worst of both. Wake codes are checked against the input, and the
       record reaches 1 us past the release unless the first flagged code comes earlier.
     - ``delay`` and ``wake`` benches; ``tests/test_wake.py``.
   * - R24
     - serious
     - The first cut's ``.ci/run`` used 375 CPU-minutes, over three hours on a 2-core
       machine.
     - Converter runs of eight conversions (fewer power-ups), a wake run that ends at the
       first flagged code, the offset ramp halved, the sampler fault on a 3-second bench,
       trapezoidal integration at reltol 3e-4, which converges once every step is limited
       to 0.1 ns, and the array as one ``cap_cmim`` instance of m units a half-bit
       (``doc/notes/integration-setting.rst``). The architecture gives each unit its own
       instance for its own mismatch draw, which no transistor bench makes, so the change
       waits for the plan's review. About 80% of a conversion's time goes to its ten
       decisions, evaluating 847 PSP transistors at a mean step of 15 ps.
     - CPU time printed by ``.ci/run`` and recorded in the README: 278 CPU-minutes on
       commit 678ba77, 303 on commit 58f789d after the 0.1 ns step limit (R27), 203 on
       commit 8c88c5b, 201 on commit 949c230, 216 on commit f8f2657 with ``xmu=0.45``, and
       185 on commit 70548a6, where each converter run waits for a free core, then 223 with
       the comparator and slice drawn (commit 5e3d767) and 137 on commit dbb75e8 (R31), within
       the 150-minute aim, so the item has left ``signoff/pending``. With the model, its
       fault and the set-up bench, 149 on commit 4d12b87.
   * - R25
     - serious
     - The head's settling-delay nodes swung to 1.78 V and -0.60 V on every bit, because
       the gate of the long pull-down device was reqd itself and coupled into a 2 fF
       node. The delay came from discharging that overshoot.
     - A small switch on reqd above a long device whose gate is on VDD, and 2.6 um x
       2.6 um capacitors (``doc/notes/head-settling-delay.rst``).
     - Waveforms of the head in a tt run of two conversions. The decision time at tt
       stays at 36.9 ns.
   * - R26
     - serious
     - Nearly balanced decisions stopped ngspice with "timestep too small" at the supply
       node: both ss_cold runs of the ramp's first pass and a tt offset sample in the
       clean-clone run of commit 6b37e99. The converter had no supply decoupling, so the
       comparator's current moved VDD behind the bench's 1 ohm.
     - A supply decoupling cell ``vddcap`` (5 pF of cap_cmim) across VDD and VSS in the
       converter and in every block bench on the 1 ohm supply; the converter's inputs
       rise from 0 V with the supply (``doc/notes/metastable-zero.rst``).
     - Offset bench at tt, all 31 runs; every converter bench at every corner in the
       clean-clone run of the README.
   * - R27
     - serious
     - A nearly balanced decision at ss_cold: the comparator's latch nodes settle at 0.54 V
       and its output inverters trip at 0.549 V, so CP and CN both rise partly before one
       wins, and ngspice lost its step at that instant in the ramp at ss_cold and ff_hot.
     - The common rise was measured and left as it is: at most 208 mV (ss_cold) against a
       453 mV threshold of the slice pulldown that each output reaches. The stops came from
       an integrator step grown to 0.13 to 0.26 ns while the latch waited, so every
       converter-level run limits its step to 0.1 ns (``doc/notes/metastable-zero.rst``,
       ``doc/notes/integration-setting.rst``).
     - ``balance`` bench at every corner (row comparator_balance, margin at least 150 mV);
       ``ramp`` at ss_cold and ff_hot.
   * - R28
     - serious
     - The first drawn comparator ran its CLKC track beside the cnb gate track, which gave
       cnb 1.17 fF of coupling to the clock against 0.40 fF on cpb. The clock edge then
       read as an offset of about 1 mV, and the delay bench's half-LSB decision went the
       wrong way.
     - Clock track placed symmetrically, then the latch redrawn with poly cross-coupling
       straps and the output inverters beside it. Extracted wiring is 2.429 fF on cpb and
       on cnb, with 0.024 fF each to CLKC (``doc/notes/comparator-layout-offset.rst``).
     - ``delay`` bench with the drawn comparator at every corner (``cmp`` and ``epistep``
       configurations), whose half-LSB second decision fails on an offset near 1 mV;
       ``offset`` bench.
   * - R29
     - serious
     - The first drawn slice ran its latch outputs over the whole cell width, which put 4 to
       6 fF of wire on LP, LN, LPB and LNB and slowed the logic delay at ss_cold from
       222.7 ps on the schematic to 319 ps, over its 250 ps budget.
     - Each DAC latch half drawn as one compact column beside the output edge, the X
       pulldowns beside the latch and the keeper before the inverter, which gave 249.1 ps.
       That layout and the first drawn comparator then slowed every bit's hand-over, and a
       ramp conversion at ss_cold ran past its read; the slice's window nets and WAIT and the
       comparator's latch nodes were redrawn with less wire
       (``doc/notes/slice-wiring-delay.rst``, ``doc/notes/conversion-wiring.rst``).
     - ``delay`` bench with the drawn slice at every corner (``slice`` and ``epistep``
       configurations); ``ramp`` decisions at every corner with both cells drawn (71.1 ns at
       ss_cold in the clean-clone run of commit 5e3d767).
   * - R30
     - serious
     - ``signoff run`` on the comparator's and the slice's configurations left logic_delay
       open although it was met (263.7 ps at ss_cold with both cells extracted), because
       the delay deck held the head, the drivers, the array and the decoupling cells, which
       were not drawn, and a row of kind analog counts as extracted only when every cell of
       its bench is drawn.
     - ``drv`` drawn in Magic (``layout/drv.tcl``). One short delay deck of drawn cells and
       kit parts alone: the comparator, the ten slices and the eight drivers of bits 9 and 8,
       the array's half-bits as the kit capacitors of the cdac netlist, the decoupling as
       its kit capacitors and resistor, and CLKC made from the slices' WAIT request by kit
       cells with a kit RC settling delay (``doc/notes/delay-deck.rst``). The same deck in
       the epistep, cmp, slice and new drv configurations. The head's request path and its
       fast-corner settling delay stay covered by the converter benches.
     - logic_delay met at every corner in all four configurations with no pending row, and
       the planted fault ``arm_without_idle`` caught by the short deck (141.9, 264.1 and 86.1 ps at tt, ss_cold and ff_hot and SIGNOFF PASS in the
       comparator's, the slice's and the driver's configurations, clean-clone run of commit
       dbb75e8).
   * - R31
     - serious
     - A clean-clone ``.ci/run`` of commit f11eb59 held to 2 cores took 100.6 minutes, with
       too little headroom for the model's block runs under the 120 minutes of CI.
     - The budget kept bench by bench. The drivers of bits 7 to 1 reduced to one inverter
       (R32). The short delay deck. Runs that do no work for a row taken out: the idle
       80 ns after the CLK fall that takes EN in (the ramp and the sine start their first
       sampling window 10 ns after it), the wake's two extra power-down periods before the
       release, and the ramp's second pass once a late conversion of the first pass has
       voided both of its figures.
     - CPU time printed by ``.ci/run`` and recorded in the README with each bench's share
       (137 CPU-minutes in the clean-clone run of commit dbb75e8, against 223 on commit
       5e3d767, and 149 with the model's block runs in the clean-clone run of commit
       4d12b87).
   * - R32
     - minor
     - The lower bits' drivers switched about 80 fF of their own charge to move one 2 fF
       unit, drew about 11 uA at 10 MS/s and held 156 of the 803 transistors that every
       conversion evaluates.
     - ``drv`` kept for bits 9 and 8, ``drvmid`` (one inverter with ``drv``'s input) for
       bit 7 and ``drvlow`` (one inverter of half that width) for bits 6 to 1, each between
       VREFP and VREFN. Settling in each bit's slot checked by ``benches/drivers.sp`` at
       every corner, worst 0.008 LSB at the slot's end (bit 7 at ff_hot,
       ``doc/notes/driver-sizing.rst``).
     - Current row at tt (85.54 uA before, 74.90 uA in the clean-clone run of commit
       dbb75e8); decisions and ramp_inl at every corner; 16% less CPU time per conversion
       in the sine bench at tt.
   * - R33
     - minor
     - Decisions take 71.1 ns at ss_cold with the core drawn, so the 80 ns row keeps 11%,
       and the head's settling delay of 4.2 ns every bit is most of a bit cycle.
     - None now, since the row is met. The next step is a settling delay that tracks the
       bit's weight, aimed at 40 ns at ss_cold.
     - decisions row at every corner (70.8 ns at ss_cold in the clean-clone run of commit
       dbb75e8).
   * - R34
     - minor
     - The array is one ``cap_cmim`` of m units a half-bit, so a mismatch run of the
       converter would move a whole half-bit by one unit's sigma.
     - Accepted: no converter bench sets samples. The model draws every unit on its own.
     - The model's mismatch draws (row sndr_model) and a unit test that the spread of a
       half-bit of 128 units is one unit's sigma times the square root of 128.
   * - R35
     - minor
     - The sampler's VGS and VGD reach 1.331 V and 1.334 V at ff_hot for tens of ps at clock
       edges, over the 1.32 V budget.
     - Accepted after three resizings, as a pending row with its attempts.
     - ``make sampler`` at ff_hot; ``sampler_stress`` in ``signoff/pending``.
   * - R36
     - minor
     - The delay deck held the bottom plates of bits 7 to 1 at their references through
       ideal 20 ohm resistors standing in for the drivers.
     - In the short deck and in the reference bench these bottom plates tie straight to the
       decoupled reference nodes, as a held driver leaves them, and the decks say so.
     - ``delay`` and ``reference`` benches.
   * - R37
     - minor
     - Budgets that the drawn core overtook: the wake, the logic delay at ss_cold, the
       top-plate droop at ff_hot and the cost of a conversion.
     - Corrected in the architecture's budget table. Every row still holds with its margin.
     - wake, logic_delay and ramp_inl at every corner and the README's simulation-time
       table.
   * - R38
     - serious
     - At 20 MS/s none of the ramp's 40 conversions raised a DONE that held until the read,
       so bit 0 was never decided, yet the ramp printed 0.5 LSB. The end fit takes in a stuck
       bit, so a dead LSB also passed ramp_inl and sine_tt.
     - A conversion whose DONE did not hold until the read gives no code, so neither the
       ramp's INL nor the sine's SNDR is printed, and both fail when any bit keeps one value
       over the record (``epistep/validity.py``).
     - Unit tests of both judgements and of the benches' decisions (a stuck bit 0, a stuck
       bit 9 at either value, a late conversion first and last, a late first pass);
       ramp_20msps now reads unmet at tt (no figure in the clean-clone run of commit
       dbb75e8, where every conversion of the first pass was late). The model_agree row
       compares only codes whose DONE held until the read (unit test in
       ``tests/test_model.py``).
   * - R39
     - minor
     - The set-up bench found D0 only 0.097 ns ahead of DONE at VDD/2 at ff_hot, and 16 ps
       ahead at 90% of VDD (``signoff sim`` of the setup bench on commit d376f21), so a
       receiver clocked by DONE would race the last bit.
     - The first inverter of the head's DONE buffer takes 1 um long devices, which delays
       DONE by about 0.2 ns and tracks the corner that slows D0 too.
     - Project row setup_time, at least 0.1 ns from D0 at 90% of VDD to DONE at VDD/2, at
       every corner (0.218, 0.276 and 0.200 ns at tt, ss_cold and ff_hot, clean-clone run of commit 4d12b87).
   * - R56
     - minor
     - The set-up figures hold only with no wire beyond the pins, yet the datasheet gave
       each output 10 fF of wire.
     - The documents name the bench's load and the loads that fail.
     - None.
