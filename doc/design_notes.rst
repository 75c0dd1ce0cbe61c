Design notes
============

Each note gives a failure met during design, its cause and its fix. Run times are CPU seconds of one
ngspice thread on this project's build machine, with other runs sharing it.

Simulation cost of the whole circuit
------------------------------------

The top cell holds about 1330 PSP transistors, of which the synthesized sequencer alone has 646 (55 kit
cells). A start-up run of the whole top cell at tt (13 us simulated, tran step 1 ns) took 790 s, about
60 s per simulated microsecond while other runs shared the machine. A 272-period record would take well
over the two hours that CI may use.

Fix: the ``modulator`` bench runs the analog loop (cell ``modulator``) with kit tie cells holding OPEN,
KICK and CLR low, which is what the clock-gated sequencer drives in normal operation. The sequencer's
idle power comes from a short run of the synthesized sequencer on its own, clocked as in the chip, and
is added to the loop's power. That run also fails the bench if any control leaves the low level. The
``testmode`` and ``startup`` benches keep the whole top cell with the sequencer.

Sequencer clock
---------------

The sequencer first ran on CK1. With a CK2-to-CK1 gap of 0 ns, its controls could change before phi2
had fallen, inside path B's latch window. It now runs on phi1 from the clock generator, so its controls
always change after phi2 has fallen, whatever the gap at the pins. The decisions are still captured
half a period after they change (DA on phi1 falling, DB on phi1 rising).

Loop polarity bench
-------------------

A closed-loop run with a +50 mV DC input cannot show the loop's sign in 20 updates. DC lies outside the
band, where the noise transfer 1 + z^-2 is 2, and the decisions keep the sign that the cleared state gave
the first one. An ideal model gives a mean of y_A anywhere from -1 to +1 for either polarity. The
``loop`` bench therefore drives a 0.2 V square wave at fs/4 and demodulates the decisions by the sign of
the sampled input. The ideal model gives -0.4 to -0.6 with the wiring of the architecture and +0.4 to
+0.6 with a swapped input branch, from any start state.

A vector named ``da`` in the loop deck's control block shadowed the node, so ``v(da)`` read the vector
and the measures failed. The vectors are now ``level_a`` and ``level_b``.

Mismatch bench
--------------

An update with OPEN high puts the CI bottom plates on VCM in both phases, so it never samples the input.
Each update of the ``match`` bench therefore runs with OPEN low and KICK high from a cleared state. The
kick forces y = +1, so the state is g (vfs - x) plus offsets, and the reference term and the offsets
drop out of the difference of the +x and -x updates.

Two of five mismatch samples stopped with 'Timestep too small' at a tran step of 10 ns. The bench went
back to a 1 ns step.

Running ``signoff sim`` on a bench with samples starts every sample at once. Pass ``-j 1`` or ``-j 2``
while other runs share the machine.
