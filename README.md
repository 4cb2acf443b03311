# Epistep

Epistep is a 10-bit, 10 MS/s asynchronous SAR ADC for IHP SG13G2 at 1.2 V (1.08 to 1.32 V,
-40 to 85 C), made for a microcontroller that wakes it in bursts. The input is fully
differential with a full scale of 2.0 Vpp, set by a 1.0 V reference from the board. The SAR
logic is window-opening. One domino window generator and one DAC latch per bit pass the
comparator's decision straight to the DAC drivers, and transmission gates keep every other
bit off the comparator outputs. There is no synthesized logic and no trim.

```
VINP -> bootsw -> topp -- cdac P <- bottom plates <- drv, drvmid, drvlow (17) <- VREFP, VREFN, refcap
                   |                                    ^
                   +-> cmp (StrongARM) -> CP, CN -> slice 9 -> slice 8 -> ... -> slice 0
                   |        ^                          (one window open at a time)
VINN -> bootsw -> topn -- cdac N        |
                                        CLKC <- head <- CLK, EN, PD      D[9:0], DONE
```

## Results

Every figure below comes from one clean-clone run of `.ci/run` on commit 4d12b87 (empty HOME,
`../shared` beside it). In it `signoff run` ended SIGNOFF PASS on all four configurations, the
converter's included, and all four planted faults were caught. The comparator, the slice and
the driver of bits 9 and 8 are simulated from their extracted layouts (capacitance only) in
every bench that holds them, and every other block from its schematic with the estimated wire
loads, under the one integration setting (`method=trap reltol=3e-4 xmu=0.45`, converter-level
and offset steps at most 0.1 ns). Signoff prints a row of the converter's configuration as met
on the schematic, because not every block of its bench is drawn. The delay bench holds drawn
cells and kit parts alone, so the kind-analog configurations judge logic_delay on the extracted
netlists. The two model rows come from the Python model in `model/`, whose parameters are block
runs at the same corner, and its comparator noise is an estimate from `.noise`.

| Row | Limit | tt | ss_cold | ff_hot | Netlists | Status |
|---|---|---|---|---|---|---|
| logic_delay, CP or CN to driver input (ps) | at most 400 | 141.9 | 264.1 | 86.1 | cmp, slice and drv extracted | met, signed off in `signoff/cmp.toml`, `signoff/slice.toml` and `signoff/drv.toml` |
| decisions, CLK fall to DONE, the conversion time (ns) | at most 80 | 42.4 | 71.2 | 29.9 | cmp, slice and drv extracted | met |
| ramp_inl, two-pass 32-point ramp (LSB) | at most 1 | 0.5 | 0.5 | 0.5 | cmp, slice and drv extracted | met (0.5 is the reading of an error below 1 LSB) |
| wake, first valid code after release (ns) | at most 1000 | 241.2 | 268.7 | 228.8 | cmp, slice and drv extracted | met |
| current, supply and VREFP at 10 MS/s (uA) | at most 150 | 74.99 | | | cmp, slice and drv extracted | met (VREFN sinks 10.14) |
| sndr_model, worst of 100 mismatch draws (dB) | at least 55 | 58.86 | 59.12 | 57.94 | model | met |
| model_agree, model against transistor codes on the ramp (LSB) | at most 1 | 1 | 1 | 1 | model and transistors | met |
| sine_tt, SNDR at -1 dBFS (dB) | at least 55 | 61.57 | | | cmp, slice and drv extracted | met |
| offset, no mismatch (mV, reported) | none | 0.463 | 0.363 | 0.563 | cmp extracted | reported |
| offset_sigma, 30 samples (mV, reported) | none | 4.64 | 4.51 | 4.75 | cmp extracted | reported |
| ramp_20msps (LSB, stretch) | at most 1 | none | | | cmp, slice and drv extracted | unmet: every conversion of pass one is late |
| setup_time, D0 at 90% of VDD before DONE (ns, project row) | at least 0.1 | 0.218 | 0.276 | 0.200 | cmp and slice extracted | met |
| sampler_start (mV, project row) | at most 0.98 | 0.00057 | 0.00021 | 0.0062 | cmp extracted | met |
| comparator_noise, estimate (mV rms, project row) | at most 0.4 | 0.264 | 0.160 | 0.369 | cmp extracted | met |
| reference_settle (mV, project row) | at most 0.5 | 0.137 | 0.099 | 0.228 | cmp, slice and drv extracted | met |
| comparator_balance, margin (mV, project row) | at least 150 | 324.6 | 443.7 | 221.8 | cmp extracted | met |

The model_agree row reads 1 at every corner because the ramp's second pass places its inputs
on code edges of the transistors' own line, where a model transition within 1 LSB of the
transistors' can land either side. The model's figures for the datasheet (ENOB, SFDR, DNL and
INL over 100 draws, range and gain error) and the current of each block are in
`doc/datasheet.rst`, which `make datasheet` fills from the same run.

The stretch row reads unmet at 20 MS/s. With 10 ns of sampling, the decisions get 40 ns,
and the conversion takes 42.4 ns at tt at 10 MS/s, so none of the eight conversions of the
ramp's first pass raised a DONE that held until the read, and their bit 0 was never decided.
Such codes are no codes, so the ramp gives no figure and stops after its first pass. Before
that rule, the same ramp printed 0.5 LSB from codes whose bit 0 was stuck at 0 (design review,
R38). The row needs the faster settling delay that the design review names under R33.

The head's DONE buffer gained a long-channel first inverter after the set-up bench found D0
only 16 ps ahead of DONE at 90% of VDD at ff_hot (design review, R39). DONE now rises about
0.2 ns later, which moved the decisions from 42.2, 70.8 and 29.7 ns (clean-clone run of
commit e784ed4, which held every other figure above) to the values in the table. The driver
change of the previous release took the current at tt from 85.54 uA (clean-clone run of commit
5e3d767) to 74.90 uA (`doc/notes/driver-sizing.rst`). The drawn comparator has a systematic
offset of about 0.4 mV, against -0.04 mV on its schematic.

The same benches at the crossings of the ranges that CI does not run are in
`doc/crossings.rst`. Everything not met or not built yet, apart from the stretch row above, is
listed with its reason in `signoff/pending`. Among it are the drawn sampler, head and drivers of
bits 7 to 1, whose limits are locked in files of their own (`signoff/bootsw.limits.toml`,
`head.limits.toml`, `drvmid.limits.toml` and `drvlow.limits.toml`) that no configuration
includes yet, and the settling delay by weight.

The plots below are drawn from that run's tt ramp by `make datasheet`: the transfer of pass
two with the model's codes on the same inputs, and the first conversion of its first pass-two
run.

![transfer at tt](doc/plots/transfer_tt.png)
![one conversion at tt](doc/plots/conversion_tt.png)

## Layout

The comparator, the slice and the driver of bits 9 and 8 are drawn in Magic by the short
scripts `layout/cmp.tcl`, `layout/slice.tcl` and `layout/drv.tcl`, which place the PDK's
transistor generators and wire them by hand. `make layout` writes their GDS to `build/gds/`,
and `make layout-plots` draws the pictures below from it. The three cells pass the PDK's DRC
decks, with the recommended rules that hold the latch-up and wide-metal spacing rules, and
match their schematics in LVS. Every bench that holds them simulates their extracted netlists
(capacitance only).

| Cell | Size (um) | Area (um2) | Devices | Matching |
|---|---|---|---|---|
| `cmp` | 14.96 x 12.26 | 183.4 | 19, and 2 dummies | input pair as four 1.5/0.4 um fingers a side in ABBA order with a shorted dummy at each end; latch, reset devices and output inverters mirrored about the centre line, cross-coupled by short poly straps; the IDLE NOR split so that CP and CN see equal loads |
| `slice` | 23.25 x 13.68 | 318.1 | 43 | the two DAC latch halves with their transmission gates mirrored about the VDD rail |
| `drv` | 7.80 x 6.90 | 53.8 | 6, the output pair as five fingers each | none needed |

The ten slices stack into one column, 23.25 um x 136.8 um (3,181 um2), with no space between
them. CP, CN, IDLE, RST, WAIT, VDD and VSS run through every slice as full-height Metal3
strips, so the column's buses are part of the drawn slice, and ENO of each slice meets ENI of
the slice above at the shared edge. The comparator sits below the column and feeds its buses
from its top edge. The estimated wire loads of `spice/epistep.spice` and of the block decks
keep only what lies outside the drawn cells: the hops from the comparator and the head to the
column, the outputs to the pins and the drivers, the sampler and CLKC. The reference paper's
window-opening logic takes 65 um x 35 um (2,275 um2) for all ten bits in 65 nm, against 3,181
um2 for the ten slices here in SG13G2 (Lu, Fan, Sun, Li and Zhou, "A fast low power
window-opening logic for high speed SAR ADC", IEICE Electronics Express 11 (2014), Section 4).

The driver's six devices stand in two rows, NMOS below and PMOS above, with every gate joined
in poly across the gap between the rows and each stage's drains joined through it in Metal1.
The two small inverter stages sit on the left in the VDD well. The output PMOS (15/0.13 um as
five fingers of 3 um) has its own N-well on VREFP, and the output NMOS (5/0.13 um as five
fingers of 1 um) sits beneath it with its sources on a VREFN bar. IN enters on Metal2 at the
left edge beside the first gate contact, and OUT leaves on a 0.8 um Metal3 strip along the
right edge, which takes a wide run to the array. The extraction gives 8.2 fF of wiring, 0.4 fF
of it on IN. The drivers of bits 7 to 1 stay on their schematics.

![comparator layout](doc/plots/cmp_layout.png)
![slice layout](doc/plots/slice_layout.png)
![driver layout](doc/plots/drv_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) | core supply and ground |
| VREFP, VREFN | reference | 1.0 V and 0 V | reference from the board through its source impedance, decoupled on chip by `refcap` |
| VINP, VINN | input | 0 to 1.0 V each, common mode 0.5 V | differential input, nominal range +-1.0 V |
| CLK | input | CMOS | conversion clock, high for sampling (20 ns at 10 MS/s), low for the decisions (80 ns) |
| EN | input | CMOS | enable, taken in at a falling CLK edge. The first conversion follows the next whole sampling window |
| PD | input | CMOS | power-down, over EN. It stops the converter and opens both switches at once, and its release is taken in at a falling CLK edge |
| D[9:0] | output | CMOS | straight binary code from the DAC latches, valid from DONE rising to the next CLK rising |
| DONE | output | CMOS | rises after the tenth decision is latched, falls at the next CLK rising |

A code of 0 is a differential input near -1.0 V and 1023 one near +1.0 V. When D0 and DONE
each drive one standard-cell input and no wire beyond the pin, D0, the last bit decided, is
within 10% of its level at least 0.200 ns before DONE crosses VDD/2 at the three signed-off
corners (setup_time at ff_hot). The 10 fF of wire from the slice and the head to each pin is
part of the converter's netlist. A receiver with that load can take D[9:0] on DONE rising.
Wire beyond the pin, or a DONE loaded more lightly than D0, shortens the set-up. With 10 fF of
wire beyond every pin it fails the setup_time row's 0.1 ns at ff, 1.32 V and -40 C, and with
that wire on D0 alone also at tt, so such a receiver takes D[9:0] at the CLK rise.

A conversion that is still running at the next CLK rise is cut off, and its undecided bits read
0. The CLK fall that takes EN in starts no conversion, because the input has not been sampled
yet, so the first DONE of a burst always flags a whole conversion. While the supply itself
ramps up at power-on, DONE can pulse before the supply is valid; it is defined from the first
CLK edge after the supply is up.

## Use

Every command runs from the repository's root.

| Command | What it does |
|---|---|
| `make test` | builds every netlist from the xschem sources and the three layouts, runs the unit tests, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the comparator, the slice and the MSB driver in Magic from `layout/*.tcl` into `build/gds/` |
| `make layout-plots` | draws `doc/plots/cmp_layout.png`, `doc/plots/slice_layout.png` and `doc/plots/drv_layout.png` from that GDS with KLayout's Python module (`$PYTHON_EXE`) |
| `make sim` | builds the netlists, runs the two-pass ramp of the whole converter at the typical corner, prints its codes and INL, and writes the transfer and one conversion's waveforms to `build/sim/*.png` |
| `make sampler` | runs the sampling switch's own deck (`benches/sampler.sp`) at the three corners: on resistance over the input range, settling, droop, pedestal, power-down hold and the largest VGS, VGD and VDS |
| `make drivers` | runs the settling deck of the drivers of bits 7 to 1 (`benches/drivers.sp`) at the three corners: the top-plate error at the end of each bit's slot, the bottom-plate error and the time to settle within 0.01 LSB |
| `make crossings` | runs each block's shortest bench once at the crossings of the specification's ranges that CI does not run (`benches/crossings.toml`); the figures are kept in `doc/crossings.rst` |
| `make datasheet` | writes the datasheet's figure tables (`doc/datasheet_figures.rst`) and its plots in `doc/plots/` from the `signoff run` of a checkout (`RUN=path`, this one by default) |

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice, xschem, Magic and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed
is listed in `signoff/pending` with its reason. `.ci/run` installs the Debian and Python packages
it uses (make, patch, rsync, numpy, matplotlib, pytest), runs `make test`, and prints the wall,
user and system time of the whole test.

## Design

| Cell | Count | Function |
|---|---|---|
| `bootsw` | 2 | bootstrapped NMOS sampling switch, minimum L |
| `cdac` | 2 | split top-plate array of 512 cap_cmim units a side, one instance of m units a half-bit |
| `drv` | 8 | inverting three-stage DAC driver of bits 9 and 8, last stage between VREFP and VREFN |
| `drvmid` | 4 | DAC driver of bit 7, one inverter between VREFP and VREFN with `drv`'s input size |
| `drvlow` | 22 | DAC driver of bits 6 to 1, one small inverter between VREFP and VREFN |
| `cmp` | 1 | StrongARM comparator with output inverters and the IDLE gate |
| `slice` | 10 | window generator, DAC latch and code buffer of one bit |
| `head` | 1 | CLK, EN and PD input stage, comparator clock with its settling delay, DONE buffer |
| `refcap` | 1 | reference decoupling with its on-chip damping |
| `vddcap` | 1 | supply decoupling, 5 pF |

The leaf cells are drawn xschem schematics in `xschem/`, with the reason for each size beside its
device. The comparator, the slice and `drv` are also drawn in Magic (see Layout). Only the regular
array is typed out, by `scripts/gen_cdac.py`, which is committed beside its output. `make netlist` builds the SPICE netlists from the schematics. The converter above them
is the hand-written netlist `spice/epistep.spice`, which also carries the estimated loads of the
wires outside the drawn cells, grouped by the block that drives each net. `benches/fixture.spice` places the converter in its
bench: the input and clock through 50 ohm, each reference through 20 ohm and 1 nH, the supply
through 1 ohm, and every output into a standard-cell input. The Python package `epistep/` writes
and runs the converter-level benches and holds the measurement code (code capture, decision
time, the two-pass INL, SNDR, mean current and the wake judgement), each part with unit tests in
`tests/`. The Python package `model/` is the converter's model (see `doc/datasheet.rst`, section
Model), with its own block decks in `model/decks/` and unit tests in `tests/test_model.py`. The
datasheet is `doc/datasheet.rst`.

The design review and its findings are in `doc/design_review.rst`. Design failures met along the
way are noted in `doc/notes/`.

## Benches

| Bench | Kind | What it runs | Rows |
|---|---|---|---|
| `ramp` | command `epistep.ramp --model` | the converter, two-pass 32-point ramp at 10 MS/s, and the model's block runs at the same corner for its codes on pass two | decisions, ramp_inl, model_agree |
| `ramp20` | command `epistep.ramp --rate 20` | the converter at 20 MS/s with 10 ns sampling | ramp_20msps |
| `sine` | command `epistep.sine` | the converter, 32 points with 15 cycles at -1 dBFS, with each block's supply current read through a metered copy of the converter's netlist | sine_tt, current |
| `wake` | command `epistep.wake` | the converter woken from power-down by PD released 2 ns before a CLK fall and by EN raised 1 ns after one | wake |
| `delay` | deck `benches/delay.sp` | drawn cells and kit parts alone: cmp, slices 9 and 8 (slices 7 to 0 as unarmed loads), the drivers of bits 9 and 8, both arrays as kit capacitors, the decoupling as kit parts, CLKC from the window request through kit cells, with the held sample set on the floating top plates, run with both signs | logic_delay, in all four configurations |
| `offset` | deck `benches/offset.sp` | cmp, trip point from a coarse and a fine differential ramp | offset, offset_sigma |
| `bootstart` | deck `benches/bootstart.sp` | one bootstrapped switch started from power-down, one array half and the comparator as load | sampler_start (project row) |
| `noise` | deck `benches/noise.sp` | cmp held mid-integration, input-referred density from `.noise` integrated over 1/(2 T_int), an estimate | comparator_noise (project row) |
| `reference` | deck `benches/reference.sp` | cmp, head, the ten slices, the drivers of bits 9 and 8, both arrays, refcap and vddcap, MSB and second decision, board sources of 1 ohm and 3 nH and of 20 ohm and 1 nH a pin | reference_settle (project row) |
| `balance` | deck `benches/balance.sp` | cmp alone on residues from 1 mV down to 0 V, the level that CP and CN reach together against the threshold of the slice pulldown behind them | comparator_balance (project row) |
| `model` | command `model.bench` | the Python model at each corner from its own block runs (the array netlist, `.ac` of the array and the top-plate parasitic, the sampling switch's pedestal and tracking delay, the offset, noise and reference benches, the comparator's decision time), 100 fixed-seed mismatch draws of a 1024-point sine with 509 cycles at -1 dBFS | sndr_model |
| `setup` | deck `benches/setup.sp` | head, cmp and the ten slices, slice 0 deciding both signs, D0 and DONE into standard-cell inputs | none, the D-to-DONE set-up time for the datasheet |

Pass one of the ramp converts each end level (+-0.94 V) four times at quarter-LSB offsets, and
the line passes through the two mean codes. Pass two places its 32 levels at code edges of that
line (half-integer codes), so an error below 1 LSB reads 0.5 and one above reads 1.5. An ideal
converter therefore reads 0.5. The decision time runs from CLK falling at its pin to the DONE
rise that stays high until the code is read, worst over every conversion of the ramp, and a
conversion without such a rise leaves the row unmeasured. The benches read D 1 ns before each
CLK rise. Each ramp and sine run starts its first sampling window 10 ns after the CLK fall that
takes EN in,
so it spends no idle period before its first conversion.

A conversion whose DONE did not hold until the read gives no code. The ramp then prints no INL
and the sine no SNDR, and both print no figure when any bit keeps one value over the whole
record, because the end fit would take in a stuck bit's bias. A late conversion in the ramp's
first pass ends the ramp there, since neither the INL nor the decision time can then be given.

The current row counts the mean current delivered by the VDD and VREFP sources over whole
conversions after start-up. The VREFN source takes the reference current back, and the sine
bench prints its mean beside the total (`i_vrefn_ua`, negative as it sinks).

The delay bench runs the held sample once with each sign, so that bit 9 is decided through CP
and bit 8 through CN, then the mirror image. The figure is the worst latch or driver-input edge
of both runs, and it is printed only when both decisions are right and the unarmed latches held.
It holds only drawn cells and kit parts, so that the row is judged on the extracted netlists in
every configuration. The head is replaced by kit cells that make CLKC from the slices' WAIT
request in the same order of events, with a settling delay from a kit resistor and capacitor
(`doc/notes/delay-deck.rst`). The head's own request path and settling delay are covered by
the converter benches.

The wake bench checks every code that DONE flags after the release against the codes that its
0.85 V input can give in a range shrunk to 1.95 Vpp, with 2 LSB for offset. It fails on any DONE
before the release. Its record runs to 1 us past the release, and ngspice halts it at the read
that follows the first DONE, so a wake that works costs one conversion.

Four planted faults, each a patch applied by `signoff run` to a copy, show that the checks
catch a slip. `arm_without_idle` (the set node of the slice's arming stack strapped to VSS in
`layout/slice.tcl`, so that the next slice arms without waiting for CP and CN to be low) must fail
logic_delay in the short delay deck. `boost_cap_on_vss` (the boost capacitor's bottom plate on VSS, a patch of
`xschem/bootsw.sch`) must fail sampler_start. `latch_gates_own_side` (the gates of the
comparator's latch nmos on their own side's track in `layout/cmp.tcl`, so that the pair is no
longer cross-coupled) must fail LVS of the comparator's configuration. `cdac_bus_width` (the unit
count of each half-bit held in seven bits in `scripts/gen_cdac.py`, so both halves of bit 9 get
127 units instead of 128 and codes 510 to 513 go missing) must fail sndr_model in the model bench.

## Simulation time

The run above took 1,487 s of wall time and 8,935 s of user time (149 CPU-minutes, 150 with the
55 s of system time) on an 8-core machine, as `.ci/run` printed it, so a 2-core machine would
need about 75 of the 120 minutes that CI allows. The clean-clone run of commit e784ed4, the
same design before the long-channel DONE inverter and without the set-up bench, took 1,430 s
and 8,607 s. The clean-clone run of commit 7949cb9, before the model, took 7,640 s, so the
model's block runs (the model bench, its planted fault and the ramp's own block runs, each at
three corners) cost about 967 s, or 107 s a set. A further clean-clone run, on commit 607259d,
which changes only documents, the datasheet script and the configuration of the crossings after
4d12b87, gave the same figures in every configuration in 1,677 s of wall time and 10,712 s of
user time (179 CPU-minutes, 180 with system time). Its ramp runs took up to a third longer than
the same runs in the run above, so this machine's speed varies by that much from run to run,
and the budget of 200 CPU-minutes holds with about 10% to spare at the slower speed.
Two more clean-clone runs, on commits 1c23bb2 and 954fefa, which add only documents, pending
rows and the unchanged copies of the locked limits of the sampler, the head and the lower-bit
drivers, ended SIGNOFF PASS on every configuration. The worst figure of each row in the run of
954fefa equals the one above; those of 1c23bb2 were not compared. They took 1,843 s of wall time
and 11,010 s of user time (184 CPU-minutes, 185 with system time), and 1,650 s and 9,989 s (166
CPU-minutes, 168 with system time).

The converter-level conversion is the costly unit, and the benches below split their records
over single-threaded ngspice runs, each in its own folder. A converter run, and a block run of
the model, waits for a free core before it starts, so runs of benches that signoff starts
together do not share a core. The table sums the time that ngspice reported, or that each deck
took, over the runs of each bench in the run above. Those are wall times of runs that mostly
had a core each, and they add up to 8,978 s. The model's block runs and the planted faults are
left out, because their logs do not hold a time that excludes the wait for a core.

| Bench | Runs | tt (s) | ss_cold (s) | ff_hot (s) | Share |
|---|---|---|---|---|---|
| ramp | 2 of 4 and 4 of 8 conversions a corner | 1,706 | 1,855 | 1,630 | 58% |
| sine | 4 of 8 conversions | 1,513 | | | 17% |
| ramp20 | 2 of 4 conversions, pass one alone (see Results) | 307 | | | 3% |
| wake | 2 cases a corner, each to its first valid code | 153 | 179 | 131 | 5% |
| offset | nominal and 30 mismatch samples a corner | 211 | 186 | 237 | 7% |
| delay, in the four configurations | 2 signs a corner each | 170 | 169 | 139 | 5% |
| reference | 2 board sources a corner | 83 | 84 | 78 | 3% |
| setup | 2 signs a corner | 23 | 44 | 25 | 1% |
| balance, noise, bootstart | one run a corner each | 18 | 19 | 18 | under 1% |

DRC, LVS and extraction of the three cells take about 10 s a configuration. The clean-clone
run of commit 5e3d767 used 223 CPU-minutes. Four changes brought it to 137 before the model
(commit dbb75e8):

- The drivers of bits 7 to 1 are single inverters, which takes 104 of the 855 transistors
  that every conversion evaluates with the drawn cells, and 16% of the CPU time of a
  conversion in the sine bench (`doc/notes/driver-sizing.rst`).
- The delay deck holds the drawn cells and kit parts alone and starts its conversion at
  once. One of its runs takes 30 to 54 s against about 160 s for the deck that held the head
  and the converter's blocks, though it now runs in four configurations and the arming fault.
- The ramp and the sine start their first sampling window 10 ns after the CLK fall that takes
  EN in, instead of a whole period later, and the wake's release follows the first whole
  period instead of the third. Those periods did no work for any row.
- The ramp gives no figure once a conversion of its first pass is late, so it runs no second
  pass then. At 20 MS/s every first-pass conversion is late. A ramp20 that met its row would
  add its second pass, 32 conversions or about 25 CPU-minutes.

Before them, the first cut used 375 CPU-minutes. Runs of eight conversions, a wake that stops
at its first valid code, the halved offset ramp and the sampler fault on its own short bench
brought it to 278 (commit 678ba77), and the 0.1 ns step limit took it back to 303 (commit
58f789d). reltol 3e-4, which converges once every step is limited to 0.1 ns, gave 203 (commit
8c88c5b), and the array as one instance of m units a half-bit 201 (commit 949c230). Less
damping (`xmu=0.45`), which keeps decision times within 0.5% of gear at reltol 1e-4, cost 216
(commit f8f2657), and converter runs that wait for a free core brought it to 185 (commit
70548a6). The drawn comparator and slice took it to 223 (commit 5e3d767). The model and the
set-up bench then added 12 CPU-minutes, within the budget of 200. The trials behind these steps are in
`doc/notes/integration-setting.rst`.
