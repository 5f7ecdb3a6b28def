SIGNOFF ?= signoff
CONFIG := signoff/ponrxtia.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl sources layout pictures test check system bench crossings logic flow datasheet clean

all: rtl sources

rtl: build/rtl/sar_fsm.vvp

build/rtl/sar_fsm.vvp: rtl/sar_fsm.sv scripts/build.tcl
	tclsh scripts/build.tcl

SOURCES := benches/prbs7_source.spice benches/identical_bits_source.spice

sources: $(SOURCES)

$(SOURCES) &: scripts/prbs7_source.tcl measure/eye.tcl
	tclsh scripts/prbs7_source.tcl

# FSM benches in Icarus around the model, and the FSM through the stock flow into build/flow
logic:
	tclsh scripts/logic_bench.tcl

flow:
	tclsh flow/run.tcl

# Drawn blocks: one Magic script each, layout/CELL.tcl writing build/layout/CELL.gds
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEAVES := frontend postamp trim_dac buffer bias comparator sense loop
LAYOUTS := $(LEAVES) afe

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# The macro places the leaves' GDS and writes its LEF abstract beside its own.
build/layout/afe.gds: $(LEAVES:%=build/layout/%.gds)
build/layout/afe.lef: build/layout/afe.gds
	test -s $@

# Layout pictures for the datasheet
pictures: layout
	$(PYTHON_EXE) scripts/layout_picture.py $(LAYOUTS)

# Own tests, then the whole sign-off of every configuration
test: all layout
	tclsh tests/measure/run.tcl
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

# Main job: power-up, trim and PRBS7 data at typical
system: all layout
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# One bench at one corner: make bench BENCH=ac CORNER=ss_hot
BENCH ?= ac
CORNER ?= tt
bench: all layout
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Each block's shortest bench once at the crossings, outside CI
CROSSINGS := ss_fast_passives,ff_slow_passives,ff_hot_low,ss_hot_high,ss_cold_high
CROSSING_BENCHES := booster ac noise supply levels dac comparator
crossings: all layout
	mkdir -p build
	$(SIGNOFF) sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings | tee build/crossings.log
	$(SIGNOFF) sim crossings/crossings.toml trim --corner $(CROSSINGS) --samples 8 -j 2 --out build/crossings_trim | tee build/crossings_trim.log

# Datasheet, outside CI: fresh curve runs, plots under doc/, and doc/datasheet.md
# with the results of the run whose values.csv is VALUES. RUN names that run. A run
# that left no report.json is taken to be of the installed signoff.
VALUES ?= build/signoff/ponrxtia/spec/values.csv
RUN ?= signoff run $(CONFIG)
RUN_VERSION ?= $(lastword $(shell $(SIGNOFF) --version))
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
# A curve run judges every row at corners that are not the row's own, so its
# exit status is not the datasheet's: the leading - lets the target go on, and
# curves.tcl fails on any run or corner that it needs and does not find.
datasheet: all layout pictures
	rm -rf build/datasheet
	-$(SIGNOFF) sim $(CONFIG) ac --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/ac
	-$(SIGNOFF) sim $(CONFIG) noise --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/noise
	-$(SIGNOFF) sim $(CONFIG) levels --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/levels
	-$(SIGNOFF) sim $(CONFIG) booster --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/booster
	-$(SIGNOFF) sim $(CONFIG) eye --corner tt --out build/datasheet/eye
	-$(SIGNOFF) sim $(CONFIG) model --corner tt --out build/datasheet/model
	-$(SIGNOFF) sim $(CONFIG) loop_stability --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/loop_stability
	-$(SIGNOFF) sim $(CONFIG) sleep --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/sleep
	-$(SIGNOFF) sim sweeps/amplitudes.toml eye --corner $(DATASHEET_CORNERS) -j 2 --out build/datasheet/amplitudes
	tclsh scripts/curves.tcl -runs build/datasheet -values $(VALUES) -run "$(RUN)" \
		-version "$(lastword $(shell $(SIGNOFF) --version))" -commit "$$(git describe --always --dirty)"
	tclsh scripts/datasheet.tcl -values $(VALUES) -run "$(RUN)" -version "$(RUN_VERSION)"

clean:
	rm -rf build
