Design review
=============

Before design work, the architecture (mesring architecture) was checked against the specification by
calculation from its loop equations, budgets and timing, for ordinary operation at typical, for the
limits and mode changes, and for the budgets. Each row gives a failing case that was shown, how serious
it is, what was done, and the run that covers it. Benches named as ``ring`` or ``ota`` are rows of ``signoff/mesring.toml`` and run in CI
at every corner; a ``make`` target is a run outside CI whose last result is recorded in
``doc/design_notes.rst``.

The benches and make targets named below exist. Where a row still misses its limit, or a covering
run is not built yet, it stands in ``signoff/pending`` with its reason and best figure, and the notes
say which runs were made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - CI wired to its own side's summing node with VREFP for y = +1 gives a non-inverting branch, a
       pole near -2 and a state that rails within three updates.
     - serious
     - Every branch is wired as the polarity table of the architecture: CI crossed to the opposite
       summing node, 2CF sampling the opposite output.
     - ``loop`` bench: cleared state with the input at VCM (peak state over ten updates of each path),
       then a 0.2 V square wave at fs/4 whose decisions, demodulated by the input's sign, must be
       negative. A DC input cannot show the sign in so few updates (see the design notes). Also the
       ``modulator`` bench.
   * - 2
     - A plain 512-sample sum leaves four quantization end terms, 0.09 dB rms and up to 0.3 dB.
     - serious
     - The demodulator filters each product with two cascaded 256-sample sums, on the stream and on
       the reference alike.
     - ``tests/demod.test``, case ``sixteen-phases`` (16 tone phases within 0.05 dB).
   * - 3
     - With the sequencer on CK1 rising and a 5 ns clock gap, DA is new and DB stale at the capture
       edge, so only 32 of 64 decisions match; KICK races dac A's latch.
     - serious
     - The sequencer runs on phi1. DA is captured on phi1 falling and DB on phi1 rising, half a period
       after each changes. OPEN, KICK and CLR change after phi1 rises, half a period before dac A's
       latch closes, and always after phi2 has fallen. TDOA, TDOB and TVALID change together after
       phi1 rises and are read before CK1 falls.
     - ``testmode`` bench at every corner (64 of 64 at tt, ss_cold and ff_hot). The sweep of CK gaps
       of 0, 5 and 10 ns (``make clock-gaps``, tt, schematic) read 64 of 64 at each gap.
   * - 4
     - One cleared update with a DC input measures v = x + 2 Vos, so MOS offset swamps the
       capacitor mismatch (2.6 to 5.5 % at 3 sigma against 0.5 %).
     - serious
     - For each path two cleared updates at +x and -x in the same sample; the gain comes from their
       difference.
     - ``tests/match.test``, case ``offset-removed`` (2 mV injected offset); ``match`` bench (30
       samples at tt, row ``path_mismatch``).
   * - 5
     - A class-A second stage needs 72 to 87 uA per OTA for 60 degrees in the holding phase, which
       breaks the power row.
     - serious
     - Class-AB output stage, each OTA within its 60 uA budget.
     - ``ota`` bench in the holding, integrating and clear states at every corner; ``power`` row.
   * - 6
     - Finite gain, settling and coupling together take the radius to 0.9945 at ff_hot.
     - serious
     - Gain and settling budgets in the architecture (section Budgets); summing-node coupling under
       0.3 fF in the drawn core.
     - ``ring`` bench at every corner against ``ota`` gain at the same corner, both on the extracted
       core; the ``core`` bench of ``signoff/resonator.toml`` on the drawn core (row
       ``core_radius_error``). The crossings (``make crossings``) give the lowest radius at fast, hot
       and 1.08 V (design notes, Crossings).
   * - 7
     - The whole-circuit transient may take 13 to 90 minutes a corner.
     - serious
     - Sequencer of at most 12 flip-flops and 60 cells, clock-gated while idle; every fault aimed at a
       short bench; the modulator bench's time limit set from a measured run.
     - The modulator bench's measured run times at the three corners and the wall time of each
       clean-clone CI run, recorded in ``doc/design_notes.rst``, against the project's budget of 100
       minutes on eight cores and the specification's aim of 30 minutes (``signoff/pending``, row
       ``ci_time``).
   * - 8
     - With the switches frozen for .ac, the summing nodes and the CMFB node float and the .op
       rails the outputs.
     - serious
     - The ``ota`` bench closes each loop for DC on its own and refuses to measure unless the
       common modes are within 20 mV of VCM.
     - ``ota`` bench, which prints no figure when it refuses; ``make gmin`` (.op at gmin 1e-12 and
       1e-10, every node within 10 mV), run outside CI (design notes, OTA testbench operating point).
   * - 9
     - At ss_cold a 2 um transmission gate near 0.54 V is 7 to 11 kOhm, a 16 to 25 ns time constant.
     - serious
     - Switch widths set for a 5 ns time constant at ss_cold (CI plates 3.7 ns, 2CF 3.3 ns). The CF
       reset switch reaches 10 ns, which is left as it is because it acts only across the two periods
       of CLR (1 us, a hundred time constants) and never within one phase.
     - ``make switch-sweep``; the ``ring`` bench prints the end-of-phase settling error.
   * - 10
     - In the clear state with the top plates on the summing node, the OTA reaches only 44 to 53
       degrees.
     - minor
     - During CLR the CI and 2CF top-plate switches to the summing node stay open.
     - ``ota`` bench, clear state.
   * - 11
     - A reference aligned by -z^-2 takes the other path's samples.
     - minor
     - STF = -z^-1 with the decision instant as origin.
     - ``modulator`` bench aligns by -z^-1 and holds I and Q separately to 0.5 dB (row
       ``demod_components``, worst 0.28 dB at ss_cold).
   * - 12
     - Path A one update late mirrors the tone about fs/4 at the same magnitude.
     - minor
     - The modulator bench prints the demodulated phase against the input's.
     - ``tests/demod.test``, case ``delayed-path-moves-phase``; the modulator bench prints the phase
       error at every corner, which no row limits.
   * - 13
     - No configuration of kind analog, so a drawn array with 2 fF of summing-node coupling, or an
       LVS error, passes the schematic ring bench.
     - serious
     - The drawn resonator has ``signoff/resonator.toml`` of kind analog, with DRC, LVS, extraction
       and the core bench on the extracted netlist. Every whole-circuit bench and the ``ota`` bench of
       ``signoff/mesring.toml`` simulate the extracted core, with the parallel fingers merged.
     - ``signoff/resonator.toml`` (DRC, LVS, the planted array-unit fault caught by LVS, and row
       ``core_radius_error`` at every corner); every bench of ``signoff/mesring.toml`` that places the
       resonator.
   * - 14
     - With the tone's phase free, a path B stuck at a constant moves the magnitude by only 0.16 dB.
     - serious
     - The tone's phase is chosen so that the reference has equal I and Q, and each component is
       held to 0.5 dB on its own.
     - ``modulator`` bench, row ``demod_components``.
   * - 15
     - One TVALID over two streams that change half a period apart lets the tester pair A(k) with
       B(k-1).
     - serious
     - TDOA, TDOB and TVALID launch on CK1 rising with A0 and B0 in the first valid period; the
       tester reads on CK1 falling.
     - ``testmode`` bench, which reads all three pins just before CK1 falls (64 of 64 at every
       corner).

Review of the first landing
---------------------------

The landed blocks were also run in a top cell outside the project. Its findings, with what was done
and the run that covers each:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 16
     - Scratch configurations named decks outside the project, and the comparator and clock generator
       benches ran at no corner in CI.
     - serious
     - The scratch configurations are gone. Both benches are in ``signoff/mesring.toml`` with rows for
       delay, offset sigma, non-overlap, early lead and skew.
     - Rows ``comparator_delay``, ``comparator_offset_sigma``, ``clock_nonoverlap``,
       ``clock_nonoverlap_max``, ``clock_early_lead`` and ``clock_skew`` at every corner.
   * - 17
     - Each OTA drew about 66 uA against its 60 uA budget, leaving 5 % of margin on the power row.
     - serious
     - The OTA was resized to 51.7 uA at tt with its gain and margins kept, and the modulator bench
       prints the supply current of each block.
     - ``ota`` bench (``supply_ua``); ``modulator`` bench (``resonator_ua``, ``comparator_ua``,
       ``dac_ua``, ``clockgen_ua``, ``bias_ua``, ``sequencer_ua``, ``outputs_ua``).
   * - 18
     - A 544-sample whole-circuit run costs 45 to 65 minutes a corner, which threatens the CI time.
     - serious
     - The modulator bench runs the loop without the sequencer, whose idle power comes from a short
       run of its own. Its time limit comes from measured runs.
     - Run times in the design notes; the CI run's own time.
   * - 19
     - Open-loop runs stopped with 'Timestep too small' a few ns after clock edges.
     - serious
     - Dense source points after each clock edge in the benches, and the phase lines' wiring loads in
       the modulator cell. A run that stops fails its bench.
     - Every whole-circuit bench at every corner, and the 30 samples of ``match``.
   * - 20
     - The free-ringing radius missed 0.995 at ff_hot and left 0.13 % of margin at tt.
     - serious
     - The comparator strobes follow the late phases, so their kickback no longer reaches the
       summing node through open top-plate switches, and the OTA's level shift is three times larger.
       See the design notes, section on the pole radius.
     - ``ring`` bench at every corner (0.99856, 0.99880 and 0.99753 at tt, ss_cold and ff_hot);
       ``core`` bench of ``signoff/resonator.toml`` on the drawn core.

Review of the simulation cost and the block benches
---------------------------------------------------

A clean-clone CI run took 106 minutes, and a reading of the benches against the loop found these:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 21
     - The clock generator's bench put 150 fF on each phase line, while P1 drives about 0.35 to 0.4 pF
       in the loop. The comparator's bench loaded Q with the DAC latch alone and QB with 10 fF. The OTA's
       bench left out the comparator on its outputs. Each block was measured lighter than the loop
       loads it.
     - serious
     - Each bench now loads its block with copies of the devices and routes that it drives in the loop.
       The clock and comparator rows moved but keep their margins, and the drivers keep their sizes.
     - ``clockgen``, ``comparator`` and ``ota`` benches at every corner; the design notes give each
       figure before and after.
   * - 22
     - The two DACs built from kit cells held 312 of the loop's 701 transistors, of which 108 in latches
       that never switch in normal operation, and the cost of every whole-circuit bench follows the
       device count.
     - serious
     - Each DAC is a transistor subcircuit of 94 devices with the same function and edge order, so the
       loop has 577, and the modulator deck costs about 23 % less. A truncation tolerance of 15 would
       save 11 to 16 % more but moved the sampled states by up to 0.37 mV after the supply ramp, so it
       was not taken. The cause of the stops at the clock edges is not found after four attempts, so
       the dense clock points stay. The cut of a third is not reached.
     - 4 us runs of the modulator deck at every corner before and after (design notes, DAC in
       transistors); the CI run's CPU table; ``signoff/pending`` row ``ci_time``.
   * - 23
     - The core's schematic carries no wire loads, so the whole-circuit figures labelled "schematic,
       transistors with estimated wire loads" overstated what was simulated.
     - minor
     - The README and the datasheet label those figures "schematic core, no wiring".
     - README and datasheet tables.

Review of the changed architecture: test-control latches in the sequencer
-------------------------------------------------------------------------

The architecture was changed so that the DACs lose their OPEN, KICK and CLR latches: path A's DAC takes the
sequencer's controls directly, and path B's controls pass through three latches on phi2 in the
sequencer. The changed architecture was checked against the specification alone, and the faults below
were shown by reading and calculation. The change was then built with each fix below (design notes,
Control latches in the sequencer).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 24
     - If phi2 reaches the three latches through the sequencer's clock gate, the gate closes in the
       phi1 after test exit, before the next phi2, so OPENB stays high and path B stays open while
       path A runs closed; the same after RST_N during CLR, and from power-up, where the latches start
       at random values.
     - serious
     - The latches take ungated phi2, as the TEST synchronizer takes ungated phi1, so every phi2 loads
       them from path A's controls.
     - ``logic`` bench: latches from unknown states, RST_N in the CLR, kick, stream and hold states in
       each phase, all six controls low two periods after TEST falls; a latch on the gated clock fails
       it. ``testmode`` bench (loop closing after TEST falls).
   * - 25
     - The modulator bench ties the six controls low, which are exactly the values that a faulty
       sequencer would fail to give, so moving state-holding logic out of the DACs also moves it out of
       the bench that signs off the converter in normal mode.
     - serious
     - The ``startup`` and ``testmode`` benches run the whole top cell with the sequencer in
       transistors, and the idle sequencer's run in the modulator bench clocks the latches on phi2, so
       that their power is counted, and fails if any of the six controls leaves the low level.
     - ``startup`` and ``testmode`` benches at every corner; ``modulator`` bench (idle sequencer run).
   * - 26
     - A decoded control that glitches at a phi1 edge reaches path A's CF reset switch, which the old
       latch blocked while path A integrated.
     - minor
     - CLRA and OPENA are flip-flop outputs, and KICKA reaches only selects gated by the integrating
       phase.
     - ``logic`` bench: a path A control that changes while phi1 is low fails it.
   * - 27
     - RST_N asserted during phi2 in test mode changes path A's controls in the middle of its
       integration, which the old latch held off until the next holding phase.
     - minor
     - None beyond a statement in the datasheet: that update is lost, and the loop recovers within a
       few updates, as when TEST falls.
     - ``logic`` bench (RST_N in phi2 in each state, 20 closed-loop periods after it). Not run in
       transistors.
   * - 28
     - Naming the sequencer's second clock CK2 invites wiring the bench clock in place of phi2, which
       lets the latches pass controls during path B's integration when CK2 overlaps CK1.
     - minor
     - The sequencer's clock ports are PHI1 and PHI2, and the top cell wires the clock generator's
       phases to them.
     - ``make clock-gaps`` (not run since the change); ``testmode`` bench.
   * - 29
     - The flow's constraints declare one clock, so the flip-flop-to-latch paths on phi2 would go
       unconstrained and the hold slack would not cover them.
     - minor
     - The flow declares phi2 as a second clock with its phase and 3 ns of non-overlap, and its timing
       step fails on any unconstrained endpoint.
     - ``flow`` bench.

The same check also gave the case of one CF-reset control serving both paths half a period apart. It
does not apply to this design, because each path's DAC drives its own reset select (RESET and RESETB
in the ``dac`` cell), and the change keeps that.

Review of the drawn core in the whole-circuit benches
-----------------------------------------------------

A reading of the whole-circuit benches on the extracted core found these:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 30
     - Parallel fingers merged into one instance with m = N stop the modulator deck with 'Timestep too
       small' 0.63 us into the supply ramp at ss_cold, and one device of the summed width with ng = 1
       changes the fingers' narrow-width terms.
     - serious
     - Each group of fingers is one instance in the kit's multi-finger form: w the total, ng the count,
       as, ad, ps and pd the totals.
     - ``tests/parallel.test``; LVS of the merged netlist in ``signoff/resonator.toml``; ``modulator``
       bench at ss_cold on the extracted core.
   * - 31
     - The ``ota`` bench opened the OTA's loops at the schematic OTA's outputs, so the rows marked
       extracted never saw the drawn OTA's wiring.
     - serious
     - The bench cuts the extracted core between OTA A's output stage and its output wiring
       (``tcl/ota_open.tcl``) and opens every loop there by Tian's method, with the wiring, the sense,
       CF, the switches and the comparator on the load side. The common-mode sense swap fault is drawn
       into the layout too.
     - ``ota`` bench at every corner; ``tests/ota_open.test``; fault ``cmfb_sense_swap``.
   * - 32
     - The CMFB control spine ran beside P2B and the bias beside P1, so the outputs' common mode stepped
       by about 16 mV between phases on the extracted core.
     - serious
     - The phases and switch controls have their own rank with VSS shields beside them, ctrl and IB keep
       free tracks, and the layout script stops on a switched wire beside an inner net.
     - ``make layout``, which stops on a switched track or spine beside an inner net. No bench checks
       the step: the ``startup`` bench checks settling only, and the step of 0.0 and 1.2 mV at tt was
       computed once from its record (design notes, Phase lines in the drawn core).
   * - 33
     - The routing was no mirror image, so path A's pole radius fell about 0.1 % below path B's after
       layout.
     - minor
     - Path B's spines mirror path A's, and the array's right half and channel order are flipped. Path A
       is still worse by about 0.07 % when both paths ring, which the couplings between the paths
       cause (design notes, Path asymmetry in the drawn core).
     - No bench compares the two paths. The ``core`` and ``ring`` benches hold each path's radius to
       its rows at every corner.
   * - 34
     - The specification has the whole modulator convert under fixed-seed mismatch, which no run did.
     - minor
     - ``make mismatch`` runs the modulator bench at tt on the extracted core with three fixed seeds.
     - ``make mismatch`` (recorded in the design notes).
   * - 35
     - The model took its path mismatch fixed at 0.5 %, where the specification has it from a block
       bench at the same corner.
     - minor
     - The model bench runs one fixed-seed sample of the ``match`` deck at its corner, takes the model's
       path mismatch from it, and prints the SNDR at the 0.5 % limit as a figure of its own.
     - ``model`` bench at every corner (``sndr_db`` and ``sndr_mismatch_limit_db``).
   * - 36
     - On the extracted core the OTA's differential margin in the clear state was 47.3, 57.5 and 41.1
       degrees at tt, ss_cold and ff_hot. The wiring of its inner nets moved a complex pair of output
       poles from about 110 to 65 MHz, against a crossing at 32 MHz.
     - serious
     - The pair's tail went from 6 to 18 uA and the compensation capacitors from 0.4 to 1.2 pF, with the
       common-mode amplifier and the PMOS loads scaled alike (design notes, OTA on the drawn core).
     - ``ota`` bench at every corner (``ota_phase_margin``); ``core`` bench of
       ``signoff/resonator.toml``.
   * - 37
     - Under the planted common-mode sense swap the drawn-OTA bench stopped on a loop-gain measure with
       no crossing, a crash that does not count as a catch.
     - minor
     - The deck measures only a loop that falls through 0 dB, and the bench ends with no figure when the
       deck refuses.
     - Fault ``cmfb_sense_swap``.

Review of the changed OTA
-------------------------

The change of rows 36 and 37 was checked again against the specification alone, with the changed OTA
and its measured figures, and its cases were worked by calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 38
     - The integrating crossing fell to 6.81, 7.10 and 6.63 MHz, so linear settling to 0.02 % takes 199,
       191 and 204 ns against the 180 ns of the budget, and 5.5e-4 of the step is left after 180 ns at
       ff_hot.
     - minor
     - None in the circuit, because a faster crossing raises the clear state's crossing too. The update
       has the whole phase less its gaps, and the ``ring`` bench on the extracted core at ff_hot leaves
       0.0080 % at the end of the integrating phase, with radius 0.99758 and 0.99838.
     - ``ring`` bench at every corner (``settling_integrate_pct``, ``pole_radius_a``,
       ``pole_radius_b``); ``modulator`` bench at every corner.
   * - 39
     - Each OTA draws 71.0 uA against its 60 uA budget, and the supply power comes to about 203 uW
       against the 175 uW budget, 7.8 % under the specification's 220 uW. The stretch row is missed by
       about 83 uW.
     - minor
     - The datasheet's budget for each OTA is now 75 uA at tt, and the power row keeps the
       specification's 220 uW. The stretch row stays printed as missed.
     - ``modulator`` bench at tt (``power``, ``power_stretch``).
   * - 40
     - The fast, hot, 1.08 V crossing and the passive corners were not run on the changed OTA.
     - minor
     - Run outside CI on the schematic OTA bench at ff_hot_low_supply and ff_hot_slow_passives, and the
       ring bench on the extracted core at ff_hot_low_supply (design notes, OTA on the drawn core).
     - ``make crossings`` (recorded in the design notes).

Review of the drawn OTA's record
--------------------------------

A clean-clone CI run of commit 65ff6ef and a reading of the whole record found these:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 41
     - The wiring of the first stage's outputs (v1p, v1n, 145 fF) and of the output gates' level-shift
       nodes (ngp, ngn with the refresh plates, 214 fF) took the drawn OTA's clear-state margin to
       47.3, 57.5 and 41.1 degrees at tt, ss_cold and ff_hot. Removing either class from the
       extraction gave back 4 and 10 degrees at tt.
     - serious
     - The circuit carries the wiring (row 36): the tail and the compensation were scaled so that the
       non-dominant pair stays above the clear-state crossing with the drawn wiring. The layout of v1
       and ng is unchanged.
     - ``ota`` bench at every corner on the extracted core (``ota_phase_margin``).
   * - 42
     - Only OTA A was measured on the drawn core, while the two paths are drawn differently and the
       rows hold for the worse OTA.
     - serious
     - The ``ota`` bench opens each OTA's loops in turn in the same extracted core and prints each
       OTA's figures and the worse of the two as the row's figure.
     - ``ota`` bench at every corner; ``tests/ota_open.test``.
   * - 43
     - The planted common-mode sense swap stopped the drawn-OTA bench with an error, which signoff
       counts as a crash and not as a catch.
     - serious
     - The deck measures only a loop that falls through 0 dB and refuses to measure when the common
       modes leave VCM, and the bench then exits with no figure, which fails the row.
     - Fault ``cmfb_sense_swap`` on row ``ota_cm_phase_margin``, caught in the clean-clone CI run of
       commit 0c767c1.
   * - 44
     - The model took its OTA gain and noise from the schematic OTA's bench while its ring deck ran the
       drawn core, and the two OTA decks kept the same body twice.
     - minor
     - The model's block benches run the drawn-OTA deck on the same extracted netlist and take the worse
       OTA's gain and noise, and the deck body is kept once.
     - ``model`` bench at every corner (``gain_db``, ``noise_ota_uv_estimate``).
   * - 45
     - The test runner ignored skipped tests, so a test that needs the build could never fail without
       it; the crossing script judged the limits itself; the Makefile did not export PDK_ROOT to Yosys.
     - minor
     - A skipped test counts as a failure; the crossing table is taken from the table that
       ``signoff sim`` writes; PDK_ROOT is exported.
     - ``make test``; ``make crossings``; ``make sequencer`` with PDK_ROOT unset.
