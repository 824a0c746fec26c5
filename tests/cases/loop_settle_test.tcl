# Transistor settling run of the loop

source [file join $root scripts settle.tcl]

# Steps from 0 to 1.8 V with 20 ps edges at each listed time
proc pulses {times {stop 2e-6}} {
    set points [list 0.0]
    set values [list 0.0]
    foreach time $times {
        lappend points [expr {$time - 10e-12}] [expr {$time + 10e-12}] [expr {$time + 4e-9}] [expr {$time + 4.02e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    lappend points $stop
    lappend values 0.0
    return [measure::signal $points $values]
}

# Controller clock every 10 ns from 5 ns, reset released at 2 ns, and the
# code's bits moving one step up 1 ns after each listed clk8 rise
proc walk_signals {start steps {edges 30}} {
    set rises {}
    for {set index 0} {$index < $edges} {incr index} {
        lappend rises [expr {5e-9 + $index * 10e-9}]
    }
    set stop [expr {5e-9 + $edges * 10e-9}]
    set signals [dict create clk8 [pulses $rises $stop] rst_b [measure::signal [list 0 1.99e-9 2.01e-9 $stop] {0 0 1.8 1.8}]]
    set times [list 0.0]
    set codes [list $start]
    set code $start
    foreach rise $steps {
        set code [expr {$code + 1}]
        lappend times [expr {[lindex $rises [expr {$rise - 1}]] + 1e-9}]
        lappend codes $code
    }
    for {set bit 0} {$bit < 9} {incr bit} {
        set points {}
        set values {}
        foreach time $times code $codes {
            set level [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
            if {[llength $points]} {
                lappend points [expr {$time - 5e-12}]
                lappend values [lindex $values end]
            }
            lappend points [expr {$time + 5e-12}]
            lappend values $level
        }
        lappend points $stop
        lappend values [lindex $values end]
        dict set signals code$bit [measure::signal $points $values]
    }
    return $signals
}

case "walk reads the code once a controller cycle from the release" {
    puts "  settle: reading a known walk"
    set rows [settle::walk [walk_signals 81 {3 6 9}] 0.9]
    expect_equal [lrange $rows 0 3] {{8 81} {16 81} {24 82} {32 82}} "first rows"
    expect_equal [lindex $rows 8] {72 84} "after the third step"
    expect_equal [llength $rows] 30 "one row a clk8 rise"
}

case "walk counts to the lock point through the model's count" {
    set rows [settle::walk [walk_signals 81 {3 6 9 12}] 0.9]
    set path [scratch_file walk.csv]
    settle::write_walk $path $rows
    set figures [settle::model [list count $path --lock-point 83.5] settle_ref_cycles]
    expect_near [dict get $figures settle_ref_cycles] 60.0 1e-9 "2.5 codes"
}

case "walk fails without a release or with too few cycles" {
    set signals [walk_signals 81 {3 6}]
    dict set signals rst_b [measure::signal {0 1e-6} {0 0}]
    expect_error {settle::walk $signals 0.9} "*rst_b never rises*"
    expect_error {settle::walk [walk_signals 81 {} 1] 0.9} "*holds 1 controller cycles*"
}

case "a garbled model printout fails" {
    set path [scratch_file garbled.csv]
    set handle [open $path w]
    puts $handle "reference_cycle,code\n8,81\n16,8x\n"
    close $handle
    expect_error {settle::model [list count $path --lock-point 83] settle_ref_cycles} "*model failed*"
}

case "a walk that turns back inside the kept codes passes" {
    settle::check_walk {{8 81} {24 82} {48 83} {72 84} {96 83}} 81
    settle::check_walk {{8 81} {24 82} {48 83} {72 84} {96 85} {120 84}} 81
}

case "a walk that never turns back or leaves the kept codes fails" {
    expect_error {settle::check_walk {{8 81} {24 82} {48 83} {72 84}} 81} "*dither does not show*"
    expect_error {settle::check_walk {{8 81} {24 82} {48 89} {72 88}} 81} "*outside 79 to 87*"
    expect_error {settle::check_walk {{8 81} {24 80} {48 78} {72 79}} 81} "*outside 79 to 87*"
}

case "lock estimate is the fractional code where fb meets ref" {
    puts "  settle: placing the lock from a probe"
    # fb 35.5 ps late at code 86 with 17.4 ps a code: the lock is 2.04 codes lower
    expect_near [settle::lock_estimate 86 35.5 17.4 84] [expr {86 - 35.5 / 17.4}] 1e-9 "late"
    expect_near [settle::lock_estimate 80 -35.5 17.4 82] [expr {80 + 35.5 / 17.4}] 1e-9 "early"
    # A probe a whole period away from the target lands on the same code
    expect_near [settle::lock_estimate 86 [expr {35.5 - 1250.0}] 17.4 84] [expr {86 - 35.5 / 17.4}] 1e-9 "folded"
}

case "run covers one decision past the walk" {
    expect_equal [settle::cycles 2.5] [expr {24 * 4 + 16}] "2.5 codes"
    expect_equal [settle::cycles 2.96] [expr {24 * 5 + 16}] "2.96 codes"
}

# Short pulses with 10 ps edges at each listed time
proc pulses_fast {times} {
    set points [list 0.0]
    set values [list 0.0]
    foreach time $times {
        lappend points [expr {$time - 5e-12}] [expr {$time + 5e-12}] [expr {$time + 0.5e-9}] [expr {$time + 0.51e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    lappend points 1e-6
    lappend values 0.0
    return [measure::signal $points $values]
}

case "mean path phase is taken per code away from the changes" {
    set signals [walk_signals 81 {3} 40]
    set ref {}
    set out {}
    for {set edge 0} {$edge < 300} {incr edge} {
        set time [expr {2.5e-9 + $edge * 1.25e-9}]
        lappend ref $time
        lappend out [expr {$time + ($time > 26e-9 ? 40e-12 : 20e-12)}]
    }
    dict set signals ref [pulses_fast $ref]
    dict set signals out [pulses_fast $out]
    set phases [settle::path_phases $signals ref out 0.9 0]
    expect_near [dict get $phases 81] 20.0 1e-6 "first code"
    expect_near [dict get $phases 82] 40.0 1e-6 "second code"
}
