Delay deck of drawn cells
=========================

The logic-delay row is judged in ``benches/delay.sp``, which holds only the drawn cells
(``cmp``, the ten slices and the eight drivers of bits 9 and 8) and kit parts, so that signoff
can count the row as extracted in every configuration. The deck used before held the head,
the array and the decoupling cells, which are not drawn, and the row stayed open in the
comparator's and the slice's configurations although it was met there.

Stand-ins for the undrawn blocks
--------------------------------

=====================  ===========================================================================
Block                  In the deck
=====================  ===========================================================================
``cdac``               the half-bits as the kit ``cap_cmim`` instances of the cdac netlist, with the
                       top-plate wire of the converter; bits 7 to 1 tie straight to the decoupled
                       references, as their held drivers leave them
``refcap``, ``vddcap`` their kit capacitors and damping resistor, behind 20 ohm and 1 nH a reference
                       pin and 1 ohm on the supply
``head``               RST and START from bench sources through kit buffers; CLKC from the slices'
                       WAIT request as the head makes it, from kit cells and devices
=====================  ===========================================================================

The comparator clock follows the head's order of events. WAIT has a kit PMOS pull-up that
is on only while CLKC or RST is high, and a long-channel keeper. A kit inverter turns WAIT
into the request, and CLKC is the request ANDed with a settling delay, so CLKC falls as soon
as the open slice withdraws its request. The settling delay is a kit ``rppd`` of about
25 kOhm charging a 150 fF ``cap_cmim``, which a kit NMOS clears as soon as the request goes,
so every request gets the whole delay. Passives were chosen over a chain of delay cells
because they move little over the corners, and the deck then needs no chain long enough for
the fast corner. From slice 8's arming to the second rise of CLKC the deck takes 1.58 ns at
tt, 2.43 ns at ss_cold and 1.17 ns at ff_hot (clean-clone run of commit 72b7b21), less than
the head's settling delay. That is enough here, because the residue is read at that CLKC rise
and the held sample is corrected by it, and the half-LSB second decision came out right with
both signs at every corner.

The conversion starts at once: RST falls at 0.2 ns and START rises at 0.4 ns, and the record
ends at 12 ns, after the second decision at every corner. The first run of each sign halts at
the second rise of CLKC, where it reads the residue for the half-LSB correction, and only the
corrected run goes to the end. The maximum step is 20 ps. On the first version of the deck
(commit eedaa97, one run at tt and one at ss_cold for each step), 20 ps moved the figure by
0.6 ps at tt and 0.02 ps at ss_cold against 10 ps, where 50 ps and 100 ps moved it by up to
1.3 ps.

That first version halted its first run on slice 8's arming and then waited for a CLKC rise.
Under the arming fault CLKC was still high at that point, so the run halted at once and the
measures at the end of the record failed with "out of interval", which voided the run
instead of letting the deck's own judgement fail it. The deck now waits for a CLKC rise only
when CLKC is low at the halt, and otherwise runs the record to its end (commit a0360bd).

Stale capture under the arming fault
------------------------------------

In a clean run at ss_cold (the deck of commit a0360bd with the edge times measured as well),
ENO9 rises at 4.37 ns, CLKC falls 1.33 ns later and CP falls 1.62 ns after ENO9, while the slice latch resolves in about 0.26 ns. With the arming stack's
set node strapped to VSS, slice 8 arms on ENO9 alone and holds CP high in its window for
more than a nanosecond, so its latch takes the first decision again. The deck then prints no
``t_logic_ps`` at any corner, because the second decision reads wrong (runs of the patched
layout of commit a0360bd at tt, ss_cold and ff_hot, and the fault runs of both clean-clone
runs of CI).
