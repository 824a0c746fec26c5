# Detector output timing against clk8

EARLY_CORNERS := tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89 ss_n40C_1v71

.PHONY: bench-early bench-early-record

# Setup and hold of early at clk8's rising edge at one corner, 800 and 600 MHz
bench-early:
	tclsh scripts/early.tcl --corner $(CORNER) --dir $(abspath $(BUILD))/early/$(CORNER)

# The same at the three corners and the slow, cold crossing, recorded
bench-early-record:
	@rm -f runs/early_timing.txt.part
	@status=0; \
	for corner in $(EARLY_CORNERS); do \
	  tclsh scripts/early.tcl --corner $$corner --dir $(abspath $(BUILD))/early/$$corner \
	    --record runs/early_timing.txt.part --command "make bench-early-record" || status=1; \
	done; \
	mv runs/early_timing.txt.part runs/early_timing.txt; \
	exit $$status
