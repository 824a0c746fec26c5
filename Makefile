# nagskew build and test

BUILD ?= build
CONFIG := signoff/nagskew.toml
CORNER ?= tt_025C_1v80

.PHONY: all test test-measure loop loop-record calib signoff plots clean

all: logic venv

# Each block's own targets; a file there may add its tests to TESTS
TESTS := test-measure test-logic
include $(sort $(wildcard mk/*.mk))

# Tcl measurement procs, the logic testbenches and each block's tests
test: $(TESTS)

test-measure:
	tclsh tests/run.tcl

# Transistor loop at one corner, through signoff's own header and netlist
loop: logic venv
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The same, with its printout and settling trace kept in runs/
loop-record: logic venv
	signoff sim $(CONFIG) loop --corner $(CORNER) | tee runs/loop_$(CORNER).txt
	cp $$(ls -t $$(find $(BUILD)/signoff -name trace.csv -path '*$(CORNER)*') | head -1) runs/loop_$(CORNER)_trace.csv

# Transistor calibration at typical with 1 and 4 segments, recorded
calib:
	tclsh scripts/calib.tcl --corner $(CORNER) --segments "1 4" --record runs/calib_tt.txt

signoff: all
	signoff run $(CONFIG)

# Plots from recorded runs: the lock transient, delay against code, jitter by source
plots:
	python3 scripts/plot_lock.py runs/loop_tt_025C_1v80_trace.csv doc/lock_transient.png "settling run at tt_025C_1v80 (behavioural line and mirror)"
	PYTHONPATH=. python3 scripts/plot_delay.py doc/delay_code.png runs/model_parameters_tt_025C_1v80.txt \
	  runs/model_parameters_ss_125C_1v71.txt runs/model_parameters_ff_n40C_1v89.txt
	python3 scripts/plot_jitter.py runs/jitter_ss_125C_1v71.txt doc/jitter_sources.png "ss_125C_1v71, longest code"

clean:
	rm -rf $(BUILD)
