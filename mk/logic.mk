LOGIC_DIR     := $(BUILD)/logic
LOGIC_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_SOURCES := rtl/sar_logic.sv rtl/weights.svh flow/synth.tcl

.PHONY: logic logic-netlist logic-test

logic: $(LOGIC_DIR)/sar_logic.spice

# synthesis
logic-netlist: $(LOGIC_DIR)/sar_logic.json

$(LOGIC_DIR)/sar_logic.json: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	LIBERTY=$(LOGIC_LIB) yosys -q -l $(LOGIC_DIR)/synth.log -c flow/synth.tcl
	@test -s $@ && test -s $(LOGIC_DIR)/sar_logic.v || { echo "error: synthesis wrote no netlist"; rm -f $@; exit 1; }

$(LOGIC_DIR)/sar_logic.spice: $(LOGIC_DIR)/sar_logic.json tools/logic_spice.py
	$(PYTHON) tools/logic_spice.py --json $< --top sar_logic --kit $(LOGIC_CELLS) \
	    --liberty $(LOGIC_LIB) --out $@

logic-test: $(LOGIC_DIR)/sar_logic.spice
	$(PYTHON) -m pytest -q tests/test_logic_rtl.py tests/test_logic_spice.py
