mesring datasheet
=================

mesring is the IF digitizer of a low-power radio chip. It is a second-order bandpass delta-sigma
modulator centred at fs/4, which converts a 1 MHz IF over 1 MHz +/- 7.8 kHz at 4 MS/s (OSR 128). It is
built in IHP SG13G2 with sg13_lv devices. Two fs/2 switched-capacitor resonators work on alternate clock
phases, so that together they form one fs/4 resonator, and each path has its own StrongARM comparator
and 1-bit reference-switching DAC. A test-mode sequencer lets a production tester check the resonator
with the loop open.

::

 INP/INN --> [ resonator: path A (holds phi1, integrates phi2) ] --> comparator A --> DOUTA
             [            path B (holds phi2, integrates phi1) ] --> comparator B --> DOUTB
                   ^ ota A, ota B, cmim array        ^ dac A, dac B (1-bit reference switching)
 CK1/CK2 --> clockgen (phases, early phases, strobes)
 TEST    --> sequencer (OPEN, KICK, CLR of each path; TDOA, TDOB, TVALID)
 IBIAS   --> bias (OTA currents)

The two decision streams, interleaved with path A first, form the 4 MS/s bitstream y[n]. With
x = INP - INN and vfs = VREFP - VREFN, the stream is y[n] = -x[n-1]/vfs + e[n] + e[n-2], so the signal
transfer is -z^-1 and the noise transfer 1 + z^-2. A decision of +1 (pin high) means that the path's
differential output was positive.

The resonator core is drawn (both OTAs, every switch and one common-centroid array of 32 cmim units of
0.5 pF). The comparators, the DAC logic, the bias and the clock generator stay schematic.

.. figure:: resonator_layout.png
   :width: 640

   The drawn resonator core, OTA A and OTA B on either side of the shared capacitor array.

Pins
----

Digital pins swing from VSS to VDD. Analog levels are given at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 10 8 40 42

   * - Pin
     - Direction
     - Function
     - Level and timing
   * - VDD
     - supply
     - Supply of every block, the bias branch included
     - 1.08 to 1.32 V
   * - VSS
     - supply
     - Ground
     - 0 V
   * - INP, INN
     - analog in
     - Differential input, sampled by each path's 1 pF input capacitors at the end of its holding
       phase (path A at the end of phi1, path B at the end of phi2)
     - Common mode at VCM. Full scale (0 dBFS) is vfs = 0.4 V peak differential, so -6 dBFS is
       0.2 V peak. The benches drive each side through 200 Ohm.
   * - VREFP, VREFN
     - analog in
     - DAC references, switched onto the input capacitors in each integrating phase
     - VCM + vfs/2 and VCM - vfs/2 (0.8 V and 0.4 V). The benches drive them through 10 Ohm with
       100 pF to ground.
   * - VCM
     - analog in
     - Common mode of the input, the capacitor top plates and the OTA outputs
     - VDD/2. The benches drive it through 10 Ohm with 100 pF to ground.
   * - IBIAS
     - analog in
     - Bias reference of both OTAs
     - 10 uA drawn out of the pin
   * - CK1, CK2
     - in
     - Two-phase clock, from which the clock generator makes phi1 (CK1 high) and phi2 (CK2 high)
     - 2 MHz (500 ns period). Each clock falls 0 to 10 ns before the other rises (5 ns nominal). Edges
       of 1 ns through 50 Ohm are used in the benches.
   * - RST_N
     - in
     - Asynchronous reset of the sequencer, active low. It returns mesring to normal operation.
     - Low for reset, for one clock period or more
   * - TEST
     - in
     - Starts the test-mode sequence when it rises and closes the loop again when it falls
     - Synchronized inside, so it can change at any time. The benches change it just after CK2 falls.
   * - DOUTA
     - out
     - Decision of path A (sg13g2_buf_2)
     - Changes a few ns after CK2 falls. Capture it on the falling edge of CK1.
   * - DOUTB
     - out
     - Decision of path B (sg13g2_buf_2)
     - Changes a few ns after CK1 falls. Capture it on the rising edge of CK1.
   * - TDOA, TDOB
     - out
     - Test-mode decisions of path A and path B
     - Low in normal operation. They change after CK1 rises and hold for the period. Read them
       as CK1 falls.
   * - TVALID
     - out
     - High while TDOA and TDOB carry the test-mode stream
     - Low in normal operation. It changes after CK1 rises.

Operating conditions
--------------------

Every figure in this datasheet is given at the three corners below. The specification's range is 1.08
to 1.32 V and -20 to 85 C. The input tone of the main measurements is at 1.00390625 MHz
(fs/4 + fs/1024), -6 dBFS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
     - VCM
     - vfs
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
     - 0.60 V
     - 0.4 V
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
     - 0.54 V
     - 0.4 V
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - 0.66 V
     - 0.4 V

The clocks, references and bias are those of the pin table. The clock generator turns CK1 and CK2 into
non-overlapping phases with a gap of 3 to 12 ns, early-falling phases for the top-plate switches, and
the comparator strobes in the gaps.

.. list-table::
   :header-rows: 1

   * - Phase
     - Path A
     - Path B
   * - phi1 (CK1 high)
     - holds, sampling INP and INN on CI and its outputs on 2CF
     - integrates, with the DAC set by its last decision
   * - gap after phi1 falls
     -
     - comparator B decides
   * - phi2 (CK2 high)
     - integrates, with the DAC set by its last decision
     - holds
   * - gap after phi2 falls
     - comparator A decides
     -

Performance
-----------

Each figure below comes from the clean-clone CI run of commit 0c767c1 (``.ci/run``, ``signoff run`` of
both configurations) at the corner of its column. The source says whether the figure comes from the
model, the schematic (transistors with estimated wire loads) or the extracted layout. "Extracted core"
marks the benches that simulate the drawn resonator core from its extraction, with the parallel fingers
merged, and the comparators, DAC logic, clock generator and bias from their schematics. The OTA rows take
the worse of OTA A and OTA B, each measured in the same extracted core.

Rows of the specification:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Source
   * - Demodulated magnitude error, -6 dBFS at 1.00390625 MHz, 512 samples after 32 (demod_error_typical, demod_error)
     - 0.2 dB at tt, 0.5 dB at every corner
     - 0.040 dB
     - 0.059 dB
     - 0.046 dB
     - modulator
     - extracted core
   * - SNDR in 1 MHz +/- 7.8 kHz, -6 dBFS (sndr)
     - at least 48 dB
     - 51.9 dB
     - 52.8 dB
     - 52.8 dB
     - model
     - model, parameters from the extracted core
   * - SNDR, stretch (sndr_stretch)
     - at least 52 dB
     - 51.9 dB
     - 52.8 dB
     - 52.8 dB
     - model
     - model, parameters from the extracted core
   * - Model against transistors, demodulated magnitude (model_agreement)
     - 0.3 dB
     - 0.044 dB
     - 0.062 dB
     - 0.066 dB
     - modulator
     - model and extracted core
   * - Free-ringing pole radius per update, path A / path B (pole_radius_a, pole_radius_b)
     - 0.995 to 1.005
     - 0.99862 / 0.99932
     - 0.99891 / 0.99953
     - 0.99747 / 0.99825
     - ring
     - extracted core
   * - Ringing centre, distance from fs/4 (ring_centre)
     - 1 %
     - 0.0111 %
     - 0.0099 %
     - 0.0124 %
     - ring
     - extracted core
   * - Pole radius error abs(r - 1) of the drawn core, worse path (core_pole_radius)
     - 0.5 %
     - 0.137 %
     - 0.108 %
     - 0.252 %
     - core
     - extracted
   * - OTA DC gain under the resonator load, worse OTA (ota_gain)
     - at least 60 dB
     - 77.64 dB
     - 80.15 dB
     - 71.85 dB
     - ota
     - extracted core
   * - OTA differential phase margin, worst of the holding, integrating and clear states, worse OTA (ota_phase_margin)
     - at least 60 deg
     - 67.58 deg
     - 71.13 deg
     - 65.97 deg
     - ota
     - extracted core
   * - OTA common-mode phase margin, worse OTA (ota_cm_phase_margin)
     - at least 60 deg
     - 89.63 deg
     - 91.61 deg
     - 89.32 deg
     - ota
     - extracted core
   * - Start-up, both output common modes within 20 mV of VCM (start_up)
     - 8 us
     - 1.00 us
     - 0.50 us
     - 1.25 us
     - startup
     - extracted core
   * - Test-mode decisions following + + - - (test_mode)
     - 64 of 64
     - 64
     - 64
     - 64
     - testmode
     - extracted core
   * - Path-to-path CI/CF mismatch, mean +/- 3 sigma of 30 samples (path_mismatch)
     - +/-0.5 %
     - -0.219 to +0.184 %
     -
     -
     - match
     - extracted core
   * - Supply power, clock generator and sequencer included (power)
     - 220 uW at tt
     - 202.5 uW
     - 160.0 uW
     - 253.0 uW
     - modulator
     - extracted core
   * - Supply power, stretch (power_stretch)
     - 120 uW at tt
     - 202.5 uW, not met
     -
     -
     - modulator
     - extracted core
   * - Failed checks of the sequencer bench, reset test included (sequencer_bench)
     - 0
     - 0
     -
     -
     - logic
     - RTL in Icarus, around the model
   * - Routing violations of the sequencer (sequencer_routing)
     - 0
     - 0
     -
     -
     - flow
     - stock OpenROAD flow
   * - Worst setup slack, slow and fast corners, 5 % derate (sequencer_setup)
     - at least 0 ns
     - 193.47 ns
     -
     -
     - flow
     - stock OpenROAD flow
   * - Worst hold slack, slow and fast corners, 5 % derate (sequencer_hold)
     - at least 0 ns
     - 0.176 ns
     -
     -
     - flow
     - stock OpenROAD flow

The stretch rows are missed: the model's SNDR at tt by about 0.1 dB, within the spread that the noise
seed alone gives, and the power by the OTAs' current. The sequencer's rows are taken at one corner
because the flow times its own slow and fast corners and RTL simulation has none.

Rows of the design:

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 10 10

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Source
   * - Demodulated I and Q, worse component error (demod_components)
     - 0.5 dB
     - 0.226 dB
     - 0.380 dB
     - 0.177 dB
     - modulator
     - extracted core
   * - Largest state, loop closed from a cleared state with the input at VCM (loop_idle_state)
     - 0.6 V
     - 0.40 V
     -
     -
     - loop
     - extracted core
   * - Path A / path B decisions demodulated by a 0.2 V square wave at fs/4 (loop_polarity_a, loop_polarity_b)
     - -1 to -0.2
     - -0.4 / -0.4
     -
     -
     - loop
     - extracted core
   * - Comparator delay, 1 mV beyond the offset (comparator_delay, comparator_delay_typical)
     - 10 ns, 5 ns at tt
     - 0.539 ns
     - 1.076 ns
     - 0.340 ns
     - comparator
     - schematic
   * - Comparator offset sigma, 30 samples (comparator_offset_sigma)
     - 5 mV
     - 4.25 mV
     -
     -
     - comparator
     - schematic
   * - Shortest gap between phi1 and phi2, CK gaps of 0 to 10 ns (clock_nonoverlap)
     - at least 3 ns
     - 5.33 ns
     - 7.49 ns
     - 4.20 ns
     - clockgen
     - schematic
   * - Longest gap between phi1 and phi2 (clock_nonoverlap_max)
     - 12 ns
     - 7.13 ns
     - 7.53 ns
     - 7.71 ns
     - clockgen
     - schematic
   * - Lead of each early phase over its late phase (clock_early_lead)
     - at least 1 ns
     - 2.89 ns
     - 3.84 ns
     - 2.32 ns
     - clockgen
     - schematic
   * - Skew between the two sampling instants (clock_skew)
     - 50 ps
     - 0 ps
     - 0 ps
     - 0 ps
     - clockgen
     - schematic

The drawn core measures 365,820 um2 and is clean in DRC and LVS (``signoff/resonator.toml``, SIGNOFF
PASS in the same run). The sequencer synthesizes to 12 flip-flops and 3 latches in 58 kit cells.

Power
-----

The modulator bench meters each block's supply over the 512-sample window at -6 dBFS (extracted core,
the CI run of commit 0c767c1). Each OTA's current comes from the ``ota`` bench of the same run.

.. list-table::
   :header-rows: 1

   * - Block
     - Budget at tt
     - tt
     - ss_cold
     - ff_hot
   * - OTA A / OTA B, each (ota bench)
     - 75 uA
     - 71.0 / 71.0 uA
     - 61.9 / 61.9 uA
     - 79.9 / 79.9 uA
   * - resonator (both OTAs and the switches)
     -
     - 142.52 uA
     - 123.69 uA
     - 161.33 uA
   * - comparators
     -
     - 0.29 uA
     - 0.24 uA
     - 0.40 uA
   * - DAC logic
     -
     - 2.25 uA
     - 1.95 uA
     - 2.76 uA
   * - clock generator
     -
     - 8.40 uA
     - 7.07 uA
     - 11.14 uA
   * - bias
     -
     - 15.06 uA
     - 15.02 uA
     - 15.10 uA
   * - sequencer, idle
     -
     - 0.20 uA
     - 0.13 uA
     - 0.87 uA
   * - output buffers
     -
     - 0.03 uA
     - 0.02 uA
     - 0.05 uA
   * - bias, comparators, clock generator, DAC logic and idle sequencer together
     - 25 uA
     - 26.20 uA
     - 24.41 uA
     - 30.27 uA
   * - total supply power
     - 220 uW (stretch 120 uW)
     - 202.5 uW
     - 160.0 uW
     - 253.0 uW

Test mode
---------

When TEST rises, the sequencer opens the loop, clears both paths, kicks them once with the DAC forced
to +1, and streams 64 free-ringing decisions. With the state cleared and the pole radius near 1, the
interleaved stream reads + + - - repeated. The sequencer runs on phi1 and is clock-gated while TEST is
low, apart from its TEST synchronizer. Each path has its own OPEN, KICK and CLR. Path A's change a few
gate delays after phi1 rises, while path A holds. Path B's pass three latches that are transparent
while phi2 is high, so path B sees each control half a period later, while it holds. The latches take
phi2 without the clock gate, so every period reloads them, after test exit, after a reset and from
power-up.

Periods are counted at CK1 rising edges, from the first one after TEST rises. The table gives the
sequence as the logic bench reads it, with TEST raised just after CK2 falls.

.. list-table::
   :header-rows: 1

   * - Period
     - Controls and outputs
   * - 0 to 1
     - TEST passes the two-stage synchronizer, and the loop opens (OPEN high).
   * - 2 to 3
     - CLR is high. Each path's CF is shorted and the CI and 2CF top-plate switches to the summing
       node are open.
   * - 4
     - KICK is high for one update of each path, with the DAC forced to +1.
   * - 5
     - The paths ring freely.
   * - 6 to 37
     - TVALID is high for 32 periods, and TDOA and TDOB carry one decision each a period, 64 in all.
       In the k-th valid period (k from 0) both are high for even k and low for odd k.
   * - 38 on
     - TVALID is low, and the loop stays open until TEST falls.

The whole sequence takes 38 periods (19 us). TVALID, TDOA and TDOB change after CK1 rises, so read
them as CK1 falls. When TEST falls, the loop closes within three periods and
recovers within a few updates. RST_N low returns the sequencer to normal operation at any point, with
every test output low. Path B's controls follow at the next phi2, so hold RST_N low for one clock
period or more. RST_N asserted during phi2 in test mode changes path A's controls in the middle of its
integration, so that update is lost and the loop recovers within a few updates.

Demodulator
-----------

The main figures are judged by a digital I/Q demodulator, which you can reproduce in your own test
program. It takes 512 decisions y[j] (+1 or -1), starting with a path A decision after 32 decisions of
run-in, and the triangular weight of two cascaded 256-sample sums, w[j] = 256 - abs(j - 256) for j from
0 to 511. Then

    I = sum over even j of w[j] c[j] y[j] / sum over even j of w[j], with c[j] = +1, -1 for j mod 4 = 0, 2

    Q = sum over odd j of w[j] s[j] y[j] / sum over odd j of w[j], with s[j] = +1, -1 for j mod 4 = 1, 3

The magnitude is sqrt(I^2 + Q^2) and the phase atan2(-Q, I), so that a tone at fs/4 returns its
amplitude as a share of vfs. The reference is the same demodulator applied to -x[n-1]/vfs, the
differential input sampled at the modulator's sampling instants and aligned by the signal transfer
-z^-1. The magnitude error is 20 log10 of the ratio of the two magnitudes. At 1.00390625 MHz the tone
turns by half a cycle against fs/4 over the window, so both magnitudes read 1.82 dB below the input
level (for example -7.82 dBFS for a -6 dBFS tone).

SNDR is measured on 65536 decisions with a four-term Blackman-Harris window. The strongest bin in
1 MHz +/- 7.8 kHz and the four bins either side of it are the signal, and the rest of the band is noise
and distortion.

Model
-----

A real-number SystemVerilog model (model/mesring_model.sv, run by Icarus) serves the chip's
simulations. Each path follows v[k] = -r v[k-1] - g x[k] + g vfs y[k-1], with the OTA's finite gain,
the path's pole radius, the path gain mismatch, the comparator's offset and delay and a seeded thermal
noise source. The model bench takes every parameter from block benches at the same corner, on the
drawn core, extracted: the OTA's DC gain and noise from the worse of the two drawn OTAs, each path's
pole radius from the ring deck, the comparator's offset and delay from the comparator deck, and the
path gain mismatch from one fixed-seed mismatch sample of the match deck. It runs the model once with
that sampled mismatch, which gives ``sndr_db``, and once with the mismatch at the specification's
3-sigma limit of 0.5 %, as a stated worst case, which gives ``sndr_mismatch_limit_db``. A path's gain
mismatch scales its input and its DAC feedback alike, so it scales that path's state and leaves the
one-bit decisions as they are, apart from the comparator's offset and the noise. The two SNDR figures
therefore agree to the last digit printed at every corner. The thermal
noise is an estimate from .noise of the OTA and its switches in the integrating phase plus the sampled
kT/C, because ngspice has no periodic noise analysis and its devices are silent in transient.

The parameters below come from the model bench at each corner (the CI run of commit 0c767c1, block
decks on the extracted core).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - From
   * - vfs
     - 0.4 V
     - 0.4 V
     - 0.4 V
     - corner
   * - OTA DC gain, worse OTA (gain_db)
     - 77.64 dB
     - 80.15 dB
     - 71.85 dB
     - ota deck on the extracted core
   * - Pole radius, path A / path B (radius_a, radius_b)
     - 0.99862 / 0.99932
     - 0.99891 / 0.99953
     - 0.99747 / 0.99825
     - ring deck, 6 updates after 10 cleared periods
   * - Path gain mismatch, one fixed-seed sample (mismatch_pct)
     - 0.019 %
     - -0.005 %
     - -0.020 %
     - match deck, one sample
   * - Comparator offset (offset_mv)
     - -0.249 mV
     - 0.002 mV
     - -0.249 mV
     - comparator deck
   * - Comparator delay (delay_ns)
     - 0.539 ns
     - 1.076 ns
     - 0.340 ns
     - comparator deck
   * - Thermal noise at the output, estimate (noise_uv)
     - 386 uV
     - 349 uV
     - 438 uV
     - ota deck .noise and kT/C
   * - of which the OTA and switches, estimate
     - 353 uV
     - 318 uV
     - 403 uV
     - ota deck .noise, worse OTA
   * - of which sampled kT/C, estimate
     - 158 uV
     - 145 uV
     - 172 uV
     - kT/C
   * - SNDR with the sampled mismatch / at 0.5 % (sndr_db, sndr_mismatch_limit_db)
     - 51.89 / 51.89 dB
     - 52.79 / 52.79 dB
     - 52.76 / 52.76 dB
     - model
   * - Noise seed
     - 1
     - 1
     - 1
     - fixed

Plots
-----

``make plots`` redraws the plots below with ``scripts/plots.tcl``, from the runs of the last sign-off
in ``build/signoff`` or from run folders that you give it. The plots below were drawn from the model,
ring and OTA run folders of the CI run of commit 0c767c1 (extracted core), with the model's typical
parameters from that run (pole radius 0.99862 / 0.99932).

.. figure:: model_spectrum.png

   Model output spectrum at tt, -6 dBFS at 1.00390625 MHz, 65536 decisions. The shaded band is
   1 MHz +/- 7.8 kHz.

.. figure:: model_level.png

   Model at tt, demodulated magnitude against input level, with the same demodulator on the sampled
   input and the error between them. The model does not limit the state's swing, so its figures
   above -6 dBFS are not backed by the transistor benches.

.. figure:: ring_decay.png

   Free ringing of each path at the three corners (ring bench, extracted core), loop open, after one kick.
   The dashed line is the decay at the specification's lowest radius, 0.995.

.. figure:: ota_loop.png

   OTA A's differential loop gain and phase at tt (ota bench, extracted core) in the holding, integrating and
   clear states of its path.
