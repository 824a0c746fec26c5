# Block testbenches and the jitter estimate

BENCH_DECKS := div8 interp_steps latch line_steps pd refbuf wdring

.PHONY: benches bench-record bench-duty jitter $(BENCH_DECKS:%=bench-%)

# One block bench at one corner, such as make bench-pd CORNER=ss_125C_1v71
$(BENCH_DECKS:%=bench-%): bench-%:
	tclsh bench/run.tcl $* --corner $(CORNER)

benches: $(BENCH_DECKS:%=bench-%)

# High share of the clock after every stage from refbuf to clk_die2, at one
# corner or crossing, such as make bench-duty CORNER=ss_n40C_1v71
bench-duty:
	tclsh bench/duty.tcl --corner $(CORNER) --dir $(abspath $(BUILD))/duty/$(CORNER)

# Every block bench at typical, recorded
bench-record:
	@echo "# Made by make bench-record: every block bench at tt_025C_1v80, schematic" > runs/bench_tt.txt.part
	@for deck in $(BENCH_DECKS); do \
	  tclsh bench/run.tcl $$deck --corner tt_025C_1v80 >> runs/bench_tt.txt.part || exit 1; \
	done
	mv runs/bench_tt.txt.part runs/bench_tt.txt

# Jitter estimate at one corner through signoff's header and netlist
jitter:
	signoff sim $(CONFIG) jitter --corner $(CORNER)

