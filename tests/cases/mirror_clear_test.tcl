# Held-stop clear figures

source [file join $root scripts mirror.tcl]

# Piecewise-linear signal from time and value pairs in ns and V
proc wave {points} {
    set times {}
    set values {}
    foreach {time value} $points {
        lappend times [expr {$time * 1e-9}]
        lappend values $value
    }
    return [measure::signal $times $values]
}

# Waves of a clear run at 1.8 V: two stop pulses, then the held stop at 32 ns
# The clear falls at the given times in ns, the timer peaks at the given
# voltage, and flop 0 holds a one from 2 ns until the clear.
proc clear_waves {falls {peak 0.9} {cleared 1}} {
    set stop [wave {0 0 2 0 2.05 1.8 2.9 1.8 2.95 0 6 0 6.05 1.8 7.1 1.8 7.15 0 32 0 32.05 1.8 42 1.8}]
    set points {0 0 0.3 0 0.35 1.8}
    foreach time $falls {
        lappend points $time 1.8 [expr {$time + 0.05}] 0 [expr {$time + 0.5}] 0 [expr {$time + 0.55}] 1.8
    }
    lappend points 42 1.8
    set timer [wave [list 0 0 2 0 2.9 $peak 2.95 0 32 0 34 1.5 34.1 0 42 0]]
    set q0 [wave [list 0 0 2.1 0 2.15 1.8 [expr {[lindex $falls end] + 0.1}] 1.8 \
        [expr {[lindex $falls end] + 0.15}] [expr {$cleared ? 0 : 1.8}] 42 [expr {$cleared ? 0 : 1.8}]]]
    return [dict create stop $stop cap_rst_b [wave $points] held_time $timer q0 $q0]
}

case "clear delay from the held stop's rise" {
    set result [mirror::clear_figures [clear_waves {34.0}] 1.8 32e-9]
    expect_near [dict get $result clear_ns] 2.0 0.001 "clear"
    expect_equal [dict get $result early_clears] 0 "early clears"
    expect_near [dict get $result timer_peak] 0.5 0.001 "timer peak"
    expect_equal [dict get $result q0_before] 1 "flop 0 before"
    expect_equal [dict get $result q0_after] 0 "flop 0 after"
}

case "a clear on a short pulse counts as early, before or after the held clear" {
    set result [mirror::clear_figures [clear_waves {6.8 34.0}] 1.8 32e-9]
    expect_equal [dict get $result early_clears] 1 "early clears"
    expect_near [dict get $result clear_ns] 2.0 0.001 "clear"
    set result [mirror::clear_figures [clear_waves {2.5 6.8 34.0}] 1.8 32e-9]
    expect_equal [dict get $result early_clears] 2 "early clears"
}

case "the timer's peak counts only before the held stop" {
    set result [mirror::clear_figures [clear_waves {34.0} 1.2] 1.8 32e-9]
    expect_near [dict get $result timer_peak] [expr {1.2 / 1.8}] 0.001 "timer peak"
}

case "a flop left set by the clear reads as set" {
    set result [mirror::clear_figures [clear_waves {34.0} 0.9 0] 1.8 32e-9]
    expect_equal [dict get $result q0_after] 1 "flop 0 after"
}

case "no clear after the held stop fails" {
    expect_error {mirror::clear_figures [clear_waves {6.8}] 1.8 32e-9} "*never cleared*"
}

case "a missing wave fails" {
    set waves [dict remove [clear_waves {34.0}] held_time]
    expect_error {mirror::clear_figures $waves 1.8 32e-9} "*no held_time*"
}

case "a stop that never rises for the held stop fails" {
    set waves [clear_waves {34.0}]
    dict set waves stop [wave {0 0 2 0 2.05 1.8 2.9 1.8 2.95 0 42 0}]
    expect_error {mirror::clear_figures $waves 1.8 32e-9} "*never rose*"
}

case "a garbled clear run fails to read" {
    set path [scratch_file clear_garbled.txt]
    set handle [open $path w]
    puts $handle "0 0 0 1.8 0 0 0 0"
    puts $handle "1e-9 0.1 1e-9 oops 1e-9 0 1e-9 0"
    close $handle
    expect_error {measure::read_wrdata $path {stop cap_rst_b held_time q0}} "*"
}

case "the clear deck holds the stop tree, the clear and every flop" {
    set folder [scratch_file clear_deck]
    file mkdir $folder
    set header [file join $folder header.sp]
    calib::header tt $header
    set deck [file join $folder clear.sp]
    mirror::clear_deck $header $deck
    set handle [open $deck]
    set text [read $handle]
    close $handle
    expect_equal [llength [regexp -all -inline -line {^Xcap\d+ } $text]] 64 "flops"
    expect_equal [llength [regexp -all -inline -line {^Xclr} $text]] 13 "clear devices"
    set instance [lsearch -inline -regexp [split $text \n] {^xclear }]
    expect_equal [lrange $instance 1 5] {stop vpwr rst_b vpwr 0} "first pins"
}
