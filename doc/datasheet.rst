Epistep datasheet
=================

Epistep is a 10-bit, 10 MS/s asynchronous SAR ADC for IHP SG13G2 at 1.2 V. The input is
fully differential with a full scale of about 2.0 Vpp, set by a 1.0 V reference from the board,
and the converter is meant for a microcontroller that wakes it in bursts. Its SAR logic opens
one window a bit: a domino window generator and a DAC latch in each bit's slice pass the
comparator's decision straight to the DAC drivers, and the next slice arms only after the
comparator has reset. The IP holds no synthesized logic and no trim.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-substitutions:

Every table and plot of figures in this datasheet comes from |run|, in a clean clone, and
``make datasheet`` writes them from that run's results. The layout plots are drawn by
``make layout-plots`` from the GDS that the same checkout builds.

Block diagram
-------------

::

   VINP -> bootsw -> TOPP -- cdac P <- bottom plates <- drv, drvmid, drvlow (17) <- VREFP, VREFN, refcap
                      |                                    ^
                      +-> cmp (StrongARM) -> CP, CN -> slice 9 -> slice 8 -> ... -> slice 0
                      |        ^                          (one window open at a time)
   VINN -> bootsw -> TOPN -- cdac N        |
                                           CLKC <- head <- CLK, EN, PD      D[9:0], DONE

=========  =====  ====================================================================================
Cell       Count  Function
=========  =====  ====================================================================================
bootsw     2      bootstrapped NMOS sampling switch onto the top plates
cdac       2      split top-plate array, 512 MIM units of 2.17 fF a side, each bit cut into a VREFP
                  half and a VREFN half
drv        8      three-stage DAC driver of bits 9 and 8, last stage between VREFP and VREFN
drvmid     4      one-inverter DAC driver of bit 7
drvlow     22     one-inverter DAC driver of bits 6 to 1
cmp        1      StrongARM comparator with its IDLE gate
slice      10     window generator, DAC latch and code buffer of one bit
head       1      CLK, EN and PD input stage, comparator clock with its settling delay, DONE buffer
refcap     1      reference decoupling with on-chip damping
vddcap     1      5 pF supply decoupling
=========  =====  ====================================================================================

Pins
----

============  =========  ===================================  ===========================================================
Pin           Direction  Level                                Function
============  =========  ===================================  ===========================================================
VDD, VSS      supply     1.2 V (1.08 to 1.32 V)               core supply and ground
VREFP, VREFN  reference  1.0 V and 0 V                        reference from the board, decoupled on chip
VINP, VINN    input      0 to 1.0 V each, common mode 0.5 V   differential input
CLK           input      CMOS                                 conversion clock, high for sampling, low for the decisions
EN            input      CMOS                                 enable, taken in at a falling CLK edge
PD            input      CMOS                                 power-down, over EN; its release is taken in at a falling
                                                              CLK edge
D[9:0]        output     CMOS                                 straight binary code, valid from DONE rising to the next
                                                              CLK rising
DONE          output     CMOS                                 rises after the last decision, falls at the next CLK rising
============  =========  ===================================  ===========================================================

A code of 0 is a differential input near -1.0 V and 1023 one near +1.0 V.

Operating conditions
--------------------

==================================  ==============================================================
Condition                           Value
==================================  ==============================================================
Supply                              1.08 to 1.32 V, through at most 1 ohm
Temperature                         -40 to 85 C
Reference                           VREFP - VREFN = 1.0 V, VREFN at VSS
Reference source, each pin          from 1 ohm and 3 nH to 20 ohm and 1 nH
Input common mode                   0.5 V
Input source                        50 ohm a side
CLK                                 10 MHz, 20% high (20 ns sampling, 80 ns for the decisions),
                                    edges of 0.2 ns
Outputs                             one standard-cell input at each pin and no further wire. The
                                    10 fF of wire from the slice or the head to each pin is part
                                    of the converter's netlist
==================================  ==============================================================

The reference is damped on chip by ``refcap``, so VREFP recovers before each decision for any
board source in the range above and the converter does not depend on a resistor on the board.
The benches feed VREFP and VREFN through 20 ohm and 1 nH each, and the reference bench also runs
the 1 ohm and 3 nH source.

Timing
------

CLK high samples the input onto both arrays. CLK falling ends sampling and starts the
decisions, which run on their own, each one waiting for the one before it. DONE rises when
slice 0's latch has resolved, and D[9:0] hold until the next CLK rise, which starts the next
sampling window and clears the slices. A conversion still running at that rise is cut off, and
its undecided bits read 0. The benches read D[9:0] 1 ns before each CLK rise.

EN and the release of PD are taken in at a falling CLK edge. That fall starts no conversion,
because the input has not been sampled yet, so the first DONE after a wake always flags a
whole conversion. The first valid code follows within one CLK period, one sampling window and
one conversion (the wake row).

The set-up time of D[9:0] to DONE is measured by the set-up bench (``benches/setup.sp``) with
the head, the comparator and the slices on transistors. D0 is the last bit decided, so its lead
over DONE is the set-up time of the whole code. The bench loads D0 and DONE with the
converter's 10 fF of wire to the pin and one standard-cell input beyond it, and nothing else.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-setup:
   :end-before: .. _figures-substitutions:

With that load a receiver can take D[9:0] on DONE rising. Wire beyond the pin, or a DONE
loaded more lightly than D0, shortens the set-up, because D0 comes from the slice's small code
buffer and DONE from the head's stronger one. With 10 fF of wire beyond every pin the set-up
fails the setup_time row's 0.1 ns at ff, 1.32 V and -40 C, and with that wire on D0 alone it
also fails at tt. Such a receiver takes D[9:0] at the CLK rise, as the benches do, with the
whole conversion time as set-up. For a receiver clocked by DONE the hold time runs to the next
CLK rise.

Performance
-----------

The table holds every row of the specification with its figure at each corner. A figure
marked extracted is judged on the extracted netlists of every cell of its bench. The converter
benches run the comparator, the slice and the MSB driver from their extracted layouts and the
other cells from their schematics with estimated wire loads. The model rows come from the
Python model described below, and the comparator noise is an estimate from ``.noise``, because
ngspice's devices are silent in transient.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-rows:
   :end-before: .. _figures-model:

The ramp's second pass places its inputs on code edges, so ramp_inl reads 0.5 LSB for any
error below 1 LSB and 1.5 LSB or more for a larger one. Its 0.5 at every corner is the reading
of an error below 1 LSB, not a measured 0.5 LSB.

The stretch row at 20 MS/s (ramp_20msps) is unmet and has no figure. With 10 ns of sampling the
decisions get 40 ns, and a conversion takes about 42 ns at tt, so none of the first pass's
conversions finishes before its read.

The model gives the figures that a transistor run cannot give in CI time: mismatch over 100
draws, full linearity and a long spectrum. Every figure below includes the comparator noise
estimate from ``.noise``.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-model:
   :end-before: .. _figures-range:

Input range and gain error
~~~~~~~~~~~~~~~~~~~~~~~~~~

The full-scale range falls short of 2.0 V because the top-plate parasitic of the switch, the
comparator and the wiring shrinks every DAC step, and the gain error is that shortfall. The
transistor figure is 1024 codes over the slope of the ramp's end-point line through its two
end levels (+-0.94 V, four conversions each). The model's is the span of its code
transitions, extended by one LSB at each end, on the drawn array without mismatch.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-range:
   :end-before: .. _figures-current:

The model's range is 0.1 to 0.2% wider than the transistors', about 0.5 to 0.8 LSB at the
ramp's ends. The model tables the parasitic from small-signal ``.ac`` runs and leaves out the
droop of the held top plates. On the ramp's inputs, which lie on code edges, a difference
below 1 LSB can still read 1, as model_agree does at every corner.

Input offset
~~~~~~~~~~~~

The comparator's offset is the offset of the converter, because the split array holds the
comparator's input common mode at 0.5 V through the whole conversion. It is reported by the
offset row at each corner without mismatch and as the sigma of 30 mismatch samples. The design
has no trim, and the offset shifts every code by the same amount.

Current
~~~~~~~

The sine bench reads the supply current of each block through a copy of the converter's
netlist with a zero-volt source in each block's VDD pin (the product netlist holds none). The
reference current flows from VREFP through the drivers into the array and returns through VREFN.

.. include:: datasheet_figures.rst
   :start-after: .. _figures-current:
   :end-before: .. _figures-setup:

The Walden figure of merit at tt is |fom|, from |fom_inputs|. The current is a transistor
figure, and the ENOB is the model's, with the comparator noise estimate.

Plots
-----

The first four plots are drawn by ``make datasheet`` from |run|, as are the tables.

.. figure:: plots/model_linearity.png

   Model at tt: the transfer of the drawn array without mismatch, then the DNL and INL of the
   mismatch draw with the lowest SNDR.

.. figure:: plots/transfer_tt.png

   Transistors at tt: the codes of the ramp's 32 levels, placed at code edges of the ramp's own
   end-point line, with the model's codes on the same inputs.

.. figure:: plots/spectrum.png

   Spectra at -1 dBFS near Nyquist: the transistor sine bench at tt (32 points, 15 cycles) and
   the model at tt (1024 points, 509 cycles, the worst mismatch draw).

.. figure:: plots/conversion_tt.png

   One conversion of the transistor ramp at tt: CLK, CLKC and DONE, the two top plates, and
   their difference, which the DAC steps drive towards zero.

.. figure:: plots/cmp_layout.png

   Comparator layout.

.. figure:: plots/slice_layout.png

   Slice layout.

.. figure:: plots/drv_layout.png

   Driver layout of bits 9 and 8.

Model
-----

The model in ``model/`` is a small Python package whose functions follow the converter's
equations. It runs as the ``model`` bench at every corner, and each of its parameters comes
from a block run that the bench itself makes at that corner through signoff's models and cell
netlists.

=====================================  ===================================================================
Parameter                              Block run
=====================================  ===================================================================
units of each half-bit and unit area   the cdac netlist as built
unit capacitance, top-plate parasitic  ``.ac`` of one array half, and of the switch, the comparator input
                                       and the top-plate wire at six top-plate levels
                                       (``model/decks/loads.sp``)
pedestal and tracking delay            one switch into an array half from 50 ohm, each of seven levels
                                       sampled once held flat and once crossing the level at
                                       10 mV/ns (``model/decks/sampler.sp``)
comparator offset                      the offset bench
comparator noise (estimate)            the noise bench
decision time                          the comparator with the ten slices as its load, inputs 0.3 to
                                       100 mV from its trip point of both signs, fitted to
                                       ``t0 + tau ln(1 V/|v|)`` (``model/decks/decision.sp``)
start and bit-cycle overhead           the reference bench: CLK falling to the first CLKC rise, and the
                                       MSB decision to the next CLKC rise
reference settling error               the reference bench's worst error
=====================================  ===================================================================

The sampled top plate is the input plus the pedestal less the tracking delay times the
input's slope, plus kT/C of the array and its parasitic at the corner's temperature. After
sampling the top plate's charge is conserved, so each decision sees the top-plate voltage that
solves C_array V + Qp(V) = Q0 + sum C_i Vb_i, where Qp is the charge of the tabled parasitic
and Vb_i the bottom-plate voltage of each half-bit. Every unit capacitor is drawn on its own
with the kit's MIM mismatch (sigma 1% over the square root of its area in um2) from a fixed
seed, and every decision adds the comparator's offset and a noise sample. Each decision takes
``t0 + tau ln(1 V/|v|)``, each bit after the first adds the bit-cycle overhead, and every bit still
undecided 1 ns before the next CLK rise reads 0, as the converter reads it. The reference sags
by its settling error at every decision after the first.

The model leaves out the droop of the held top plates through the off switch (about 1.2 mV over
a conversion at ff_hot, mostly common mode), the settling of the bottom plates (the driver
deck finds at most 0.008 LSB at the end of a slot) and the latch delay between a decision and
its D pin. The ramp bench runs the model on its own 32 inputs with the same corner's
parameters, the nominal array and no noise, and the model_agree row holds the largest
difference between model and transistor codes over every valid code. Because those inputs lie
on code edges of the transistors' own line, a model whose transitions lie within 1 LSB of the
transistors' reads at most 1.

Unmet and pending
-----------------

The stretch row at 20 MS/s is unmet, as above. The sampler's largest gate-source and
gate-drain voltages at ff_hot reach 1.331 and 1.334 V for tens of picoseconds at clock edges,
against a 1.32 V budget equal to the highest supply, after three resizings; the item stands in
``signoff/pending`` with its reason.

The sampler, the head and the drivers of bits 7 to 1 are not drawn yet, so every figure above
holds them on their schematics with estimated wire loads. The settling delay by weight, with
its long delay after bits 9 to 7 and a short one after the lower bits, is not built yet either.
Both stand in ``signoff/pending``.
