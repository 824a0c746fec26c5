# Block measurement procs

source [file join $root scripts blocks.tcl]

# Square wave with linear 20 ps edges, first rise at start
proc square {start period count {high 1.8}} {
    set times [list 0.0]
    set values [list 0.0]
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$start + $index * $period}]
        set fall [expr {$rise + $period / 2}]
        lappend times [expr {$rise - 10e-12}] [expr {$rise + 10e-12}] [expr {$fall - 10e-12}] [expr {$fall + 10e-12}]
        lappend values 0.0 $high $high 0.0
    }
    lappend times [expr {$start + $count * $period}]
    lappend values 0.0
    return [measure::signal $times $values]
}

case "rise_after finds a known delay" {
    set from [square 1e-9 1.25e-9 4]
    set to [square 1.3e-9 1.25e-9 4]
    lassign [blocks::rise_after $from $to 0.9 2.2e-9 0.3e-9] start delay
    expect_near $start 2.25e-9 1e-13 "start"
    expect_near $delay 0.3e-9 1e-13 "delay"
}

case "rise_after takes the edge nearest the estimate, either way" {
    set from [square 1e-9 1.25e-9 4]
    set to [square 1.9e-9 1.25e-9 4]
    lassign [blocks::rise_after $from $to 0.9 1e-9 0.9e-9] start delay
    expect_near $delay 0.9e-9 1e-13 "late estimate"
    lassign [blocks::rise_after $from $to 0.9 1e-9 2.0e-9] start delay
    expect_near $delay 2.15e-9 1e-13 "later estimate"
}

case "rise_after fails with no edge near the time" {
    set from [square 1e-9 1.25e-9 2]
    set to [square 1.3e-9 1.25e-9 2]
    expect_error {blocks::rise_after $from $to 0.9 5e-9 0.3e-9} "*no rising edge*"
    set lone [square 1.3e-9 1.25e-9 1]
    expect_error {blocks::rise_after $from $lone 0.9 1e-9 1.2e-9} "*within 0.5 ns*"
}

case "next_crossings times both edges" {
    set from [square 1e-9 1.25e-9 3]
    set to [square 1.28e-9 1.25e-9 3]
    set delays [blocks::next_crossings $from $to 0.9 0]
    expect_equal [llength $delays] 6 "count"
    foreach delay $delays {
        expect_near $delay 0.28e-9 1e-13 "delay"
    }
}

case "edge fails when the signal never crosses" {
    set flat [measure::signal {0 1e-9 2e-9} {0 0 0}]
    expect_error {blocks::edge $flat 0.9 rise} "*no rise edge*"
}

case "printed reads values and fails on garbled or missing ones" {
    set log "works = 1.000e+00\noffset_ps = -2.95e-02\naperture_ps = 1..0\n"
    set values [blocks::printed $log {works offset_ps}]
    expect_near [dict get $values offset_ps] -0.0295 1e-9 "offset"
    expect_error {blocks::printed $log {aperture_ps}} "*no value of aperture_ps*"
    expect_error {blocks::printed $log {hysteresis_ps}} "*no value of hysteresis_ps*"
}

case "held current reads a stage's bias report and refuses a missed hold" {
    set log "held refb -2.705e-04 1.2e-03\nheld ga 1.403e-04 0.031\nheld gb 0 1e-4\nheld fin nan 1e-4\n"
    expect_near [blocks::held_current $log refb] -2.705e-4 1e-12 "refb"
    expect_error {blocks::held_current $log ga} "*missed the transient's bias by \"0.031\" V*"
    expect_error {blocks::held_current $log gb} "*current of \"0\" A*"
    expect_error {blocks::held_current $log fin} "*current of \"nan\" A*"
    expect_error {blocks::held_current $log rin} "*no bias report for the detector's rin*"
}

case "cell devices list a cell's MOSFETs and its nodes without supplies" {
    set path [scratch_file cells.spice]
    set handle [open $path w]
    puts $handle [join [list "* two cells" ".subckt other a y vdd vss" \
        "xn9 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" ".ends other" \
        ".subckt pair a y vdd vss" \
        "xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        "xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58" \
        "xN2 y mid vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15" \
        "cw mid vss 1f" ".ends pair"] \n]
    close $handle
    lassign [blocks::cell_devices $path pair] devices nodes
    expect_equal [dict get $devices xn1] sky130_fd_pr__nfet_01v8 "xn1"
    expect_equal [dict get $devices xp1] sky130_fd_pr__pfet_01v8 "xp1"
    expect_equal [dict get $devices xn2] sky130_fd_pr__nfet_01v8_lvt "xN2"
    expect_equal [dict size $devices] 3 "devices"
    expect_equal $nodes {a mid y} "nodes"
    expect_error {blocks::cell_devices $path nosuch} "*no MOSFET of nosuch*"
}

case "the detector's noise stages are MOSFETs of the detector" {
    lassign [blocks::cell_devices [file join $::root cells pd.spice] pd] devices nodes
    foreach {node direction run instances} $blocks::pd_stages {
        expect_equal [expr {$node in $nodes}] 1 "node $node"
        foreach instance $instances {
            expect_equal [dict exists $devices $instance] 1 "$instance"
        }
    }
}

case "code bits follow the code map in both parities" {
    set bits [blocks::code_bits 0]
    expect_equal [list [dict get $bits turn_a0] [dict get $bits turn_b1] [dict get $bits w0]] {1 1 0} "code 0"
    set bits [blocks::code_bits 8]
    expect_equal [list [dict get $bits turn_b1] [dict get $bits turn_a2] [dict get $bits w7] [dict get $bits turn_a0]] {1 1 1 0} "code 8"
    set bits [blocks::code_bits 19]
    expect_equal [list [dict get $bits turn_a2] [dict get $bits turn_b3] [dict get $bits w2] [dict get $bits w3]] {1 1 1 0} "code 19"
}

case "short cells cut the line and tie its end as unit 63" {
    set path [scratch_file short_cells.spice]
    blocks::short_cells $path 6
    set handle [open $path]
    set text [read $handle]
    close $handle
    expect_equal [llength [regexp -all -inline -line {^xu[0-9]+ } $text]] 6 "units"
    expect_equal [regexp -line {^xu5 f5 f6 vss ra5 vpwr rb5 } $text] 1 "last unit"
    expect_equal [regexp -line {^xspare f6 spare_f vss spare_ra vpwr spare_rb vss vss fen1 } $text] 1 "spare on unit 6's enable"
    expect_equal [llength [regexp -all -inline -nocase -line {^xcap[0-9]+ } $text]] 6 "capture flops"
    expect_equal [llength [regexp -all -inline -line {^\.subckt (?:line|cdl|mirror)_short } $text]] 3 "cells"
}

case "decision cycles come from the logic" {
    expect_equal [blocks::decision_cycles] 3 "settle count"
}

case "measured cycles add up the settling of each code" {
    expect_equal [blocks::measured_cycle 0] 3 "code 0"
    expect_equal [blocks::window_cycle 1] 4 "change to code 8"
    expect_equal [blocks::measured_cycle 1] 6 "code 8, a turn move"
    expect_equal [blocks::window_cycle 2] 7 "change to code 9"
    expect_equal [blocks::measured_cycle 2] 8 "code 9, a weight step at the odd unit"
    expect_equal [blocks::measured_cycle 8] 20 "code 15"
    expect_equal [blocks::measured_cycle 9] 23 "code 16, a turn move"
    expect_equal [blocks::measured_cycle 10] 25 "code 17, a weight step at the even unit"
    expect_equal [blocks::measured_cycle 13] 31 "code 20"
    expect_equal [blocks::measured_cycle 17] 40 "code 24"
    expect_equal [blocks::previous_cycle 0] -1 "before the first window"
    expect_error {blocks::measured_cycle 18} "*no window 18*"
}

case "the walk takes every fine step at an odd and an even unit" {
    expect_equal [blocks::walk_codes] {0 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24} "codes"
    foreach {code settle} $blocks::walk {
        if {$code % 8 == 0} {
            expect_equal [expr {$settle >= 2}] 1 "settling of code $code, a turn move"
        }
    }
}

case "mirror codes end where the next one starts" {
    expect_equal [blocks::mirror_ends] {9 0 13 8 17 24} "measured windows"
}

case "change times follow the measured edges" {
    set cdl [blocks::cdl_changes]
    expect_equal [llength $cdl] 34 "cdl changes"
    expect_near [lindex $cdl 0] [expr {0.225e-9 + 4.3 * 1.25e-9}] 1e-15 "change to code 8"
    expect_equal [lindex $cdl 1] 8 "first new code"
    expect_near [lindex $cdl 2] [expr {0.225e-9 + 7.3 * 1.25e-9}] 1e-15 "change to code 9"
    expect_near [lindex $cdl 16] [expr {0.225e-9 + 21.3 * 1.25e-9}] 1e-15 "change to code 16"
    expect_equal [lindex $cdl 17] 16 "code after 15"
    set mirror [blocks::mirror_changes]
    expect_near [lindex $mirror 0] [expr {0.225e-9 + 25.5 * 1.25e-9}] 1e-15 "mirror to code 8"
    expect_near [lindex $mirror 2] [expr {0.225e-9 + 33.5 * 1.25e-9}] 1e-15 "mirror to code 24"
    expect_equal [list [lindex $mirror 1] [lindex $mirror 3]] {8 24} "mirror codes"
}

case "walk check refuses a mirror measured too soon or a bad count" {
    blocks::check_walk
    set saved $blocks::walk
    set mirror $blocks::mirror_walk
    try {
        set blocks::mirror_walk {0 0 10 8 12 24}
        expect_error blocks::check_walk "*code 8 is measured on cycle 27*"
        set blocks::mirror_walk $mirror
        set blocks::walk [lreplace $saved 3 3 0]
        expect_error blocks::check_walk "*settling of \"0\" cycles*"
        set blocks::walk [lreplace $saved 3 3 two]
        expect_error blocks::check_walk "*settling of \"two\" cycles*"
    } finally {
        set blocks::walk $saved
        set blocks::mirror_walk $mirror
    }
}

case "fine steps are taken in code order at the unit asked for" {
    set cdl [dict create]
    set delay 600.0
    foreach code {8 9 10 11 12 13 14 15 16 17} size {- 11 12 13 14 15 16 17 30 99} {
        if {$size ne "-"} {
            set delay [expr {$delay + $size}]
        }
        dict set cdl $code $delay
    }
    expect_equal [blocks::fine_steps $cdl 8] {11.0 12.0 13.0 14.0 15.0 16.0 17.0 30.0} "odd unit"
    expect_error {blocks::fine_steps $cdl 10} "*no code 18*"
    dict unset cdl 12
    expect_error {blocks::fine_steps $cdl 8} "*no code 12*"
}

# Tap crossings of a capture line with a known start, tap and even-tap lag
proc capture_crossings {start tap skew count} {
    set crossings {}
    for {set index 0} {$index < $count} {incr index} {
        lappend crossings [expr {$start + $index * $tap + ($index % 2 ? 0.0 : $skew)}]
    }
    return $crossings
}

case "capture fit gives the start, tap and pair skew of known crossings" {
    # Close to the loop calibration at tt_025C_1v80: taps cross in pairs 138.6 ps apart
    set fit [blocks::capture_line_fit [capture_crossings 1475.0 69.3 62.0 24]]
    expect_near [dict get $fit capture_start_ps] 1475.0 1e-6 "start"
    expect_near [dict get $fit capture_tap_ps] 69.3 1e-6 "tap"
    expect_near [dict get $fit capture_skew_ps] 62.0 1e-6 "skew"

    # A tap twice as long, and odd taps that lag instead
    expect_near [dict get [blocks::capture_line_fit [capture_crossings 1475.0 138.6 62.0 24]] capture_tap_ps] 138.6 1e-6 "double tap"
    set swapped [blocks::capture_line_fit [capture_crossings 1475.0 69.3 -40.0 24]]
    expect_near [dict get $swapped capture_skew_ps] -40.0 1e-6 "odd taps late"
    expect_near [dict get $swapped capture_start_ps] 1475.0 1e-6 "start with odd taps late"

    # Units 0 and 1 carry the calibration turns and stay out of the fit
    set crossings [lreplace [capture_crossings 1475.0 69.3 62.0 24] 0 1 1400.0 1490.0]
    expect_near [dict get [blocks::capture_line_fit $crossings] capture_skew_ps] 62.0 1e-6 "turned units left out"
}

case "capture fit fails on garbled, reversed or short crossings" {
    expect_error {blocks::capture_line_fit [lreplace [capture_crossings 1475.0 69.3 62.0 24] 5 5 x]} "*crossing \"x\" is not a time*"
    expect_error {blocks::capture_line_fit [lreverse [capture_crossings 1475.0 69.3 62.0 24]]} "*reverse order*"
    expect_error {blocks::capture_line_fit [capture_crossings 1475.0 69.3 62.0 7]} "*5 taps from tap 2, at least 6 needed*"
}

case "a queued calibration goes through the reuse, a hand run does not" {
    expect_equal [calib::queued_megabytes [list tclsh /any/scripts/memory.tcl 3200]] 3200 "queued"
    expect_equal [calib::queued_megabytes {}] "" "hand run"
    expect_equal [calib::queued_megabytes [list tclsh /any/scripts/memory.tcl big]] "" "garbled size"
    expect_equal [calib::queued_megabytes [list nice tclsh /any/scripts/memory.tcl 3200]] "" "other launcher"
}

case "the calibration deck of two bench folders has one reuse key" {
    set saved [array get ::env]
    try {
        set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store]
        set ::env(SIGNOFF_PROCESS) tt
        set ::env(SIGNOFF_VDD2) 1.80
        set keys {}
        foreach bench {model loop model_again} {
            set folder [scratch_file calib_$bench]
            file mkdir $folder
            calib::header tt [file join $folder header.spice]
            calib::netlist [file join $folder cells.spice]
            set segments [expr {$bench eq "model_again" ? 5 : 4}]
            set deck [file join $folder calib.sp]
            calib::deck $segments [file join $folder header.spice] [file join $folder cells.spice] $deck
            set handle [open $deck]
            set text [read $handle]
            close $handle
            set written [lsearch -inline -regexp [split $text \n] {^wrdata }]
            expect_equal [lindex $written 1] calib.txt "$bench deck's waveform file"
            lappend keys [reuse::key $deck]
        }
        expect_equal [lindex $keys 0] [lindex $keys 1] "model and loop"
        expect_equal [expr {[lindex $keys 0] ne [lindex $keys 2]}] 1 "another channel"
    } finally {
        # Restore by name, since unsetting the whole env array unlinks it from the process
        foreach name {NAGSKEW_REUSE_DIR SIGNOFF_PROCESS SIGNOFF_VDD2} {
            if {[dict exists $saved $name]} {
                set ::env($name) [dict get $saved $name]
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
}
