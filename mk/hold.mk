# Held lattice units bench

.PHONY: hold hold-record

# Held units at one corner; HOLD_AT moves its temperature or supply to reach a
# crossing, such as make hold CORNER=ff_n40C_1v89 HOLD_AT=temp=125
HOLD_NAME := $(CORNER)$(if $(HOLD_AT),_$(subst =,,$(subst .,v,$(HOLD_AT))))
HOLD_OUT := $(abspath $(BUILD))/sim_hold_$(HOLD_NAME)

hold: logic
	signoff sim $(CONFIG) hold --corner $(CORNER) $(if $(HOLD_AT),--at $(HOLD_AT)) --out $(HOLD_OUT)

# The same, with the bench's printout kept in runs/
hold-record: logic
	@mkdir -p $(BUILD)
	signoff sim $(CONFIG) hold --corner $(CORNER) $(if $(HOLD_AT),--at $(HOLD_AT)) --out $(HOLD_OUT) \
	  > $(BUILD)/hold_$(HOLD_NAME).txt 2>&1; \
	status=$$?; cat $(BUILD)/hold_$(HOLD_NAME).txt; \
	{ echo "# Written by make hold-record CORNER=$(CORNER)$(if $(HOLD_AT), HOLD_AT=$(HOLD_AT)): the hold bench, schematic"; \
	  cat $(HOLD_OUT)/spec/hold/*/command.log; } > runs/hold_$(HOLD_NAME).txt; \
	exit $$status
