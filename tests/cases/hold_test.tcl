# Held lattice units bench

source [file join $root scripts hold.tcl]

# Quiet deck printout with every select at one level, a few set apart
proc held_log {level {apart {}} {line -2e-4} {mirror -3e-4}} {
    set lines [list "current_vsup1_line = $line" "current_vsup1_mirror = $mirror"]
    foreach {label time} $loop::quiet_reads {
        foreach select [loop::quiet_selects] {
            set key ${select}_$label
            lappend lines "select_$key = [expr {[dict exists $apart $key] ? [dict get $apart $key] : $level}]"
        }
    }
    return [join $lines \n]
}

# Waveform that toggles between 0 and 1.8 V at each listed time, 10 ps edges
proc toggles {times stop {start 0.0}} {
    set points [list 0.0]
    set values [list $start]
    set level $start
    foreach time $times {
        set next [expr {$level > 0.9 ? 0.0 : 1.8}]
        lappend points [expr {$time - 5e-12}] [expr {$time + 5e-12}]
        lappend values $level $next
        set level $next
    }
    lappend points $stop
    lappend values $level
    return [measure::signal $points $values]
}

# Clock of a period and a high share, rising first at a time
proc clock {period high first count stop} {
    set times {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set rise [expr {$first + $cycle * $period}]
        foreach time [list $rise [expr {$rise + $high * $period}]] {
            if {$time < $stop - 10e-12} {
                lappend times $time
            }
        }
    }
    return [toggles $times $stop]
}

case "held figures: levels, worst select and the draw of one unit" {
    puts "  hold: quiet deck printout"
    set held [hold::held_figures [held_log 0.002 {mirror_sb1_30ms 0.8 line_sa0_10us -0.05}] 1.8]
    expect_near [dict get $held draws cdl] [expr {2e-4 * 1.8e6 / 2}] 1e-9 "cdl unit"
    expect_near [dict get $held draws mirror] [expr {3e-4 * 1.8e6 / 2}] 1e-9 "mirror unit"
    set levels [dict get $held levels]
    expect_near [hold::worst_level $levels 30ms] 0.8 1e-12 "worst at 30 ms, a mirror select"
    expect_near [hold::worst_level $levels 10us] 0.05 1e-12 "worst at 10 us, a negative level"
    expect_near [hold::worst_level $levels 10ms] 0.002 1e-12 "worst at 10 ms"
    expect_near [hold::line_level $levels 30ms line] 0.002 1e-12 "cdl mean"
    expect_near [hold::line_level $levels 30ms mirror] [expr {(0.006 + 0.8) / 4}] 1e-12 "mirror mean"
}

case "held figures: the worst select is found in either order" {
    set first [hold::held_figures [held_log 0.0 {line_sa0_30ms 0.3 mirror_sb1_30ms 0.6}] 1.8]
    set second [hold::held_figures [held_log 0.0 {line_sa0_30ms 0.6 mirror_sb1_30ms 0.3}] 1.8]
    expect_near [hold::worst_level [dict get $first levels] 30ms] 0.6 1e-12 "larger one last"
    expect_near [hold::worst_level [dict get $second levels] 30ms] 0.6 1e-12 "larger one first"
}

case "held figures: missing, garbled, repeated or reversed reads fail" {
    expect_error {hold::held_figures "" 1.8} "*missing*"
    set log [held_log 0.0]
    expect_error {hold::held_figures [regsub -line {^select_mirror_sa1_10ms = .*$} $log ""] 1.8} "*select_mirror_sa1_10ms is missing*"
    expect_error {hold::held_figures [regsub -line {^select_line_sb0_30ms = .*$} $log "select_line_sb0_30ms = failed"] 1.8} "*reads*"
    expect_error {hold::held_figures "$log\n$log" 1.8} "*twice*"
    expect_error {hold::held_figures [held_log 0.0 {} -2e-4 nan] 1.8} "*reads*"
    expect_error {hold::held_figures [held_log 0.0 {} 2e-4] 1.8} "*return*"
    expect_error {hold::held_figures [held_log 3.5] 1.8} "*reads*"
}

case "held units start past the enabled groups, and a cut keeps two of them" {
    puts "  hold: held units and the cut"
    set cdl [hold::held_units 84]
    expect_equal [lindex $cdl 0] 16 "cdl at 84, groups to unit 15"
    expect_equal [llength $cdl] 48 "cdl at 84, units held"
    set fast [hold::held_units 137]
    expect_equal [lindex $fast 0] 24 "cdl at 137, groups to unit 23"
    expect_equal [hold::kept_units $cdl [hold::held_units 59]] 18 "84 and 59"
    expect_equal [hold::kept_units $fast [hold::held_units 71]] 26 "137 and 71"
    expect_equal [hold::kept_units [hold::held_units 71] $fast] 26 "71 and 137"
    expect_error {hold::kept_units {63} {63}} "*end of the line*"
}

case "held conditions and selects name only the held units inside the cut" {
    set lines [hold::held_conditions xmirror {16 17 18 19 20} 18 0.5]
    expect_equal [llength $lines] 2 "two units inside the cut"
    expect_equal [lindex $lines 0] ".ic v(xmirror.xline.sel_a16)=0.5 v(xmirror.xline.sel_b16)=0.5" "first unit"
    expect_equal [hold::held_selects xcdl {16 17 18} 18] \
        {xcdl.xline.sel_a16 xcdl.xline.sel_b16 xcdl.xline.sel_a17 xcdl.xline.sel_b17} "select nodes"
}

case "largest move of the held selects, and bad reads" {
    set nodes {xcdl.xline.sel_a16 xcdl.xline.sel_b16}
    set log "start_xcdl_xline_sel_a16 = 0.80\nend_xcdl_xline_sel_a16 = 0.75\nstart_xcdl_xline_sel_b16 = 0.80\nend_xcdl_xline_sel_b16 = 0.92"
    expect_near [hold::largest_move $log $nodes] 0.12 1e-12 "upward move is larger"
    set log "start_xcdl_xline_sel_a16 = 0.80\nend_xcdl_xline_sel_a16 = 0.62\nstart_xcdl_xline_sel_b16 = 0.80\nend_xcdl_xline_sel_b16 = 0.85"
    expect_near [hold::largest_move $log $nodes] 0.18 1e-12 "downward move is larger"
    expect_error {hold::largest_move "start_xcdl_xline_sel_a16 = 0.8" $nodes} "*missing*"
    expect_error {hold::largest_move "start_xcdl_xline_sel_a16 = 0.8\nend_xcdl_xline_sel_a16 = bad" $nodes} "*garbled*"
}

case "output phases: a clean clock, a short high, a short low" {
    puts "  hold: output phases of synthetic clocks"
    set reference [clock 1.25e-9 0.5 0.2e-9 10 12e-9]
    set figures [hold::output_figures [clock 1.25e-9 0.5 0.5e-9 10 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_near [dict get $figures percent] 50.0 0.01 "50% clock"
    set figures [hold::output_figures [clock 1.25e-9 0.3 0.5e-9 10 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_near [dict get $figures percent] 30.0 0.01 "30% high"
    expect_near [dict get $figures shortest] 30.0 0.01 "shortest phase, the high one"
    set figures [hold::output_figures [clock 1.25e-9 0.7 0.5e-9 10 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_near [dict get $figures percent] 30.0 0.01 "70% high, so 30% low"
    expect_near [dict get $figures longest] 70.0 0.01 "longest phase, the high one"
}

case "output phases: no edge, a missing edge and a stop give nothing good" {
    set reference [clock 1.25e-9 0.5 0.2e-9 10 12e-9]
    set figures [hold::output_figures [toggles {} 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_equal [dict get $figures edges] 0 "no edge"
    expect_near [dict get $figures percent] 0.0 1e-12 "no edge gives 0%"
    set figures [hold::output_figures [clock 2.5e-9 0.5 0.5e-9 5 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_near [dict get $figures percent] 0.0 1e-12 "half rate gives 0%"
    set figures [hold::output_figures [clock 1.25e-9 0.5 0.5e-9 5 12e-9] $reference 0.9 1.25e-9 3e-9]
    expect_near [dict get $figures percent] 0.0 1e-12 "an output that stops gives 0%"
    expect_equal [expr {[dict get $figures expected] > [dict get $figures edges]}] 1 "the stop leaves edges missing"
    expect_error {hold::output_figures $reference $reference 0.9 1.25e-9 13e-9} "*after the waveform ends*"
}
