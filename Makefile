BUILD := build
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(BUILD)/sar_ctrl_cosim.so
CTRL_RTL := rtl/sar_ctrl.sv rtl/sar_ctrl_cosim.sv

.PHONY: all cosim cdac sim test blocks check-ctrl check-scripts synth-ctrl clean

all: cosim cdac

ADC_RUN := $(BUILD)/signoff/sar_adc.sim.adc/spec/adc/tt_1p20V_27C

# The whole converter at typical, with its code table.
sim: cosim
	signoff sim signoff/sar_adc.toml adc --corner tt_1p20V_27C
	@cat $(ADC_RUN)/post.log

test: all check-scripts check-ctrl
	signoff run signoff/sar_adc.toml

# Block benches that no row of the specification binds, at every corner. Outside CI.
blocks:
	for bench in switch comparator_decision comparator_kick; do \
	  signoff sim signoff/sar_adc.toml $$bench --corner tt_1p20V_27C,ss_1p08V_m40C,ff_1p32V_105C || exit 1; \
	done

check-scripts:
	tclsh tests/all.tcl

# The array netlist is generated; this fails when the committed copy is stale.
cdac:
	@mkdir -p $(BUILD)
	tclsh spice/cdac.tcl $(BUILD)/cdac.spice
	cmp $(BUILD)/cdac.spice spice/cdac.spice

cosim: $(COSIM_LIB)

# vlnggen names its library after a .v source only, and with .sv sources the
# ngspice-45 script writes a bare ".so". The one library left in the fresh build
# folder is renamed. The folder must hold no stale headers, which would override
# the generated port tables.
$(COSIM_LIB): $(CTRL_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen \
	  $(addprefix $(CURDIR)/,$(CTRL_RTL)) > vlnggen.log 2>&1
	built=$$(find $(COSIM_DIR) -maxdepth 1 -name '*.so'); \
	  test "$$(echo "$$built" | wc -w)" -eq 1 || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }; \
	  mv "$$built" $@

check-ctrl: $(COSIM_LIB)
	cd tests/cases && ngspice -b ctrl_cosim.sp > $(CURDIR)/$(BUILD)/ctrl_cosim.log 2>&1; \
	  status=$$?; cat $(CURDIR)/$(BUILD)/ctrl_cosim.log; test $$status -eq 0
	grep -q '^ctrl_cosim: PASS' $(BUILD)/ctrl_cosim.log

synth-ctrl:
	yosys -q -p "read_slang rtl/sar_ctrl.sv; synth -top sar_ctrl; stat"

clean:
	rm -rf $(COSIM_DIR) $(COSIM_LIB)
