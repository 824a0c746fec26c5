# Reading wrdata files

source [file join $root scripts measure.tcl]

# The clock file holds clk and a copy (late) 37 ps behind it, 0 to 1.8 V
# with 100 ps edges and a 1.25 ns period, in the form ngspice writes.

case "clock file reads into two signals" {
    set signals [measure::read_wrdata [case_file wave_clock.txt] {clk late}]
    expect_equal [lsort [dict keys $signals]] {clk late} "names"
    expect_equal [llength [dict get $signals clk time]] 63 "clk rows"
    expect_equal [llength [dict get $signals late value]] 63 "late rows"
    expect_near [lindex [dict get $signals clk time] end] 2.5e-9 1e-18 "last time"
    expect_near [lindex [dict get $signals late value] 4] 0.234 1e-9 "late at 150 ps"
}

case "clock file crossings" {
    set signals [measure::read_wrdata [case_file wave_clock.txt] {clk late}]
    set clock [dict get $signals clk]
    set rises [measure::crossings $clock 0.9 rise]
    set falls [measure::crossings $clock 0.9 fall]
    expect_equal [llength $rises] 2 "rise count"
    expect_equal [llength $falls] 2 "fall count"
    expect_near [lindex $rises 0] 150e-12 1e-15 "first rise"
    expect_near [lindex $rises 1] 1400e-12 1e-15 "second rise"
    expect_near [lindex $falls 0] 775e-12 1e-15 "first fall"
    expect_near [lindex $falls 1] 2025e-12 1e-15 "second fall"
}

case "clock file delay is +37 ps" {
    set signals [measure::read_wrdata [case_file wave_clock.txt] {clk late}]
    set delays [measure::edge_delays [dict get $signals clk] [dict get $signals late] 0.9]
    expect_equal [llength $delays] 2 "delay count"
    foreach pair $delays {
        expect_near [lindex $pair 1] 37e-12 1e-15 "delay at [lindex $pair 0]"
    }
}

case "leading zero reads as decimal" {
    set path [scratch_file leading_zero.txt]
    set channel [open $path w]
    puts $channel "0 010 0 0.5"
    puts $channel "1 020 1 1.5"
    close $channel
    set signals [measure::read_wrdata $path {a b}]
    expect_equal [dict get $signals a value] {10.0 20.0} "a values"
}

case "good head of the clock file reads" {
    set path [scratch_file head.txt]
    set input [open [case_file wave_clock.txt] r]
    set output [open $path w]
    for {set i 0} {$i < 6} {incr i} {
        puts $output [gets $input]
    }
    close $input
    close $output
    set signals [measure::read_wrdata $path {clk late}]
    expect_equal [llength [dict get $signals clk time]] 6 "rows"
}

case "missing file fails" {
    expect_error {
        measure::read_wrdata [case_file wave_missing.txt] {clk late}
    } "*wave_missing.txt: no such file*"
}

case "empty file fails" {
    expect_error {
        measure::read_wrdata [case_file wave_empty.txt] {clk late}
    } "*file is empty*"
}

case "truncated last line fails" {
    expect_error {
        measure::read_wrdata [case_file wave_truncated.txt] {clk late}
    } "*line 6: truncated last line*"
}

case "garbled number fails" {
    expect_error {
        measure::read_wrdata [case_file wave_garbled.txt] {clk late}
    } "*line 4 column 2: not a number \"6.66O00000e-01\"*"
}

case "number cut inside its exponent fails" {
    expect_error {
        measure::read_wrdata [case_file wave_malformed.txt] {clk late}
    } "*line 4 column 2: not a number \"6.66000000e\"*"
}

case "nan fails" {
    expect_error {
        measure::read_wrdata [case_file wave_nan.txt] {clk late}
    } "*line 4 column 2: not a number \"nan\"*"
}

case "wrong column count fails" {
    expect_error {
        measure::read_wrdata [case_file wave_columns.txt] {clk late}
    } "*line 4: expected 4 columns for 2 signals, found 3*"
}

case "too few names for the columns fails" {
    expect_error {
        measure::read_wrdata [case_file wave_clock.txt] {clk}
    } "*line 1: expected 2 columns for 1 signals, found 4*"
}

case "time that goes back fails" {
    expect_error {
        measure::read_wrdata [case_file wave_backwards.txt] {clk late}
    } "*line 5: time of late goes back*"
}

case "repeated breakpoint time keeps the later value" {
    set path [scratch_file repeated.txt]
    set channel [open $path w]
    puts $channel " 0.0e+00  0.0e+00"
    puts $channel " 1.0e-10  2.0e-01"
    puts $channel " 1.0e-10  4.0e-01"
    puts $channel " 2.0e-10  8.0e-01"
    close $channel
    set signal [dict get [measure::read_wrdata $path {clk}] clk]
    expect_equal [llength [dict get $signal time]] 3 "row count"
    expect_near [lindex [dict get $signal time] 1] 1e-10 1e-15 "repeated time"
    expect_near [lindex [dict get $signal value] 1] 0.4 1e-9 "later value"
}

case "blank line fails" {
    set path [scratch_file blank.txt]
    set channel [open $path w]
    puts $channel "0 0"
    puts $channel ""
    puts $channel "1 1"
    close $channel
    expect_error {measure::read_wrdata $path {a}} "*line 2: blank line*"
}
