# Forward enable of the lines

ENABLE_TESTBENCHES := enable_tb enable_mirror_tb
# This file is read before mk/logic.mk, so the logic's sources are listed here
# The clock gates are kit cells, modelled for simulation in tb/kit_cells.sv.
ENABLE_LOGIC := rtl/codemap.sv rtl/capdec.sv rtl/perdec.sv rtl/watchdog.sv rtl/bbctl.sv rtl/sequencer.sv \
                rtl/regblock.sv rtl/nagskew_logic.sv tb/kit_cells.sv

TESTS += test-enable

.PHONY: test-enable

$(BUILD)/enable_tb.vvp: rtl/codemap.sv rtl/bbctl.sv tb/kit_cells.sv tb/enable_tb.sv tb/enable_checks.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s enable_tb -o $@ $(filter %.sv,$^)

# The whole-logic testbench includes the DUT from the project root
$(BUILD)/enable_mirror_tb.vvp: $(ENABLE_LOGIC) tb/enable_mirror_tb.sv tb/logic_dut.svh tb/enable_checks.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s enable_mirror_tb -o $@ $(filter %.sv,$^)

# Each testbench fails by $fatal and must also end on "0 failed"
test-enable: $(ENABLE_TESTBENCHES:%=$(BUILD)/%.vvp)
	@failures=0; \
	for bench in $(ENABLE_TESTBENCHES); do \
	  echo "test-enable: $$bench"; \
	  $(VVP) -n $(BUILD)/$$bench.vvp > $(BUILD)/$$bench.log 2>&1; status=$$?; \
	  cat $(BUILD)/$$bench.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 $(BUILD)/$$bench.log | grep -q '^[0-9]* passed, 0 failed$$'; then \
	    echo "test-enable: $$bench FAILED"; failures=$$((failures + 1)); \
	  fi; \
	done; \
	[ $$failures -eq 0 ]
