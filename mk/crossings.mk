# Shortest block benches at the range crossings, outside CI

CROSSINGS := ss_n40C_1v71 ff_125C_1v71 ss_125C_1v71_rclow ff_n40C_1v89_rchigh
CROSSING ?= $(CROSSINGS)

.PHONY: crossings

# Every crossing in turn, or one (make crossings CROSSING=ss_n40C_1v71), recorded
# A crossing that misses fails the target, but only after the others have run.
crossings: $(BUILD)/capdec_cli.vvp
	@status=0; \
	for crossing in $(CROSSING); do \
	  tclsh scripts/crossings.tcl $$crossing --dir $(abspath $(BUILD))/crossings/$$crossing \
	    --record runs/crossings_$$crossing.txt --command "make crossings CROSSING=$$crossing" || status=1; \
	done; \
	exit $$status
