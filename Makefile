# nisa-pga build and verification

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Recorded runs write their tables and plots under build/doc, and into doc/ with RECORD=1
RECORD ?=
RECORD_OPTION := $(if $(filter 1,$(RECORD)),-record)

.PHONY: all cells check-cells sim logic flow test unit signoff layout layout-bias layout-ctrl extract symbol layout-png crossings headroom \
	function-steps gnuplot sweeps sweep-settling sweep-gain sweep-noise sweep-loop sweep-load sweep-step model-records \
	datasheet clean layout-ladder

all: cells

# Regenerate the typed-out netlists, the gain register's from a fresh routing
cells: flow
	tclsh scripts/ladder.tcl
	tclsh scripts/ctrl_netlist.tcl

# Fail if a committed netlist differs from its generator's output
check-cells: cells
	git diff --exit-code -- cells/pga_ladder.spice cells/pga_ctrl.spice

# Run the whole circuit's function bench at one corner
sim: extract
	@echo "sim: function bench at $(CORNER), about a minute"
	signoff sim signoff/nisa-pga.toml function --corner $(CORNER)

# Run the logic bench and the reset test in Icarus
logic:
	tclsh scripts/logic.tcl

# Take pga_ctrl through the OpenROAD flow and time the routed block
flow:
	tclsh scripts/flow.tcl

# Route the gain register when its sources are newer than the last routing
build/flow/pga_ctrl.gds: rtl/pga_ctrl.sv $(wildcard flow/*) scripts/flow.tcl
	tclsh scripts/flow.tcl

# Label the routed gain register's ports and write its GDS
layout-ctrl: build/flow/pga_ctrl.gds
	@echo "layout-ctrl: labelling the routed block into build/layout/pga_ctrl.gds"
	mkdir -p build/layout
	rm -f build/layout/pga_ctrl.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ctrl.tcl < /dev/null > build/layout/ctrl.log 2>&1
	@grep -i 'error' build/layout/ctrl.log && exit 1 || true
	@test -s build/layout/pga_ctrl.gds || { tail -n 20 build/layout/ctrl.log; exit 1; }
	@grep 'ctrl:' build/layout/ctrl.log

# Draw the core and write its GDS
layout:
	@echo "layout: drawing the core into build/layout/pga_core.gds"
	mkdir -p build/layout
	rm -f build/layout/pga_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -i 'error' build/layout/magic.log && exit 1 || true
	@test -s build/layout/pga_core.gds || { tail -n 20 build/layout/magic.log; exit 1; }
	@echo "layout: wrote build/layout/pga_core.gds"

# Draw the ladder and write its GDS
layout-ladder:
	@echo "layout-ladder: drawing the ladder into build/layout/pga_ladder.gds"
	mkdir -p build/layout
	rm -f build/layout/pga_ladder.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_ladder.tcl < /dev/null > build/layout/ladder.log 2>&1
	@grep -i 'error' build/layout/ladder.log && exit 1 || true
	@test -s build/layout/pga_ladder.gds || { tail -n 20 build/layout/ladder.log; exit 1; }
	@echo "layout-ladder: wrote build/layout/pga_ladder.gds"
# Draw the bias generator and write its GDS
layout-bias:
	@echo "layout-bias: drawing the bias generator into build/layout/pga_bias.gds"
	mkdir -p build/layout
	rm -f build/layout/pga_bias.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_bias.tcl < /dev/null > build/layout/bias.log 2>&1
	@grep -i 'error' build/layout/bias.log && exit 1 || true
	@test -s build/layout/pga_bias.gds || { tail -n 20 build/layout/bias.log; exit 1; }
	@grep 'pga_bias:' build/layout/bias.log
	@echo "layout-bias: wrote build/layout/pga_bias.gds"

# Extract the drawn core with its parallel fingers merged
extract: layout
	@echo "extract: extracting the core and merging its fingers"
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/pga_core_extract.tcl < /dev/null > build/layout/extract.log 2>&1
	@grep -i 'error' build/layout/extract.log && exit 1 || true
	@grep 'extract:' build/layout/extract.log
	@grep -q '^.subckt pga_core ' build/layout/pga_core.spice

# Netlist the xschem symbol of pga_top and compare its pins with the subcircuit
symbol:
	tclsh scripts/symbol.tcl cells cells/pga_top.spice build/symbol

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
		JOBS=$(JOBS) tclsh scripts/sweep.tcl $(RECORD_OPTION) $$sweep || status=1; \
	done; exit $$status

$(addprefix sweep-,$(SWEEPS)): sweep-%: extract gnuplot
	@echo "sweep-$*: at most $(JOBS) simulations at once"
	JOBS=$(JOBS) tclsh scripts/sweep.tcl $(RECORD_OPTION) $*

# Install Debian's gnuplot-nox when gnuplot is missing
gnuplot:
	@command -v gnuplot > /dev/null || { \
		echo "gnuplot: installing Debian's gnuplot-nox"; \
		apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends gnuplot-nox; }

# Long records on the model, with parameters from the model bench at each corner
model-records: extract gnuplot
	@echo "model-records: model bench at five corners, then the records"
	tclsh scripts/model_records.tcl $(RECORD_OPTION)

# Fill the datasheet's characteristics table from the last signoff run of nisa-pga
datasheet:
	tclsh scripts/datasheet.tcl

# Run the measurement tests, then every sign-off configuration
test: unit signoff

unit:
	@echo "unit: measurement tests, about 15 s"
	tclsh tests/run.tcl

signoff: extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config, several minutes"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
