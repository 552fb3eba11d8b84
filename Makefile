BUILD := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(BUILD)/sar_ctrl_cosim.so
CTRL_RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv
SEARCH_LIB := $(BUILD)/trip_search_cosim.so
PYTHON_EXE ?= python3

.PHONY: all cosim cosim10 cdac layout pex sim sim10 test blocks crossings loads offset-split check-ctrl check-tcl check-rules synth-ctrl model clean

all: cosim cosim10 cosim-cal cdac pex model

ADC_RUN := $(BUILD)/signoff/sar_adc.sim.adc/spec/adc/tt_1p20V_27C
ADC10_RUN := $(BUILD)/signoff/sar_adc10.sim.adc10/spec/adc10/tt_1p20V_27C
CORNER ?= tt_1p20V_27C
CONVERT_OUT ?= $(BUILD)/signoff/sim.sim.convert
CONVERT10_OUT ?= $(BUILD)/signoff/sim10.sim.convert10

# The whole converter at typical, with its code table. With VIN (volts) and optionally CORNER, one
# conversion of that input beside its ideal code, after the input and corner are checked. The
# converter bench simulates the drawn core's extraction and runs the model, so both are built.
sim: all
ifeq ($(strip $(VIN)),)
	signoff sim signoff/sar_adc.toml adc --corner tt_1p20V_27C
	@cat $(ADC_RUN)/command.log
else
	@tclsh bench/convert_post.tcl check '$(strip $(VIN))' '$(CORNER)'
	signoff sim bench/sim.toml convert --corner $(CORNER) --at vin=$(strip $(VIN)) --out $(CONVERT_OUT)
	@cat $(CONVERT_OUT)/spec/convert/$(CORNER)_vin_*/post.log
endif

# The same for the 10-bit converter, after its warm-up frame and one calibration pass
sim10: cosim10 cdac
ifeq ($(strip $(VIN)),)
	signoff sim signoff/sar_adc10.toml adc10 --corner tt_1p20V_27C
	@cat $(ADC10_RUN)/post.log
else
	@tclsh bench/convert_post.tcl check '$(strip $(VIN))' '$(CORNER)' signoff/sar_adc10.limits.toml
	signoff sim bench/sim10.toml convert10 --corner $(CORNER) --at vin=$(strip $(VIN)) --out $(CONVERT10_OUT)
	@cat $(CONVERT10_OUT)/spec/convert10/$(CORNER)_vin_*/post.log
endif

# The sign-off runs go side by side, so that the shorter runs fill the cores that the 8-bit run's
# long tail leaves idle. Each log is printed whole once every run has ended, and any run that
# fails fails the target.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml signoff/wip_%,$(wildcard signoff/*.toml))
RUN_LOGS := $(BUILD)/runs

test: all check-tcl check-rules check-ctrl check-ctrl10
	$(PYTHON_EXE) layout/layout_rules.py $(GDS) sar_core
	@rm -rf $(RUN_LOGS) && mkdir -p $(RUN_LOGS)
	@status=0; jobs=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	  signoff run $$config > $(RUN_LOGS)/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; cat $(RUN_LOGS)/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# Block benches that no row of the specification binds, at every corner. Outside CI.
blocks:
	for bench in switch noise comparator_decision comparator_kick; do \
	  signoff sim bench/blocks.toml $$bench --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_105C || exit 1; \
	done

# Each block's shortest bench at the supply, temperature and passive crossings. Outside CI.
crossings: all
	tclsh studies/crossings.tcl

# The comparator's offset with mismatch on the input pair alone, then on the rest alone.
offset-split: all
	tclsh studies/offset_split.tcl

# The converter benches with the core's extracted wire loads at half and one and a half times.
loads: all
	tclsh studies/wire_loads.tcl

check-tcl: model cosim
	tclsh tests/all.tcl

check-rules:
	$(PYTHON_EXE) -m unittest tests/test_layout_rules.py

# The array netlists are generated; this fails when a committed copy is stale.
cdac:
	@mkdir -p $(BUILD)
	tclsh spice/cdac.tcl $(BUILD)/cdac.spice
	cmp $(BUILD)/cdac.spice spice/cdac.spice
	tclsh spice/cdac.tcl -bits 10 $(BUILD)/cdac10.spice
	cmp $(BUILD)/cdac10.spice spice/cdac10.spice
	tclsh spice/cdac.tcl -trim $(BUILD)/trim_dac.spice
	cmp $(BUILD)/trim_dac.spice spice/trim_dac.spice

# DRAWN CORE
# The layout script reads its sizes from the core's netlists. Magic's extraction of it, with the
# isolated wells that Magic does not extract added back, is the netlist the benches simulate.
GDS := $(BUILD)/gds/sar_core.gds
CORE_NETLISTS := spice/sar_core.spice spice/cdac.spice spice/vcm_hold.spice spice/cm_switch.spice spice/strongarm.spice
PEX_DIR := $(BUILD)/pex
CORE_PEX := $(PEX_DIR)/sar_core.spice
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

layout: $(GDS)

# The kit's PCell library writes preprocessed modules under fixed names in the temporary folder, so
# two layout runs at once (a fault's copy beside another) would delete each other's files. Each
# build folder gets its own.
$(GDS): layout/sar_core.py $(CORE_NETLISTS)
	@mkdir -p $(BUILD)/gds/tmp
	TMPDIR=$(CURDIR)/$(BUILD)/gds/tmp KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/sar_core.py -rd output=$@ \
	  > $(BUILD)/gds/sar_core.log 2>&1 \
	  || { cat $(BUILD)/gds/sar_core.log; rm -f $@; exit 1; }

pex: $(CORE_PEX)

$(CORE_PEX): $(GDS) layout/extract.toml layout/add_wells.tcl
	rm -rf $(PEX_DIR)
	mkdir -p $(PEX_DIR)/schematic
	cp spice/sar_core.spice spice/cdac.spice spice/vcm_hold.spice spice/strongarm.spice $(PEX_DIR)/schematic/
	sed '/^xiso /d' spice/cm_switch.spice > $(PEX_DIR)/schematic/cm_switch.spice
	signoff extract layout/extract.toml sar_core > $(PEX_DIR)/extract.log 2>&1 || { cat $(PEX_DIR)/extract.log; exit 1; }
	tclsh layout/add_wells.tcl $(BUILD)/extracted/sar_core.spice $@

# Picture of the drawn core for the documents
doc/sar_core.png: $(GDS) layout/render.py
	$(PYTHON_EXE) layout/render.py $(GDS) $@ 1100 1060

cosim: $(COSIM_LIB) $(SEARCH_LIB)

# vlnggen names its library after a .v source only, and with .sv sources the
# ngspice-45 script writes a bare ".so". The one library left in the fresh build
# folder is renamed. The folder must hold no stale headers, which would override
# the generated port tables. Arguments: sources, build folder, library.
define vlnggen
	rm -rf $(2)
	mkdir -p $(2)
	cd $(2) && ngspice vlnggen $(addprefix $(CURDIR)/,$(1)) > vlnggen.log 2>&1
	built=$$(find $(2) -maxdepth 1 -name '*.so'); \
	  test "$$(echo "$$built" | wc -w)" -eq 1 || { cat $(2)/vlnggen.log; exit 1; }; \
	  mv "$$built" $(3)
endef

$(COSIM_LIB): $(CTRL_RTL)
	$(call vlnggen,$(CTRL_RTL),$(COSIM_DIR),$@)

# The offset bench's trip-point search
$(SEARCH_LIB): bench/trip_search.sv
	$(call vlnggen,bench/trip_search.sv,$(BUILD)/search_cosim,$@)

# The calibration benches' controller: the 10-bit control with one pass, then the same search
CAL_LIB := $(BUILD)/cal_search_cosim.so
CAL_RTL := rtl/sar_ctrl10.sv bench/cal_search.sv

.PHONY: cosim-cal cal-sweep

cosim-cal: $(CAL_LIB)

$(CAL_LIB): $(CAL_RTL)
	$(call vlnggen,$(CAL_RTL),$(BUILD)/cal_cosim,$@)

# Offset of 40 mismatch samples at tt process, at 1.08 V and -40 C and at 1.32 V and 105 C with the
# trim at its mid code, and the two samples with the largest drift. Outside CI.
cal-sweep: cosim-cal cdac
	tclsh studies/cal_sweep.tcl

check-ctrl: $(COSIM_LIB)
	cd tests/cases && ngspice -b ctrl_cosim.sp > $(CURDIR)/$(BUILD)/ctrl_cosim.log 2>&1; \
	  status=$$?; cat $(CURDIR)/$(BUILD)/ctrl_cosim.log; test $$status -eq 0
	grep -q '^ctrl_cosim: PASS' $(BUILD)/ctrl_cosim.log

# 10-BIT CONTROL
# The product's library averages 32 calibration passes. The transistor benches take the one-pass
# library, since a silent circuit gives the same code in every pass.
CTRL10_LIB := $(BUILD)/sar_ctrl10_cosim.so
CTRL10_RTL := rtl/sar_ctrl10.sv rtl/sar_ctrl10_cosim.sv
CTRL10_ONE_PASS_LIB := $(BUILD)/sar_ctrl10_one_pass_cosim.so
CTRL10_ONE_PASS_RTL := $(CTRL10_RTL) bench/sar_ctrl10_one_pass_cosim.sv

.PHONY: check-ctrl10 tb-ctrl10 synth-ctrl10

cosim10: $(CTRL10_LIB) $(CTRL10_ONE_PASS_LIB)

$(CTRL10_LIB): $(CTRL10_RTL)
	$(call vlnggen,$(CTRL10_RTL),$(BUILD)/cosim10,$@)

$(CTRL10_ONE_PASS_LIB): $(CTRL10_ONE_PASS_RTL)
	$(call vlnggen,$(CTRL10_ONE_PASS_RTL),$(BUILD)/cosim10_one_pass,$@)

# One Verilator library a deck, since a second instance crashes ngspice-45 at setup
check-ctrl10: $(CTRL10_LIB) $(CTRL10_ONE_PASS_LIB) tb-ctrl10
	for deck in ctrl10_cosim ctrl10_one_pass_cosim; do \
	  (cd tests/cases && ngspice -b $$deck.sp > $(CURDIR)/$(BUILD)/$$deck.log 2>&1); \
	  status=$$?; grep -v '^level\|^when ' $(BUILD)/$$deck.log; test $$status -eq 0 || exit 1; \
	  grep -q "^$$deck: PASS" $(BUILD)/$$deck.log || exit 1; \
	done

# The self-checking bench in Icarus, with the product's pass count and with one pass
CTRL10_TB_DIR := $(BUILD)/ctrl10_tb

tb-ctrl10:
	@mkdir -p $(CTRL10_TB_DIR)
	for passes in 32 1; do \
	  log=$(CTRL10_TB_DIR)/passes_$$passes.log; \
	  iverilog -g2012 -Psar_ctrl10_tb.PASSES=$$passes -o $(CTRL10_TB_DIR)/passes_$$passes.vvp \
	    tb/sar_ctrl10_tb.sv rtl/sar_ctrl10.sv || exit 1; \
	  vvp -n $(CTRL10_TB_DIR)/passes_$$passes.vvp > $$log 2>&1; \
	  grep '^ctrl10_tb: \(miss\|FAILED\|noisy\)\|passed,' $$log; \
	  grep -q '^ctrl10_tb: done' $$log && grep -q '^[0-9]* passed, 0 failed' $$log || exit 1; \
	done

synth-ctrl10:
	yosys -q -p "read_slang rtl/sar_ctrl10.sv; synth -top sar_ctrl10; stat"

# REAL-NUMBER MODEL
MODEL_DIR := $(BUILD)/model
MODEL_SIM := $(MODEL_DIR)/model_sim
MODEL_RTL := model/model_top.sv model/sar_adc_model.sv rtl/sar_ctrl.sv

model: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_RTL)
	@mkdir -p $(MODEL_DIR)
	verilator --binary --timing --timescale 1ps/1ps --top-module model_top -j 2 -O3 -CFLAGS -O2 \
	  --Mdir $(MODEL_DIR)/obj -o ../model_sim $(MODEL_RTL) > $(MODEL_DIR)/build.log 2>&1 \
	  || { cat $(MODEL_DIR)/build.log; exit 1; }

# PLOTS
# Pictures for the datasheet, drawn by gnuplot (Debian's gnuplot-nox, installed where missing). The
# linearity comes from the sign-off configuration's model bench, the waveforms and the decision
# sweep from bench/plots.toml on the extracted core. Outside CI.
PLOTS_DIR := $(BUILD)/plots
comma := ,
PLOT_CORNERS := tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_105C
MODEL_RUNS := $(BUILD)/signoff/sar_adc.sim.model/spec/model
EVALUATION_RUN := $(BUILD)/signoff/plots.sim.evaluation/spec/evaluation/ff_1p32V_105C
SWEEP_RUNS := $(BUILD)/signoff/plots.sim.decision_sweep/spec/decision_sweep

# The folder plots/ holds the scripts, so the targets must be phony.
.PHONY: plots plot-tools plot-dnl plot-evaluation plot-decision

# One picture at a time, since each runs its own simulations on two cores at most.
plots: doc/sar_core.png
	$(MAKE) plot-evaluation
	$(MAKE) plot-decision
	$(MAKE) plot-dnl

plot-tools:
	command -v gnuplot > /dev/null || { apt-get update -qq && \
	  DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

plot-dnl: plot-tools all model
	@mkdir -p $(PLOTS_DIR)
	signoff sim signoff/sar_adc.toml model --corner $(PLOT_CORNERS) -j 2
	tclsh plots/plot_data.tcl linearity $(PLOTS_DIR)/linearity.dat \
	  $(foreach corner,$(subst $(comma), ,$(PLOT_CORNERS)),$(corner)=$(MODEL_RUNS)/$(corner)/linearity.dat)
	gnuplot -e "data='$(PLOTS_DIR)/linearity.dat'; out='doc/dnl_inl.png'" plots/dnl_inl.gp

plot-evaluation: plot-tools pex
	rm -f $(EVALUATION_RUN)/evaluation.dat
	signoff sim bench/plots.toml evaluation --corner ff_1p32V_105C
	test -s $(EVALUATION_RUN)/evaluation.dat || { echo "no waveforms in $(EVALUATION_RUN)"; exit 1; }
	gnuplot -e "data='$(EVALUATION_RUN)/evaluation.dat'; out='doc/evaluation_ff.png'" plots/evaluation.gp

plot-decision: plot-tools pex
	@mkdir -p $(PLOTS_DIR)
	rm -rf $(SWEEP_RUNS)
	signoff sim bench/plots.toml decision_sweep --corner ss_1p08V_m40C --at part=0,1 -j 2
	tclsh plots/plot_data.tcl sweep $(PLOTS_DIR)/decision.dat $(SWEEP_RUNS)/ss_1p08V_m40C_part_0.0/run.log \
	  $(SWEEP_RUNS)/ss_1p08V_m40C_part_1.0/run.log
	gnuplot -e "data='$(PLOTS_DIR)/decision.dat'; out='doc/decision_ss.png'" plots/decision.gp

synth-ctrl:
	yosys -q -p "read_slang rtl/sar_ctrl.sv; synth -top sar_ctrl; stat"

# CONTROL LOGIC SIGN-OFF
# The self-checking bench around the ideal model, the reset test in Icarus, and the stock
# OpenROAD flow with its own timing at the slow and fast corners (a few minutes).
.PHONY: logic logic-reset flow

logic:
	tclsh bench/logic_bench.tcl

logic-reset:
	tclsh bench/logic_reset.tcl

flow:
	tclsh flow/run.tcl

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
