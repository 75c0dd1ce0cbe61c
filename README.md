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
 TEST    --> sequencer (OPEN, KICK, CLR; TDOA, TDOB, TVALID)
 IBIAS   --> bias (OTA currents)
```

## Results

Every figure below comes from the schematic (transistors, with estimated wire loads), because the
resonator is not drawn yet. Each was made by the named bench of `signoff/mesring.toml`, run with
`signoff sim` at the corner given. A row that misses its limit stands in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Demodulated magnitude error, -6 dBFS at 1.00390625 MHz | 0.2 dB at tt, 0.5 dB at every corner | 0.021 dB | 0.022 dB | 0.060 dB | modulator |
| Demodulated I and Q, worse component error | 0.5 dB | 0.139 dB | 0.277 dB | 0.136 dB | modulator |
| Supply power, clock generator and sequencer included | 220 uW at tt (stretch 120 uW) | 151.1 uW | 116.4 uW | 192.3 uW | modulator |
| Pole radius per path update, A / B | 0.995 to 1.005 | 0.99581 / 0.99581 | 0.99821 / 0.99821 | 0.99210 / 0.99209 (missed) | ring |
| Ringing centre, distance from fs/4 | 1 % | 0.00005 % | 0.00006 % | 0.00015 % | ring |
| OTA DC gain, worst state | 60 dB | 78.6 dB | 81.4 dB | 71.1 dB | ota |
| OTA differential phase margin, worst state | 60 deg | 67.7 deg | 72.1 deg | 63.6 deg | ota |
| OTA common-mode phase margin | 60 deg | 92.7 deg | 93.4 deg | 91.6 deg | ota |
| Start-up, common modes within 20 mV of VCM | 8 us | 0.5 us | 1.25 us | 1.25 us | startup |
| Path-to-path CI/CF mismatch, mean +/- 3 sigma | 0.5 % | -0.16 to +0.16 % (28 of 30 samples) | | | match |
| Closed-loop polarity, peak idle state / demodulated sign A, B | 0.6 V / -0.2 | 0.400 V / -0.6, -0.4 | | | loop |
| Test-mode decisions matching + + - - | 64 of 64 | 64 | 64 | 64 | testmode |
| SNDR in band (model) | 48 dB | not built | | | model |
| Model against transistors | 0.3 dB | not built | | | modulator |
| Sequencer size | 12 flip-flops, 60 cells | 12 flip-flops, 55 cells | | | `make build` (Yosys) |

The modulator bench simulates the analog loop with tie cells in place of the clock-gated sequencer and
adds the sequencer's idle power from a run of its own (0.13 uW at tt). Two of the 30 mismatch samples
stop with 'Timestep too small', so the mismatch row is not yet measured in full. The OTA figures come
from the OTA testbench in the holding, integrating and clear states of its path.

## Use

mesring needs the machine's EDA tools (ngspice, Yosys, Icarus Verilog) and `signoff`, the project's
sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means
that everything that failed stands in `signoff/pending`.

    make deps main     # install, build, and run the modulator bench at typical
    make deps check    # install, build, run the tests and the whole sign-off

`make main` prints the demodulated magnitude, its error against the sampled input and the supply power
at typical. It takes about an hour of one CPU core. `make check` runs the Tcl tests in `tests/` and then
`signoff run` on every configuration in `signoff/`, which simulates every bench at the three corners.

Runs outside CI:

| Target | What it runs |
|---|---|
| `make switch-sweep` | on-resistance of every resonator switch type over the common mode, at ss_cold and ff_hot |
| `make gmin` | the OTA testbench's operating point at gmin 1e-12 and 1e-10, every node within 10 mV |
| `make layout-png` | redraws `doc/resonator_layout.png` from the resonator core's GDS |

`make build` also draws the resonator core (`make layout`, Magic with the kit's device generators) into
`build/layout/`, where `signoff/resonator.toml` finds it for DRC, LVS, extraction and the core bench.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with `modulator` (the analog loop) and `mesring` (the top cell) |
| `layout/` | the Magic script that draws the resonator core |
| `rtl/` | the test-mode sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the modulator and its stimulus bench, run by Icarus |
| `flow/` | the stock OpenROAD flow's settings and constraints for the sequencer, and its timing script |
| `scripts/` | synthesis of the sequencer with Yosys, and its conversion to a SPICE netlist of kit cells |
| `bench/` | the ngspice testbenches, the Tcl drivers of the command benches and the sequencer's Icarus testbench |
| `tcl/` | the I/Q demodulator, the SNDR measurement and every other measurement, with tcltest tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
