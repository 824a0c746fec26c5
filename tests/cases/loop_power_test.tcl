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

case "whole lines at the typical process alone" {
    puts "  loop: lines kept whole by process"
    expect_equal [loop::whole_lines tt] 1 "tt"
    expect_equal [loop::whole_lines ss] 0 "ss"
    expect_equal [loop::whole_lines ff] 0 "ff"
    expect_error {loop::whole_lines nokit} "*not a process corner*"
    expect_error {loop::whole_lines ""} "*not a process corner*"
}
