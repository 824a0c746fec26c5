# Mirror bench figures

source [file join $root scripts mirror.tcl]

# Setup log with the flops of each polarity taking the new value from a step
proc setup_log {rise_from fall_from {glitch {}}} {
    set count [llength $::mirror::setup_offsets]
    set lines [list "clock_at = 2.000e-09" "fout_fall_at = 1.900e-09" "fout_rise_at = 1.950e-09"]
    for {set step 0} {$step < $count} {incr step} {
        set taken [expr {$step >= $rise_from && $step ne $glitch}]
        lappend lines "final$step = [expr {$taken ? 1.8 : 0.0}]"
    }
    for {set step 0} {$step < $count} {incr step} {
        set taken [expr {$step >= $fall_from}]
        lappend lines "final[expr {$count + $step}] = [expr {$taken ? 0.0 : 1.8}]"
    }
    return [join $lines \n]
}

# Wave file of the held clock, without its marker pulse, and the mirror output
# One delay a cycle, in ps; the marker's is ignored and an empty one gives no output
proc held_waves {path delays {first 1.2e-9} {marker {}}} {
    set handle [open $path w]
    set period $::mirror::held_period
    if {$marker eq ""} {
        set marker $::mirror::held_marker
    }
    set edges {}
    for {set cycle 0} {$cycle < [llength $delays]} {incr cycle} {
        if {$cycle == $marker} {
            continue
        }
        set start [expr {$first + 1.25e-12 + $cycle * $period}]
        set delay [lindex $delays $cycle]
        lappend edges $start [expr {$delay eq "" ? 1.0 : $start + $delay * 1e-12}]
    }
    for {set index 0} {$index <= 2600} {incr index} {
        set time [expr {$index * 5e-12}]
        set input 0.0
        set output 0.0
        foreach {start delayed} $edges {
            if {$time >= $start && $time < $start + $period / 2} {
                set input 1.8
            }
            if {$time >= $delayed && $time < $delayed + $period / 2} {
                set output 1.8
            }
        }
        puts $handle [format " %.8e  %.8e  %.8e  %.8e " $time $input $time $output]
    }
    close $handle
}

case "setup of each polarity from the first step that stays taken" {
    set result [mirror::setup_figures [setup_log 20 36] 1.8]
    expect_near [dict get $result setup_d_rise_ps] 200.0 0.05 "rise"
    expect_near [dict get $result setup_d_fall_ps] 230.0 0.05 "fall"
    expect_near [dict get $result setup_skew_ps] 30.0 0.05 "skew"
}

case "setup polarities swapped give a skew of the other sign" {
    set result [mirror::setup_figures [setup_log 26 30] 1.8]
    expect_near [dict get $result setup_d_rise_ps] 230.0 0.05 "rise"
    expect_near [dict get $result setup_d_fall_ps] 200.0 0.05 "fall"
    expect_near [dict get $result setup_skew_ps] -30.0 0.05 "skew"
}

case "setup skips a flop that misses after an earlier one took the value" {
    set result [mirror::setup_figures [setup_log 20 36 24] 1.8]
    expect_near [dict get $result setup_d_rise_ps] 225.0 0.05 "rise"
}

case "setup fails when a polarity never takes the new value" {
    expect_error {mirror::setup_figures [setup_log 1000 36] 1.8} "*never take the new value*"
}

case "setup fails when a polarity takes the value at every offset" {
    expect_error {mirror::setup_figures [setup_log 0 36] 1.8} "*at every offset*"
}

case "setup fails on a missing or garbled measure" {
    set log [setup_log 20 36]
    expect_error {mirror::setup_figures [string map {"clock_at = 2.000e-09" ""} $log] 1.8} "*no clock_at*"
    expect_error {mirror::setup_figures [string map {"final5 = 0.0" "final5 = failed"} $log] 1.8} "*flop 5*"
}

case "held mirror delay from the rising edges after the first three cycles" {
    set path [scratch_file held_steady.txt]
    held_waves $path {900 1100 1300 1500 1500 - 1500}
    expect_near [mirror::held_delay $path 1.8] 1500.0 5.0 "delay"
}

case "held mirror delay that moves between cycles fails, in both orders" {
    set path [scratch_file held_rising.txt]
    held_waves $path {1500 1500 1500 1500 1540 - 1500}
    expect_error {mirror::held_delay $path 1.8} "*moved by*"
    held_waves $path {1500 1500 1500 1540 1500 - 1500}
    expect_error {mirror::held_delay $path 1.8} "*moved by*"
}

case "held mirror delay fails on a missing or cut file" {
    expect_error {mirror::held_delay [scratch_file held_none.txt] 1.8} "*no such file*"
    set path [scratch_file held_cut.txt]
    held_waves $path {1500 1500 1500 1500 1500 - 1500}
    set handle [open $path a]
    puts -nonewline $handle " 1.0e-08  1.8"
    close $handle
    expect_error {mirror::held_delay $path 1.8} "*truncated*"
}

case "held mirror delay pairs each edge with its own input when the first gives no output" {
    set path [scratch_file held_swallowed.txt]
    held_waves $path {{} 2400 2200 1975 1975 - 1975}
    expect_near [mirror::held_delay $path 1.8] 1975.0 5.0 "delay"
    held_waves $path {{} {} 2200 1975 1975 - 1975}
    expect_near [mirror::held_delay $path 1.8] 1975.0 5.0 "delay"
}

case "held mirror delay fails when the marker's gap is missing or doubled" {
    set path [scratch_file held_no_gap.txt]
    held_waves $path {1500 1500 1500 1500 1500 - {}}
    expect_error {mirror::held_delay $path 1.8} "*0 gaps*"
    held_waves $path {1500 1500 1500 {} 1500 - 1500}
    expect_error {mirror::held_delay $path 1.8} "*2 gaps*"
}

case "split held delay from the two cycles before its marker" {
    set path [scratch_file held_split.txt]
    set schedule [dict merge $::mirror::split_held {tail 3e-9}]
    held_waves $path {{} 1700 1660 1620 1620 - 1620} 0.4e-9 5
    expect_near [mirror::held_delay $path 1.8 $schedule] 1620.0 5.0 "delay"
    held_waves $path {{} 1700 1660 1620 1660 - 1620} 0.4e-9 5
    expect_error {mirror::held_delay $path 1.8 $schedule} "*moved by*"
    held_waves $path {{} 1700 1660 1660 1620 - 1620} 0.4e-9 5
    expect_error {mirror::held_delay $path 1.8 $schedule} "*moved by*"
    expect_error {mirror::held_delay $path 1.8 [dict merge $schedule {cycles 6}]} "*not 5*"
}

case "split held clock: six pulses from 0.4 ns with the sixth left out" {
    set schedule [dict merge $::mirror::split_held {tail 2e-9}]
    lassign [mirror::held_clock 1.8 $schedule] points stop
    expect_near $stop [expr {0.4e-9 + 6 * 1.25e-9 + 2e-9}] 1e-15 "stop"
    set rises [lmap {time level} [lrange $points 2 end] {expr {$level == 1.8 ? $time : [continue]}}]
    expect_equal [llength $rises] 12 "high corners"
    expect_near [lindex $rises 0] 0.45e-9 1e-15 "first rise"
    expect_near [lindex $rises end-1] [expr {0.4e-9 + 6 * 1.25e-9 + 50e-12}] 1e-15 "last rise after the marker"
}

case "capture stop from the channel estimate at each process and vdd2" {
    expect_near [calib::capture_stop tt 4 1.71] [expr {0.95e-9 + 1.32e-9 + 2.05e-9 + 1.28e-9}] 1e-15 "tt at 1.71 V"
    expect_near [calib::capture_stop tt 4 1.8] [expr {0.95e-9 + 1.32e-9 + 1.93e-9 + 1.28e-9}] 1e-15 "tt at 1.8 V"
    expect_near [calib::capture_stop tt 4 1.89] [expr {0.95e-9 + 1.32e-9 + 1.81e-9 + 1.28e-9}] 1e-15 "tt at 1.89 V"
    expect_near [calib::capture_stop tt 4 1.95] [calib::capture_stop tt 4 1.89] 1e-15 "tt held above 1.89 V"
    expect_near [calib::capture_stop tt 4 1.62] [expr {0.95e-9 + 1.32e-9 + 2.17e-9 + 1.28e-9}] 1e-15 "tt extended below 1.71 V"
    expect_near [calib::capture_stop ss 4 1.71] [expr {1.12e-9 + 1.744e-9 + 2.59e-9 + 1.45e-9}] 1e-15 "ss"
    expect_near [calib::capture_stop ff 6 1.89] [expr {0.85e-9 + 1.416e-9 + 1.46e-9 + 1.2e-9}] 1e-15 "ff"
    expect_error {calib::capture_stop nokit 4 1.8} "*no round-trip estimate*"
    expect_error {calib::capture_stop tt 4 high} "*not a voltage*"
}

# Voltages of a word with a band of ones from one tap to another, raw levels
proc band_voltages {taps from to} {
    set voltages {}
    for {set tap 0} {$tap < $taps} {incr tap} {
        set band [expr {$tap >= $from && $tap <= $to}]
        lappend voltages [expr {($tap % 2) != $band ? 1.8 : 0.0}]
    }
    return $voltages
}

case "short capture fills its word with idle taps past the cut" {
    set filled [calib::fill_word [band_voltages 40 26 31] 64 1.8]
    expect_equal [llength $filled] 64 "taps"
    expect_equal [calib::hex_word $filled 0.9] [calib::hex_word [band_voltages 64 26 31] 0.9] "word"
    expect_equal [calib::hex_word $filled 0.9] aaaaaaaa56aaaaaa "known word"
    expect_equal [calib::fill_word [band_voltages 64 26 31] 64 1.8] [band_voltages 64 26 31] "whole line unchanged"
}

case "short capture fails when the band reaches its guard, on either parity" {
    expect_error {calib::fill_word [band_voltages 40 31 36] 64 1.8} "*tap 36 is not idle*"
    expect_error {calib::fill_word [band_voltages 40 30 39] 64 1.8} "*tap 36 is not idle*"
    expect_error {calib::fill_word [band_voltages 40 37 37] 64 1.8} "*tap 37 is not idle*"
    expect_equal [llength [calib::fill_word [band_voltages 40 30 35] 64 1.8]] 64 "band just below the guard"
    expect_error {calib::fill_word [band_voltages 40 40 45] 64 1.8} "*band may lie past its cut at 40*"
    expect_error {calib::fill_word [band_voltages 4 0 1] 64 1.8} "*cannot be filled*"
    expect_error {calib::fill_word [band_voltages 65 0 1] 64 1.8} "*cannot be filled*"
}

case "capture word read twice, and a flop that moved between the reads fails" {
    set lines {}
    foreach tap {0 1 2} early {0.01 1.79 1.2} final {0.0 1.8 1.7} {
        lappend lines "q${tap}_early = $early" "q$tap = $final"
    }
    expect_equal [calib::capture_voltages [join $lines \n] 3 0.9] {0.0 1.8 1.7} "levels"
    expect_error {calib::capture_voltages [string map {"q2_early = 1.2" "q2_early = 0.3"} [join $lines \n]] 3 0.9} "*flop 2 changed*"
    expect_error {calib::capture_voltages [string map {"q1 = 1.8" "q1 = high"} [join $lines \n]] 3 0.9} "*no final value of q1*"
    expect_error {calib::capture_voltages [join [lrange $lines 0 3] \n] 3 0.9} "*no final value of q2*"
    expect_error {calib::capture_voltages "" 0 0.9} "*no capture flop*"
}

case "held line ends on the furthest turn and four spares" {
    expect_equal [mirror::held_units 59] 12 "code 59 turns units 7 and 8"
    expect_equal [mirror::held_units 8] 6 "code 8 turns units 1 and 2"
    expect_equal [mirror::held_units 127] 20 "code 127 turns units 15 and 16"
}

case "channel segments by process, and a process that is not a corner" {
    expect_equal [calib::channel_segments tt] 4
    expect_equal [calib::channel_segments ss] 4
    expect_equal [calib::channel_segments ff] 6
    expect_error {calib::channel_segments nokit} "*no channel length*"
}

case "error slope from a known line, with the points in either order" {
    set points {{150.0 -10.0} {300.0 -7.0} {450.0 -4.0} {600.0 -1.0}}
    expect_near [mirror::slope $points] 0.02 1e-9 "slope"
    expect_near [mirror::slope [lreverse $points]] 0.02 1e-9 "reversed"
    expect_near [mirror::slope {{600.0 5.0} {150.0 14.0}}] -0.02 1e-9 "falling"
}

case "sweep record gives its clean points sorted by channel" {
    set text [join {
        "# made by a test"
        "seg2_channel_ps = 300.0" "seg2_n_estimate = 15.0" "seg2_cal_fail = 0" "seg2_error_ps = -12.5"
        "seg1s4_channel_ps = 150.0" "seg1s4_n_estimate = 12.0" "seg1s4_cal_fail = 0" "seg1s4_error_ps = 40.0"
        "seg1s2_channel_ps = 100.0" "seg1s2_n_estimate = 11.0" "seg1s2_cal_fail = 1"
        "seg14_channel_ps = 2000.0" "seg14_n_estimate = 70.0" "seg14_cal_fail = 0" "seg14_error_ps = 5.0"
        "seg16_segments = 16" "seg16_n = 0" "seg16_cal_fail = 1"
    } \n]
    expect_equal [mirror::record_points $text] {{150.0 40.0} {300.0 -12.5}} "points"
}

case "sweep record fails when empty, short of a figure or garbled" {
    expect_error {mirror::record_points "# made by a test"} "*no sweep point*"
    expect_error {mirror::record_points "seg1_cal_fail = 0\nseg1_error_ps = 3.0"} "*no channel_ps*"
    expect_error {mirror::record_points "seg1_channel_ps = 150.0\nseg1_error_ps = 3.0"} "*no cal_fail*"
    expect_error {mirror::record_points "seg1_channel_ps = 150.0\nseg1_cal_fail = 0\nseg1_error_ps = x"} "*not a number*"
}

case "error slope fails on one point or one channel delay" {
    expect_error {mirror::slope {{600.0 5.0}}} "*two or more points*"
    expect_error {mirror::slope {{600.0 5.0} {600.0 9.0}}} "*two different*"
}
