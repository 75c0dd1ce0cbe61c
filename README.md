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

Each figure comes from the named bench, run with `signoff sim` or `signoff run` at the corner given.
"Schematic" means transistors with estimated wire loads. "Schematic core, no wiring" marks the
whole-circuit benches, in which the comparators, DACs, clock generator and bias carry estimated wire
loads but the resonator core carries none, because its loads moved into the drawn core for LVS.
"Extracted" means the drawn core with the capacitance that Magic extracts, and "model" the real-number
model with block parameters simulated at that corner.
The whole-circuit benches and the `ota` bench of `signoff/mesring.toml` now simulate the drawn core,
extracted, but no CI run of that state has been made yet, so the table still gives the figures of the
last CI run, in which they simulated the core's schematic, labelled as such. Runs of single benches on
the extracted core are in `doc/design_notes.rst`. There the resized OTA meets its gain and both margins
at the three corners (67.6, 71.1 and 66.0 degrees of differential margin at tt, ss_cold and ff_hot,
`signoff sim` of `ota`, extracted). A row that misses its limit stands in
`signoff/pending`. The datasheet, `doc/datasheet.rst`, has every row with its run.

| Row | Limit | tt | ss_cold | ff_hot | Bench, netlist |
|---|---|---|---|---|---|
| Demodulated magnitude error, -6 dBFS at 1.00390625 MHz | 0.2 dB at tt, 0.5 dB at every corner | 0.010 dB | 0.020 dB | 0.002 dB | modulator, schematic core, no wiring |
| Demodulated I and Q, worse component error | 0.5 dB | 0.149 dB | 0.280 dB | 0.092 dB | modulator, schematic core, no wiring |
| Supply power, clock generator and sequencer included | 220 uW at tt (stretch 120 uW) | 151.0 uW | 116.7 uW | 191.1 uW | modulator, schematic core, no wiring |
| Model against transistors, demodulated magnitude | 0.3 dB | 0.020 dB | 0.014 dB | 0.018 dB | modulator, model and schematic core, no wiring |
| SNDR in 1 MHz +/- 7.8 kHz, -6 dBFS, 0.5 % path mismatch | 48 dB (stretch 52 dB) | 54.2 dB | 53.4 dB | 55.9 dB | model |
| Pole radius per path update, A / B | 0.995 to 1.005 | 0.99849 / 0.99850 | 0.99874 / 0.99875 | 0.99759 / 0.99757 | ring, schematic core, no wiring |
| Pole radius error of the drawn core alone, worse path | 0.5 % | 0.214 % | 0.196 % | 0.362 % | core, extracted |
| Ringing centre, distance from fs/4 | 1 % | 0.00003 % | 0.00003 % | 0.00028 % | ring, schematic core, no wiring |
| OTA DC gain, worst state | 60 dB | 78.6 dB | 81.4 dB | 71.1 dB | ota, schematic |
| OTA differential phase margin, worst state | 60 deg | 66.5 deg | 71.4 deg | 61.9 deg | ota, schematic |
| OTA common-mode phase margin | 60 deg | 92.5 deg | 93.3 deg | 91.4 deg | ota, schematic |
| Start-up, common modes within 20 mV of VCM | 8 us | 0.75 us | 1 us | 1.25 us | startup, schematic core, no wiring |
| Path-to-path CI/CF mismatch, mean +/- 3 sigma of 30 samples | 0.5 % | -0.159 to +0.155 % | | | match, schematic core, no wiring |
| Closed-loop polarity, peak idle state / demodulated sign A, B | 0.6 V / -0.2 | 0.40 V / -0.6, -0.4 | | | loop, schematic core, no wiring |
| Test-mode decisions matching + + - - | 64 of 64 | 64 | 64 | 64 | testmode, schematic core, no wiring |
| Comparator delay at 1 mV | 10 ns (5 ns at tt) | 0.54 ns | 1.08 ns | 0.34 ns | comparator, schematic |
| Comparator offset sigma, 30 samples | 5 mV | 4.25 mV | | | comparator, schematic |
| Clock non-overlap, least / most | 3 ns / 12 ns | 5.33 / 7.13 ns | 7.49 / 7.53 ns | 4.20 / 7.71 ns | clockgen, schematic |
| Early phase lead / sampling skew | 1 ns / 50 ps | 2.89 ns / 0 ps | 3.84 ns / 0 ps | 2.32 ns / 0 ps | clockgen, schematic |
| Sequencer self-checking bench | 0 failures | 0 | | | logic, RTL in Icarus |
| Sequencer routing violations, setup and hold slack (5 % derate) | 0, 0 ns, 0 ns | 0, 193.5 ns, 0.18 ns | | | flow, stock OpenROAD flow |
| Sequencer size | 12 flip-flops, 60 cells | 12 flip-flops, 58 cells | | | `make build` (Yosys) |
| Drawn core DRC and LVS | clean | clean, 336,879 um2 | | | signoff/resonator.toml |

The modulator bench
simulates the analog loop with tie cells in place of the clock-gated sequencer and adds the sequencer's
idle power from a run of its own. It also runs the model with the corner's block parameters on the same
sampling instants and prints the gap between the two demodulated magnitudes. The OTA figures come from
the OTA testbench, which opens each OTA's loops in the extracted core in turn, in the holding,
integrating and clear states of its path. The model's SNDR carries
about 1 dB of spread from run to run, because a one-bit loop of this order is tonal.

Every figure above is from the clean-clone CI run of commit 0c50a2e (`signoff run`), whose circuit
and benches are the ones committed, except the drawn core's rows, which come from the same run's
`signoff/resonator.toml` (extracted), and the sequencer's size from Yosys. Supply current of each block over the 512-sample
window, from the same modulator runs (schematic):

| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| Resonator, both OTAs and the switches | 103.13 uA | 86.87 uA | 118.36 uA |
| Comparators A and B | 0.30 uA | 0.24 uA | 0.41 uA |
| DAC logic A and B | 1.71 uA | 1.45 uA | 2.16 uA |
| Clock generator | 5.39 uA | 4.35 uA | 7.84 uA |
| Bias | 15.06 uA | 15.02 uA | 15.10 uA |
| Sequencer, idle | 0.20 uA | 0.13 uA | 0.87 uA |
| Output drivers and tie cells | 0.03 uA | 0.02 uA | 0.05 uA |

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
