# Mirror capture bench, capture-flop setup, lean deck check, channel sweep, period capture and the loop's calibration

MIRROR_CONFIG ?= $(CONFIG)
# Sweep points, such as "2 3:2 12"; empty takes the corner's plan
MIRROR_POINTS ?=
# Reference frequencies of the period capture in MHz
PERIOD_MHZ ?= 800

# Die 2 supply of the sweep, such as 1.89; empty takes the corner's own
MIRROR_VDD2 ?=

.PHONY: mirror mirror-record mirror-setup mirror-clear mirror-segments mirror-sweep mirror-sweep-slope mirror-compare mirror-split mirror-period mirror-period-bench mirror-calib

# Mirror bench at one corner, as sign-off runs it, without mismatch samples
mirror: logic
	signoff sim $(MIRROR_CONFIG) mirror --corner $(CORNER) --samples 0 -j 1

# Capture-flop setup of both polarities at the three corners, recorded
mirror-setup:
	tclsh scripts/mirror.tcl setup --corners "tt ss ff" --dir $(abspath $(BUILD))/mirror/setup --record runs/capff_setup.txt

# Held-stop clear of the capture at the three corners, recorded
mirror-clear:
	tclsh scripts/mirror.tcl clear --corners "tt ss ff" --dir $(abspath $(BUILD))/mirror/clear --record runs/mirror_clear.txt --command "make mirror-clear"

# Whole and short channel segments at the three corners, recorded
mirror-segments:
	tclsh scripts/mirror.tcl segments --dir $(abspath $(BUILD))/mirror/segments --record runs/mirror_segments.txt --command "make mirror-segments"

# Full and lean calibration decks on one channel at one corner, recorded
mirror-compare: logic
	tclsh scripts/mirror.tcl compare --corner $(CORNER) --dir $(abspath $(BUILD))/mirror/compare_$(CORNER) --record runs/mirror_lean_$(CORNER).txt --command "make mirror-compare CORNER=$(CORNER)"

# Single deck of the earlier bench against the split capture and held decks at one corner, recorded
mirror-split: logic
	tclsh scripts/mirror.tcl split --corner $(CORNER) --dir $(abspath $(BUILD))/mirror/split_$(CORNER) --record runs/mirror_split_$(CORNER).txt --command "make mirror-split CORNER=$(CORNER)"

# Channel sweep, near-top and overrun points at one corner and vdd2, recorded
MIRROR_SWEEP := sweep_$(CORNER)$(if $(MIRROR_VDD2),_vdd2_$(MIRROR_VDD2))

mirror-sweep: logic
	tclsh scripts/mirror.tcl sweep --corner $(CORNER) --points "$(MIRROR_POINTS)" --vdd2 "$(MIRROR_VDD2)" --dir $(abspath $(BUILD))/mirror/$(MIRROR_SWEEP) \
	  --record runs/mirror_$(MIRROR_SWEEP).txt \
	  --command "make mirror-sweep CORNER=$(CORNER)$(if $(MIRROR_VDD2), MIRROR_VDD2=$(MIRROR_VDD2))$(if $(MIRROR_POINTS), MIRROR_POINTS=\"$(MIRROR_POINTS)\")"

# Error slope over the sweep records of one corner and vdd2, recorded
MIRROR_RECORDS ?= $(wildcard runs/mirror_$(MIRROR_SWEEP).txt runs/mirror_$(MIRROR_SWEEP)_more.txt)

mirror-sweep-slope:
	tclsh scripts/mirror.tcl slope --records "$(MIRROR_RECORDS)" --record runs/mirror_slope_$(patsubst sweep_%,%,$(MIRROR_SWEEP)).txt \
	  --command "make mirror-sweep-slope CORNER=$(CORNER)$(if $(MIRROR_VDD2), MIRROR_VDD2=$(MIRROR_VDD2))"

# Period capture on the running reference at one corner, recorded
mirror-period: logic
	tclsh scripts/mirror.tcl period --corner $(CORNER) --mhz "$(PERIOD_MHZ)" --dir $(abspath $(BUILD))/mirror/period_$(CORNER) \
	  --record runs/mirror_period_$(CORNER).txt --command "make mirror-period CORNER=$(CORNER) PERIOD_MHZ=\"$(PERIOD_MHZ)\""

# Mirror bench at one corner with the figures of every run kept in runs/
mirror-record: logic
	signoff sim $(MIRROR_CONFIG) mirror --corner $(CORNER) --samples 0 -j 1 --out $(abspath $(BUILD))/mirror/record_$(CORNER); \
	status=$$?; \
	{ echo "# made by make mirror-record CORNER=$(CORNER) (signoff sim of the mirror bench, schematic)"; \
	  for log in $(BUILD)/mirror/record_$(CORNER)/spec/mirror/*/command.log; do \
	    echo "## $$(basename $$(dirname $$log))"; grep ' = ' $$log; \
	  done; } > runs/mirror_$(CORNER).txt; \
	exit $$status

# The loop bench's calibration alone at one corner, through a copy of the
# configuration with a bench of its own, recorded
MIRROR_CALIB := $(BUILD)/mirror-calib

mirror-calib: logic
	@mkdir -p $(MIRROR_CALIB)
	@{ cat $(MIRROR_CONFIG); printf '%s\n' '' '[[bench]]' 'name = "calib"' 'command = "tclsh scripts/calib.tcl bench"' \
	  'cell = ["ldu", "latch", "capff", "interp", "refbuf", "pd", "pg", "txdrv", "div8", "rx2", "dly2", "obuf", "dly2r", "tx2", "turn2", "chseg"]' \
	  'minutes = 30'; } > $(MIRROR_CALIB)/nagskew.toml
	signoff sim $(MIRROR_CALIB)/nagskew.toml calib --corner $(CORNER) -j 1 --out $(abspath $(MIRROR_CALIB))/$(CORNER); \
	status=$$?; \
	{ echo "# made by make mirror-calib CORNER=$(CORNER) (signoff sim of tclsh scripts/calib.tcl bench, the loop bench's calibration, schematic)"; \
	  grep ' = ' $(MIRROR_CALIB)/$(CORNER)/spec/calib/*/command.log; } > runs/mirror_calib_$(CORNER).txt; \
	exit $$status

# The period bench at one corner, as sign-off runs it, recorded
mirror-period-bench: logic
	signoff sim $(MIRROR_CONFIG) period --corner $(CORNER) -j 1 --out $(abspath $(BUILD))/mirror-period/$(CORNER); \
	status=$$?; \
	{ echo "# made by make mirror-period-bench CORNER=$(CORNER) (signoff sim $(MIRROR_CONFIG) period --corner $(CORNER), schematic)"; \
	  grep -h 'period' $(BUILD)/mirror-period/$(CORNER)/spec/period/*/command.log | grep -v '^mirror:'; } > runs/mirror_period_bench_$(CORNER).txt; \
	exit $$status
