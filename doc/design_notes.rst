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

Timestep too small at the phase edges
-------------------------------------

Whole-loop transients stopped with 'Timestep too small ... trouble with node "vdd"' 0.3 to 6 ns after a
CK1 or CK2 edge, at every corner. Each time the step was cut by eight down to 1.25e-21 s without one
converged point. The named node is only the first of the list (vdd, ck1 or vrefp in other runs). These
changes did not cure it, each in a short run that still stopped: the clock generator on an ideal supply,
VDD through 1 mOhm, 200 pF of decoupling on VDD, the KLU solver, itl4=3, cshunt=1e-17, abstol=1e-10,
the clock generator's rppd resistors replaced by ideal ones, and comparators fed from VCM. Several of
them moved the stop to another edge, which shows a marginal event rather than a fixed fault. First-order
stepping (maxord=1) passes but costs 4.5 times the CPU time.

The stops fall where the clock generator's own edges follow the source's, a few ns after it. The
benches now take their clocks from ``bench/clocks.inc``. Its sources have the same trapezoid as before,
but with PWL points at each quarter of every ramp and every 0.5 ns for 15 ns after each edge. At each
point ngspice restarts at first order with short steps, as it does at a source's corner, so that no
second-order step of up to 1 ns is carried into the generator's edges. The cause inside the device
evaluation is not found. With the points, the ring bench ran to the end at the three corners, and the
cost is 10 to 20 % more CPU time. A run that still stops fails its bench and prints no figure.

Two of the 30 mismatch samples (2 and 6) still stopped at a clock edge. The phase lines had no wiring
load in the modulator cell, so the clock generator's last inverters drove only the switch gates, with
edges faster than in the clock generator's own bench (150 fF on each line). With 50 fF of wiring on each
phase line, as a line across the core carries, both samples ran to the end, and the same change with the
old lines and trtol=1 in place of the load also passed, at 50 % more CPU time. The load stays, because it
is the circuit as drawn, and trtol keeps its default.

With those loads in place another sample (22) stopped, 0.46 ns into the edge of the controls that the
bench drives 20 ns after CK1 rises, outside the clock's dense points. The controls now change 10 ns after
CK1 rises, among those points, as the sequencer's own controls do a few gate delays after phi1, and
sample 22 ran to the end.

The modulator bench's step limit went from 1 to 5 ns, which cut its CPU time by a fifth and moved the
sampled states by 50 uV at most. At ss_cold it then stopped 0.59 us into the supply ramp, before any
clock edge, while 1 and 2 ns steps passed. The supply ramp now carries a point at every hundredth of its
length, and with those points the 5 ns run passed the ramp.

The search for the cause went on with the clock sources' dense points replaced by plain trapezoids
through 50 Ohm, on the modulator deck cut to 3 to 20 us (runs outside CI, schematic core, one ngspice
thread each). The whole deck stopped at 4.006 us at ss_cold and 17.502 us at ff_hot, and ran the 20 us
at tt (515 s of CPU). A deck of the clock generator alone, with the loop's line loads and a 5 ns step
limit, also stopped (13.75 us at ss_cold), so it can test a change in about a minute. At each stop the
enable gate (nand2) is switching on its late feedback input with CK already high. Its inner stack node
of about 1 fF swings 0.16 V within one step, its output rises 6.5 mV above VDD just before it falls,
and the step is then cut by eight down to 6e-21 s at first order without a converged point. The kit
cells' floating stack nodes reach -0.15 to -0.22 V through coupling, in the clock generator, the
comparators and the DAC logic alike. The attempts:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result with plain clocks
   * - 1
     - the clock generator's gates as own transistors with as, ad, ps and pd and 1 fF on every inner node
     - the deck with the DACs' control latches tied off ran 3 us at ss_cold and ff_hot, but the whole
       20 us deck stopped at 0.586 us at ss_cold (in the supply ramp) and 6.752 us at ff_hot
   * - 2
     - the enable gates' inputs swapped, so that the feedback drives the upper NMOS
     - stopped at 0.584 us at ss_cold
   * - 3
     - Schmitt-trigger receivers on the four RC nodes
     - the clock generator's own deck stopped at 14.77 us at ss_cold and 4.003 us at ff_hot
   * - 4
     - inv_4 complement predrivers in place of inv_2
     - the clock generator's deck ran 40 us at ss_cold, but the whole deck stopped at 0.585 us at
       ss_cold and 5.252 us at ff_hot

Each change only moved the stop, as an edit of the netlist's order does. The stops near 0.585 us at
ss_cold fall in the supply ramp while the comparators' latches regenerate and the clock is idle, so the
fault is not in the clock generator alone. The cause is not found after these attempts, and the dense
points stay. Note that a .tran start time lowers ngspice's step limit to a fiftieth of the saved span,
so you must give the step limit as well when you save a window near a stop.

Where the time goes
-------------------

A 3 us modulator deck at tt spends about 430 of every 475 time points within 25 ns of a clock edge
(histogram of the saved time axis). Between the edges the step sits at its 5 ns limit. Within the first
nanosecond after CK1 falls the steps are about 20 ps long, while the phases, the strobes and the DAC
selects switch and the comparator regenerates. Only about 30 of those points come from the dense
source points, which agrees with the 11 % that plain clocks saved. The cost therefore follows the
number of devices that are evaluated at every point, and not the step limit, as the 10 ns trial below
also showed.

DAC in transistors
------------------

The two DACs built from kit standard cells held 312 of the loop's 701 transistors, and the modulator
bench spends about 92 % of its CPU time evaluating devices. Each DAC is now a subcircuit of 94
transistors, so the loop has 577. Each of its four latches (decision, OPEN, KICK and CLR) is a clocked
inverter into the storage node, an output inverter and a clocked feedback inverter, transparent while
the path holds. The cell takes the holding phase's complement on the port HOLDB (p1b for path A, p2b
for path B), and both polarities of every latch feed the select logic. Each select is one complex gate
and an inverter, except INPUT, which a NOR drives directly, and each complement is one inverter on its
true line. The three control latches have since moved into the sequencer (see Control latches in the
sequencer).

The new cell was compared with the standard-cell DAC in a deck that drove both on copies of the switch
gates, over every combination of OPEN, KICK and CLR with both decisions, at ss_cold and ff_hot (runs
outside CI). All twelve selects agreed at the end of every phase, and a decision that changed 15 ns
before INTEG fell did not move POS, NEG, MID or SUM. Every select edge is under 0.5 ns at ss_cold. The
selects switch 0.1 to 0.4 ns later than before and their complements up to 0.7 ns later, which keeps
the order of the edges.

.. list-table:: CPU seconds of one ngspice thread for 4 us of the modulator deck (schematic core, no wiring)
   :header-rows: 1

   * - Corner
     - Standard-cell DAC
     - Transistor DAC
   * - tt
     - 102.6
     - 78.3
   * - ss_cold
     - 110.6
     - 86.0
   * - ff_hot
     - 98.2
     - 75.3

The number of time points did not change (about 6200 accepted and 1240 rejected at each corner), and
the 12 decisions of those runs were identical. In a 12 us run at tt the 43 decisions were identical and
every update met v[k] = -v[k-1] - x[k] + vfs y[k-1] within 3.4 mV. Each DAC draws 0.85 uA at tt in place
of 1.14 uA. With the new DAC the ``ring`` bench gives r = 0.998576 / 0.998578 at tt, 0.998773 /
0.998775 at ss_cold and 0.997609 / 0.997603 at ff_hot, the ``loop`` bench a peak state of 0.400 V and
means of -0.6 and -0.4, and the ``testmode`` bench 64 of 64 at tt (``signoff sim``, schematic core, no
wiring).

The truncation tolerance of the modulator deck (trtol, 7 by default) was tried at 15 on 4 us of the
deck with the transistor DAC. It cut the CPU time from 87.2 to 73.1 s at tt, 80.9 to 68.2 s at ss_cold
and 74.1 to 65.8 s at ff_hot, with 16 % fewer time points. In 12 us runs at tt and ss_cold the
decisions were identical, and the sampled states differed by at most 31 uV and 7 uV from the seventh
sample on, but by up to 366 uV and 171 uV in the first six samples after the supply ramp, while the
common modes settle. That breaks the rule that a change of simulator settings keeps the sampled states
within 50 uV, so the deck keeps the default. With the DAC alone the modulator bench costs about 23 %
less, short of the cut of a third that CI's time needs.

Cost attempts after the transistor DAC
--------------------------------------

With the transistor DAC the modulator bench still took 63 to 65 minutes of CPU a corner in CI, against
the 48 that a cut of a third needs. Three more changes were tried on the modulator deck cut to 4 and
12 us (runs outside CI, schematic core, no wiring, one ngspice thread each, up to eight runs sharing
the machine, so Newton iterations are the steadier measure of cost).

.. list-table::
   :header-rows: 1

   * - Change
     - Cost
     - Sampled states against the deck before
     - Taken
   * - clock points every 0.5 ns for 10 ns after each source edge, in place of 15 ns
     - 5.0 % fewer Newton iterations at tt and 2.5 % at ss_cold (12 us); 4.9, 2.6 and 4.8 % at tt,
       ss_cold and ff_hot (4 us)
     - within 2.4 uV at tt and 0.6 uV at ss_cold over 12 us, same decisions
     - yes
   * - truncation tolerance 15 from 4 us on, after the supply ramp and the first samples
     - 17 % fewer iterations over 12 us
     - a drift of about 5 uV per microsecond at tt, 54 uV at 12 us, which would grow to about 0.7 mV
       over the record
     - no
   * - the DACs' OPEN, KICK and CLR latches replaced by ties (a measurement netlist only: 517
       transistors in the loop in place of 577)
     - the same iterations, 7 to 16 % less CPU time (4 us, three corners)
     - not compared, because the ties are not a circuit
     - built as the latches in the sequencer (below)

In the clock generator's edge windows, where most of the time points lie, the last generator edge
after a source edge is the rising phase after the non-overlap, 7.5 ns after the source edge at
ss_cold, and the DAC selects follow within a nanosecond. The points from 10 to 15 ns after each edge
restarted the step at every point in a stretch where nothing switches.

Control latches in the sequencer
--------------------------------

Each DAC held its own OPEN, KICK and CLR latches, 60 of the loop's 577 transistors, although they never
switch in normal operation. They are now in the sequencer, and each path has its own controls. Path
A's (OPENA, KICKA, CLRA) come straight from the sequencer's flip-flops and its glitch-free kick decode,
and change a few gate delays after phi1 rises, while path A holds. Path B's pass three sg13g2_dlhq_1
latches that are transparent while phi2 is high, so they change only while path B holds. The DAC keeps
its decision latch and takes one inverter for the complement of each control, so it has 70 transistors
in place of 94 and the loop 529. This changes the architecture, and the check of the changed architecture is
in the design review (rows 24 to 29).

The latches take phi2 directly and never the gated clock. Clocked through the clock gate, they would
keep path B open after test exit or a reset, because the gated clock stops then. On phi2, every period
reloads them after test exit, after RST_N in any state and from unknown states at power-up. Synthesis
gives 12 flip-flops and 58 cells (55 before).

The logic bench starts the latches from unknown states and fails on any unknown output once the first
phi2 has loaded them. It fails if a path B control changes while phi2 is low, or if path B's controls
are not path A's of the period before. RST_N is asserted in the CLR, kick, stream and hold states, once
in each phase, and all six controls must be low two periods later, as they must after TEST falls. A
latch clocked through the clock gate, with or without a reset, a latch on phi1 and no latch at all each
fail the bench (scratch copies outside the project).

The flow declares phi2 as a second clock, high from 250 to 495 ns against phi1 from 0 to 245 ns. Paths
between the clocks get 3 ns of uncertainty, because the 5 ns gaps can shrink to 3 ns at the pins. Path
A's controls must settle 20 ns before phi2 rises and hold until phi2 falls, and path B's 20 ns before
phi1 rises and until phi1 falls. The timing step now fails on any unconstrained endpoint. Its first run
found one, the TEST synchronizer's first stage, which the old false path from TEST had left untimed, so
TEST is now timed against phi1 for setup only. A trial bound of 60 ns on TEST gave 9.13 ns of setup
slack, set by the bound and not by the design, and was dropped. The routed sequencer had no route
violations, 193.47 ns of setup slack and 0.176 ns of hold slack (``signoff sim flow``, against 198.5 and
0.19 ns before), with about 2.3 ns of hold slack at the latch inputs.

The idle sequencer's run in the modulator bench clocks phi1 from CK1 and phi2 from CK2, and loads each
of the six controls with a DAC input and 30 fF of route. Its idle power at tt went from 0.13 to
0.24 uW, because phi2 now clocks the three latches (scratch run of that deck alone).

The benches that drive the modulator cell (ring, match and loop) drive path B's controls with the same
waveforms as path A's, half a period later, as the latches pass them. The clock generator's bench now
loads each true phase line with two hold and three integrate inputs of the DACs and four sequencer
clock inputs (the sequencer's flip-flops and clock gate on phi1, its latches on phi2), and each
complement line with the DAC's two hold-complement inputs, which it had left out since the transistor
DAC took HOLDB. The clock rows moved by less than 10 ps (``signoff sim clockgen`` at each corner,
schematic): the shortest gap is 5.328, 7.491 and 4.203 ns, the longest 7.13, 7.529 and 7.709 ns and the
early lead 2.886, 3.839 and 2.318 ns at tt, ss_cold and ff_hot, with no skew.

.. list-table:: CPU seconds of one ngspice thread for 4 us of the modulator deck, six runs at once
   :header-rows: 1

   * - Corner
     - Latches in the DACs (577 transistors)
     - Latches in the sequencer (529)
   * - tt
     - 116.6
     - 112.4
   * - ss_cold
     - 127.1
     - 120.2
   * - ff_hot
     - 112.8
     - 105.2

The Newton iterations were the same within 0.3 %, so the saving of 4 to 7 % comes from the device
count, 8 % lower. Runs that share the machine differ by a few percent (see the tie cells below), so
the figure is a rough one. Both decks carry the clock points cut to 10 ns.

The bench's six tie cells (four transistors each) were also tried as one tie cell on all six controls.
Paired 4 us runs gave 92.1 against 93.4 s at tt, 100.5 against 104.2 s at ss_cold and 78.9 against
76.1 s at ff_hot, within the few percent by which runs sharing the machine differ, so each control
keeps its own tie cell and route, as it has its own driver in the sequencer.

Comparator bench load
---------------------

The comparator bench loaded Q with the DAC latch alone and QB with 10 fF. It now loads Q as the loop
does, with 30 fF of route, the DAC's decision latch, the output buffer with 20 fF on its pin and the
sequencer's flip-flop, and leaves QB unloaded. The delay at 1 mV beyond the offset went from 0.43,
0.90 and 0.26 ns to 0.54, 1.08 and 0.34 ns at tt, ss_cold and ff_hot, and the old DAC under the new
load gives the same figures, so the change comes from the load. The offset sigma of 30 samples is
4.26 mV (4.29 mV before). At the crossings the delay is 0.36 to 1.06 ns, against 0.27 to 0.89 ns
before. The rows keep a margin of about nine times, so the output devices keep their sizes.

Clock generator bench load
--------------------------

The clock generator's testbench loaded every phase line with 150 fF. It now loads each line with copies
of what it drives in the loop: the switch transistors with their channels on VCM, the DAC and sequencer
inputs as inv_1-sized gates, and 50 fF of route. P1 and P2 each carry 25.7 um2 of gate, P1B and P2B
14.6 um2, P1E and P2E 15.2 um2, and P1EB and P2EB 9 um2. The new DAC's inputs on P1 (eight latch clock
gates and the MID gate of DAC A, the INTEG gates of DAC B) are about the size of the nine inv_1 inputs
counted. The clock rows moved by less than 0.1 ns and the slowest edge went from 0.39 to 0.49 ns at
ss_cold, so the drivers keep their sizes.

.. list-table:: Clock rows with the loop's loads, before and after (``signoff sim clockgen``, schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - shortest gap between the phases (ns)
     - 5.365 / 5.323
     - 7.564 / 7.486
     - 4.231 / 4.199
   * - longest gap (ns)
     - 7.166 / 7.131
     - 7.599 / 7.522
     - 7.751 / 7.709
   * - early lead (ns)
     - 2.837 / 2.893
     - 3.773 / 3.847
     - 2.276 / 2.324
   * - skew (ps)
     - 0 / 0
     - 0 / 5
     - 0 / 0

OTA under the comparator load
-----------------------------

The OTA testbench now carries comparator A on the outputs, strobed as in the loop, with 20 fF of route
on each output and 30 fF on the decision. The comparator is latched in the holding and clear states and
precharged in the integrating state. In the first ff_hot run, source stepping left the balanced latch
metastable with both latch nodes at 0.67 V, a state that the loop never holds, and a .nodeset did not
survive source stepping. A 1 MOhm fixture now pulls one latch node towards ground while the comparator
is strobed, and carries 19 pA once the latch has decided. The bench refuses its figures if the latch is
undecided or off its precharge.

The load cost 0.4 to 0.55 degrees of differential margin and 0.1 to 0.2 degrees of common-mode margin,
and the DC gain did not move. The worst case is the clear state at ff_hot, which went from 62.5 to
61.9 degrees, so the compensation is unchanged (``signoff sim ota`` at each corner, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential margin, holding / integrating / clear (deg)
     - Common-mode margin (deg)
     - DC gain (dB)
   * - tt
     - 69.7 / 90.1 / 66.5 (was 70.1 / 90.1 / 66.9)
     - 92.5 (92.7)
     - 78.6
   * - ss_cold
     - 73.7 / 94.1 / 71.4 (74.0 / 94.1 / 71.7)
     - 93.3 (93.4)
     - 81.4
   * - ff_hot
     - 65.8 / 88.6 / 61.9 (66.3 / 88.7 / 62.5)
     - 91.4 (91.5)
     - 71.1

With the common-mode sense swapped by the planted fault, the bench refuses at tt because every state is
off its common mode, so the row ``ota_cm_phase_margin`` fails.

Lengths and steps of the whole-circuit decks
--------------------------------------------

With a 5 ns step limit the test-mode bench read all 64 decisions at tt, ss_cold and ff_hot with the
standard-cell DAC, in 1863, 1777 and 1754 s of CPU with about 51,500 accepted and 12,000 rejected time
points in 26 us. The mean accepted step of 0.5 ns shows that the clock edges set the step, not the
limit, so the saving against the 1 ns deck is small and was not measured on a quiet machine.

The start-up bench now stops at 11.25 us, four updates of each path after the row's 8 us, in place of
13 us. Its samples are identical to the first 41 of the 13 us run, the common modes settle within
1.25 us and stay within 5.6 mV of VCM to the end, and the settling time is unchanged (0.75, 1.0 and
1.25 us at tt, ss_cold and ff_hot). Its CPU time fell from 949, 885 and 966 s to 795, 791 and 766 s.
The bench keeps its 1 ns step, because a 5 ns step moved the sampled common modes by up to 5 mV on the
extracted core.

The ring bench now rings for 16 updates of each path in place of 32, so its deck runs 13 us in place
of 21. With the transistor DAC the two lengths gave r = 0.99853 / 0.99853 against 0.998576 / 0.998578
at tt, 0.99876 / 0.99876 against 0.998773 / 0.998775 at ss_cold and 0.99760 / 0.99759 against
0.997609 / 0.997603 at ff_hot, and centre errors under 2e-4 % (``signoff sim ring`` at each corner,
schematic core, no wiring). The fit moves by at most 5e-5, against 0.24 % of margin to the row at
ff_hot. The ring fault reruns this deck at every corner, so the faults group gains as much.

With the clock points cut to 10 ns after each edge, the ring bench now rings for 12 updates of each path,
and its deck runs 11 us. Against 16 updates it gave r = 0.99849 / 0.99850 against 0.99853 / 0.99853 at
tt, 0.99874 / 0.99875 against 0.99876 / 0.99876 at ss_cold and 0.99759 / 0.99757 against 0.99760 /
0.99759 at ff_hot (``signoff sim ring``, schematic core, no wiring), so the fit moves by at most 4e-5,
and its CPU time fell from 300, 310 and 298 s to 255, 276 and 238 s with six runs sharing the machine.
The model's block benches already ran the deck with 12 updates, and now take the deck as it is.

OTA common-mode margin
----------------------

The first OTA reached only 13 to 17 degrees of common-mode margin in the holding and clear states at tt.
Its NMOS cascode gate was built from the tail, so the pair's drains followed the summing nodes' common
mode, which bootstrapped the Miller capacitors for common mode (about 40 degrees). The pole at the
common-mode mirror's gate added the rest. The cascode gate now rests on a replica of the pair with its
gate on VCM, and the mirror is 3u/0.5u with a 1u/0.5u diode. The margin is now above 90 degrees at
every corner.

The differential margin at ff_hot was 58.7 degrees in the clear state. The Miller capacitors went from
0.35 to 0.40 pF, which gives 63.6 degrees and lowers the integrating crossing from 9.0 to 7.9 MHz. A 9:1
output replica gave 1.9 degrees for 5.6 uA more and was dropped.

OTA testbench operating point
-----------------------------

At ss_cold Newton iteration, gmin stepping and source stepping all fail for the OTA testbench, and
ngspice falls back to a transient operating point. Under that fallback the inductors meant as DC paths
never conduct and the PULSE gate sources sit at their t = 0 level. The testbench now uses 1 MOhm DC
paths (at most 2 % of the impedance that they shunt at the crossings), gate sources that stay flat
unless the clocked settling run asks for them, and node sets for the starting guess. The gmin check then
found the level-shift refresh switches of ``ota_core`` with floating gates, because the phases had not
been passed into the new subcircuit. They are now.

Pole radius at ff_hot
---------------------

The ``ring`` bench gave r = 0.9921 per update at ff_hot (0.9958 at tt, 0.9982 at ss_cold). The loss
split into a holding-phase part, where the output drifted while the summing node stayed put (0.47 % at
ff_hot), and an integrating-phase part (0.29 % at ff_hot), of which finite gain explained 0.23 %.

The holding-phase loss came from the comparator. Its strobe followed the early phase, so it rose within
0.1 ns of the DAC opening the top-plate switches between CI, 2CF and the summing node. The StrongARM's
kickback moved the outputs by about 29 mV, which reached the summing node through CF while those
switches were still on, and the charge that moved onto CI and 2CF was trapped when they opened. A ring
run with probes on the summing nodes showed all of the lost charge leaving through those switches in the
first 8 ns of the phase, and a single path with an ideal strobe lost 1.5 % with the strobe before the
switches opened and nothing with it 3.5 ns later. The strobes now follow the late phases (STA after
P2, STB after P1). They still fire in the gap before the next phase, 4.1 ns after P2E at ss_cold.

The remaining loss was finite gain, and the gain that the clocked resonator saw (65.5 dB at ff_hot)
was lower than the ``ota`` bench's 71 dB. The OTA's NMOS output gate floats on its level-shift
capacitor, and that transistor's gate-drain capacitance fed the output swing back onto the gate, which
kept only 13 % of the first stage's signal. The level-shift capacitors went from 0.2 to 0.6 pF, with
the refresh capacitors from 40 to 120 fF and their switches from 0.5 to 1.5 um, so that the shift still
settles at the same rate. The gate now keeps 56 % of the signal and the effective gain is about 68.5 dB.

After both changes the ``ring`` bench gives r = 0.99856 at tt, 0.99880 at ss_cold and 0.99753 at
ff_hot for each path, within the 0.3 % of the worst-corner budget. The OTA rows stay met, with the
differential margin at ff_hot 1.1 degrees lower (62.5 degrees). Note that the ``ota`` bench's DC path
holds the level-shift node, so its gain reads about 2.5 dB above what the clocked resonator sees; the
``ring`` bench is the one that shows the gain's effect on the loop.

Run times
---------

The table gives each bench's CPU time in the clean-clone CI run of commit 4b01dd0 (``.ci/run`` with
an empty HOME and a read-only copy of the shared folder beside the clone, eight cores). Each figure is
ngspice's own analysis time from the run's log, summed over the decks of the run, with eight to
fourteen runs sharing the eight cores, which inflates CPU time against a quiet machine. In that run the
modulator bench stopped after its loop deck had finished, in the short run of the idle sequencer (see
Channel names of the modulator bench), so its loop figure is complete but it printed no rows.

.. list-table:: CPU seconds per corner, schematic core, no wiring
   :header-rows: 1

   * - Bench
     - Simulated
     - tt
     - ss_cold
     - ff_hot
   * - modulator, loop deck (315,000 time points a corner, 18 % rejected)
     - 138 us
     - 3649
     - 3665
     - 3625
   * - modulator, with the model's block benches beside the loop
     -
     - 3980
     - 4013
     - 3985
   * - testmode (whole top cell with the sequencer, 5 ns step limit)
     - 26 us
     - 1646
     - 1656
     - 1671
   * - startup (whole top cell)
     - 11.25 us
     - 674
     - 694
     - 688
   * - ring (16 updates of each path)
     - 13 us
     - 500
     - 519
     - 321
   * - model (block benches; the model itself takes seconds)
     -
     - 368
     - 343
     - 360
   * - loop
     - 14 us
     - 413
     -
     -
   * - match, 30 samples (108 s each on average)
     - 4.5 us each
     - 3248
     -
     -
   * - comparator, 30 samples (7 s each, last analysis only)
     -
     - 202
     -
     -
   * - clockgen
     -
     - 86
     - 80
     - 76

The faults group took 768 s of wall time after the spec group: the ring fault's deck 780 s and the
model fault's block benches 736 s of CPU, each stopping at its first corner, which fails its row. The
whole ``.ci/run`` took 74.7 minutes of wall time and 29,600 s (492 minutes) of CPU, against 106 minutes
and 687 minutes of CPU before the transistor DAC, the shorter ring and start-up decks and the loaded
benches. The modulator's loop deck took 61 minutes of CPU a corner against 72 before, 15 % less in this
loaded run against the 23 % of the quiet 4 us runs, and it alone sets the spec group's length, so CI
misses its 60 minutes and the specification's aim of 30 (``signoff/pending``, row ``ci_time``). The
second clean-clone CI run, of commit 8cc7246 with the bench fixed, passed (SIGNOFF PASS for both
configurations) in 81.4 minutes and 527 minutes of CPU, with the spec group at 66.5 minutes, the faults
group at 14.6 and the loop decks at 3920, 3823 and 3800 s with the same time points as in the first.

Run of the control latches in the sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 0c50a2e (control latches in the sequencer, clock points to 10 ns,
ring deck at 12 updates) passed, SIGNOFF PASS for both configurations, in 88.7 minutes of wall time and
582 minutes of CPU, with the faults group at 832 s. The modulator's loop deck took 295,587, 299,524 and
292,894 time points at tt, ss_cold and ff_hot, 6 % fewer than before, but 4308, 4367 and 4007 s of
CPU, more than the 3920, 3823 and 3800 s of the run of commit 8cc7246. Every other bench also took 10 to
38 % more CPU time than in that run for the same or a shorter deck (test mode 1985 against 1646 s, start-up
928 against 674 s, match 3661 against 3248 s at tt), so the machine ran slower under load in this run,
and CPU seconds of two CI runs on a shared machine differ by more than the saving measured here.

.. list-table:: CPU seconds in the CI run of commit 0c50a2e, schematic core, no wiring
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - modulator, loop deck
     - 4308
     - 4367
     - 4007
   * - modulator, with the model's block benches beside the loop
     - 4745
     - 4772
     - 4474
   * - testmode
     - 1985
     - 2083
     - 1930
   * - startup
     - 928
     - 934
     - 877
   * - ring (12 updates of each path)
     - 540
     - 565
     - 351
   * - model (block benches)
     - 446
     - 454
     - 442
   * - loop
     - 441
     -
     -
   * - match, 30 samples
     - 3661
     -
     -
   * - comparator, 30 samples
     - 197
     -
     -
   * - clockgen
     - 90
     - 87
     - 95

The ring fault's deck took 779 s and the model fault's block benches 776 s, each stopping at its first
corner.

Run on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit f8bbc05 (``.ci/run``, empty HOME, read-only shared folder beside it,
eight cores) simulated the drawn core, extracted, in every whole-circuit bench and the ``ota`` bench.
It took 103.6 minutes of wall time and 647 minutes of CPU, and failed: ``signoff/resonator.toml``
passed (SIGNOFF PASS), and every row of ``signoff/mesring.toml`` was met at every corner except the
pending differential margin of the drawn OTA (41.1 degrees worst, at ff_hot), but the planted sense
swap left ``ota_cm_phase_margin`` with no value rather than a failing one, because the drawn-OTA bench
stops on its loop-gain measure when the outputs have left their common mode, so the fault was not
counted as caught. The summary of that run printed each figure's worst corner only, and its
per-corner reports were not kept: the demodulated error was at most 0.057 dB, the worse I or Q
component at most 0.380 dB (ss_cold), the model's SNDR at least 52.2 dB (ss_cold), the pole radius at
least 0.99752 (path A, ff_hot), the OTA's common-mode margin at least 76.7 degrees, the start-up at most
1 us, the path mismatch -0.155 to +0.128 % (mean +/- 3 sigma of 30 samples at tt) and the power 159.0 uW
at tt.

The clean-clone CI run of commit 65ff6ef (the same bench, eight cores, empty HOME) passed with exit 0 in
107 minutes, the spec group of ``signoff/mesring.toml`` taking 85 minutes and its faults group 21.4. It
gave SIGNOFF PASS for ``signoff/resonator.toml`` and SIGNOFF OPEN for ``signoff/mesring.toml``, whose two
misses were the pending differential margin of the drawn OTA and the uncaught sense swap. Figures of
that run, extracted core:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - demodulated error (dB)
     - 0.042
     - 0.057
     - 0.046
   * - demodulated I and Q, the worse (dB)
     - 0.230
     - 0.380
     - 0.180
   * - demodulated phase error (deg)
     - -1.20
     - -2.08
     - -0.86
   * - model gap (dB)
     - 0.042
     - 0.060
     - 0.064
   * - model SNDR (dB)
     - 54.0
     - 52.2
     - 55.4
   * - OTA differential margin, clear state (deg)
     - 47.3
     - 57.5
     - 41.1
   * - OTA differential margin, holding state (deg)
     - 56.9
     - 63.4
     - 52.7
   * - core radius error, worse path (%)
     - 0.125
     - 0.112
     - 0.256
   * - modulator deck, ngspice CPU (s)
     - 4993
     - 4909
     - 4916
   * - power (uW)
     - 159.0
     -
     -

The drawn core's area in that run was 347,750 um2. The modulator's loop deck took 304k, 303k and 310k
time points at tt, ss_cold and ff_hot, 19 to 20 % of them rejected.

Run of both drawn OTAs
~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 0c767c1 (``.ci/run``, empty HOME, a copy of the shared folder beside it,
eight cores) passed with exit 0 in 76 minutes: SIGNOFF PASS for ``signoff/mesring.toml`` (29 of 29 spec
items, 4 of 4 faults caught) and for ``signoff/resonator.toml``. The spec group of
``signoff/mesring.toml`` took 4063 s and its faults group 500 s, 8.3 minutes against the aim of 8. Every
OTA row was met at every corner for the worse of OTA A and OTA B (65.97 degrees of differential margin at
ff_hot the least), and the planted common-mode sense swap was caught. The modulator's loop deck took
3960, 3954 and 3981 s of ngspice time at tt, ss_cold and ff_hot with 301,259, 302,805 and 308,044 time
points, 19 to 20 % of them rejected, against 4993, 4909 and 4916 s in the run of commit 65ff6ef. The
ngspice runs of the whole CI took 34,600 s (577 minutes) of CPU. The run of commit 7823593 before it, the
same circuit with the 1 us ramp in the test-mode deck, took 76 minutes and failed only ``test_mode`` at
ss_cold (see Test-mode supply ramp at ss_cold).

.. list-table:: ngspice CPU seconds in the CI run of commit 0c767c1, extracted core
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
   * - modulator
     - 4550
     - 4577
     - 4553
   * - testmode
     - 1796
     - 1851
     - 1866
   * - startup
     - 858
     - 836
     - 813
   * - model
     - 895
     - 908
     - 878
   * - ring
     - 481
     - 485
     - 334
   * - ota
     - 413
     - 408
     - 301
   * - loop
     - 372
     -
     -
   * - clockgen
     - 58
     - 57
     - 56
   * - comparator
     - 4
     - 4
     - 4
   * - match, 30 samples at tt
     - 3278
     -
     -
   * - comparator, 30 samples at tt
     - 134
     -
     -
   * - core (signoff/resonator.toml)
     - 520
     - 538
     - 546
   * - fault cmfb_sense_swap, three corners
     - 421
     -
     -
   * - fault open_2cf_unit_model, three corners
     - 1242
     -
     -
   * - fault open_2cf_unit_ring, three corners
     - 562
     -
     -
   * - fault sequencer_63_decisions, three corners
     - 0
     -
     -

The model bench's figure includes its two OTA decks, comparator, ring and match sample, and the
modulator bench's its block benches beside the loop deck. The faults group ran each fault's bench at
all three corners.

Earlier runs
~~~~~~~~~~~~

In an earlier clean-clone CI run, with the 5 ns step and the model's block benches beside the loop, the
modulator bench took 65 to 66 minutes of CPU per corner, the spec group of ``signoff/mesring.toml`` 75
minutes and its faults group 23.5 minutes after it, 98.7 minutes for the whole run. That is at the edge
of the 100-minute budget, and the faults that rerun the ring and model benches are where time can be won.
The landing run of the same head took 102 minutes.

signoff shares a run's cores among the faults of its faults group, so with eight cores each of the four
faults gets two, and the ring and model faults run their three corners in two rounds of about 12 minutes.
A CI run with ``-j 12`` for the mesring run, so that each fault would get three, was stopped after 70
minutes: with 13 runs on eight cores the modulator bench had taken only 2500 s of CPU of its 3900 s, and
the whole run would have passed 110 minutes. ``make signoff`` gives each run the machine's cores again.

The ring deck now takes a 5 ns step limit in place of 1 ns. At tt and ff_hot it gave the same radius
within 7e-6 (0.998563 against 0.998556 at tt) with 27 % fewer time points, and its end-of-phase
settling figure moved from 0.0033 to 0.0028 % at tt, because fewer points fall near the phase's end. The
ring and model faults and the model's block benches run the same deck, so the faults group is shorter.

The modulator deck with reltol=1e-3 in place of 1e-4 took 30 % fewer time points in a 4 us run at each
corner, but the whole run at tt stopped with 'Timestep too small' (trouble with node vdd) at 9.0 us.
The bench keeps 1e-4.

The clean-clone CI run of this state (``.ci/run``, eight cores, nothing else running after its first 20
minutes) passed in 107 minutes: the spec group of ``signoff/mesring.toml`` took 86.5 minutes and its
faults group 19.3 minutes. The modulator bench alone took more than 76 minutes of CPU a corner, against
the 65 to 66 minutes of the earlier run, on the same circuit and deck. CI is still over its 100 minutes.
The test-mode bench (three runs of 30 to 37 minutes at a 1 ns step) and the match bench (30 samples of
about two minutes) are the next places to win time.

Three more settings of the modulator deck were timed in 4 us runs at tt on the merged extracted core,
with six runs sharing the machine: trtol=15 and reltol=2e-4 each took 9 % less CPU time than the bench's
settings (88.5 and 89.1 s against 97.7 s alone), and a 10 ns step limit none (100.3 s). Neither 9 % is
worth the risk of another late 'Timestep too small', so the deck keeps its settings. The test-mode deck
at a 5 ns step limit read 64 of 64 decisions at every corner on the extracted core in the CI run above,
but went back to 1 ns with the schematic core, on which 5 ns has not run; the start-up deck stays at
1 ns (see Start-up on the extracted core).

The first test-mode runs stopped at the 30-minute default limit of a bench while ten runs shared the
machine, so the bench now has 60 minutes. They then failed their measures because the deck's vectors
``tvalid``, ``tdoa`` and ``tdob`` shadowed the nodes of the same names, the trap already met in the
loop bench. The vectors were renamed. The bench then read 64 of 64 decisions at each corner, in 30 to 45
minutes of wall time per run with ten runs on the machine, so its limit is now 90 minutes.

Channel names of the modulator bench
------------------------------------

The modulator bench reads ngspice's output through a pipe, so that it can show the loop deck's
progress, and waits for a flag that the pipe's reader sets at its end. The first CI run with this code
stopped at every corner after the loop deck had finished, with 'child killed: write on pipe with no
readers' from the short run of the idle sequencer. Tcl had given the second pipe the channel name of the
first, whose flag was still set, so the bench closed the second pipe at once. Each flag is now cleared
when the pipe is opened and when it is read, and a test script that runs three decks in a row through
the same procedures passes.

Clock gaps
----------

``make clock-gaps`` runs the ``testmode`` bench at tt with CK2-to-CK1 gaps of 0, 5 and 10 ns. It read 64
of 64 decisions at each gap (schematic).

Whole modulator under mismatch
------------------------------

``make mismatch`` runs the modulator bench at tt on the drawn core, extracted, with three fixed mismatch
seeds (``mismatch/modulator.toml``, the kit's mismatch sections, seeds 1 to 3). Its run of commit
be0e175, before the phase lines were shielded, met every row in every sample:

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - demodulated magnitude error (dB)
     - 0.0235
     - 0.0306
   * - demodulated I and Q, the worse (dB)
     - 0.2035
     - 0.2078
   * - model, with no mismatch, against the transistors (dB)
     - 0.0127
     - 0.0593
   * - supply power (uW)
     - 162.4
     - 168.6

Each sample's loop deck took about 4130 s of CPU with 303,000 to 305,000 time points, three samples
sharing the machine with other runs.

Mismatch samples that stop
--------------------------

Two of the 30 fixed-seed mismatch samples of the ``match`` bench (samples 2 and 6) stopped with
'Timestep too small' at a clock edge, with the dense clock points in place. The remaining 28 samples gave
mean +/- 3 sigma of -0.16 to +0.16 %. With the phase-line loads and the control edges moved among the
clock's points (see the section on the phase edges), all 30 samples ran: gain mismatch from -0.095 to
+0.095 %, sigma 0.052 %, mean +/- 3 sigma from -0.159 to +0.155 % (schematic, ``signoff sim`` of the
``match`` bench at tt).

Block currents in the modulator bench
-------------------------------------

The first CI run with supply meters on every block simulated the modulator to the end at all three
corners and then stopped in the bench's Tcl: ``dict incr`` added the second comparator's current to the
first one's, which was no integer. The sum is now kept with ``dict set``. The committed bench code was
run again on the three finished simulation records, and it gave every figure (demodulated error 0.001,
0.022 and 0.008 dB, model gap 0.009, 0.016 and 0.015 dB, power 151.6 uW at tt).

Drawn resonator core
--------------------

``layout/resonator.tcl`` draws the core in Magic from the kit's device generators: OTA A and OTA B as
mirror images on either side of one array of 32 cmim units in a ring of 28 dummies, with the switches of
each path beside it and each path's vertical spines on its own side of the array. The core is 793.5 x
431.3 um (336,879 um2). The array cell is 267.5 x 270.0 um with its channels, and its 6 x 10 grid of units
spans 203.0 x 265.9 um. These failures were met on the way:

- The generator gave two different devices the same hashed cell name, so one overwrote the other. Each
  generated cell is renamed at once.
- The generator's gate via on a 0.13 um gate sat 0.118 um from the stripe's Metal2 (M2.b). Gates are
  now drawn without it and taken down on Metal1 to a via of the script's own.
- The Metal1 stripes of the 0.3 um device were under the minimum area (M1.d). Each stripe gets a Metal1
  patch.
- With the gate via off, the gate label moves onto the gate, so placing devices by labels went wrong.
  Devices are placed from their contact boxes.
- The schematic's estimated wire loads count as ideal elements in LVS. The core's schematic has none;
  the loads on its outputs, references and input moved to the modulator cell, where those routes run.
- Every track first ran to spines at the far right, which gave each summing node 500 fF, 240 fF between
  the two summing nodes of a path and 93 fF across paths. Each path's spines now stand beside its own
  side of the array, and the summing-node load fell to about 130 fF.
- Tracks ordered by name put a CI top plate beside its output (32 fF). They now take a rank set in
  the script, outputs first with VSS between them and free tracks around summing nodes and top plates.
- Each reset switch's output stub ran beside its summing-node stub (about 2 fF). Outputs take the first
  tracks, side n is mirrored and path B mirrors path A.
- The n-side OTA nets were ranked right after OUTN, so 20.5 fF of negative feedback sat on the floating
  gate of the output stage. The output gates are now ranked beside VDD with free tracks around them
  (0.6 fF).
- Path A's switches sat about 150 um from its slot of the array, so path A was the worse path. They now
  end at slot A, as path B's start at slot B, and the two paths' nets of the same role share one track
  height in each channel. The script stops if the two spans come within 2 um.
- The generator's switch device puts 0.23 to 0.35 fF between its own stripes. The reset switches are
  drawn with bare stripes and one via near the top of each (0.10 to 0.15 fF).

Runs of the core bench at ff_hot on copies of the extracted netlist, each with one class of capacitors
removed, showed where the radius goes. The summing-node-to-own-output coupling moves r by about 0.22 %
for each fF, the 2.9 pF on inner OTA nodes by 0.05 % in all, and the cross-path coupling not at all.
Removing a class that holds plate fringe skews the ratio of CF to 2CF, because the fringe only cancels
while it stays on every unit.

Each reset switch now stands next to the 2CF switch that takes the opposite output, so its
summing-node stripe couples to both outputs about equally and the two couplings cancel in the
differential signal. The extracted netlist (``signoff extract``) gives 3.95, 4.05, 3.95 and 4.04 fF
between each summing node and its own output (sumap-OUTAP, suman-OUTAN, sumbp-OUTBP, sumbn-OUTBN), and
0.88 to 0.96 fF to the same path's opposite output. Of the own-output coupling, about 3.0 fF is the
plate fringe that Magic puts on every unit, which scales CI, CF and 2CF alike and drops out of the
radius. The net differential excess over it is -0.04 to +0.13 fF a side, within the 0.3 fF budget of the
plan. The cancellation rests on the two wiring couplings matching, and a 20 % spread on about 1 fF would
move r by about 0.05 %. The two paths' summing nodes couple by 2.30 fF. The extracted wiring holds
6172 fF in all (8300 fF before), and each summing node carries 111 to 124 fF.

With attempt 3 below, the core bench (``signoff/resonator.toml``) gave a radius error of 0.457 % at tt,
0.429 % at ss_cold and 0.723 % at ff_hot on the extracted core, against 0.161 % at tt and 0.305 % at
ff_hot on the schematic. That extracted netlist with its wiring capacitors removed gave 0.170 % at tt, so
the drawn wiring cost 0.3 to 0.4 %. The attempts on the core bench were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Radius error
   * - 1
     - first drawing, every track to spines at the far right
     - 0.688 % at tt
   * - 2
     - tracks ordered by name
     - 0.844 % at tt
   * - 3
     - each path's spines beside its own side, tracks in a rank set in the script, reset stubs mirrored
     - 0.457 % at tt, 0.723 % at ff_hot
   * - 4
     - the OTA's level shift three times larger (a schematic change, see the pole radius)
     - 0.399 % at tt, 0.588 % at ff_hot
   * - 5
     - OTA spines at the start of each row, output gates beside VDD, path A's switches at slot A,
       reset switches bare and beside the opposite 2CF switch
     - 0.214 % at tt, 0.196 % at ss_cold, 0.362 % at ff_hot

Attempt 5 meets the row at every corner (``signoff run signoff/resonator.toml``, extracted, SIGNOFF
PASS). A 4 us run of the modulator deck at tt then took 133 s of CPU on the extracted core against 93 s
on the schematic, with about the same number of time points (6391 against 6205), so each point cost 1.4
times as much: about 94 minutes a corner for the modulator bench, against 65, more than CI allows.

Cause: the layout splits each wide device into fingers (a 12u/2u mirror into twelve 1u/2u devices, a
20u/0.25u output device into eight), and Magic extracts every finger as an instance of its own: 374
transistor instances against the schematic's 248, each a PSP evaluation at every Newton iteration.

Fix: ``make extracted`` takes Magic's extraction (``signoff extract``) and merges the fingers that share
gate, bulk, drain and source and have the same model and sizes into one instance with m = N
(``scripts/merge_extracted.tcl``, ``tcl/parallel.tcl``, tested in ``tests/parallel.test``). Each merged
instance has the fingers' mean as, ad, ps and pd, so its junction area and perimeter are the fingers'
total, and the kit's MOS subcircuit divides its mismatch by sqrt(m w l), as for the separate fingers.
Every wiring capacitor stays. The merged netlist has 248 transistors. ``signoff/resonator.toml`` names
it as the resonator's ``extracted`` netlist, so its run checks it against the schematic by LVS (308
devices and 45 ports match) and its wiring (6172 fF, all of Magic's), and its core bench simulates it
(333 s for the three corners in the last CI run, against 741 s on the unmerged extraction). The same 4 us
modulator run at tt took 97.7 s of CPU on the merged netlist against 92.6 s on the schematic, and gave
the same decisions as the unmerged extraction, with the supply current within 77 nA (runs outside CI,
one ngspice thread each).

The whole-circuit benches on the merged extracted core, in one clean-clone CI run (``.ci/run``, 98.7
minutes, exit 2): the ring, match, loop, start-up and test-mode benches met their rows at every corner,
and the modulator bench at tt and ff_hot (demodulated error 0.023 and 0.042 dB, components 0.208 and
0.180 dB, model gap 0.034 and 0.071 dB, power 159.9 and 205.8 uW). At ss_cold the modulator deck stopped
with 'Timestep too small' (trouble with node vdd) 0.63 us into the supply ramp, where the schematic
passes since the ramp got its points. The ring deck of the open-2CF fault, with the fault drawn into the
layout too, stopped the same way at ff_hot 4.5 us in, and so did the model bench's ring deck under that
fault, so neither fault was caught. The extracted figures of that run: pole radius A / B 0.99792 /
0.99892 at tt, 0.99804 / 0.99897 at ss_cold, 0.99649 / 0.99757 at ff_hot; ringing centre 0.016, 0.015
and 0.017 %; start-up 1, 4 and 3.5 us; path mismatch -0.286 to +0.120 % (mean +/- 3 sigma of 30
samples); test mode 64 of 64 at each corner. ``signoff/mesring.toml`` went back to the schematic core,
which stands in ``signoff/pending`` with these figures.

The first 1.2 us of the ss_cold modulator deck of that run, outside CI: on the merged netlist it stops
at 0.627 us as in CI, on Magic's unmerged extraction it passes the ramp, and on the merged netlist with
each group written as one device of the fingers' total w, as, ad, ps and pd in place of m = N it passes
too. The multiplier form is what trips the ramp at ss_cold. The summed form changes the narrow-width
terms of the fingers a little (one 12u device in place of twelve 1u ones) and has not run longer than
this; it is the next attempt for the whole-circuit benches.

The merge now writes each group in the kit's own multi-finger form, as the schematic does: one instance
with w the fingers' total, ng their count, and as, ad, ps and pd their totals (``w=12u l=2u ng=12`` for
the twelve-finger mirror). The kit's MOS subcircuit passes w and nf = ng to PSP, so that is twelve fingers
of 1 um, the drawn geometry, and it takes as and ad as given when they are non-zero. LVS matches the
merged netlist (``signoff run signoff/resonator.toml``, SIGNOFF PASS). With it the 4 us modulator deck at
ss_cold passed the supply ramp and ran to its end (83 s of analysis, ``signoff sim`` with 6 periods,
which then fails on its decision count as such a short run must), where the m = N form had stopped at
0.627 us. The whole-circuit benches therefore simulate the extracted core again.

Start-up on the extracted core
------------------------------

On the extracted core the outputs' common mode steps by about 17 mV between the two phases of each
path (0.601 and 0.618 V on path A at tt, after 10 us), where the schematic's stays within 1 mV of 0.604
V. The step sits close to the start-up row's 20 mV band, so the settling time moves with small errors:
with the bench's step limit at 5 ns it read 3.5 us at tt, with 1 ns 1 us, and the sampled common modes
of the two runs differ by up to 5 mV (runs of ``bench/startup.sp`` at tt outside CI, extracted). The
bench keeps its 1 ns step. The cause of the step in the drawn core (the sense capacitors' wiring is the
first suspect) is not found yet. In the CI run on the extracted core (see Drawn resonator core) the
start-up took 1, 4 and 3.5 us at tt, ss_cold and ff_hot, within the row's 8 us.

Phase lines in the drawn core
-----------------------------

On the extracted core the outputs' common mode stepped by 15.6 mV (path A) and 15.8 mV (path B) between
phases at tt. The step is the mean common mode of the even samples less that of the odd samples after
7 us, from the start-up bench's record. Cause: the phases, the bias and the CMFB control shared the
layout script's default rank, so ties fell to name order. That put the CMFB control spine beside P2B in
the OTA and the bias beside P1. Fix: the phases and the path switch controls (SUM, INPUT, MID, POS, NEG,
RESET and their complements) are ranked first in every channel and slot, a VSS shield track or spine
stands between them and any inner net and goes on between the OTA's port stubs in the core, and the
CMFB control and the bias keep free tracks. The layout script stops if a switched track lies within
3 um, or a switched spine within 2 um, of an inner one with no supply wire between them (with the
shields left out it stops on the spine of P2 beside OUTP). Extracted couplings, before and after:

.. list-table::
   :header-rows: 1

   * - Coupling
     - Before (fF)
     - After (fF)
   * - P1 to IBA
     - 17.61
     - 0.07
   * - P2 to IBB
     - 15.69
     - 0.11
   * - P1 to IBB
     - 3.27
     - 0.11
   * - P1B to ctrl of OTA B, P2B to ctrl of OTA A
     - 5.80
     - 0.06
   * - P1 to ctrl of OTA B, P2 to ctrl of OTA A
     - 2.02
     - 0.06
   * - INPUTA to IBA, INPUTB to IBB
     - 8.65, 8.63
     - 0.00, 0.03
   * - P1, P1B, P2, P2B to all inner nets
     - 32.6, 11.9, 25.3, 16.7
     - 6.3, 5.6, 6.2, 5.6

The summing-node couplings did not move (sumap to OUTAP 3.95 fF, suman to OUTAN 4.05 fF). The start-up
bench at tt then gave a step of 0.0 mV on path A and 1.2 mV on path B, and settled in 0.75 us against
3.5 us (``signoff sim`` of ``startup`` at tt, extracted). What is left on each main phase, about 6 fF,
comes from the switch devices' own stubs at 0.2 to 0.5 fF each, which the script's check does not
cover. The early phases keep 0.9 to 2.2 fF, mostly to their own top plates.

Path asymmetry in the drawn core
--------------------------------

Path A was the worse path after layout at every corner. The array's track order put path A's 2CF+
bottom plate three tracks from its own 2CF- top plate (tadn to badp 1.97 fF, against 0.80 fF in path
B), path A's top-plate tracks ran 16 um longer because every unit had its pins on the same side, and
path B's spines stood in path A's order and not in its mirror image. Attempt 1 mirrors path B's spine
order, flips the right half of the array, and orders each array channel as path A's top plates, path
B's bottom plates, VSS, path A's bottom plates and path B's top plates, so that the other path's group
separates each path's bottom plates from its top plates. The tadn to badp coupling fell to 0.35 fF and
tbdn to bbdp to 0.29 fF.

.. list-table:: Pole radius A / B, extracted
   :header-rows: 1

   * - Bench
     - Before
     - Attempt 1
   * - core, tt
     - 0.997916 / 0.998862
     - 0.998754 / 0.99943
   * - core, ss_cold
     - 0.998121 / 0.998996
     - 0.998883 / 0.999514
   * - core, ff_hot
     - 0.996513 / 0.997558
     - 0.997437 / 0.998186
   * - ring, tt
     - 0.99801 / 0.99897
     - 0.99877 / 0.99951

Both paths improved and the core row's error fell from 0.208 to 0.125 % at tt (0.349 to 0.256 % at
ff_hot), but path A is still worse by about 0.07 %. With every wiring capacitor of the extracted netlist
swapped between the paths, and the phases swapped as well, path A stayed the worse one (0.99821 against
0.99926 at tt, core bench on a scratch copy), and the transistors of the two paths match terminal for
terminal, so the rest of the difference does not come from the wiring capacitors. The bias, the bench's
drive and the order of the devices are the next places to look. The layout's DRC run took 497 s after
this change against 19 s before, on a loaded machine, which is not investigated.

The swap could not settle it, because it maps every capacitor between the two paths onto itself.
Attempt 2 (on the resized OTA, core bench at tt on copies of the extracted netlist and of the deck,
outside CI) looked at those couplings:

.. list-table::
   :header-rows: 1

   * - Run
     - Radius A
     - Radius B
   * - as extracted, both paths kicked
     - 0.99863
     - 0.99931
   * - every wiring capacitor removed
     - 0.998554
     - 0.998555
   * - only the 118 capacitors between path A's and path B's nets removed (83.4 fF)
     - 0.998893
     - 0.998716
   * - as extracted, path A kicked and path B held cleared
     - 0.998884
     -
   * - as extracted, path B kicked and path A held cleared
     -
     - 0.998707

The difference comes from the coupling between the paths. Each path ringing alone keeps a radius of
0.9989 and 0.9987, path A now the better one by 0.018 %. When both ring, half a period apart, the
couplings between them (summing node to summing node about 6 fF, top plates and fringe of the array a
few fF each) move the two fitted radii apart by 0.07 %. The transistors, the cmim units and each path's
own wiring match within 0.25 fF of extra CF or 2CF per side. The couplings between the paths are the
place for a third attempt, if the difference ever costs a row.

The difference fails no row: every path meets the pole-radius rows of both configurations at every
corner, and the core row's error stays under half its limit. It is therefore not carried in
``signoff/pending``, and no bench compares the two paths' radii with each other.

OTA on the drawn core
---------------------

The flat extraction joins each OTA's output devices and its output wiring in one net, so the ``ota``
bench could not open the loop there. It now runs the extracted core (``bench/ota_drawn.tcl``).
``tcl/ota_open.tcl`` moves OTA A's output PMOS and NMOS and the output plates of its Miller capacitors
onto new nodes, found by their inner nets, and moves OTA A's input gate and supply for the noise and
supply figures. The wiring, the sense capacitors, CF, the switches and the comparator load stay on the
output nets, where Tian's probes sit. Path B is held cleared. On the drawn core (phase lines shielded)
the differential margin misses the 60 degree row in the clear state at every corner, while the DC gain
and the common-mode margin pass (``signoff sim`` of ``ota``, extracted):

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential margin, holding / integrating / clear (deg)
     - Common-mode margin (deg)
     - DC gain (dB)
   * - tt
     - 56.9 / 90.5 / 47.3 (schematic 69.7 / 90.1 / 66.5)
     - 77.8 (92.5)
     - 78.6 (78.6)
   * - ss_cold
     - 63.4 / 94.5 / 57.5 (73.7 / 94.1 / 71.4)
     - 81.3 (93.3)
     - 81.4 (81.4)
   * - ff_hot
     - 52.7 / 89.2 / 41.1 (65.8 / 88.6 / 61.9)
     - 76.7 (91.4)
     - 71.3 (71.1)

The same bench on the extraction with every wire capacitor removed gives 71.4 / 90.3 / 68.9 and 94.3
degrees at tt (before the shields), within 2.5 degrees of the schematic, so the loss is the wiring's.
Each output net carries about 200 fF, 40 fF of it between OUTAP and OUTAN. With only the wiring on OTA
A's inner nets removed the clear-state margin comes back to 64.0 degrees. Attempt 1 enlarged the Miller
capacitors from 0.40 to 0.6 pF (16.3 to 20 um side) in the schematic and the layout: 72.1 / 90.2 / 64.0
degrees at tt and 69.8 / 89.3 / 60.2 at ff_hot, common-mode margin 87 degrees, the integrating crossing
from 7.5 to 5.0 MHz, and the ring bench's pole radius at tt 0.99659 / 0.99736 against 0.99877 /
0.99951. ss_cold, the core row and the ring at ff_hot were not run on it, so it is not in the design;
the row stands in ``signoff/pending``. The planted sense swap is drawn into the layout as well, and the
bench then gets no loop gain to measure at tt (run of the patched tree outside CI).

The loop gain of the clear state at tt showed why. It fell by 10 dB between 50 and 89 MHz while its
phase dropped from -158 to -188 degrees, a complex pole pair of the output stage near 65 MHz against a
crossing at 32 MHz. Without the inner wiring the pair sat near 110 MHz. Removing the wiring of one net
class at a time gave at most 5 degrees each (first-stage outputs 4.1, NMOS output gates 5.0, cascode
sources 2.8, cascode biases 1.0, common-mode sense 1.5), so no single route could be shortened to win
back the 13 degrees. Quick .ac runs of the clear state on edited copies of the extracted netlist
(with the offsets of the tt run, outside CI) then compared the circuit's levers:

.. list-table::
   :header-rows: 1

   * - Change to OTA A
     - Clear-state margin, tt / ff_hot (deg)
     - Integrating crossing at tt (MHz)
     - Extra supply of both OTAs, from the currents
   * - none
     - 47.3 / 41.2
     - 7.5
     -
   * - output stage current 4/3
     - 52.7 / not run
     - not run
     - about 30 uW
   * - output devices half as wide
     - 44.5 / not run
     - not run
     -
   * - 3 kOhm in series with each compensation capacitor
     - 52.0 / not run
     - not run
     -
   * - pair and compensation capacitors 2x
     - 62.0 / 57.9
     - not run
     - 19 uW
   * - pair and compensation capacitors 2.5x
     - 66.1 / 63.1
     - 6.7
     - 29 uW
   * - pair and compensation capacitors 3x
     - 68.7 / 66.4
     - 6.5
     - 38 uW

The pair's current and the compensation capacitors scaled together keep the GBW, while the output
poles rise against it, because their frequency grows with the capacitor that couples the output into
the cascode source. A nulling resistor did better still in combination (2x with 2.5 kOhm gave 74.2 /
65.9 degrees) but needs a resistor in the drawn core. An NMOS in triode for it spread from 53 to 89
degrees over the corners. Attempt 2 is the 3x step: an 18 uA tail, 1.2 pF capacitors, and the
common-mode amplifier's tail, pair, diodes and the PMOS loads three times larger, so that the loads
keep their current density. The first try left the CMFB pair and the loads at their old sizes, and the
loads' drop of 0.19 V put their mirror off by enough to move the output common mode 19 mV above VCM at
tt, next to the bench's 20 mV refusal, and past it at ss_cold. With them scaled the ``ota`` bench
(``signoff sim``, extracted) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Differential margin, holding / integrating / clear (deg)
     - Common-mode margin (deg)
     - DC gain (dB)
     - Integrating crossing (MHz)
     - OTA supply (uA)
   * - tt
     - 74.9 / 90.9 / 67.6
     - 89.7
     - 77.9
     - 6.81
     - 71.0
   * - ss_cold
     - 76.5 / 94.9 / 71.1
     - 91.6
     - 80.1
     - 7.10
     - 61.9
   * - ff_hot
     - 74.2 / 89.7 / 66.0
     - 89.4
     - 71.8
     - 6.63
     - 79.9

The core bench (``signoff run signoff/resonator.toml``, SIGNOFF PASS with DRC and LVS) gives radius
0.99863, 0.99892 and 0.99748 for path A at tt, ss_cold and ff_hot, an error of at most 0.252 %. Each OTA
draws 18.2 uA more at tt, about 44 uW for the two. The input noise estimate (.noise, integrating
state) fell from 105.6 to 80.2 uV at tt. The ``ring`` bench on the extracted core gives 0.99758 /
0.99838 at ff_hot, with 0.0080 % of the step left at the end of the integrating phase, and the
``startup`` bench settles in 1 us at tt.

Two crossings were run outside CI on the changed OTA (``signoff sim crossings/crossings.toml``). The
``ring`` bench on the extracted core at fast and hot with 1.08 V gives 0.99727 / 0.99807, with 0.015 %
left at the end of the integrating phase. The crossings' ``ota`` bench is the schematic OTA's, without
the drawn core's wiring: 76.2 degrees in the clear state and 70.3 dB at fast and hot with 1.08 V, and
78.9 degrees with a 5.79 MHz integrating crossing at fast and hot with slow passives.

The gmin comparison of the bench's operating point (``make gmin``) then failed. The comparator's node
qn, between two devices of its NAND latch that are both off, moved by 14.7 mV at tt (117 mV at ss_cold)
against the 10 mV allowed, while every node of the OTA moved by less than 0.5 mV. See Both OTAs on the
drawn core for the fix.

Under the planted common-mode sense swap the outputs sit at ground, and ngspice reported the
loop-gain measure that found no crossing as an error, so the bench stopped as a crashed run, which
signoff does not count as a catch. The deck now measures a loop only where it falls through 0 dB and
records a loop without a crossing as a failure, and the bench ends with no figure, and status 0, when
the deck refuses to measure. Every row of the bench then fails as not measured, as it would in a normal
run. A scratch configuration outside the project with the ``ota`` bench and this fault alone
(``signoff run --only spec,faults``) counted the fault as caught, and the unpatched bench gave the same
67.58 degrees at tt as before the change.

Both OTAs on the drawn core
---------------------------

The ``ota`` bench measured OTA A alone, while the two paths are drawn differently and the OTA rows hold
for the worse of the two. ``tcl/ota_open.tcl`` now opens each OTA's loops in turn in the same extracted
core, with path B's own phases, comparator strobe and routes, and runs the two decks side by side, one
ngspice thread each. The bench prints every figure of each OTA with the suffix ``_a`` or ``_b`` and the
row's figure as the worse of the two: the lower gain, margin and crossing, the higher supply, noise and
gmin shift. One deck, ``bench/ota_drawn.sp``, serves both OTAs, the model and the crossings, and the
schematic OTA's deck is gone. ``signoff sim`` of ``ota``, extracted:

.. list-table::
   :header-rows: 1

   * - Figure, OTA A / OTA B
     - tt
     - ss_cold
     - ff_hot
   * - DC gain, worst state (dB)
     - 77.64 / 77.64
     - 80.15 / 80.15
     - 71.85 / 71.85
   * - differential margin, holding state (deg)
     - 74.92 / 74.88
     - 76.48 / 76.46
     - 74.19 / 74.14
   * - differential margin, integrating state (deg)
     - 91.02 / 91.03
     - 94.89 / 94.92
     - 89.75 / 89.76
   * - differential margin, clear state (deg)
     - 67.58 / 67.69
     - 71.13 / 71.23
     - 65.97 / 66.09
   * - integrating crossing (MHz)
     - 6.88 / 6.90
     - 7.10 / 7.13
     - 6.63 / 6.65
   * - common-mode margin, worst state (deg)
     - 89.66 / 89.63
     - 91.63 / 91.61
     - 89.40 / 89.36
   * - supply (uA)
     - 70.96 / 70.95
     - 61.94 / 61.94
     - 79.89 / 79.88
   * - input noise, estimate from .noise (uV)
     - 80.19 / 80.53
     - 73.21 / 73.55
     - 90.51 / 90.91
   * - ngspice CPU (s)
     - 161.5 / 159.4
     - 173.9 / 181.2
     - 127.3 / 126.6

The two OTAs agree within 0.12 degrees and 0.01 dB, so the drawing of the two paths does not split
them. Against the design's own aims of 62 degrees in every state, an integrating crossing of 7 MHz and
200 uW at tt, the margins are met, while the crossing misses at tt and ff_hot (6.88 and 6.63 MHz) and
the supply power is 202.5 uW at tt (CI run of commit 0c767c1), so neither aim is met. Design review rows
38 and 39 give the reasons. OTA A's gain at tt reads 77.64 dB here against 77.91 dB before. No device changed: the
integrating state's summing nodes settle at 0.617 V in this run and at 0.589 V in the earlier one,
depending on the path that ngspice takes to the operating point, because about 11 nA leaves each
summing node through the bench's 1 MOhm DC path. That state has the lowest gain of the three, so the
row follows it. The bench does not pin the operating point further, and both values meet the row.

Under the planted common-mode sense swap both OTAs' decks refuse and the bench prints no figure, which
fails ``ota_cm_phase_margin`` at every corner (scratch configuration with the ``ota`` bench and this
fault alone, ``signoff run --only faults``).

The model's block benches run the same deck on the same extracted core with the loop-gain sweeps and
the gmin operating points left out, and take the worse OTA's DC gain and output noise. The figures equal
the full bench's at tt and ss_cold (77.6427 dB and 352.7 uV, 80.1465 dB and 318.0 uV), in about 70 s
of wall time.

The gmin comparison (``make gmin``) failed on the comparator's node qn, which sits between two off
devices of the NAND latch once the comparator has decided in the holding state, as it does in the loop.
No state of the loop drives that node, so the deck now holds qn at its precharge level through 1 MOhm
while strobed, as it already pulled op, and pulls on towards the supply as well, because with qn held
alone OTA A's latch at ss_cold decided one way at gmin 1e-12 and the other at 1e-10. Once the latch has
decided, the resistors carry no current. The largest move of any node is now 0.49, 0.45 and 8e-6 mV at
tt, ss_cold and ff_hot for either OTA, at the other path's output, against the 10 mV allowed.

Shorter ring deck and model block benches
-----------------------------------------

The ring fault's deck took 779 s of CPU and the model fault's block benches 776 s at their first corner
in the faults group of the CI run of commit 65ff6ef, so the faults group ran 21 minutes. The ring deck
now rings for 6 updates of each path in place of 12, ends with path B's last holding phase, and solves
with KLU. Six updates fit radii up to 8e-5 below those of twelve at tt and ff_hot, because a small
offset (about 0.17 mV at tt) makes the per-update ratio alternate about the decay. The error is in the
safe direction against the 0.995 limit.

Shortening the clear periods showed a settling hazard. The OTAs' level-shift refresh settles from
power-up with a time constant of about 2.5 periods, and the radius falls as it settles: at ff_hot the
deck read 2.7e-4 higher after two cleared periods and 1.2e-4 higher after six than after twelve. The
deck now clears for ten periods, which reads 0.99747 / 0.99825 at ff_hot against 0.997458 / 0.998236
after twelve. The earlier figures, with six cleared periods, were about 1.2e-4 optimistic at ff_hot.

With the default solver the ring deck stopped with 'Timestep too small' at 0.682 us, in the supply ramp,
at ss_cold on the current build, before and after the cut. With KLU it runs to its end. KLU gave the
same samples within 0.1 uV at tt and took 11 % less CPU time. The cause of the stop is not found. The
``startup`` bench at ss_cold and a 4 us run of the modulator deck at ss_cold ran through the same ramp
with the default solver.

The model bench runs the ring deck in a second ngspice process while the comparator deck and the match
sample run in the first, after the two OTA decks. Its block benches took 199 s of wall time at tt
against 474 s before (ring 122 s, comparator 39 s and match sample 91 s of CPU, the OTAs 67 and 66 s).
The ring deck took 108, 124 and 110 s of CPU at tt, ss_cold and ff_hot with six cleared periods, and 182
s at ff_hot with ten while three other runs shared the machine. Under the planted open 2CF unit the ring
deck gives radius_a 0.742 at tt and the model 15.9 dB of SNDR, so both faults still fail their rows.
The model's SNDR at tt moved from 52.21 to 51.88 dB with the new radius, gain and noise. Seeds 2 and 3 of
the same model give 52.63 and 54.61 dB, and a radius 1e-4 either way 51.92 and 52.54 dB, so the move is
within the spread of a one-bit loop of this order, and the stretch row of 52 dB is missed at tt.

Test-mode supply ramp at ss_cold
--------------------------------

The clean-clone CI run of commit 7823593 failed one row: the test-mode deck at ss_cold stopped with
'Timestep too small' (trouble with node vdd) at 0.725 us, in its 1 us supply ramp, so ``test_mode`` had
no figure there. The ring deck had stopped the same way at 0.682 us before it took KLU, and the startup
and modulator decks, which share the same ramp, ran through it. Copies of the deck cut to 1.6 us stopped
at the same point with KLU (0.758 us) and with a maximum order of 2, and got through with a 1 ns step
limit (twice the CPU time), with a 2 us ramp, and with a 0.5 us ramp, which also ran at tt and ff_hot.
The test-mode deck now ramps the supply and the bias current in 0.5 us, and each deck that includes
the shared stimulus sets its own ramp. The cause of the stop, a point of the ramp where some node of
the loop moves too fast for the solver, is not found, like that of the earlier stops at the clock edges.

Crossings
---------

The block benches also run outside CI at the crossings of the specification's ranges, with ``make
crossings``: slow and cold with typical passives, fast and hot at 1.08 V (the ring case of design review
6), each process against the other extreme of the passives, and the skewed processes sf and fs at
-20 C and 1.08 V. ``scripts/crossings.tcl`` copies the two tables below from signoff's own table and
values of the last such run, with the switch sweep added, and the status column is signoff's. A row
that is missed or not measured is taken up in the text after the tables.

.. crossings table start

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - Least
     - Greatest
     - Status
   * - Free-ringing pole radius per update, path A, loop open (transistors, resonator extracted)
     - at least 0.995, at most 1.005
     - 0.99711
     -
     - ff_hot_slow_passives
     - 0.99711
     - 0.99907
     - met on the schematic
   * - Free-ringing pole radius per update, path B, loop open (transistors, resonator extracted)
     - at least 0.995, at most 1.005
     - 0.99775
     -
     - ff_hot_slow_passives
     - 0.99775
     - 0.99982
     - met on the schematic
   * - Free-ringing centre frequency, distance from fs/4 (transistors, resonator extracted)
     - at most 1
     - 0.012179
     - %
     - ff_hot_low_supply
     - 0.010343
     - 0.012179
     - met on the schematic
   * - OTA differential DC gain under the resonator load (transistors, extracted)
     - at least 60
     -
     - dB
     -
     -
     -
     - not measured
   * - OTA differential phase margin, worst of the holding, integrating and clear states of the resonator (transistors, extracted)
     - at least 60
     -
     - deg
     -
     -
     -
     - not measured
   * - OTA common-mode loop phase margin through the switched-capacitor CMFB (transistors, extracted)
     - at least 60
     -
     - deg
     -
     -
     -
     - not measured
   * - Comparator delay from the strobe to the decision, input 1 mV beyond the offset, worse sign (transistors)
     - at most 10
     - 1.0568
     - ns
     - ss_cold_typical_passives
     - 0.35803
     - 1.0568
     - met on the schematic
   * - Shortest gap between phi1 and phi2 over CK gaps of 0 to 10 ns (transistors)
     - at least 3
     - 4.413
     - ns
     - ff_hot_low_supply
     - 4.413
     - 6.487
     - met on the schematic
   * - Longest gap between phi1 and phi2 over CK gaps of 0 to 10 ns (transistors)
     - at most 12
     - 7.577
     - ns
     - ff_hot_low_supply
     - 6.746
     - 7.577
     - met on the schematic
   * - Shortest lead of each early-falling phase over its late phase (transistors)
     - at least 1
     - 2.449
     - ns
     - ff_hot_low_supply
     - 2.449
     - 3.295
     - met on the schematic
   * - Skew between the two sampling instants (transistors)
     - at most 50
     - 5
     - ps
     - ss_cold_typical_passives
     - 0
     - 5
     - met on the schematic

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ss_cold_typical_passives
     - ff_hot_low_supply
     - ss_cold_fast_passives
     - ff_hot_slow_passives
     - sf_cold
     - fs_cold
   * - pole_radius_a
     -
     - 0.99904
     - 0.99719
     - 0.99907
     - 0.99711
     - 0.99903
     - 0.99882
   * - pole_radius_b
     -
     - 0.99972
     - 0.99796
     - 0.99982
     - 0.99775
     - 0.9997
     - 0.99952
   * - ring_centre
     - %
     - 0.010838
     - 0.012179
     - 0.011964
     - 0.010343
     - 0.010587
     - 0.011166
   * - comparator_delay
     - ns
     - 1.0568
     - 0.50219
     - 1.0374
     - 0.35803
     - 0.76353
     - 0.73159
   * - clock_nonoverlap
     - ns
     - 6.487
     - 4.413
     - 5.523
     - 5.958
     - 5.32
     - 6.146
   * - clock_nonoverlap_max
     - ns
     - 6.746
     - 7.577
     - 7.231
     - 6.75
     - 6.783
     - 7.141
   * - clock_early_lead
     - ns
     - 3.295
     - 2.449
     - 2.792
     - 3.282
     - 3.27
     - 2.849
   * - clock_skew
     - ps
     - 5
     - 0
     - 0
     - 0
     - 1
     - 2
   * - switches.switch_tau_max_ns
     - ns
     - 10.049
     - 3.9161
     - 10.049
     - 2.7882
     - 6.0829
     - 5.994

.. crossings table end

The tables are signoff's own (``make crossings`` on the drawn core, extracted, with the other blocks
from their schematics; ``spec/table.md`` and ``spec/values.csv`` of that run), and the last row is the
project's switch sweep, which has no limit. The lowest pole radius is 0.99711 at fast and hot with slow
passives, and 0.99719 at fast and hot with 1.08 V, the case of design review 6. The switches' worst
time constant is 10.0 ns at slow and cold, 25 of them in a 250 ns phase.

The ``ota`` bench gave no row figure at two of the six crossings, so signoff marks its three rows not
measured:

- At sf_cold both decks refused, because the integrating state's summing-node common mode sat at
  0.5611 V, 21 mV above VCM against the deck's 20 mV gate. The other states sat within 9 mV. Before it
  refused, the deck printed 67.88 degrees of differential margin (clear state), 79.61 dB of gain and
  87.12 degrees of common-mode margin for OTA A. The summing nodes' level in that state is set by the
  bench's 1 MOhm DC paths and the small current that leaves them (see Both OTAs on the drawn core), and
  the cause at this crossing is not found.
- At slow and cold with fast passives, OTA B's deck reported 'Transient op failed, timestep too small'
  on one operating point, after gmin and source stepping had failed, and ran on. The bench fails a run
  with an error line, so it printed no figure. OTA A's deck at the same crossing ran clean: 67.27
  degrees, 80.13 dB and 88.89 degrees.

At the other four crossings the worse OTA has at least 65.23 degrees of differential margin (fast and
hot at 1.08 V), 70.43 dB of gain and 87.61 degrees of common-mode margin, with integrating crossings of
5.56 to 7.73 MHz and at most 79.8 uA of supply (fast and hot with slow passives):

.. list-table:: ``ota`` bench at the crossings, worse of OTA A and OTA B (extracted core)
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - Differential margin (deg)
     - Common-mode margin (deg)
     - Integrating crossing (MHz)
     - Supply (uA)
   * - ss_cold_typical_passives
     - 80.14
     - 69.40
     - 90.34
     - 7.73
     - 62.0
   * - ff_hot_low_supply
     - 70.43
     - 65.23
     - 88.39
     - 6.31
     - 72.3
   * - ss_cold_fast_passives
     - no figure (OTA B's deck reported an error)
     -
     -
     -
     -
   * - ff_hot_slow_passives
     - 71.84
     - 70.86
     - 92.38
     - 5.56
     - 79.8
   * - sf_cold
     - no figure (both decks refused)
     -
     -
     -
     -
   * - fs_cold
     - 79.26
     - 67.32
     - 87.61
     - 7.51
     - 65.4

Both cases stand in ``signoff/pending`` (row ``ota_crossings``). ``make crossings`` exits non-zero while
they stand.

The comparator bench first stopped with 'Timestep too small' (trouble with node vdd) at a strobe edge at
fast and hot with slow passives, where the bench fed the comparator from its source through 0.5 Ohm
with no decoupling at all. A step limit of 0.2 ns in place of 0.5 ns got through, and so did backward
Euler steps, but the 0.2 ns step doubled the bench's CPU time and 33 runs of it slowed a CI run. The
bench now gives the comparator 20 pF of supply decoupling, its share of the chip's, and keeps the 0.5 ns
step. It then runs at every crossing (delay 0.27 ns and offset 0.25 mV at fast and hot with slow
passives) and at the three corners (0.90 ns at ss_cold, 0.26 ns at ff_hot).
