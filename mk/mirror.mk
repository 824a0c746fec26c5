# Mirror capture bench, capture-flop setup and channel sweep

MIRROR_CONFIG ?= $(CONFIG)

.PHONY: mirror mirror-record mirror-setup mirror-sweep

# Mirror bench at one corner, as sign-off runs it, without mismatch samples
mirror: logic
	signoff sim $(MIRROR_CONFIG) mirror --corner $(CORNER) --samples 0 -j 1

# Capture-flop setup of both polarities at the three corners, recorded
mirror-setup:
	tclsh scripts/mirror.tcl setup --corners "tt ss ff" --dir $(abspath $(BUILD))/mirror/setup --record runs/capff_setup.txt

# Channel sweep, near-top and overrun points at one corner, recorded
mirror-sweep: logic
	tclsh scripts/mirror.tcl sweep --corner $(CORNER) --dir $(abspath $(BUILD))/mirror/sweep_$(CORNER) --record runs/mirror_sweep_$(CORNER).txt

# Mirror bench at one corner with the figures of every run kept in runs/
mirror-record: logic
	signoff sim $(MIRROR_CONFIG) mirror --corner $(CORNER) --samples 0 -j 1 --out $(abspath $(BUILD))/mirror/record_$(CORNER); \
	status=$$?; \
	{ echo "# made by make mirror-record CORNER=$(CORNER) (signoff sim of the mirror bench, schematic)"; \
	  for log in $(BUILD)/mirror/record_$(CORNER)/spec/mirror/*/command.log; do \
	    echo "## $$(basename $$(dirname $$log))"; grep ' = ' $$log; \
	  done; } > runs/mirror_$(CORNER).txt; \
	exit $$status
