# Line bench

.PHONY: line line-period

# Line bench at one corner, nominal only
line: logic
	signoff sim $(CONFIG) line --corner $(CORNER) --samples 0

# Move of one period from the low end of the coarse window, recorded in runs/
LINE_PERIOD_RECORD = runs/line_period_$(CORNER).txt
line-period: logic
	@mkdir -p $(BUILD)
	echo "# Written by make line-period CORNER=$(CORNER): the line bench with NAGSKEW_LINE_CASES=period" > $(LINE_PERIOD_RECORD)
	NAGSKEW_LINE_CASES=period signoff sim $(CONFIG) line --corner $(CORNER) --samples 0 > $(BUILD)/line_period.txt 2>&1; \
	status=$$?; cat $(BUILD)/line_period.txt; \
	cat $(BUILD)/signoff/nagskew.sim.line/spec/line/$(CORNER)/command.log >> $(LINE_PERIOD_RECORD); exit $$status
