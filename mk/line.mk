# Line bench

.PHONY: line line-period line-preset line-long line-sample-carries line-steps

# Line bench at one corner, nominal only
line: logic
	signoff sim $(CONFIG) line --corner $(CORNER) --samples 0 --out $(abspath $(BUILD))/sim_line_$(CORNER)

# One run of the line bench with other cases, recorded in runs/
# Arguments: case set, record file, target name
define line_record
	@mkdir -p $(BUILD)
	NAGSKEW_LINE_CASES=$(1) signoff sim $(CONFIG) line --corner $(CORNER) --samples 0 \
	  --out $(abspath $(BUILD))/sim_$(3)_$(CORNER) > $(BUILD)/$(3)_$(CORNER).txt 2>&1; \
	status=$$?; cat $(BUILD)/$(3)_$(CORNER).txt; \
	{ echo "# Written by make $(3) CORNER=$(CORNER): the line bench with NAGSKEW_LINE_CASES=$(1), schematic"; \
	  cat $(abspath $(BUILD))/sim_$(3)_$(CORNER)/spec/line/$(CORNER)/command.log; } > $(2); \
	exit $$status
endef

# Move of one period from the low end of the coarse window
line-period: logic
	$(call line_record,period,runs/line_period_$(CORNER).txt,line-period)

# Jump from code 0 to the preset with the channel held low, then the release
# at each update phase, judged at clk_die2
line-preset: logic
	$(call line_record,preset,runs/line_preset_$(CORNER).txt,line-preset)

# Carry at unit 61 on the whole line, at all eight update phases both ways
line-long: logic
	$(call line_record,long,runs/line_long_$(CORNER).txt,line-long)

# Carries at units 30 and 61 under mismatch, eight samples at typical
LINE_SAMPLES := $(abspath $(BUILD))/sim_line_sample_carries
line-sample-carries: logic
	@mkdir -p $(BUILD)
	NAGSKEW_LINE_CASES=sample_carries signoff sim $(CONFIG) line --corner tt_025C_1v80 --samples 8 \
	  --out $(LINE_SAMPLES) > $(BUILD)/line_sample_carries.txt 2>&1; \
	status=$$?; cat $(BUILD)/line_sample_carries.txt; \
	{ echo "# Written by make line-sample-carries: the line bench with NAGSKEW_LINE_CASES=sample_carries, 8 samples at tt_025C_1v80, schematic"; \
	  cat $(BUILD)/line_sample_carries.txt; \
	  for log in $(LINE_SAMPLES)/spec/line/*/command.log; do echo "## $$(basename $$(dirname $$log))"; grep ' = ' $$log; done; \
	} > runs/line_sample_carries_tt_025C_1v80.txt; \
	exit $$status

# Step table of the mismatch samples' cases on nominal models at typical
# Every code step must move the output the way that the code moves. The planted
# fault line_swapped_mix is aimed at this target, one deck where the mismatch
# row reruns eight.
LINE_STEPS := $(abspath $(BUILD))/sim_line_steps
# The run's own rows are judged by sign-off, so a missed min_phase does not stop
# the target, while a run that prints no step table fails it.
line-steps: logic
	@mkdir -p $(BUILD)
	rm -rf $(LINE_STEPS)
	NAGSKEW_LINE_CASES=samples signoff sim $(CONFIG) line --corner tt_025C_1v80 --samples 0 \
	  --out $(LINE_STEPS) > $(BUILD)/line_steps.txt 2>&1; cat $(BUILD)/line_steps.txt
	tclsh scripts/line.tcl steps $(LINE_STEPS)/spec/line/tt_025C_1v80/command.log
