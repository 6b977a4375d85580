CONFIG := signoff/loopfilter.toml
BENCH ?= wake
CORNER ?= tt_1v80_27
VIEW ?= pex
MC ?= 0
SAMPLES ?= 30
PHASES ?= 0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875
JOBS ?= 4
# signoff's jobs at once, at most four: a 60 ns wake run took 48 cpu-s alone, 64 s with two at once, 70 to 73 s
# with five and 78 to 82 s with eight on this machine's eight cores
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)
# name, reltol, step cap and other deck parameters of each wake setting in the convergence record
STEP_SETTINGS ?= {reltol_2e-4 2e-4 50e-12} {reltol_1e-4 1e-4 50e-12} {reltol_5e-5 5e-5 50e-12}
STEP_CORNERS ?= tt_1v80_27 ss_1v62_m40

SEQUENCER := build/rtl/wake_sequencer.vvp
SEQUENCER_BENCH := build/tb/wake_sequencer_tb.vvp
SEQUENCER_RESET := build/tb/wake_sequencer_reset_tb.vvp
MODEL_PARAMS ?= model/params_tt_1v80_27.txt
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := -DFUNCTIONAL -DUNIT_DELAY= -l $(KIT_VERILOG)/primitives.v -l $(KIT_VERILOG)/sky130_fd_sc_hd.v
FLOW_WORK := build/flow
FLOW_RUN := sky130hd/wake_sequencer/base
VCO := build/va/vco_divider.osdi
LAYOUT := build/layout/pump_pair.gds
EXTRACTED := build/extracted/pump_pair.spice
MERGED := build/extracted/pump_pair_merged.spice
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all build sim test tcl-test signoff phase-sweep layout lvs layout-png model model-params seq seq-bench flow datasheet clean

all: build

build: $(SEQUENCER) $(VCO) $(LAYOUT) $(MERGED)

$(SEQUENCER): rtl/wake_sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

$(VCO): va/vco_divider.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

ifeq ($(MC),1)
SIM_OPTIONS := --samples $(SAMPLES)
else
SIM_OPTIONS := --samples 0
endif

ifeq ($(VIEW),schematic)
SIM_OPTIONS += --schematic
else ifneq ($(VIEW),pex)
$(error VIEW is schematic or pex)
endif

sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIM_OPTIONS)

tcl-test:
	tclsh tests/all.tcl

signoff: build
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run -j $(SIGNOFF_JOBS) $$config || exit 1; done

test: tcl-test signoff

phase-sweep: build
	tclsh tcl/phase_sweep.tcl $(CONFIG) $(CORNER) runs/phase_sweep_$(CORNER).csv $(VIEW) $(JOBS) $(PHASES)
	tclsh tcl/phase_sweep.tcl worst $(wildcard runs/phase_sweep_*.csv)

# fast transistors at 1.98 V and -40 C, a crossing that the four corners leave out: sixteen start phases and the
# slowest phase of the earlier circuit there
COLD_PHASES ?= 0.0 0.0625 0.125 0.1875 0.25 0.275 0.3125 0.375 0.4375 0.5 0.5625 0.625 0.6875 0.75 0.8125 0.875 0.9375

.PHONY: phase-sweep-cold
phase-sweep-cold: build
	tclsh tcl/phase_sweep.tcl -temp -40 $(CONFIG) ff_1v98_85 runs/phase_sweep_ff_1v98_85_m40.csv $(VIEW) $(JOBS) $(COLD_PHASES)

# the locked loop on transistors at every corner: crossover and margin from a reference step at both ends of
# the tuning range, and the linearity under the triangular chirp
SWEEP_CORNERS ?= tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_85
STEP_OFFSETS ?= -5.85e6 5.85e6
.PHONY: step-sweep
step-sweep: build
	tclsh tcl/step_sweep.tcl step $(CONFIG) runs/step_margin.csv $(JOBS) "$(SWEEP_CORNERS)" "$(STEP_OFFSETS)"

# the triangular reference chirp on transistors, every corner
.PHONY: chirp-sweep
chirp-sweep: build
	tclsh tcl/step_sweep.tcl chirp $(CONFIG) runs/chirp_circuit.csv $(JOBS) "$(SWEEP_CORNERS)" ""

.PHONY: wake-step
wake-step: build
	tclsh tcl/wake_step.tcl $(CONFIG) runs/wake_step.csv $(JOBS) "$(STEP_SETTINGS)" "$(STEP_CORNERS)" "-5e6 5e6"

.PHONY: crossed
crossed: build
	tclsh tcl/crossed.tcl $(CONFIG) runs/crossed_corners.csv 2

# block runs that give the loop model its parameters at one corner, through a configuration of their own
model-params: build
	tclsh tcl/model_params.tcl config $(CONFIG) build/model/params_$(CORNER).toml
	signoff sim build/model/params_$(CORNER).toml blocks --corner $(CORNER) --samples 0 --out build/model/blocks_$(CORNER)
	test -s model/params_$(CORNER).txt

$(LAYOUT): layout/pump_pair.tcl
	mkdir -p $(dir $@)
	rm -f $@
	$(MAGIC) $< < /dev/null > $(dir $@)magic.log 2>&1
	test -s $@ || { tail $(dir $@)magic.log >&2; exit 1; }

$(EXTRACTED): $(LAYOUT) spice/pump_pair.spice
	signoff extract signoff/pump_pair.toml pump_pair

$(MERGED): $(EXTRACTED) tcl/merge_fingers.tcl
	tclsh tcl/merge_fingers.tcl $< $@

layout:
	rm -f $(LAYOUT)
	$(MAKE) $(LAYOUT)

lvs: $(LAYOUT)
	signoff run signoff/pump_pair.toml --only drc,lvs,pex

layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/picture.py $(LAYOUT) doc/pump_pair_layout.png $@

# the model alone from a committed parameter file: BENCH=lock, chirp, gain or phases
OFFSET ?= -5e6
AGREEMENT_CORNERS ?= tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_85
PHASE ?= 0.375
model: $(SEQUENCER)
ifeq ($(BENCH),lock)
	tclsh tcl/model_bench.tcl lock build/model/$(CORNER) model/params_$(CORNER).txt $(OFFSET) $(PHASE)
else ifeq ($(BENCH),chirp)
	tclsh tcl/model_bench.tcl chirp build/model/$(CORNER) model/params_$(CORNER).txt
else ifeq ($(BENCH),gain)
	tclsh tcl/model_bench.tcl gain build/model/$(CORNER) model/params_$(CORNER).txt
else ifeq ($(BENCH),phases)
	tclsh tcl/model_bench.tcl phases build/model/phases runs/model_phases.csv $(wildcard model/params_*.txt)
else ifeq ($(BENCH),agreement)
	tclsh tcl/model_bench.tcl agreement build/agreement $(CONFIG) runs/agreement.csv $(AGREEMENT_CORNERS)
else
	@echo "make model: BENCH is lock, chirp, gain, phases or agreement" >&2
	@exit 1
endif

# the run that the datasheet reads: signoff's out folders, and its name for the first line and the captions
RUN ?= build/signoff
RUN_NAME ?=
# another pump run (its --out folder) and its name, for a run whose pump deck wrote no curve
PUMP_CURVES ?=
PUMP_CURVES_RUN ?=

# the names go through the environment, so that any quote in them reaches the script unchanged
export RUN_NAME PUMP_CURVES_RUN

datasheet:
	name="$$RUN_NAME"; \
	[ -n "$$name" ] || name="signoff run on commit $$(git -C $(RUN) rev-parse --short HEAD)" || exit 1; \
	tclsh tcl/datasheet.tcl $(if $(PUMP_CURVES),-curves $(PUMP_CURVES) "$$PUMP_CURVES_RUN") \
	    "$$name" doc loopfilter=$(RUN)/loopfilter pump_pair=$(RUN)/pump_pair

# compiled on every run, so that a patched copy of the design is never judged by an older image
seq-bench:
	mkdir -p build/tb
	iverilog -g2012 -Wall -s wake_sequencer_tb -o $(SEQUENCER_BENCH) tb/wake_sequencer_tb.sv \
		rtl/wake_sequencer.sv model/loop_model.sv $(KIT_CELLS)
	iverilog -g2012 -Wall -s wake_sequencer_reset_tb -o $(SEQUENCER_RESET) tb/wake_sequencer_reset_tb.sv \
		rtl/wake_sequencer.sv $(KIT_CELLS)
	vvp -n $(SEQUENCER_BENCH) +params=$(MODEL_PARAMS)
	vvp -n $(SEQUENCER_RESET)

# the stock flow on one thread from a clean folder; its log stays in build/flow/flow.log
flow:
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	TMPDIR=/tmp $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
		WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=1 > $(FLOW_WORK)/flow.log 2>&1 \
		|| { tail -n 20 $(FLOW_WORK)/flow.log >&2; exit 1; }
	tclsh tcl/flow_figures.tcl $(FLOW_WORK)/reports/$(FLOW_RUN) $(FLOW_WORK)/logs/$(FLOW_RUN)

seq: seq-bench flow

clean:
	rm -rf build
