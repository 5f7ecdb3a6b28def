SIGNOFF ?= signoff
CONFIG := signoff/ponrxtia.toml

.PHONY: all rtl sources layout test check system bench clean

all: rtl sources

rtl: build/rtl/sar_fsm.vvp

build/rtl/sar_fsm.vvp: rtl/sar_fsm.sv scripts/build.tcl
	tclsh scripts/build.tcl

sources: benches/prbs7_source.spice

benches/prbs7_source.spice: scripts/prbs7_source.tcl measure/eye.tcl
	tclsh scripts/prbs7_source.tcl

# Drawn blocks: one Magic script each, layout/CELL.tcl writing build/layout/CELL.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := frontend

layout: $(LAYOUTS:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the GDS itself is the check.
build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null
	test -s $@

# Own tests, then the whole sign-off
test: all
	tclsh tests/measure/run.tcl
	$(SIGNOFF) run $(CONFIG)

# Main job: power-up, trim and PRBS7 data at typical
system: all
	$(SIGNOFF) sim $(CONFIG) system --corner tt

# One bench at one corner: make bench BENCH=ac CORNER=ss_hot
BENCH ?= ac
CORNER ?= tt
bench: all
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
