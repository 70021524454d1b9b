# nisa-pga build and verification

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all cells check-cells sim test unit signoff layout crossings headroom function-steps clean

all: cells

# Regenerate the typed-out netlists
cells:
	tclsh scripts/ladder.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth.tcl

# Fail if a committed netlist differs from its generator's output
check-cells: cells
	git diff --exit-code -- cells/pga_ladder.spice cells/pga_ctrl.spice

# Run the whole circuit's function bench at one corner
sim:
	signoff sim signoff/nisa-pga.toml function --corner $(CORNER)

# Draw the core and write its GDS
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core.tcl < /dev/null

# Recorded runs outside CI: crossings of the ranges, schematic headroom, two time steps
crossings:
	tclsh scripts/crossings.tcl

headroom:
	@for corner in tt ss_cold ss_hot ff_cold ff_hot; do \
		signoff sim review/review.toml headroom --schematic --corner $$corner --out build/headroom/$$corner -j 1 || exit 1; \
	done

function-steps:
	tclsh scripts/steps.tcl ff_hot

# Run the measurement tests, then every sign-off configuration
test: unit signoff

unit:
	tclsh tests/run.tcl

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
