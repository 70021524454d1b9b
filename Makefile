# nisa-pga build and verification

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all cells check-cells sim test unit signoff clean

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
