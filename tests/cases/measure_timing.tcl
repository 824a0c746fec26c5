# Crossings, widths, delays and phase

source [file join $root scripts measure.tcl]

# Build a 0 to 1.8 V trapezoidal pulse train in seconds
#
# Crossings are the mid-level times in ps, alternating rise and fall and
# starting with a rise. Samples fall on a uniform grid plus every corner, so
# linear interpolation between samples is exact.
proc pulse_train {crossings {edge 50.0} {stop 5400.0} {step 10.0}} {
    set corners [list 0.0 0.0]
    set level 0.0
    set last_end 0.0
    foreach crossing $crossings {
        set start [expr {$crossing - $edge / 2.0}]
        set end [expr {$crossing + $edge / 2.0}]
        if {$start < $last_end || $end > $stop} {
            error "pulse_train: edge at $crossing ps overlaps another or the end"
        }
        set other [expr {1.8 - $level}]
        lappend corners $start $level $end $other
        set level $other
        set last_end $end
    }
    lappend corners $stop $level

    # Sample the corners and the grid
    set times {}
    foreach {time value} $corners {
        lappend times $time
    }
    for {set i 0} {$i * $step <= $stop} {incr i} {
        lappend times [expr {$i * $step}]
    }
    set times [lsort -real -unique $times]

    set seconds {}
    set values {}
    set segment 0
    foreach time $times {
        while {[lindex $corners [expr {2 * $segment + 2}]] < $time} {
            incr segment
        }
        lassign [lrange $corners [expr {2 * $segment}] [expr {2 * $segment + 3}]] t0 v0 t1 v1
        if {$t1 == $t0} {
            set value $v1
        } else {
            set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lappend seconds [expr {$time * 1e-12}]
        lappend values $value
    }
    return [measure::signal $seconds $values]
}

# List clock crossings in ps
proc clock_crossings {period duty delay count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set rise [expr {$delay + $k * $period}]
        lappend result $rise [expr {$rise + $duty * $period}]
    }
    return $result
}

# Write signals in the wrdata layout
proc write_wrdata {path signals} {
    set channel [open $path w]
    set first [lindex $signals 0]
    set rows [llength [dict get $first time]]
    for {set row 0} {$row < $rows} {incr row} {
        set line ""
        foreach signal $signals {
            append line [format " %.8e  %.8e " \
                [lindex [dict get $signal time] $row] [lindex [dict get $signal value] $row]]
        }
        puts $channel $line
    }
    close $channel
}

# Check a list of values in seconds against a list in ps
proc expect_times {actual expected_ps label} {
    expect_equal [llength $actual] [llength $expected_ps] "$label count"
    foreach value $actual expected $expected_ps {
        expect_near $value [expr {$expected * 1e-12}] 1e-15 $label
    }
}

# Pull the values out of {time value} pairs
proc pair_values {pairs} {
    set result {}
    foreach pair $pairs {
        lappend result [lindex $pair 1]
    }
    return $result
}

case "1.25 ns clock rising crossings" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 4]]
    expect_times [measure::crossings $clock 0.9 rise] {200 1450 2700 3950} "rise"
}

case "1.25 ns clock falling crossings" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 4]]
    expect_times [measure::crossings $clock 0.9 fall] {825 2075 3325 4575} "fall"
}

case "1.25 ns clock crossings both ways" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 4]]
    expect_times [measure::crossings $clock 0.9] \
        {200 825 1450 2075 2700 3325 3950 4575} "both"
}

case "inverted clock swaps rising and falling" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 4]]
    set inverted {}
    foreach value [dict get $clock value] {
        lappend inverted [expr {1.8 - $value}]
    }
    set inverted [measure::signal [dict get $clock time] $inverted]
    expect_times [measure::crossings $inverted 0.9 rise] {825 2075 3325 4575} "rise"
    expect_times [measure::crossings $inverted 0.9 fall] {200 1450 2700 3950} "fall"
}

case "crossing interpolates between samples off mid level" {
    # At 0.6 V a 50 ps edge crosses 8.333 ps before its mid point when rising
    # and after it when falling, between two 10 ps grid samples.
    set clock [pulse_train [clock_crossings 1250 0.5 200 2]]
    set third [expr {50.0 / 6.0}]
    expect_times [measure::crossings $clock 0.6 rise] \
        [list [expr {200 - $third}] [expr {1450 - $third}]] "rise"
    expect_times [measure::crossings $clock 0.6 fall] \
        [list [expr {825 + $third}] [expr {2075 + $third}]] "fall"
    expect_times [measure::pulse_widths $clock 0.6 high] \
        [list [expr {625 + 2 * $third}] [expr {625 + 2 * $third}]] "high"
}

case "sample exactly at the level gives one crossing" {
    set rising [measure::signal {0 1 2 3} {0.0 0.9 0.9 1.8}]
    expect_equal [measure::transitions $rising 0.9] {{1.0 rise}} "rising"
    set falling [measure::signal {0 1 2 3} {1.8 0.9 0.9 0.0}]
    expect_equal [measure::transitions $falling 0.9] {{2.0 fall}} "falling"
}

case "level outside the swing gives no crossing" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 2]]
    expect_equal [measure::crossings $clock 2.0] {} "above"
    expect_equal [measure::crossings $clock -0.1] {} "below"
}

case "45% duty high and low widths" {
    set clock [pulse_train [clock_crossings 1250 0.45 200 4]]
    expect_times [measure::pulse_widths $clock 0.9 high] {562.5 562.5 562.5 562.5} "high"
    expect_times [measure::pulse_widths $clock 0.9 low] {687.5 687.5 687.5} "low"
}

case "55% duty high and low widths" {
    set clock [pulse_train [clock_crossings 1250 0.55 200 4]]
    expect_times [measure::pulse_widths $clock 0.9 high] {687.5 687.5 687.5 687.5} "high"
    expect_times [measure::pulse_widths $clock 0.9 low] {562.5 562.5 562.5} "low"
}

case "45% duty shortest phase is high" {
    set clock [pulse_train [clock_crossings 1250 0.45 200 4]]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9]
    expect_equal [dict get $shortest kind] high "kind"
    expect_near [dict get $shortest percent] 45.0 0.001 "percent"
}

case "55% duty shortest phase is low" {
    set clock [pulse_train [clock_crossings 1250 0.55 200 4]]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9]
    expect_equal [dict get $shortest kind] low "kind"
    expect_near [dict get $shortest percent] 45.0 0.001 "percent"
    expect_near [dict get $shortest width] 562.5e-12 1e-15 "width"
}

case "short phase first in the window" {
    set clock [pulse_train {200 655 1450 2075 2700 3325 3950 4575}]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9]
    expect_equal [dict get $shortest kind] high "kind"
    expect_near [dict get $shortest start] 200e-12 1e-15 "start"
    expect_near [dict get $shortest percent] 36.4 0.001 "percent"
}

case "short phase last in the window" {
    set clock [pulse_train {200 825 1450 2075 2700 3325 3950 4405}]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9]
    expect_equal [dict get $shortest kind] high "kind"
    expect_near [dict get $shortest start] 3950e-12 1e-15 "start"
    expect_near [dict get $shortest percent] 36.4 0.001 "percent"
}

case "short low phase in the middle" {
    set clock [pulse_train {200 825 1450 2075 2530 3325 3950 4575}]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9]
    expect_equal [dict get $shortest kind] low "kind"
    expect_near [dict get $shortest percent] 36.4 0.001 "percent"
}

case "window leaves out a short phase" {
    set clock [pulse_train {200 655 1450 2075 2700 3325 3950 4575}]
    set shortest [measure::shortest_phase $clock 0.9 1.25e-9 1000e-12 5400e-12]
    expect_near [dict get $shortest percent] 50.0 0.001 "percent"
    if {[dict get $shortest start] < 1000e-12} {
        error "start [dict get $shortest start] lies before the window"
    }
}

case "window with no whole phase fails" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 4]]
    expect_error {
        measure::shortest_phase $clock 0.9 1.25e-9 300e-12 800e-12
    } "*no complete phase*"
}

case "delay +37 ps" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 4]]
    set late [pulse_train [clock_crossings 1250 0.5 237 4]]
    set delays [measure::edge_delays $reference $late 0.9]
    expect_times [pair_values $delays] {37 37 37 37} "delay"
    set summary [measure::summary $delays]
    expect_near [dict get $summary mean] 37e-12 1e-15 "mean"
    expect_near [dict get $summary last] 37e-12 1e-15 "last"
    expect_near [dict get $summary worst] 37e-12 1e-15 "worst"
}

case "delay -37 ps" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 4]]
    set early [pulse_train [clock_crossings 1250 0.5 163 4]]
    set delays [measure::edge_delays $reference $early 0.9]
    expect_times [pair_values $delays] {-37 -37 -37 -37} "delay"
    set summary [measure::summary $delays]
    expect_near [dict get $summary mean] -37e-12 1e-15 "mean"
    expect_near [dict get $summary worst] -37e-12 1e-15 "worst"
}

case "delay to the next edge" {
    # The last reference edge has no later edge to meet, so it is skipped.
    set reference [pulse_train [clock_crossings 1250 0.5 200 4]]
    set early [pulse_train [clock_crossings 1250 0.5 163 4]]
    set delays [measure::edge_delays $reference $early 0.9 next]
    expect_times [pair_values $delays] {1213 1213 1213} "delay"
    expect_times [measure::crossings $reference 0.9 rise] {200 1450 2700 3950} "reference"
}

case "next edge at the same time gives zero delay" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 4]]
    set delays [measure::edge_delays $reference $reference 0.9 next]
    expect_equal [pair_values $delays] {0.0 0.0 0.0 0.0} "delay"
}

case "delay ignores falling edges of the other signal" {
    # The other clock rises as the reference falls and falls as it rises.
    set reference [pulse_train [clock_crossings 1250 0.5 200 4]]
    set other [pulse_train [clock_crossings 1250 0.5 825 3]]
    set delays [measure::edge_delays $reference $other 0.9 next]
    expect_times [pair_values $delays] {625 625 625} "delay"
}

case "delays through a written wrdata file" {
    set path [scratch_file delays.txt]
    write_wrdata $path [list \
        [pulse_train [clock_crossings 1250 0.5 200 4]] \
        [pulse_train [clock_crossings 1250 0.5 237 4]] \
        [pulse_train [clock_crossings 1250 0.5 163 4]]]
    set signals [measure::read_wrdata $path {ref late early}]
    set late [measure::edge_delays [dict get $signals ref] [dict get $signals late] 0.9]
    set early [measure::edge_delays [dict get $signals ref] [dict get $signals early] 0.9]
    expect_times [pair_values $late] {37 37 37 37} "late"
    expect_times [pair_values $early] {-37 -37 -37 -37} "early"
}

case "worst delay -30 from 10 -30 20" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 3]]
    set other [pulse_train {210 835 1420 2045 2720 3345}]
    set summary [measure::summary [measure::edge_delays $reference $other 0.9]]
    expect_equal [dict get $summary count] 3 "count"
    expect_near [dict get $summary worst] -30e-12 1e-15 "worst"
    expect_near [dict get $summary last] 20e-12 1e-15 "last"
    expect_near [dict get $summary mean] 0.0 1e-15 "mean"
}

case "worst delay -30 from 20 -30 10" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 3]]
    set other [pulse_train {220 845 1420 2045 2710 3335}]
    set summary [measure::summary [measure::edge_delays $reference $other 0.9]]
    expect_near [dict get $summary worst] -30e-12 1e-15 "worst"
    expect_near [dict get $summary last] 10e-12 1e-15 "last"
}

case "worst delay +30 from -10 30 -20 and -20 30 -10" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 3]]
    set forward [pulse_train {190 815 1480 2105 2680 3305}]
    set backward [pulse_train {180 805 1480 2105 2690 3315}]
    set summary [measure::summary [measure::edge_delays $reference $forward 0.9]]
    expect_near [dict get $summary worst] 30e-12 1e-15 "forward"
    set summary [measure::summary [measure::edge_delays $reference $backward 0.9]]
    expect_near [dict get $summary worst] 30e-12 1e-15 "backward"
}

case "worst over a window" {
    set reference [pulse_train [clock_crossings 1250 0.5 200 3]]
    set other [pulse_train {210 835 1420 2045 2720 3345}]
    set delays [measure::edge_delays $reference $other 0.9]
    set summary [measure::summary $delays 0 1500e-12]
    expect_equal [dict get $summary count] 2 "early count"
    expect_near [dict get $summary worst] -30e-12 1e-15 "early worst"
    set summary [measure::summary $delays 2000e-12 {}]
    expect_equal [dict get $summary count] 1 "late count"
    expect_near [dict get $summary worst] 20e-12 1e-15 "late worst"
    expect_error {measure::summary $delays 4000e-12 5000e-12} "*no values between*"
}

case "worst picker in both orders" {
    expect_equal [measure::worst {10 -30 20}] -30 "first order"
    expect_equal [measure::worst {20 -30 10}] -30 "second order"
    expect_equal [measure::worst {-30 20 10}] -30 "leading"
    expect_equal [measure::worst {10 20 -30}] -30 "trailing"
    expect_equal [measure::worst {30 -30}] 30 "tie one way"
    expect_equal [measure::worst {-30 30}] 30 "tie other way"
    expect_error {measure::worst {}} "*no values*"
}

case "phase error folds into half a period" {
    set period 1250e-12
    expect_near [measure::fold_phase 620e-12 $period] 620e-12 1e-15 "620"
    expect_near [measure::fold_phase 630e-12 $period] -620e-12 1e-15 "630"
    expect_near [measure::fold_phase -620e-12 $period] -620e-12 1e-15 "-620"
    expect_near [measure::fold_phase -630e-12 $period] 620e-12 1e-15 "-630"
    expect_near [measure::fold_phase 1260e-12 $period] 10e-12 1e-15 "1260"
    expect_near [measure::fold_phase -1240e-12 $period] 10e-12 1e-15 "-1240"
    expect_near [measure::fold_phase 2510e-12 $period] 10e-12 1e-15 "2510"
}

case "phase error of exactly half a period is positive" {
    set period 1250e-12
    expect_equal [measure::fold_phase 625e-12 $period] 6.25e-10 "+T/2"
    expect_equal [measure::fold_phase -625e-12 $period] 6.25e-10 "-T/2"
}

case "phase error of clocks near half a period apart" {
    set reference [pulse_train [clock_crossings 1250 0.5 1000 3] 50.0 6000.0]
    foreach {offset expected} {620 620 -620 -620 630 -620 -630 620 1260 10} {
        set other [pulse_train [clock_crossings 1250 0.5 [expr {1000 + $offset}] 3] 50.0 6000.0]
        set errors [measure::phase_errors $reference $other 0.9 1250e-12]
        expect_times [pair_values $errors] [list $expected $expected $expected] "offset $offset"
    }
}

case "mean phase of 580, 600 and 620 ps" {
    set period 1250e-12
    set pairs [list {1e-9 580e-12} {2e-9 600e-12} {3e-9 620e-12}]
    expect_near [measure::mean_phase $pairs $period] 600e-12 0.01e-12 "all three"
    expect_near [measure::mean_phase $pairs $period 0.5e-9] 600e-12 0.01e-12 "from 0.5 ns"
    expect_near [measure::mean_phase $pairs $period 1.5e-9] 610e-12 0.01e-12 "from 1.5 ns"
    expect_near [measure::mean_phase {{1e-9 -600e-12} {2e-9 -620e-12}} $period] -610e-12 0.01e-12 "negative"
}

case "mean phase across half a period keeps its sign" {
    set period 1250e-12
    expect_near [measure::mean_phase {{1e-9 620e-12} {2e-9 -620e-12} {3e-9 -620e-12}} $period] -623.33e-12 0.01e-12 "+620 first"
    expect_near [measure::mean_phase {{1e-9 -620e-12} {2e-9 620e-12} {3e-9 620e-12}} $period] 623.33e-12 0.01e-12 "-620 first"
    expect_near [measure::mean_phase {{1e-9 -20e-12} {2e-9 -30e-12}} $period] -25e-12 0.01e-12 "early"
}

case "mean phase with nothing in the window fails" {
    expect_error {measure::mean_phase {{1e-9 10e-12}} 1250e-12 2e-9} "*no phase after*"
    expect_error {measure::mean_phase {} 1250e-12} "*no phase after start*"
    expect_error {measure::mean_phase {{1e-9 10e-12}} 0} "*period must be positive*"
}

case "bad arguments fail" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 2]]
    expect_error {measure::crossings $clock 0.9 up} "*edge must be rise, fall or both*"
    expect_error {measure::pulse_widths $clock 0.9 middle} "*kind must be high or low*"
    expect_error {measure::edge_delays $clock $clock 0.9 previous} "*match must be nearest or next*"
    expect_error {measure::fold_phase 1e-12 0} "*period must be positive*"
    expect_error {measure::signal {0 1} {0}} "*2 times but 1 values*"
}

case "other signal with no edge fails" {
    set clock [pulse_train [clock_crossings 1250 0.5 200 2]]
    set flat [measure::signal {0 1e-9} {0.0 0.0}]
    expect_error {measure::edge_delays $clock $flat 0.9} "*no rising edge*"
}
