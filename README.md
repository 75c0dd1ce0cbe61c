# mesring

mesring is the IF digitizer of a low-power radio chip. It is a second-order bandpass delta-sigma
modulator centred at fs/4 (1 MHz IF, 4 MS/s, OSR 128) in IHP SG13G2 with sg13_lv devices. Two fs/2
switched-capacitor resonators work on alternate clock phases, so that together they form one fs/4
resonator, and each path has its own StrongARM comparator and 1-bit reference-switching DAC.

```
 INP/INN --> [ resonator: path A (holds phi1, integrates phi2) ] --> comparator A --> DOUTA
             [            path B (holds phi2, integrates phi1) ] --> comparator B --> DOUTB
                   ^ ota A, ota B, cmim array        ^ dac A, dac B (1-bit reference switching)
 CK1/CK2 --> clockgen (phases, early phases, strobes)
 TEST    --> sequencer (OPEN, KICK, CLR of each path; TDOA, TDOB, TVALID)
 IBIAS   --> bias (OTA currents)
```

## Results

Every figure below comes from the clean-clone CI run of commit 0c767c1 (`.ci/run`, `signoff run` of
both configurations), at the corner given. "Extracted core" marks the benches that simulate the drawn
resonator core from its extraction (Magic, with the parallel fingers merged), with the comparators,
DACs, clock generator and bias from their schematics. "Schematic" means transistors with estimated wire
loads, and "model" the real-number model with block parameters simulated at that corner on the
extracted core. The OTA rows take the worse of OTA A and OTA B. A row that misses its limit stands in
`signoff/pending`. The datasheet, `doc/datasheet.rst`, has every row with its run.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| Demodulated magnitude error, -6 dBFS at 1.00390625 MHz | 0.2 dB at tt, 0.5 dB at every corner | 0.040 dB | 0.059 dB | 0.046 dB | modulator, extracted core |
| Demodulated I and Q, worse component error | 0.5 dB | 0.226 dB | 0.380 dB | 0.177 dB | modulator, extracted core |
| Supply power, clock generator and sequencer included | 220 uW at tt (stretch 120 uW) | 202.5 uW | 160.0 uW | 253.0 uW | modulator, extracted core |
| Model against transistors, demodulated magnitude | 0.3 dB | 0.044 dB | 0.062 dB | 0.066 dB | modulator, model and extracted core |
| SNDR in 1 MHz +/- 7.8 kHz, -6 dBFS | 48 dB (stretch 52 dB) | 51.9 dB | 52.8 dB | 52.8 dB | model, parameters from the extracted core |
| Pole radius per path update, A / B | 0.995 to 1.005 | 0.99862 / 0.99932 | 0.99891 / 0.99953 | 0.99747 / 0.99825 | ring, extracted core |
| Pole radius error of the drawn core alone, worse path | 0.5 % | 0.137 % | 0.108 % | 0.252 % | core, extracted |
| Ringing centre, distance from fs/4 | 1 % | 0.0111 % | 0.0099 % | 0.0124 % | ring, extracted core |
| OTA DC gain, worst state, worse OTA | at least 60 dB | 77.64 dB | 80.15 dB | 71.85 dB | ota, extracted core |
| OTA differential phase margin, worst state, worse OTA | at least 60 deg | 67.58 deg | 71.13 deg | 65.97 deg | ota, extracted core |
| OTA common-mode phase margin, worse OTA | at least 60 deg | 89.63 deg | 91.61 deg | 89.32 deg | ota, extracted core |
| Start-up, common modes within 20 mV of VCM | 8 us | 1.00 us | 0.50 us | 1.25 us | startup, extracted core |
| Path-to-path CI/CF mismatch, mean +/- 3 sigma of 30 samples | +/-0.5 % | -0.219 to +0.184 % |  |  | match, extracted core |
| Closed-loop polarity, peak idle state / demodulated sign A, B | 0.6 V / -0.2 | 0.40 V / -0.4 / -0.4 |  |  | loop, extracted core |
| Test-mode decisions matching + + - - | 64 of 64 | 64 | 64 | 64 | testmode, extracted core |
| Comparator delay at 1 mV | 10 ns, 5 ns at tt | 0.539 ns | 1.076 ns | 0.340 ns | comparator, schematic |
| Comparator offset sigma, 30 samples | 5 mV | 4.25 mV |  |  | comparator, schematic |
| Clock non-overlap, least / most | 3 ns / 12 ns | 5.33 / 7.13 ns | 7.49 / 7.53 ns | 4.20 / 7.71 ns | clockgen, schematic |
| Early phase lead / sampling skew | 1 ns / 50 ps | 2.89 ns / 0 ps | 3.84 ns / 0 ps | 2.32 ns / 0 ps | clockgen, schematic |
| Sequencer self-checking bench, failures | 0 | 0 |  |  | logic, RTL in Icarus, around the model |
| Sequencer routing violations | 0 | 0 |  |  | flow, stock OpenROAD flow |
| Sequencer setup slack, 5 % derate | at least 0 ns | 193.47 ns |  |  | flow, stock OpenROAD flow |
| Sequencer hold slack, 5 % derate | at least 0 ns | 0.176 ns |  |  | flow, stock OpenROAD flow |
| Sequencer size | 12 flip-flops, 60 cells | 12 flip-flops, 58 cells | | | `make build` (Yosys) |
| Drawn core DRC and LVS | clean | clean, 365,820 um2 | | | signoff/resonator.toml |

The modulator bench
simulates the analog loop with tie cells in place of the clock-gated sequencer and adds the sequencer's
idle power from a run of its own. It also runs the model with the corner's block parameters on the same
sampling instants and prints the gap between the two demodulated magnitudes. The OTA figures come from
the OTA testbench, which opens each OTA's loops in the extracted core in turn, in the holding,
integrating and clear states of its path. The model's SNDR carries
about 1 dB of spread from run to run, because a one-bit loop of this order is tonal.

Supply current of each block over the 512-sample window, from the same run's modulator bench
(extracted core), and of each OTA from its `ota` bench:

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| OTA A / OTA B, each (ota bench) | 71.0 / 71.0 uA | 61.9 / 61.9 uA | 79.9 / 79.9 uA |
| Resonator, both OTAs and the switches | 142.52 uA | 123.69 uA | 161.33 uA |
| Comparators A and B | 0.29 uA | 0.24 uA | 0.40 uA |
| DAC logic A and B | 2.25 uA | 1.95 uA | 2.76 uA |
| Clock generator | 8.40 uA | 7.07 uA | 11.14 uA |
| Bias | 15.06 uA | 15.02 uA | 15.10 uA |
| Sequencer, idle | 0.20 uA | 0.13 uA | 0.87 uA |
| Output drivers and tie cells | 0.03 uA | 0.02 uA | 0.05 uA |
| Supply power | 202.5 uW | 160.0 uW | 253.0 uW |

## Use

mesring needs the machine's EDA tools (ngspice, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD
and its stock flow in `$FLOW_HOME`) and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

    make deps main     # install, build, and run the modulator bench at typical
    make deps check    # install, build, run the tests and the whole sign-off

`make main` prints the demodulated magnitude, its error against the sampled input and the supply power
at typical. It takes 70 to 80 minutes of CPU on one core, with a second core busy for its first ten
minutes while the model's block benches run. The bench writes a line to its log (`command.log` in the run folder)
for every 10 us of simulated time. `make check` runs the Tcl tests in `tests/` and then
`signoff run` on every configuration in `signoff/`, which simulates every bench at the three corners.

Runs outside CI:

| Target | What it runs |
|---|---|
| `make switch-sweep` | on-resistance of every resonator switch type over the common mode, at ss_cold and ff_hot |
| `make gmin` | each drawn OTA's testbench operating point in the holding state at gmin 1e-12 and 1e-10, every node within 10 mV |
| `make layout-png` | redraws `doc/resonator_layout.png` from the resonator core's GDS, flattened by Magic and drawn with gnuplot |
| `make plots` | redraws the datasheet's plots with gnuplot from the last sign-off's run folders |
| `make crossings` | the block benches at the crossings of the specification's ranges, tabulated in the design notes |
| `make clock-gaps` | the test-mode bench with CK2-to-CK1 gaps of 0, 5 and 10 ns at typical |

`make build` also draws the resonator core (`make layout`, Magic with the kit's device generators) into
`build/layout/`, where `signoff/resonator.toml` finds it for DRC and LVS, and writes its extraction with
the parallel fingers merged into one instance each (`make extracted`, `signoff extract` and
`scripts/merge_extracted.tcl`) to `build/extracted/`, which the same configuration checks against the
schematic and simulates in the core bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with `modulator` (the analog loop) and `mesring` (the top cell) |
| `layout/` | the Magic script that draws the resonator core |
| `rtl/` | the test-mode sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the modulator and its stimulus bench, run by Icarus |
| `flow/` | the stock OpenROAD flow's settings and constraints for the sequencer, and its timing script |
| `scripts/` | synthesis of the sequencer with Yosys, its conversion to a SPICE netlist of kit cells, and the drawing of the datasheet's plots and layout picture |
| `bench/` | the ngspice testbenches, the Tcl drivers of the command benches and the sequencer's Icarus testbench |
| `tcl/` | the I/Q demodulator, the SNDR measurement and every other measurement, and the CIF reader behind the layout picture, with tcltest tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its plots, the design notes and the design review |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
