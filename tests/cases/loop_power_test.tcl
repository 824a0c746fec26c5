# Power figures of the transistor loop

source [file join $root scripts loop.tcl]

# Supply measures as ngspice prints them, one a line
proc measures {pairs} {
    set lines {}
    foreach {name current} $pairs {
        lappend lines "current_$name            =  $current"
    }
    return [join $lines \n]
}

proc typical_log {} {
    return [measures {vsup1_cdl -1.5e-3 vsup1_mirror -1.0e-3 vsup1_txdrv -0.8e-3
        vsup2_obuf -0.4e-3 vsup2_dly2 -0.1e-3 vsup1_chseg1 -0.2e-3 vsup1_chseg2 -0.3e-3}]
}

case "block and die powers of a known log, each die at its own supply" {
    puts "  loop: power of whole lines at 1.8 V on die 1 and 1.6 V on die 2"
    set figures [loop::power_figures [typical_log] 1.8 1.6 0]
    expect_near [dict get $figures power_cdl_mw] 2.7 1e-9 "cdl"
    expect_near [dict get $figures power_mirror_mw] 1.8 1e-9 "mirror"
    expect_near [dict get $figures power_obuf_mw] 0.64 1e-9 "obuf on die 2's supply"
    expect_near [dict get $figures power_die1_mw] 5.94 1e-9 "die 1 without the channel"
    expect_near [dict get $figures power_die2_mw] 0.8 1e-9 "die 2"
    expect_near [dict get $figures power_channel_mw] 0.9 1e-9 "channel segments"
}

case "cut lines print cdl, mirror and die 1 under names that say so" {
    puts "  loop: power of cut lines"
    set figures [loop::power_figures [typical_log] 1.8 1.6 1]
    expect_near [dict get $figures power_cdl_cut_mw] 2.7 1e-9 "cdl"
    expect_near [dict get $figures power_mirror_cut_mw] 1.8 1e-9 "mirror"
    expect_near [dict get $figures power_die1_cut_mw] 5.94 1e-9 "die 1"
    expect_near [dict get $figures power_die2_mw] 0.8 1e-9 "die 2"
    foreach name {power_cdl_mw power_mirror_mw power_die1_mw} {
        expect_equal [dict exists $figures $name] 0 "$name with cut lines"
    }
}

case "missing, garbled or repeated measures fail" {
    expect_error {loop::power_figures "" 1.8 1.8 0} "*missing*"
    expect_error {loop::power_figures [measures {vsup1_cdl -1e-3 vsup2_obuf -1e-3}] 1.8 1.8 0} "*mirror is missing*"
    expect_error {loop::power_figures [measures {vsup1_cdl -1e-3 vsup1_mirror failed}] 1.8 1.8 0} "*reads*"
    expect_error {loop::power_figures [measures {vsup1_cdl -1e-3 vsup1_mirror -1e-3 vsup1_cdl -1e-3}] 1.8 1.8 0} "*twice*"
}

# Quiet deck's supply measures, as ngspice prints them
proc quiet_log {line mirror} {
    return "current_vsup1_line  =  $line from=  1.0625e-08 to=  2.0625e-08\ncurrent_vsup1_mirror=  $mirror from=  1.0625e-08 to=  2.0625e-08"
}

case "quiet units: a pair's draw times the units past the cut" {
    puts "  loop: quiet units of a known log"
    set quiet [loop::quiet_figures [quiet_log -2e-8 -3e-8] 1.8 16]
    expect_near [dict get $quiet power_cdl_quiet_mw] [expr {2e-8 * 1.8e3 * 24}] 1e-12 "cdl, 48 units"
    expect_near [dict get $quiet power_mirror_quiet_mw] [expr {3e-8 * 1.8e3 * 24}] 1e-12 "mirror, 48 units"
    set quiet [loop::quiet_figures [quiet_log -3e-8 -2e-8] 1.8 60]
    expect_near [dict get $quiet power_cdl_quiet_mw] [expr {3e-8 * 1.8e3 * 2}] 1e-12 "cdl, 4 units"
    expect_near [dict get $quiet power_mirror_quiet_mw] [expr {2e-8 * 1.8e3 * 2}] 1e-12 "mirror, 4 units"
    set quiet [loop::quiet_figures [quiet_log -2e-8 -3e-8] 1.8 64]
    expect_near [dict get $quiet power_cdl_quiet_mw] 0 1e-15 "whole lines"
}

case "quiet units: missing, garbled, repeated or reversed measures and bad counts fail" {
    expect_error {loop::quiet_figures "" 1.8 16} "*missing*"
    expect_error {loop::quiet_figures "current_vsup1_line = -2e-8" 1.8 16} "*mirror is missing*"
    expect_error {loop::quiet_figures [quiet_log -2e-8 failed] 1.8 16} "*reads*"
    expect_error {loop::quiet_figures "[quiet_log -2e-8 -3e-8]\n[quiet_log -2e-8 -3e-8]" 1.8 16} "*twice*"
    expect_error {loop::quiet_figures [quiet_log 2e-8 -3e-8] 1.8 16} "*return*"
    foreach kept {15 0 66 nokit ""} {
        expect_error [list loop::quiet_figures [quiet_log -2e-8 -3e-8] 1.8 $kept] "*not a count*"
    }
}

case "cut lines with the quiet units added give cdl, mirror and die 1 whole" {
    puts "  loop: cut power with the quiet units added"
    set figures [loop::power_figures [typical_log] 1.8 1.6 1]
    set quiet [dict create power_cdl_quiet_mw 0.002 power_mirror_quiet_mw 0.005]
    set whole [loop::add_quiet $figures $quiet]
    expect_near [dict get $whole power_cdl_mw] 2.702 1e-9 "cdl"
    expect_near [dict get $whole power_mirror_mw] 1.805 1e-9 "mirror"
    expect_near [dict get $whole power_cdl_cut_mw] 2.7 1e-9 "cdl as cut"
    expect_near [dict get $whole power_cdl_quiet_mw] 0.002 1e-12 "cdl's quiet units"
    expect_near [dict get $whole power_mirror_quiet_mw] 0.005 1e-12 "mirror's quiet units"
    expect_near [dict get $whole power_die1_mw] 5.947 1e-9 "die 1"
    expect_near [dict get $whole power_die2_mw] 0.8 1e-9 "die 2 unchanged"
    expect_error {loop::add_quiet $figures [dict create power_cdl_quiet_mw 0.002]} "*power_mirror_quiet_mw is missing*"
    expect_error {loop::add_quiet [loop::power_figures [typical_log] 1.8 1.6 0] $quiet} "*missing*"
}

case "the quiet deck holds one pair of each line's units on its own measured supply" {
    puts "  loop: quiet deck"
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(SIGNOFF_NETLIST) cells.spice
    file mkdir $::scratch
    set path [file join $::scratch quiet.sp]
    loop::quiet_deck $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach {cell count} {ldu 4 latch 8 capff 2} {
        expect_equal [llength [regexp -all -inline -line "^x\\S+ .* $cell\$" $text]] $count "$cell instances"
    }
    foreach line {line mirror} {
        expect_equal [llength [regexp -all -inline -line "^x${line}_\\S+ .* vpwr_$line 0 \\w+\$" $text]] \
            [expr {$line eq "line" ? 6 : 8}] "$line instances on their own supply"
        set found [regexp -line -inline "^meas tran current_vsup1_$line avg i\\(vsup1_$line\\) from=(\\S+) to=(\\S+)$" $text]
        expect_equal [llength $found] 3 "$line measure"
        expect_near [lindex $found 1] 30e-3 1e-12 "$line window start, 30 ms after reset"
        expect_near [lindex $found 2] 30.3e-3 1e-12 "$line window end"
    }
    set run [regexp -line -inline {^\.tran 1n (\S+) 0 (\S+) uic$} $text]
    expect_equal [llength $run] 3 "transient line"
    expect_near [lindex $run 1] 30.3e-3 1e-12 "run length, 30 ms and the window"
    expect_near [lindex $run 2] 100e-6 1e-12 "step cap"
    foreach select {line_sa0 line_sb1 mirror_sa1 mirror_sb0} {
        foreach {label time} {10us 10e-6 30ms 30e-3} {
            set found [regexp -line -inline "^meas tran select_${select}_$label find v\\($select\\) at=(\\S+)\$" $text]
            expect_equal [llength $found] 2 "$select read at $label"
            expect_near [lindex $found 1] $time 1e-12 "$select read time at $label"
        }
    }
}

case "the transistor run keeps every enabled forward group" {
    puts "  loop: units kept by the transistor run"
    expect_equal [loop::transistor_units {85 59}] 16 "turns at 11 and 8, groups to unit 15"
    expect_equal [loop::transistor_units {96 59}] 20 "turn at 13, groups to unit 19"
    expect_equal [loop::transistor_units {59 96}] 20 "the same codes swapped"
    expect_equal [loop::transistor_units {440 59}] 64 "near the end"
}
