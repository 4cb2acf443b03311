Comparator noise at ff_hot
==========================

The noise bench (``benches/noise.sp``) estimated the first-cut comparator at 0.575 mV rms
at tt, 0.331 mV at ss_cold and 0.958 mV at ff_hot, input-referred, against a budget of
0.4 mV. The input pair gave nearly all of it, mostly as channel thermal noise.

Cause
-----

The pair (1.5/0.4 um) sat in strong inversion at ff_hot, and the 2/0.13 um tail switch let
it draw its full current. The integrating nodes then reached the latch's turn-on in 140 ps,
so the noise bandwidth was 3.6 GHz while the pair's current per unit of transconductance
was high.

Fix
---

The pair is 6/0.4 um, the tail is 0.5/0.4 um and limits the current at the fast corner, and
the CP and CN buffers are 2 um wide, which adds capacitance on the integrating nodes. The
integration takes 400 ps at ff_hot and 1.43 ns at ss_cold.

.. list-table:: Noise bench, input-referred rms (schematic, estimate from .noise)
   :header-rows: 1

   * - Corner
     - First cut (mV)
     - Resized (mV)
   * - tt
     - 0.575
     - 0.267
   * - ss_cold
     - 0.331
     - 0.159
   * - ff_hot
     - 0.958
     - 0.353

Runs outside the benches, at tt unless named, show the cost. With a half-LSB input the
decision takes 1.69 ns at ss_cold before and after the change, and 0.99 ns instead of 0.71 ns
at tt. The comparator's input capacitance in reset rises from 2.2 fF to 8.4 fF a side, and
counts in the top-plate parasitic. Its dependence on the gate voltage grows too, which makes
the MSB step more asymmetric (see the note on the asymmetric first DAC step). The converter
benches include that effect but were not run for this change.
