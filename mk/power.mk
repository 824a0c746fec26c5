# Power estimate of the logic from synthesised cells

.PHONY: logic-power

logic-power:
	echo "# Made by make logic-power: OpenSTA estimate from the logic synthesised onto sky130_fd_sc_hd at tt_025C_1v80" > runs/logic_power_tt.txt
	tclsh scripts/logic_power.tcl | tee -a runs/logic_power_tt.txt
