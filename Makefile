# nagskew build and test

BUILD ?= build
CONFIG := signoff/nagskew.toml
CORNER ?= tt_025C_1v80

.PHONY: all test test-measure loop loop-record calib signoff plots clean

all: logic

# Each block's own targets; a file there may add its tests to TESTS
TESTS := test-measure test-logic
include $(sort $(wildcard mk/*.mk))

# Tcl measurement procs, the logic testbenches and each block's tests
test: $(TESTS)

test-measure:
	tclsh tests/run.tcl

# Transistor loop at one corner, through signoff's own header and netlist
loop: logic
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The same, with its printout and settling trace kept in runs/
loop-record: logic
	signoff sim $(CONFIG) loop --corner $(CORNER) | tee runs/loop_$(CORNER).txt
	cp $$(ls -t $$(find $(BUILD)/signoff -name trace.csv -path '*$(CORNER)*') | head -1) runs/loop_$(CORNER)_trace.csv

# Transistor calibration at typical with 1 and 4 segments, recorded
calib:
	tclsh scripts/calib.tcl --corner $(CORNER) --segments "1 4" --record runs/calib_tt.txt

signoff: all
	signoff run $(CONFIG)

# Lock transient plot from the recorded settling trace at typical
plots:
	python3 scripts/plot_lock.py runs/loop_tt_025C_1v80_trace.csv doc/lock_transient.png "settling run at tt_025C_1v80 (behavioural line and mirror)"

clean:
	rm -rf $(BUILD)
