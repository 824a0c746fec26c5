# Sampling margins of early at clk8

source [file join $root scripts loop.tcl]

# Signal that toggles between 0 and 1.8 V at each listed time, with 20 ps edges
proc toggles {times {start 0.0} {stop 60e-9}} {
    set points [list 0.0]
    set values [list $start]
    set level $start
    foreach time $times {
        set next [expr {$level > 0.9 ? 0.0 : 1.8}]
        lappend points [expr {$time - 10e-12}] [expr {$time + 10e-12}]
        lappend values $level $next
        set level $next
    }
    lappend points $stop
    lappend values $level
    return [measure::signal $points $values]
}

# Rising edges at the given times, each high for 0.5 ns
proc pulses {times} {
    set edges {}
    foreach time $times {
        lappend edges $time [expr {$time + 0.5e-9}]
    }
    return [toggles $edges]
}

# clk8 rising at 5.2, 15.2 and 25.2 ns
proc clock8 {} {
    return [toggles {5.2e-9 10.2e-9 15.2e-9 20.2e-9 25.2e-9 30.2e-9}]
}

# Reference edges every 2 ns from 1 ns, with some moved
proc launches {moved} {
    set times {}
    for {set time 1} {$time < 30} {incr time 2} {
        lappend times [expr {[dict exists $moved $time] ? [dict get $moved $time] : $time}]
    }
    return [pulses [lmap time $times {expr {$time * 1e-9}}]]
}

# early changing 0.7 ns after the edge at 7 ns and 1.9 ns after the one at 19 ns
proc early_changes {} {
    return [toggles {7.7e-9 20.9e-9}]
}

case "margins of a known signal, worst setup and hold at different edges" {
    puts "  loop: margins with early 0.7 to 1.9 ns after the reference"
    set margins [loop::sampling_margins [clock8] [early_changes] [launches {3 3.1 25 24.6}] 0.9 0]
    expect_near [dict get $margins fastest] 0.7e-9 1e-12 "shortest delay"
    expect_near [dict get $margins slowest] 1.9e-9 1e-12 "longest delay"
    expect_near [dict get $margins setup] 0.2e-9 1e-12 "setup, worst at the first edge"
    expect_near [dict get $margins hold] 0.1e-9 1e-12 "hold, worst at the last edge"
    expect_equal [dict get $margins edges] 3 "edges"
}

case "the worst edge is found in the other order" {
    set margins [loop::sampling_margins [clock8] [early_changes] [launches {5 4.6 23 23.1}] 0.9 0]
    expect_near [dict get $margins setup] 0.2e-9 1e-12 "setup, worst at the last edge"
    expect_near [dict get $margins hold] 0.1e-9 1e-12 "hold, worst at the first edge"
}

case "only rising clock edges after the start are judged" {
    # Falling clk8 edges, or the delays swapped, would give other answers
    set margins [loop::sampling_margins [clock8] [early_changes] [launches {3 3.1 25 24.6}] 0.9 10e-9]
    expect_near [dict get $margins setup] 0.3e-9 1e-12 "setup after 10 ns"
    expect_near [dict get $margins hold] 0.1e-9 1e-12 "hold after 10 ns"
    expect_equal [dict get $margins edges] 2 "edges after 10 ns"
    set margins [loop::sampling_margins [clock8] [early_changes] [launches {3 3.1 25 24.6}] 0.9 20e-9]
    expect_near [dict get $margins setup] 0.3e-9 1e-12 "setup of the last edge alone"
}

case "a missing or still signal fails" {
    set still [measure::signal {0 60e-9} {0 0}]
    set empty [measure::signal {} {}]
    expect_error {loop::sampling_margins [clock8] $still [launches {}] 0.9 0} "*delay is unknown*"
    expect_error {loop::sampling_margins [clock8] $empty [launches {}] 0.9 0} "*delay is unknown*"
    expect_error {loop::sampling_margins [clock8] [early_changes] $empty 0.9 0} "*delay is unknown*"
    expect_error {loop::sampling_margins $empty [early_changes] [launches {}] 0.9 0} "*no rising clock edge*"
    expect_error {loop::sampling_margins [clock8] [early_changes] [launches {}] 0.9 40e-9} "*no rising clock edge*"
    expect_error {loop::sampling_margins [toggles {1.5e-9 2e-9}] [early_changes] [launches {}] 0.9 0} "*no launch edge on one side*"
}

# Logic power through a stand-in script that prints the given text
proc logic_power_from {text} {
    set script [scratch_file logic_power_stand_in.tcl]
    set handle [open $script w]
    puts $handle [list puts $text]
    close $handle
    set ::env(SIGNOFF_CORNER) tt_025C_1v80
    set loop::logic_power_script $script
    try {
        return [loop::logic_power [scratch_file logic_power]]
    } finally {
        set loop::logic_power_script scripts/logic_power.tcl
    }
}

case "logic power is read from the script and refuses a missing, zero or garbled figure" {
    expect_near [logic_power_from "logic_power_mw = 1.730"] 1.73 1e-9 "printed figure"
    expect_error {logic_power_from "logic_flops = 313"} "*no logic_power_mw*"
    expect_error {logic_power_from "logic_power_mw = 0.000"} "*not a power*"
    expect_error {logic_power_from "logic_power_mw = 1.7x"} "*no logic_power_mw*"
}
