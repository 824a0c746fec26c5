# Transistor settling run of the loop against the model

SETTLE := $(BUILD)/loop-settle

.PHONY: loop-settle

# Calibration, probe and the lean settling deck at one corner, through a copy
# of the configuration with a bench of its own, recorded
loop-settle: logic venv
	@mkdir -p $(SETTLE)
	@{ cat $(CONFIG); printf '%s\n' '' '[[bench]]' 'name = "settle"' 'command = "tclsh scripts/settle.tcl"' \
	  'cell = ["ldu", "latch", "capff", "interp", "refbuf", "pd", "pg", "txdrv", "div8", "wdring", "rx2", "dly2", "obuf", "dly2r", "tx2", "turn2", "chseg"]' \
	  'minutes = 90'; } > $(SETTLE)/nagskew.toml
	signoff sim $(SETTLE)/nagskew.toml settle --corner $(CORNER) -j 1 --out $(abspath $(SETTLE))/$(CORNER); \
	status=$$?; \
	{ echo "# made by make loop-settle CORNER=$(CORNER) (signoff sim of tclsh scripts/settle.tcl, schematic)"; \
	  grep -h ' = ' $(SETTLE)/$(CORNER)/spec/settle/*/command.log; } > runs/loop_settle_$(CORNER).txt; \
	exit $$status
