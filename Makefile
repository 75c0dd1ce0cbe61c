# mesring build

SIGNOFF ?= signoff
CONFIG := signoff/mesring.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR ?= /tmp
export PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all deps build test check main signoff clean switch-sweep gmin crossings mismatch clock-gaps layout extracted layout-png plots

all: build

# Install what the build and the benches use
deps:
	bash scripts/install-deps.sh

build: sequencer layout extracted

test:
	tclsh tests/all.tcl

# Run the tests, then the whole sign-off
check: build test signoff

# Run every configuration, and fail if any of them fails
# The configurations run side by side, because the modulator bench alone sets the time of the longest.
signoff: build
	@mkdir -p build; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/signoff-$$name.log 2>&1; echo $$? > build/signoff-$$name.status ) & \
	done; wait; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); echo "-- $$config"; cat build/signoff-$$name.log; \
	    [ "$$(cat build/signoff-$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Convert the -6 dBFS tone at typical and print its figures
main: build
	$(SIGNOFF) sim $(CONFIG) modulator --corner tt

clean:
	rm -rf build

# Synthesize the sequencer to kit cells
sequencer: build/sequencer/sequencer.sp

build/sequencer/sequencer.json: rtl/sequencer.sv scripts/synth.tcl
	yosys -q -c scripts/synth.tcl

build/sequencer/sequencer.sp: build/sequencer/sequencer.json scripts/sequencer_spice.tcl
	tclsh scripts/sequencer_spice.tcl

# Draw the resonator core with the kit's device generators
layout: build/layout/resonator.gds

build/layout/resonator.gds: layout/resonator.tcl
	rm -rf build/layout && mkdir -p build/layout
	LAYOUT_DIR=build/layout $(MAGIC) layout/resonator.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	@grep "^layout:" build/layout.log

# The drawn core as signoff/resonator.toml checks and simulates it: Magic's extraction through signoff,
# with the parallel fingers merged into one instance each (tcl/parallel.tcl)
extracted: build/extracted/resonator_merged.spice

build/extracted/resonator_merged.spice: build/layout/resonator.gds cells/resonator.sp cells/ota.sp \
		scripts/merge_extracted.tcl tcl/parallel.tcl
	rm -rf build/extracted && mkdir -p build/extracted
	$(SIGNOFF) extract -D merged= --to build/extracted/magic signoff/resonator.toml resonator
	tclsh scripts/merge_extracted.tcl build/extracted/magic/resonator.spice $@

# Redraw the datasheet's picture of the core
layout-png: build/layout/resonator.gds
	tclsh scripts/layout_png.tcl build/layout/resonator.gds doc/resonator_layout.png resonator 1200

# Redraw the datasheet's plots from the model and the recorded runs
# They come from the last sign-off in build/signoff, or from the runs given as name=folder in PLOTS.
plots:
	tclsh scripts/plots.tcl $(PLOTS)

# Sweep the resonator switches at the slow and fast corners
switch-sweep:
	tclsh tcl/switches.tcl ss_cold ff_hot

# Compare the OTA testbench's operating point at gmin 1e-12 and 1e-10
gmin: build
	$(SIGNOFF) sim $(CONFIG) ota --corner tt --out build/gmin
	SIGNOFF_DIR=build/gmin/spec/ota/tt tclsh tcl/ota_gmin.tcl --check

# Run the whole modulator at tt on the drawn core with three fixed mismatch seeds, about 80 minutes
mismatch: build
	-$(SIGNOFF) sim mismatch/modulator.toml modulator -j $${JOBS:-3} --out build/mismatch
	@cat build/mismatch/spec/table.md

# Run the block benches at the crossings of the ranges and tabulate them in the design notes
CROSSINGS := ss_cold_typical_passives,ff_hot_low_supply,ss_cold_fast_passives,ff_hot_slow_passives,sf_cold,fs_cold
crossings: build
	-$(SIGNOFF) sim crossings/crossings.toml ring ota comparator clockgen -j $${JOBS:-4} --out build/crossings \
	    --corner $(CROSSINGS)
	tclsh scripts/crossings.tcl

# Read the test-mode streams with CK2-to-CK1 gaps of 0, 5 and 10 ns at typical
clock-gaps: build
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --at tgap=0,5n,10n -j $${JOBS:-3} --out build/clock-gaps
