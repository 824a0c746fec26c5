# Logic builds and testbenches

BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp
LOGIC_FLAGS := -g2012 -Wall -Wno-timescale

LOGIC_TESTBENCHES := codemap_tb capdec_tb bbctl_tb reset_tb logic_reset_tb logic_tb
LOGIC_CLI_CASES := tests/cases/logic_cli.txt
LOGIC_PARAMETERS := tests/cases/analog_typical.txt
LOGIC_MODELS := tb/kit_cells.sv
LOGIC_SOURCES := rtl/codemap.sv rtl/capdec.sv rtl/perdec.sv rtl/watchdog.sv rtl/bbctl.sv rtl/sequencer.sv \
                 rtl/regblock.sv rtl/nagskew_logic.sv
KIT_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
YOSYS ?= yosys

TESTS += test-logic-synth

.PHONY: logic logic-bench logic-bench-corners test-logic test-logic-synth

logic: $(BUILD)/bbctl_cosim.vvp $(BUILD)/capdec_cli.vvp $(BUILD)/perdec_cli.vvp $(BUILD)/codemap_cli.vvp \
       $(BUILD)/logic_tb.vvp $(BUILD)/logic_reset_tb.vvp

$(BUILD)/bbctl_cosim.vvp: rtl/codemap.sv rtl/bbctl.sv $(LOGIC_MODELS) tb/bbctl_cosim.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s bbctl_cosim -o $@ $^

$(BUILD)/capdec_cli.vvp: rtl/capdec.sv tb/capdec_cli.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s capdec_cli -o $@ $^

$(BUILD)/perdec_cli.vvp: rtl/perdec.sv $(LOGIC_MODELS) tb/perdec_cli.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s perdec_cli -o $@ $^

$(BUILD)/codemap_cli.vvp: rtl/codemap.sv tb/codemap_cli.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s codemap_cli -o $@ $^

$(BUILD)/codemap_tb.vvp: rtl/codemap.sv tb/codemap_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s codemap_tb -o $@ $^

$(BUILD)/capdec_tb.vvp: rtl/capdec.sv tb/capdec_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s capdec_tb -o $@ $^

$(BUILD)/bbctl_tb.vvp: rtl/codemap.sv rtl/bbctl.sv $(LOGIC_MODELS) tb/bbctl_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s bbctl_tb -o $@ $^

$(BUILD)/reset_tb.vvp: rtl/codemap.sv rtl/bbctl.sv $(LOGIC_MODELS) tb/bbctl_cosim.sv tb/reset_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s reset_tb -o $@ $^

# Both whole-logic testbenches include the DUT from the project root
$(BUILD)/logic_tb.vvp: $(LOGIC_SOURCES) $(LOGIC_MODELS) tb/logic_tb.sv tb/logic_dut.svh tb/analog_model.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s logic_tb -o $@ $(filter %.sv,$^)

$(BUILD)/logic_reset_tb.vvp: $(LOGIC_SOURCES) $(LOGIC_MODELS) tb/logic_reset_tb.sv tb/logic_dut.svh
	@mkdir -p $(BUILD)
	$(IVERILOG) $(LOGIC_FLAGS) -s logic_reset_tb -o $@ $(filter %.sv,$^)

# Synthesise the whole logic and reject latches
# The kit's cells placed in the RTL (the clock gate) come in as black boxes.
test-logic-synth: $(LOGIC_SOURCES)
	@mkdir -p $(BUILD)
	@test -f "$(KIT_LIBERTY)" || { echo "test-logic-synth: no kit Liberty at '$(KIT_LIBERTY)'; set PDK_ROOT"; exit 1; }
	@echo "test-logic-synth: yosys on nagskew_logic"
	$(YOSYS) -q -l $(BUILD)/logic_synth.log -p "read_liberty -lib $(KIT_LIBERTY); read_slang $(LOGIC_SOURCES); synth -top nagskew_logic; \
	  check -assert; select -assert-none t:\$$_DLATCH_* t:\$$_SR_* t:\$$dlatch; tee -o $(BUILD)/logic_synth.txt stat"
	@echo "test-logic-synth: $$(grep -m 1 -E '^ +[0-9]+ +cells$$' $(BUILD)/logic_synth.txt | tr -s ' '), no latch"

# Run every testbench, then the command-line cases
# A testbench fails by $fatal (non-zero exit) and must also end on "0 failed".
# An error case must exit non-zero with a first stderr line starting "error:".
test-logic: logic $(LOGIC_TESTBENCHES:%=$(BUILD)/%.vvp)
	@failures=0; \
	for bench in $(LOGIC_TESTBENCHES); do \
	  echo "test-logic: $$bench"; \
	  $(VVP) -n $(BUILD)/$$bench.vvp +preset=300 +params=$(LOGIC_PARAMETERS) > $(BUILD)/$$bench.log 2>&1; status=$$?; \
	  cat $(BUILD)/$$bench.log; \
	  if [ $$status -ne 0 ] || ! tail -n 1 $(BUILD)/$$bench.log | grep -q '^[0-9]* passed, 0 failed$$'; then \
	    echo "test-logic: $$bench FAILED"; failures=$$((failures + 1)); \
	  fi; \
	done; \
	cases=0; \
	while IFS='|' read -r tool arguments expected; do \
	  case "$$tool" in ''|'#'*) continue ;; esac; \
	  cases=$$((cases + 1)); \
	  output=$$($(VVP) -n $(BUILD)/$$tool.vvp $$arguments 2> $(BUILD)/logic_cli.err); status=$$?; \
	  if [ "$$expected" = error ]; then \
	    if [ $$status -ne 0 ] && head -n 1 $(BUILD)/logic_cli.err | grep -q '^error:'; then \
	      echo "test-logic: $$tool $$arguments: rejected as expected"; \
	    else \
	      echo "test-logic: $$tool $$arguments: FAILED, exit $$status, expected an error"; failures=$$((failures + 1)); \
	    fi; \
	  else \
	    joined=$$(printf '%s\n' "$$output" | paste -sd ';' -); \
	    if [ $$status -eq 0 ] && [ "$$joined" = "$$expected" ]; then \
	      echo "test-logic: $$tool $$arguments: $$joined"; \
	    else \
	      echo "test-logic: $$tool $$arguments: FAILED, got '$$joined' (exit $$status), expected '$$expected'"; \
	      failures=$$((failures + 1)); \
	    fi; \
	  fi; \
	done < $(LOGIC_CLI_CASES); \
	echo "test-logic: $$cases command-line cases, $$failures failures in all"; \
	[ $$failures -eq 0 ]

# Logic bench and reset test, as sign-off runs them
logic-bench: logic
	signoff sim $(CONFIG) logic

# Logic bench with the recorded parameter files of every corner, recorded
LOGIC_CORNER_PARAMETERS := runs/model_parameters_tt_025C_1v80.txt runs/model_parameters_ss_125C_1v71.txt \
                           runs/model_parameters_ff_n40C_1v89.txt

logic-bench-corners: $(BUILD)/logic_tb.vvp
	@failures=0; \
	{ echo "# Made by make logic-bench-corners: the logic bench (Icarus, RTL) around the analog model with each"; \
	  echo "# corner's parameter file from the schematic block benches"; } > $(BUILD)/logic_bench_corners.txt; \
	for parameters in $(LOGIC_PARAMETERS) $(LOGIC_CORNER_PARAMETERS); do \
	  echo "logic-bench-corners: $$parameters"; \
	  $(VVP) -n $(BUILD)/logic_tb.vvp +params=$$parameters > $(BUILD)/logic_bench_corner.log 2>&1; status=$$?; \
	  grep '^FAIL' $(BUILD)/logic_bench_corner.log; \
	  summary=$$(tail -n 1 $(BUILD)/logic_bench_corner.log); \
	  echo "$$parameters: $$summary (exit $$status)" | tee -a $(BUILD)/logic_bench_corners.txt; \
	  if [ $$status -ne 0 ] || ! echo "$$summary" | grep -q '^[0-9]* passed, 0 failed$$'; then failures=$$((failures + 1)); fi; \
	done; \
	cp $(BUILD)/logic_bench_corners.txt runs/logic_bench_corners.txt; \
	[ $$failures -eq 0 ]
