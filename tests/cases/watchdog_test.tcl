# Watchdog bench measurements

source [file join $root scripts watchdog.tcl]

# Build a 0 to 1.8 V signal from crossing times in ns, starting low
# Each edge is 0.1 ns long and centred on its crossing, and the signal is
# sampled at the corners only, so interpolation is exact.
proc wave {crossings {stop 2000.0}} {
    set times [list 0.0]
    set values [list 0.0]
    set level 0.0
    foreach crossing $crossings {
        set other [expr {1.8 - $level}]
        lappend times [expr {($crossing - 0.05) * 1e-9}] [expr {($crossing + 0.05) * 1e-9}]
        lappend values $level $other
        set level $other
    }
    lappend times [expr {$stop * 1e-9}]
    lappend values $level
    return [measure::signal $times $values]
}

# List crossings of a clock in ns: rises every period from a start
proc clock_edges {start period count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {$start + $k * $period}] [expr {$start + ($k + 0.5) * $period}]
    }
    return $result
}

case "frequency of a 100 MHz clock" {
    set signal [wave [clock_edges 5.0 10.0 20]]
    expect_near [watchdog::frequency $signal 0.9 0.0] 100e6 1e3 "frequency"
}

case "frequency counts only the window" {
    set slow [clock_edges 5.0 20.0 10]
    set fast [clock_edges 205.0 10.0 20]
    set signal [wave [concat $slow $fast]]
    expect_near [watchdog::frequency $signal 0.9 200e-9] 100e6 1e3 "fast part"
    expect_near [watchdog::frequency $signal 0.9 0.0 190e-9] 50e6 1e3 "slow part"
}

case "frequency fails with under three edges" {
    set signal [wave {5.0 10.0 15.0 20.0}]
    expect_error {watchdog::frequency $signal 0.9 0.0} "*fewer than three*"
}

# Reference rises every 2 ns from 10 to 30 ns and stops high at 30 ns. clk8
# rises 0.5 ns after the reference rise at 20 ns and falls at 25.5 ns.
proc stop_case {flag_edges} {
    set reference [wave [concat [clock_edges 10.0 2.0 10] 30.0]]
    set clk8 [wave {20.5 25.5}]
    set flag [wave $flag_edges]
    return [list $reference $clk8 $flag]
}

case "freeze from the last edge and from the edge behind the last clk8 rise" {
    lassign [stop_case {130.0}] reference clk8 flag
    set result [watchdog::freeze $reference $clk8 $flag 0.9 30e-9 500e-9]
    expect_near [dict get $result last_edge_s] 100e-9 1e-12 "from the last edge"
    expect_near [dict get $result worst_s] 110e-9 1e-12 "worst case"
    expect_near [dict get $result clk8_s] 109.5e-9 1e-12 "from clk8"
    expect_equal [dict get $result drops] 0 "drops"
}

case "freeze counts a drop and keeps the first rise" {
    lassign [stop_case {130.0 300.0 350.0}] reference clk8 flag
    set result [watchdog::freeze $reference $clk8 $flag 0.9 30e-9 500e-9]
    expect_near [dict get $result worst_s] 110e-9 1e-12 "worst case"
    expect_equal [dict get $result drops] 1 "drops"
}

case "freeze ignores a flag raised before the last edge" {
    lassign [stop_case {24.0}] reference clk8 flag
    expect_error {watchdog::freeze $reference $clk8 $flag 0.9 30e-9 500e-9} "*did not rise*"
}

case "freeze fails when the flag never rises" {
    lassign [stop_case {}] reference clk8 flag
    expect_error {watchdog::freeze $reference $clk8 $flag 0.9 30e-9 500e-9} "*did not rise*"
}

case "freeze fails when the flag rises after the stop" {
    lassign [stop_case {600.0}] reference clk8 flag
    expect_error {watchdog::freeze $reference $clk8 $flag 0.9 30e-9 500e-9} "*did not rise*"
}

case "worst freeze in both orders" {
    set high [dict create worst_s 80e-9 last_edge_s 70e-9 drops 0]
    set low [dict create worst_s 90e-9 last_edge_s 60e-9 drops 1]
    foreach order [list [list $high $low] [list $low $high]] {
        set summary [watchdog::worst_freeze $order]
        expect_near [dict get $summary worst_s] 90e-9 1e-15 "worst"
        expect_near [dict get $summary last_edge_s] 70e-9 1e-15 "from the last edge"
        expect_equal [dict get $summary drops] 1 "drops"
    }
    expect_error {watchdog::worst_freeze {}} "*no stop*"
}

case "false flags in the running windows only" {
    set flag [wave {50.0 60.0 150.0}]
    expect_equal [watchdog::false_flags $flag 0.9 {{0 100e-9} {200e-9 400e-9}}] 2 "flags"
    expect_equal [watchdog::false_flags $flag 0.9 {{0 40e-9} {110e-9 140e-9}}] 0 "flags outside"
    expect_equal [watchdog::false_flags [wave {}] 0.9 {{0 100e-9} {200e-9 400e-9}}] 0 "quiet flag"
}

case "release from the first edge of the return" {
    set flag [wave {130.0 250.0}]
    expect_near [watchdog::release $flag 0.9 200e-9 400e-9] 50e-9 1e-12 "release"
    expect_error {watchdog::release $flag 0.9 260e-9 400e-9} "*did not clear*"
}

case "points at 1x and 1/2x a 135 MHz ring" {
    set watchdog::point_cycles 20
    set points [watchdog::points 135e6]
    expect_equal [llength $points] 5 "point count"
    lassign [lindex $points 3] name hertz kind
    expect_equal $name "clk8 at 1x the ring" "name"
    expect_near $hertz [expr {8 * 135e6 / 1.05}] 1 "1x"
    expect_near [watchdog::beat_cycles [expr {$hertz / 8}] 135e6] 20 1e-6 "1x beat"
    lassign [lindex $points 4] name hertz kind
    expect_near $hertz [expr {8 * 135e6 / 2.05}] 1 "1/2x"
    expect_near [watchdog::beat_cycles [expr {$hertz / 8}] 135e6] 20 1e-6 "1/2x beat"
}

case "beat from either side of a harmonic" {
    expect_near [watchdog::beat_cycles 100e6 240e6] 2.5 1e-9 "above"
    expect_near [watchdog::beat_cycles 100e6 190e6] 10 1e-9 "below"
    expect_near [watchdog::beat_cycles 100e6 210e6] 10 1e-9 "over"
    expect_error {watchdog::beat_cycles 100e6 200e6} "*never beats*"
}

case "a fast ring adds its 1/3x point in range" {
    set watchdog::point_cycles 20
    set points [watchdog::points 238e6]
    expect_equal [llength $points] 6 "point count"
    lassign [lindex $points 5] name hertz kind
    expect_equal $name "clk8 at 1/3x the ring" "name"
    expect_near $hertz [expr {8 * 238e6 / 3.05}] 1 "1/3x"
}

case "schedule stops high after a rise and low after a fall" {
    lassign [watchdog::schedule {{"700 MHz" 700e6 fixed 20}} 500e-9] edges phases stop
    set stops [lmap phase $phases {expr {[lindex $phase 0] eq "stop" ? $phase : [continue]}}]
    expect_equal [llength $stops] 2 "stops"
    foreach phase $stops level {1 0} {
        lassign $phase kind name from to
        expect_near [expr {$to - $from}] 500e-9 1e-15 "$name length"
        set before [lmap item $edges {expr {[lindex $item 0] <= $from ? $item : [continue]}}]
        expect_equal [lindex $before end 1] $level "$name level"
    }
    expect_equal [llength [watchdog::pwl $edges]] [expr {[llength $edges] + 3}] "pwl lines"
}

case "schedule runs each point for its own count of clk8 cycles" {
    lassign [watchdog::schedule {{"600 MHz" 600e6 fixed 10} {"800 MHz" 800e6 fixed 13}} 200e-9] edges phases stop
    lassign [lindex $phases 0] kind name from to
    expect_near [expr {$to - $from}] [expr {80 / 600e6}] 1e-15 "600 MHz length"
    lassign [lindex $phases 1] kind name from to
    expect_near [expr {$to - $from}] [expr {104 / 800e6}] 1e-15 "800 MHz length"
}

case "shortest points at a 135 MHz ring: ring span or one beat" {
    set watchdog::point_cycles {}
    set points [watchdog::points 135e6]
    expect_equal [llength $points] 5 "point count"
    expect_equal [lmap point $points {lindex $point 3}] {10 12 13 16 8} "clk8 cycles"
    lassign [lindex $points 3] name hertz kind cycles
    expect_near $hertz [expr {8 * 135e6 / 1.0625}] 1 "1x"
    expect_near [watchdog::beat_cycles [expr {$hertz / 8}] 135e6] 16 1e-6 "1x beat"
    lassign [lindex $points 4] name hertz kind cycles
    expect_near $hertz [expr {8 * 135e6 / 2.125}] 1 "1/2x"
    expect_near [watchdog::beat_cycles [expr {$hertz / 8}] 135e6] 8 1e-6 "1/2x beat"
}

case "a fraction of the ring whose walked reference falls under 600 MHz is left out" {
    set watchdog::point_cycles {}
    expect_equal [llength [watchdog::points 242e6]] 6 "1/3x of a 242 MHz ring at 607 MHz"
    expect_equal [llength [watchdog::points 230e6]] 5 "1/3x of a 230 MHz ring at 577 MHz"
}

case "point length takes the longer of the beat and the ring span" {
    set watchdog::point_cycles {}
    expect_equal [watchdog::point_length [expr {8 / 700e6}] 181e6] 15 "beat of 14.6 cycles"
    expect_equal [watchdog::point_length [expr {8 / 600e6}] 181e6] 8 "span of 7.7 cycles"
    expect_equal [watchdog::point_length [expr {8 / 800e6}] 135e6] 13 "span of 12.4 cycles"
    set watchdog::point_cycles 16
    expect_equal [watchdog::point_length [expr {8 / 700e6}] 181e6] 16 "fixed count"
    set watchdog::point_cycles {}
}

case "stop length from the ring, or as given" {
    set watchdog::stop_ns {}
    expect_near [watchdog::stop_length 135e6] [expr {2 * (8 / 600e6 + 16 / 135e6)}] 1e-15 "from a 135 MHz ring"
    expect_near [watchdog::stop_length 270e6] [expr {2 * (8 / 600e6 + 16 / 270e6)}] 1e-15 "from a 270 MHz ring"
    set watchdog::stop_ns 1000
    expect_near [watchdog::stop_length 135e6] 1e-6 1e-15 "given"
    set watchdog::stop_ns {}
}

proc leaf_text {} {
    set path [scratch_file watchdog_netlist.sp]
    calib::netlist $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

case "refbuf loads keep the input stages of the line unit and the detector" {
    set path [scratch_file watchdog_loads.sp]
    calib::write_file $path [list [leaf_text]]
    watchdog::load_cells $path $path.loads
    set handle [open $path.loads]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set ldu [lrange $lines [lsearch $lines ".subckt ldu_input*"] [lsearch $lines ".ends ldu_input"]]
    expect_equal [lmap line [lrange $ldu 1 end-1] {lindex $line 0}] {xnfa xpfa xntaa xptaa xntba xptba} "unit devices"
    expect_equal [lrange [lindex $ldu 1] 1 4] {fout fin vss vss} "forward NAND as an inverter"
    expect_equal [lrange [lindex $ldu 3] 1 4] {vdd fin vdd vss} "turn NAND gate to the supply"
    set pd [lrange $lines [lsearch $lines ".subckt pd_input*"] [lsearch $lines ".ends pd_input"]]
    expect_equal [lmap line [lrange $pd 1 end-1] {lindex $line 0}] {xnr1 xpr1 xnr2 xpr2} "detector devices"
}

case "an input load fails on a node with no held level, or a pin with no device" {
    expect_error {watchdog::input_load [leaf_text] ldu ldu_input {fin} {f_m vss} {fin fout vdd vss} "fin vdd vss"} "*reaches node ta*"
    expect_error {watchdog::input_load [leaf_text] pd pd_input {nothing} {} {ref vdd vss} "ref vdd vss"} "*no device on nothing*"
}

case "pwl refuses an edge that keeps the level" {
    expect_error {watchdog::pwl {{1e-9 1} {2e-9 1}}} "*does not change*"
}

case "read a run" {
    set path [scratch_file watchdog_run.txt]
    set handle [open $path w]
    foreach time {0 1e-10 2e-10} {
        puts $handle [join [lrepeat 5 "$time 0.9"] " "]
    }
    close $handle
    set signals [watchdog::read_run $path]
    expect_equal [dict keys $signals] {clk_ref clk8 ring_clk ref_lost rst_b} "names"
}

case "a garbled run fails" {
    expect_error {watchdog::read_run [case_file watchdog_garbled.txt]} "*not a number*"
}

case "a truncated run fails" {
    expect_error {watchdog::read_run [case_file watchdog_truncated.txt]} "*truncated*"
}

case "a missing run fails" {
    expect_error {watchdog::read_run [case_file watchdog_missing.txt]} "*no such file*"
}

case "options reject bad values" {
    expect_error {watchdog::options {--stop-ns 10}} "*at least 400*"
    expect_error {watchdog::options {--frequencies {600 abc}}} "*MHz*"
    expect_error {watchdog::options {--cycles}} "*no value*"
    expect_error {watchdog::options {--speed 3}} "*unknown option*"
    expect_error {watchdog::options {--hold-us 0}} "*from 1 to 1000*"
    expect_error {watchdog::options {--step-ps 1}} "*from 5 to 200*"
    expect_error {watchdog::options {--hold-step-ns x}} "*from 1 to 100*"
}

case "hold counts clk8 edges and swing inside the stops only" {
    set clk8 [wave {30.0 40.0 200.0 210.0} 400.0]
    set hold [watchdog::hold_figures $clk8 0.9 {{0 100e-9} {150e-9 205e-9}}]
    expect_equal [dict get $hold toggles] 3 "toggles"
    expect_near [dict get $hold swing] 1.8 1e-9 "swing"
    set quiet [measure::signal {0 50e-9 100e-9 150e-9 200e-9} {0 0.01 0.02 0.01 0}]
    set hold [watchdog::hold_figures $quiet 0.9 {{0 200e-9}}]
    expect_equal [dict get $hold toggles] 0 "quiet stop"
    expect_near [dict get $hold swing] 0.02 1e-9 "quiet swing"
}

case "hold fails on a stop with no samples" {
    set clk8 [wave {} 400.0]
    expect_error {watchdog::hold_figures $clk8 0.9 {{100e-9 110e-9}}} "*fewer than two samples*"
}

case "hold schedule stops high after a rise and low after a fall" {
    set watchdog::hold_us 20
    lassign [watchdog::hold_schedule] edges stops stop
    expect_equal [llength $stops] 2 "stops"
    foreach item $stops level {1 0} {
        lassign $item from to
        expect_near [expr {$to - $from}] 20e-6 1e-15 "stop length"
        set before [lmap edge $edges {expr {[lindex $edge 0] <= $from ? $edge : [continue]}}]
        expect_equal [lindex $before end 1] $level "level"
    }
}
