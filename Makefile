# nisa-pga build and verification

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all cells check-cells sim logic flow test unit signoff layout extract layout-png crossings headroom \
	function-steps gnuplot sweeps sweep-settling sweep-gain sweep-noise sweep-loop sweep-load sweep-step model-records \
	datasheet clean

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

# Run the logic bench and the reset test in Icarus
logic:
	tclsh scripts/logic.tcl

# Take pga_ctrl through the OpenROAD flow and time the routed block
flow:
	tclsh scripts/flow.tcl

# Draw the core and write its GDS
layout:
	mkdir -p build/layout
	rm -f build/layout/pga_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -i 'error' build/layout/magic.log && exit 1 || true
	@test -s build/layout/pga_core.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	@echo "layout: wrote build/layout/pga_core.gds"

# Extract the drawn core with its parallel fingers merged
extract: layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core_extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@grep -i 'error' build/layout/extract.log && exit 1 || true
	@grep 'extract:' build/layout/extract.log
	@grep -q '^.subckt pga_core ' build/layout/pga_core.spice

# Draw the layout picture for the documents
layout-png: layout
	klayout -zz -r scripts/layout_png.py

# Recorded runs outside CI: crossings of the ranges, schematic headroom, two time steps
crossings:
	tclsh scripts/crossings.tcl

headroom:
	tclsh scripts/headroom.tcl

function-steps:
	tclsh scripts/steps.tcl ff_hot

# Recorded sweeps outside CI, tables and plots in doc/, at most JOBS runs at once
JOBS ?= 3
SWEEPS := settling gain noise loop load step

# Run the sweeps one after another, so that JOBS bounds the whole, and go on past a failed one
sweeps: extract gnuplot
	@status=0; for sweep in $(SWEEPS); do \
		echo "sweep $$sweep"; \
		JOBS=$(JOBS) tclsh scripts/sweep.tcl $$sweep || status=1; \
	done; exit $$status

$(addprefix sweep-,$(SWEEPS)): sweep-%: extract gnuplot
	JOBS=$(JOBS) tclsh scripts/sweep.tcl $*

# Install Debian's gnuplot-nox when gnuplot is missing
gnuplot:
	@command -v gnuplot > /dev/null || { apt-get update && apt-get install -y gnuplot-nox; }

# Long records on the model, with parameters from the model bench at each corner
model-records: extract gnuplot
	tclsh scripts/model_records.tcl

# Fill the datasheet's characteristics table from the last signoff run of nisa-pga
datasheet:
	tclsh scripts/datasheet.tcl

# Run the measurement tests, then every sign-off configuration
test: unit signoff

unit:
	tclsh tests/run.tcl

signoff: extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
