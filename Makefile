# ------------------------------------------------------------------------------
# Makefile    EUCRAD build, power-up run and sign-off
# ------------------------------------------------------------------------------

CONFIG  := signoff/eucrad.toml
BENCHES := efficiency sensitivity system detector ripple ldo_ac refstart quiescent \
           coldstart clamp_ac clamp_step rail ldo_enable level_shifter sequencer_tran \
           lv_stress pgood_hold
CORNERS := tt slow fast
BENCH   ?= system
CORNER  ?= tt
PYTHON  ?= python3
CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_VERILOG := $(CELLS)/verilog

export TMPDIR := /tmp

SHELL       := bash
.SHELLFLAGS := -eo pipefail -c

.PHONY: all netlist sim bench check logic-test logic-reset logic-bench logic-params logic-flow model model-test signoff signoff-core crossings ci-time ci-time-test \
        sweep sweep-test layout layout-plot clean

all: netlist

# ------------------------------------------------------------------------------
# Sequencer netlist from source
# ------------------------------------------------------------------------------

netlist: build/logic/sequencer.spice build/logic/sequencer_cosim.vvp

build/logic/sequencer.spice: logic/sequencer.sv logic/synth.tcl
	yosys -q -c logic/synth.tcl

# Co-simulation image of the synthesised sequencer (build/logic/sequencer.v,
# written by the same yosys run) for ngspice's d_cosim with simulation="ivlng",
# which benches/sequencer_cosim.sp loads. Icarus can't compile the kit's whole
# Verilog library, so the models of just the kit cells that sequencer.v uses
# are cut out of it. The cells' file comes first, so that its timescale also
# holds for the netlist, which has none.
build/logic/sequencer_cells.v: build/logic/sequencer.spice $(KIT_VERILOG)/sg13g2_stdcell.v
	cells=$$(grep -oE '^ *sg13g2_[a-z0-9_]+ ' build/logic/sequencer.v | sort -u); \
	test -n "$$cells"; \
	{ echo '`timescale 1ns/10ps'; \
	  for cell in $$cells; do \
	    awk -v cell=$$cell '$$1 == "module" && $$2 == cell {keep = 1} keep {print} keep && /^endmodule/ {keep = 0}' \
	        $(KIT_VERILOG)/sg13g2_stdcell.v; \
	  done; } > $@; \
	for cell in $$cells; do grep -q "^module $$cell " $@ || { echo "no Verilog model of $$cell" >&2; rm -f $@; exit 1; }; done

build/logic/sequencer_cosim.vvp: build/logic/sequencer_cells.v build/logic/sequencer.spice
	iverilog -g2012 -s sequencer -o $@ $(KIT_VERILOG)/sg13g2_udp.v $< build/logic/sequencer.v

# ------------------------------------------------------------------------------
# Typical power-up run
# ------------------------------------------------------------------------------

# Plots take matplotlib from a virtual environment of the build, made once.
PLOT_PYTHON := build/venv/bin/python

$(PLOT_PYTHON):
	$(PYTHON) -m venv build/venv
	build/venv/bin/pip install -q matplotlib

sim: netlist layout $(PLOT_PYTHON)
	signoff sim $(CONFIG) system --corner tt | tee build/system_tt.log
	$(PLOT_PYTHON) scripts/plot_system.py build/signoff/eucrad.sim.system/spec/system/tt build/system_tt.png

# ------------------------------------------------------------------------------
# Core layout, its LVS schematic and its extraction
# ------------------------------------------------------------------------------
# The LVS schematic is the core without the estimated wire loads (cparasitic),
# which the extraction replaces with drawn ones.

PYTHON_EXE ?= python3

layout: build/layout/core.gds build/layout/core.spice build/layout/core_wells.spice \
        build/extracted/core_own.spice

# The kit's PCell library writes and removes fixed files in /tmp while it
# loads, so two layouts built at once (the planted faults of both sign-off
# runs) break each other. The lock builds one at a time.
build/layout/core.gds: layout/core.py
	mkdir -p build/layout
	flock /tmp/eucrad-pcell.lock $(PYTHON_EXE) layout/core.py $@

build/layout/core.spice: circuits/core.spice circuits/rectifier.spice circuits/detector.spice
	mkdir -p build/layout
	grep -hv cparasitic $^ > $@

# The same without the isolated p-wells, which signoff's LVS cannot read yet
build/layout/core_wells.spice: build/layout/core.spice
	grep -v isolbox $< > $@

# Magic's extraction, matched against the schematic without the isolated
# p-wells, then the simulated netlist with them added back
build/extracted/core.spice: build/layout/core.gds build/layout/core_wells.spice
	signoff extract signoff/core.toml core -D schematic=build/layout/core_wells.spice -D extracted=

build/extracted/core_own.spice: build/extracted/core.spice build/layout/core.spice scripts/add_wells.py
	$(PYTHON) scripts/add_wells.py build/extracted/core.spice build/layout/core.spice $@

# Layout picture for the documents, remade by hand
layout-plot: build/layout/core.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/core_layout.png

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

bench: netlist layout
	@case " $(BENCHES) " in *" $(BENCH) "*) ;; *) echo "unknown bench '$(BENCH)'; choose one of: $(BENCHES)" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; *) echo "unknown corner '$(CORNER)'; choose one of: $(CORNERS)" >&2; exit 2;; esac
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

# Icarus can't compile the kit's whole Verilog library, so the clock gate's
# model alone is cut out of it at build time.
build/logic/sg13g2_lgcp_1.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p build/logic
	{ echo '`timescale 1ns/10ps'; awk '/^module sg13g2_lgcp_1 /,/^endmodule/' $< ; } > $@
	grep -q endmodule $@

logic-test: build/logic/sg13g2_lgcp_1.v
	iverilog -g2012 -o build/logic/sequencer_tb.vvp tests/logic/sequencer_tb.sv logic/sequencer.sv $< $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/logic/sequencer_tb.vvp | tee build/logic/sequencer_tb.log
	grep -q ' 0 failed' build/logic/sequencer_tb.log
	iverilog -g2012 -o build/logic/sequencer_reset_tb.vvp tests/logic/sequencer_reset_tb.sv logic/sequencer.sv $< $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/logic/sequencer_reset_tb.vvp | tee build/logic/sequencer_reset_tb.log
	grep -q ' 0 failed' build/logic/sequencer_reset_tb.log

# reset test alone, for the logic_reset row
logic-reset: build/logic/sg13g2_lgcp_1.v
	iverilog -g2012 -o build/logic/reset_row.vvp tests/logic/sequencer_reset_tb.sv logic/sequencer.sv $< $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/logic/reset_row.vvp

# sequencer around the harvester model, for the logic_bench row
logic-bench: build/logic/sg13g2_lgcp_1.v
	iverilog -g2012 -I tests/cases -o build/logic/harvester_tb.vvp tests/logic/harvester_tb.sv \
	    model/harvester.sv logic/sequencer.sv $< $(KIT_VERILOG)/sg13g2_udp.v
	vvp -n build/logic/harvester_tb.vvp | tee build/logic/harvester_tb.log
	grep -q '^failures = [0-9]' build/logic/harvester_tb.log

# The logic bench has no corners, so it reads a committed parameter file. This
# reruns the model bench at tt (ngspice, about 5 minutes) and remakes the file.
LOGIC_PARAMS := tests/cases/harvester_params_tt.svh
MODEL_TT     := build/model_tt/spec/model/tt

logic-params: netlist layout
	signoff sim $(CONFIG) model --corner tt --out build/model_tt
	{ printf '%s\n' \
	    '// -----------------------------------------------------------------------------' \
	    '// harvester_params_tt.svh    Harvester model parameters at tt' \
	    '// -----------------------------------------------------------------------------' \
	    '// Generated by model/bench.py in the model bench at tt, extracted core.' \
	    '// Do not edit. Remake it with make logic-params.' \
	    ''; \
	  cat $(MODEL_TT)/harvester_params.svh; } > $(LOGIC_PARAMS)

# sequencer through ORFS, for the logic_flow rows
logic-flow:
	logic/flow/run.sh

# ------------------------------------------------------------------------------
# Harvester model
# ------------------------------------------------------------------------------
# make model runs inside the model bench, which sets SIGNOFF_DIR, the corner's
# header and the cell netlist. MODEL_JOBS ngspice runs go at once. Keep it at 1
# under signoff run, which runs the corners and other benches side by side.

MODEL_JOBS ?= 1

model:
	$(PYTHON) model/bench.py --jobs $(MODEL_JOBS)

model-test:
	$(PYTHON) -m unittest discover -s tests/model -v

sweep-test:
	$(PYTHON) -m unittest discover -s tests/sweep -v

ci-time-test:
	$(PYTHON) -m unittest discover -s tests/ci_time -v

# time of every simulation of the last make check, a bench and corner a row
ci-time:
	$(PYTHON) scripts/ci_time.py build/signoff/eucrad build/signoff/core

signoff: netlist layout
	signoff run $(CONFIG)

# The two sign-off runs go side by side. The core's three efficiency runs take
# two cores beside the macro's eight, because the macro's longest bench
# (system) sets the wall time and leaves cores idle at its end.
signoff-core: netlist layout
	signoff run -j 2 signoff/core.toml

check: netlist layout logic-test model-test sweep-test ci-time-test
	$(MAKE) --no-print-directory -j2 --output-sync=target signoff signoff-core
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

# ------------------------------------------------------------------------------
# Corner crossings, outside make check
# ------------------------------------------------------------------------------
# make crossings    each block's shortest bench at the four crossings, then
#                   doc/crossings.rst from the printed figures

CROSSINGS_CONFIG := benches/crossings.toml
CROSSING_CORNERS := ss_cold_low ff_hot_low ss_passives_bcs ff_passives_wcs
CROSSING_BENCHES := refstart rail detector ldo_enable ldo_ac clamp_leak clamp_step \
                    rectifier_stage level_shifter sequencer_tran
CROSSING_AT_ldo_ac := iload=0,1e-6,2e-5
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),\
                   $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).status))

# Two runs at a time, one ngspice each. A failed run leaves its exit status
# for the report instead of stopping the others.
crossings: netlist
	rm -rf build/crossings
	mkdir -p build/crossings
	{ git rev-parse --short HEAD; git status --porcelain -- circuits benches logic signoff; } > build/crossings/revision
	$(MAKE) --no-print-directory -j2 $(CROSSING_RUNS)
	$(PYTHON) scripts/crossings.py $(CROSSINGS_CONFIG) build/crossings doc/crossings.rst

build/crossings/%.status:
	status=0; \
	signoff sim $(CROSSINGS_CONFIG) $(word 1,$(subst ., ,$*)) \
	    --corner $(word 2,$(subst ., ,$*)) -j 1 \
	    $(if $(CROSSING_AT_$(word 1,$(subst ., ,$*))),--at $(CROSSING_AT_$(word 1,$(subst ., ,$*)))) \
	    --out build/crossings/$* > build/crossings/$*.log 2>&1 || status=$$?; \
	echo $$status > $@

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Efficiency sweep, outside make check
# ------------------------------------------------------------------------------
# make sweep    efficiency over input power and load at typical and the clamp
#               at 0 dBm at slow and fast, then doc/sweep.rst and doc/sweep.png
# SWEEP_JOBS runs go at once, one ngspice each.

SWEEP_JOBS ?= 3

sweep: netlist layout $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/sweep.py --jobs $(SWEEP_JOBS)
