# nisa-pga build and verification

CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

# Recorded runs write their tables and plots under build/doc, and into doc/ with RECORD=1
RECORD ?=
RECORD_OPTION := $(if $(filter 1,$(RECORD)),-record)

.PHONY: all cells check-cells sim logic flow test unit signoff layout layout-core layout-ladder layout-bias layout-ctrl \
	layout-top lef extract symbol layout-png crossings headroom \
	function-steps gnuplot sweeps sweep-settling sweep-gain sweep-noise sweep-loop sweep-load sweep-step model-records \
	datasheet clean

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
	@echo "sim: function bench at $(CORNER), about 4 minutes"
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

# Draw one layout from its Magic script
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
define draw
	@echo "$@: drawing build/layout/$(2).gds from $(1)"
	mkdir -p build/layout
	rm -f build/layout/$(2).gds
	$(MAGIC) $(1) < /dev/null > build/layout/$(2).log 2>&1
	@grep -i 'error' build/layout/$(2).log && exit 1 || true
	@test -s build/layout/$(2).gds || { tail -n 20 build/layout/$(2).log; exit 1; }
endef

# Draw every block and the macro, with the macro's LEF
layout: layout-core layout-ladder layout-bias layout-ctrl layout-top

layout-core:
	$(call draw,layout/pga_core.tcl,pga_core)

layout-ladder:
	$(call draw,layout/pga_ladder.tcl,pga_ladder)

layout-bias:
	$(call draw,layout/pga_bias.tcl,pga_bias)
	@grep 'pga_bias:' build/layout/pga_bias.log

# Label the routed gain register's ports
layout-ctrl: build/flow/pga_ctrl.gds
	$(call draw,layout/ctrl.tcl,pga_ctrl)
	@grep 'ctrl:' build/layout/pga_ctrl.log

layout-top: build/flow/pga_ctrl.gds
	$(call draw,layout/pga_top.tcl,pga_top)
	@grep 'macro:' build/layout/pga_top.log

# Write the macro's LEF, which its layout script writes beside its GDS
lef: layout-top
	@test -s build/lef/pga_top.lef && echo "lef: wrote build/lef/pga_top.lef"

# Extract the core and the macro with their parallel fingers merged
# Reading the flat macro warns that the kit cells' boundaries are redefined,
# which changes nothing in the extraction.
extract: layout
	@for cell in pga_core pga_top; do \
		echo "extract: extracting $$cell and merging its fingers"; \
		EXTRACT_CELL=$$cell $(MAGIC) layout/extract.tcl < /dev/null > build/layout/extract_$$cell.log 2>&1; \
		! grep -i 'error' build/layout/extract_$$cell.log | grep -v 'boundary was redefined' || exit 1; \
		grep 'extract:' build/layout/extract_$$cell.log; \
		grep -q "^.subckt $$cell " build/layout/$$cell.spice || exit 1; \
	done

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

# Run every configuration at once, each into its own log, so that the small
# ones fill the cores while the whole circuit's longest benches finish, then
# print the logs in turn
signoff: extract
	@mkdir -p build/signoff-logs
	@echo "signoff: $(words $(CONFIGS)) configurations at once, about 35 minutes on 8 cores"
	@pids=""; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "signoff run $$config > build/signoff-logs/$$name.log"; \
		signoff run $$config > build/signoff-logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
	done; \
	exit $$status

clean:
	rm -rf build
