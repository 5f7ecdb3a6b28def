SIGNOFF ?= signoff
CONFIG := signoff/ponrxtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sources test check system bench crossings layout pictures clean

all: rtl sources

rtl: build/rtl/sar_fsm.vvp

build/rtl/sar_fsm.vvp: rtl/sar_fsm.sv scripts/build.tcl
	tclsh scripts/build.tcl

sources: benches/prbs7_source.spice

benches/prbs7_source.spice: scripts/prbs7_source.tcl measure/eye.tcl
	tclsh scripts/prbs7_source.tcl

# Own tests, then the whole sign-off of every configuration
test: all layout
	tclsh tests/measure/run.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Main job: power-up, trim and PRBS7 data at typical
system: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# One bench at one corner: make bench BENCH=ac CORNER=ss_hot
BENCH ?= ac
CORNER ?= tt
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at the crossings, outside CI
CROSSINGS := ss_fast_passives,ff_slow_passives,ff_hot_low,ss_hot_high,ss_cold_high
CROSSING_BENCHES := booster ac noise levels dac comparator trim
crossings: all
	mkdir -p build
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log

# Drawn blocks into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/postamp.tcl

# Layout pictures for the datasheet
pictures: layout
	$(PYTHON_EXE) scripts/layout_picture.py postamp

clean:
	rm -rf build
