# Watchdog logic, its testbench and the frequency sweep

BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp
WATCHDOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: watchdog test-watchdog watchdog-sweep

TESTS += test-watchdog

all: $(BUILD)/watchdog_cosim.vvp

$(BUILD)/watchdog_cosim.vvp: rtl/watchdog.sv tb/watchdog_cosim.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(WATCHDOG_FLAGS) -s watchdog_cosim -o $@ $^

$(BUILD)/watchdog_tb.vvp: rtl/watchdog.sv tb/watchdog_tb.sv
	@mkdir -p $(BUILD)
	$(IVERILOG) $(WATCHDOG_FLAGS) -s watchdog_tb -o $@ $^

# Run the testbench; it must exit cleanly and end on "0 failed"
test-watchdog: $(BUILD)/watchdog_tb.vvp $(BUILD)/watchdog_cosim.vvp
	@echo "test-watchdog: watchdog_tb"
	@$(VVP) -n $(BUILD)/watchdog_tb.vvp > $(BUILD)/watchdog_tb.log 2>&1; status=$$?; \
	cat $(BUILD)/watchdog_tb.log; \
	if [ $$status -ne 0 ] || ! tail -n 1 $(BUILD)/watchdog_tb.log | grep -q '^[0-9]* passed, 0 failed$$'; then \
	  echo "test-watchdog: watchdog_tb FAILED"; exit 1; \
	fi

# Sweep 600 to 800 MHz in 10 MHz steps with 1 us stops and 50 us holds at one corner, outside CI
# Every point keeps 16 clk8 cycles and the divider hold a 1 ns step.
# The bench runs through a copy of the configuration with a bench of its own,
# and the printout with the bench's progress lines is kept in runs/.
WATCHDOG_SWEEP := $(BUILD)/watchdog-sweep
WATCHDOG_SWEEP_LOG := build/signoff/nagskew.sim.watchdog_sweep/spec/watchdog_sweep/$(CORNER)/command.log

watchdog-sweep: $(BUILD)/watchdog_cosim.vvp
	@mkdir -p $(WATCHDOG_SWEEP)
	@{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "watchdog_sweep"' \
	  'command = "tclsh scripts/watchdog.tcl --step-mhz 10 --stop-ns 1000 --hold-us 50 --cycles 16 --hold-step-ns 1"' \
	  'cell = ["refbuf", "div8", "wdring", "ldu", "pd"]' 'minutes = 90'; } > $(WATCHDOG_SWEEP)/nagskew.toml
	@echo "watchdog-sweep: 600 to 800 MHz in 10 MHz steps at $(CORNER)"
	@signoff sim $(WATCHDOG_SWEEP)/nagskew.toml watchdog_sweep --corner $(CORNER) > $(WATCHDOG_SWEEP)/summary.txt 2>&1; status=$$?; \
	{ echo "make watchdog-sweep CORNER=$(CORNER) (scripts/watchdog.tcl --step-mhz 10 --stop-ns 1000 --hold-us 50 --cycles 16 --hold-step-ns 1), schematic"; \
	  cat $(WATCHDOG_SWEEP)/summary.txt; echo; cat $(WATCHDOG_SWEEP_LOG); } > runs/watchdog_sweep_$(CORNER).txt; \
	cat runs/watchdog_sweep_$(CORNER).txt; exit $$status

# Watchdog bench at one corner
watchdog: $(BUILD)/watchdog_cosim.vvp
	signoff sim $(CONFIG) watchdog --corner $(CORNER)
