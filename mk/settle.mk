# Loop bench at one corner, with its transistor settling run against the model

SETTLE := $(BUILD)/loop-settle

.PHONY: loop-settle

# The whole loop bench at one corner with the transistor settling run, recorded
# The settling deck takes 700 to 1,200 CPU s a corner, which CI cannot carry yet.
loop-settle: logic venv
	@mkdir -p $(SETTLE)
	NAGSKEW_TRANSISTOR_SETTLE=1 signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out $(abspath $(SETTLE))/$(CORNER); \
	status=$$?; \
	{ echo "# made by make loop-settle CORNER=$(CORNER) (signoff sim of the loop bench with NAGSKEW_TRANSISTOR_SETTLE=1, schematic)"; \
	  grep -h ' = ' $(SETTLE)/$(CORNER)/spec/loop/*/command.log; } > runs/loop_settle_$(CORNER).txt; \
	exit $$status
