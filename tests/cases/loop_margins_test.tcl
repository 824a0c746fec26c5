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

# clk8 rising at 5, 15 and 25 ns, falling at 10, 20 and 30 ns
proc clock8 {} {
    return [toggles {5e-9 10e-9 15e-9 20e-9 25e-9 30e-9}]
}

case "margins of a known signal, worst setup and hold at different edges" {
    puts "  loop: margins with changes at 4, 7.5, 14.2, 16 and 26.1 ns"
    set early [toggles {4e-9 7.5e-9 14.2e-9 16e-9 26.1e-9}]
    set margins [loop::sampling_margins [clock8] $early 0.9 0]
    expect_near [dict get $margins setup] 0.8e-9 1e-12 "setup"
    expect_near [dict get $margins hold] 1.0e-9 1e-12 "hold"
    expect_equal [dict get $margins edges] 3 "edges"
}

case "the worst edge is found in both orders" {
    set early [toggles {4.9e-9 8e-9 12e-9 17e-9 22e-9 25.3e-9}]
    set margins [loop::sampling_margins [clock8] $early 0.9 0]
    expect_near [dict get $margins setup] 0.1e-9 1e-12 "setup worst at the first edge"
    expect_near [dict get $margins hold] 0.3e-9 1e-12 "hold worst at the last edge"
    set early [toggles {2e-9 5.2e-9 14.6e-9 18e-9 24e-9 29e-9}]
    set margins [loop::sampling_margins [clock8] $early 0.9 0]
    expect_near [dict get $margins setup] 0.4e-9 1e-12 "setup worst at the second edge"
    expect_near [dict get $margins hold] 0.2e-9 1e-12 "hold worst at the first edge"
}

case "only rising clock edges after the start are judged" {
    # Falling edges would give 2.5 ns of setup, and the first edge 1.0 ns
    set early [toggles {4e-9 7.5e-9 14.2e-9 16e-9 26.1e-9}]
    set margins [loop::sampling_margins [clock8] $early 0.9 10e-9]
    expect_near [dict get $margins setup] 0.8e-9 1e-12 "setup after 10 ns"
    expect_near [dict get $margins hold] 1.0e-9 1e-12 "hold after 10 ns"
    expect_equal [dict get $margins edges] 2 "edges after 10 ns"
    set early [toggles {4.6e-9 9e-9 13e-9 21e-9 23e-9}]
    set margins [loop::sampling_margins [clock8] $early 0.9 10e-9]
    expect_near [dict get $margins setup] 2.0e-9 1e-12 "setup with the 0.4 ns edge left out"
}

case "a missing or still signal fails" {
    set still [measure::signal {0 60e-9} {0 0}]
    set empty [measure::signal {} {}]
    expect_error {loop::sampling_margins [clock8] $still 0.9 0} "*no change*"
    expect_error {loop::sampling_margins [clock8] $empty 0.9 0} "*no change*"
    expect_error {loop::sampling_margins $empty [toggles {4e-9}] 0.9 0} "*no rising clock edge*"
    expect_error {loop::sampling_margins [clock8] [toggles {4e-9}] 0.9 40e-9} "*no rising clock edge*"
    expect_error {loop::sampling_margins [clock8] [toggles {26e-9}] 0.9 0} "*no change*"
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
