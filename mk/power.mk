# Power estimate of the logic from its synthesised netlist

.PHONY: logic-power

# Record the estimate at typical; a failed run leaves the record untouched
logic-power:
	@mkdir -p $(BUILD)/logic_power
	tclsh scripts/logic_power.tcl --corner tt_025C_1v80 --folder $(BUILD)/logic_power > $(BUILD)/logic_power/figures.txt
	{ echo "# Made by make logic-power: tclsh scripts/logic_power.tcl --corner tt_025C_1v80, the synthesised netlist"; \
	  echo "# on sky130_fd_sc_hd, activity of a gate-level Icarus run in maintain at 800 MHz around the analog model with"; \
	  echo "# runs/model_parameters_tt_025C_1v80.txt (schematic benches)"; \
	  cat $(BUILD)/logic_power/figures.txt; } > runs/logic_power_tt.txt
	cat runs/logic_power_tt.txt
