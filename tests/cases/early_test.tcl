# Margins of the controller's sample of early

source [file join $root scripts early.tcl]

# Build a 0 to 1.8 V signal from crossing times in ps, starting low
# Each edge is 20 ps long and centred on its crossing.
proc edges_signal {crossings {stop 20000.0}} {
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach crossing $crossings {
        set other [expr {1.8 - $level}]
        lappend times [expr {($crossing - 10.0) * 1e-12}] [expr {($crossing + 10.0) * 1e-12}]
        lappend values $level $other
        set level $other
    }
    lappend times [expr {$stop * 1e-12}]
    lappend values $level
    return [measure::signal $times $values]
}

puts "early_test: margins on synthetic edges"

case "one edge: setup and hold from the nearest early changes" {
    # clk8 rises at 5000 ps and falls at 9000 ps
    set clk8 [edges_signal {5000 9000}]
    set early [edges_signal {4300 5900 7000}]
    set result [early::margins $clk8 $early 0.9 1.25e-9]
    expect_near [expr {[dict get $result setup] * 1e12}] 700.0 0.5 setup
    expect_near [expr {[dict get $result hold] * 1e12}] 900.0 0.5 hold
    expect_equal [dict get $result edges] 1 edges
    expect_near [dict get $result percent] 56.0 0.05 percent
}

case "the falling edge of clk8 is not a sample" {
    # Judged at the fall (9000 ps) the setup would read 200 ps
    set clk8 [edges_signal {5000 9000}]
    set early [edges_signal {4000 8800 9600}]
    set result [early::margins $clk8 $early 0.9 1.25e-9]
    expect_near [expr {[dict get $result setup] * 1e12}] 1000.0 0.5 setup
    expect_near [expr {[dict get $result hold] * 1e12}] 3800.0 0.5 hold
}

case "worst setup and worst hold from different edges, in both orders" {
    # Edge at 3000 ps: setup 300, hold 900. Edge at 11000 ps: setup 800, hold 250.
    set clk8 [edges_signal {3000 7000 11000 15000}]
    set early [edges_signal {2700 3900 10200 11250}]
    set first [early::margins $clk8 $early 0.9 1.25e-9]
    expect_near [expr {[dict get $first setup] * 1e12}] 300.0 0.5 "setup, short setup first"
    expect_near [expr {[dict get $first hold] * 1e12}] 250.0 0.5 "hold, short setup first"
    expect_equal [dict get $first edges] 2 edges
    expect_near [dict get $first percent] 20.0 0.05 percent

    # Swap the roles of the two edges
    set early [edges_signal {2200 3250 10700 11900}]
    set second [early::margins $clk8 $early 0.9 1.25e-9]
    expect_near [expr {[dict get $second setup] * 1e12}] 300.0 0.5 "setup, short hold first"
    expect_near [expr {[dict get $second hold] * 1e12}] 250.0 0.5 "hold, short hold first"
}

case "the percentage takes the period it is given" {
    set clk8 [edges_signal {5000 9000}]
    set early [edges_signal {4300 5900}]
    set fast [early::margins $clk8 $early 0.9 1.25e-9]
    set slow [early::margins $clk8 $early 0.9 2.5e-9]
    expect_near [dict get $fast percent] 56.0 0.05 "at 1.25 ns"
    expect_near [dict get $slow percent] 28.0 0.05 "at 2.5 ns"
}

case "edges without an early change on both sides are left out" {
    # The rise at 1000 ps has no change before it, and the one at 13000 ps none after
    set clk8 [edges_signal {1000 3000 7000 9000 13000 15000}]
    set early [edges_signal {2000 6500 7400 12000}]
    set result [early::margins $clk8 $early 0.9 1.25e-9]
    expect_equal [dict get $result edges] 1 edges
    expect_near [expr {[dict get $result setup] * 1e12}] 500.0 0.5 setup
    expect_near [expr {[dict get $result hold] * 1e12}] 400.0 0.5 hold
}

case "early that never changes fails" {
    set clk8 [edges_signal {5000 9000}]
    set early [edges_signal {}]
    expect_error {early::margins $clk8 $early 0.9 1.25e-9} "*too few*"
}

case "clk8 that never rises fails" {
    set clk8 [edges_signal {}]
    set early [edges_signal {4300 5900}]
    expect_error {early::margins $clk8 $early 0.9 1.25e-9} "*never rises*"
}

case "no bracketed edge fails" {
    set clk8 [edges_signal {9000 12000}]
    set early [edges_signal {4300 5900}]
    expect_error {early::margins $clk8 $early 0.9 1.25e-9} "*both sides*"
}

case "a garbled or missing period fails" {
    set clk8 [edges_signal {5000 9000}]
    set early [edges_signal {4300 5900}]
    expect_error {early::margins $clk8 $early 0.9 1.25e-9x} "*not a positive time*"
    expect_error {early::margins $clk8 $early 0.9 0} "*not a positive time*"
    expect_error {early::margins $clk8 $early 0.9 {}} "*not a positive time*"
}

case "a garbled waveform file fails before any margin" {
    expect_error {measure::read_wrdata [case_file wave_garbled.txt] {ref fb early clk8}} "*"
    expect_error {measure::read_wrdata [case_file wave_truncated.txt] {ref fb early clk8}} "*"
}
