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

RESULTS_TABLE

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

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, with `modulator` (the analog loop) and `mesring` (the top cell) |
| `rtl/` | the test-mode sequencer in SystemVerilog |
| `scripts/` | synthesis of the sequencer with Yosys, and its conversion to a SPICE netlist of kit cells |
| `bench/` | the ngspice testbenches and the modulator bench's Tcl driver |
| `tcl/` | the I/Q demodulator and every measurement, with tcltest tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
