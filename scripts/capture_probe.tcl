# Capture timing inside the loop's calibration deck

set probe_root [file normalize [file dirname [file dirname [info script]]]]
source [file join $probe_root scripts calib.tcl]

namespace eval probe {
    variable root $::probe_root
    variable taps 40
    variable clocks 5
}

proc probe::say {text} {
    puts stderr "probe: $text"
    flush stderr
}

# First crossing of either direction after a time
proc probe::crossing {signal level after} {
    foreach time [measure::crossings $signal $level both] {
        if {$time > $after} {
            return $time
        }
    }
    return ""
}

# Run one calibration at a segment count with every tap and flop clock recorded
proc probe::run {folder process vdd2 segments} {
    variable taps
    variable clocks
    set nodes [concat [lmap index [calib::numbered "" $taps] {string cat xmirror.tap $index}] \
        [lmap index [calib::numbered "" $clocks] {string cat xmirror.cap_clk $index}] \
        {xmirror.lin xmirror.stop_l0 start rx pulse}]
    set saved [lmap node $nodes {string cat v( $node )}]
    set extra [dict create process $process vdd2 $vdd2 saved $saved control [list "wrdata probe.txt $saved"]]
    set deck [file join $folder calib_$segments.sp]
    set result [calib::run $segments [file join $folder header.sp] [file join $folder netlist.sp] $deck $extra]
    set log [calib::checked_log [file rootname $deck].log]
    lassign [measure::ngspice_usage $log] seconds megabytes
    set decoded [loop::logic capdec_cli +word=[dict get $result word] +offset=$loop::hold_offset]
    file rename -force [file join $folder probe.txt] [file join $folder probe_$segments.txt]
    set waves [measure::read_wrdata [file join $folder probe_$segments.txt] $nodes]
    set level [expr {[dict get $result vdd] / 2.0}]

    # Launch, start and the returned stop
    set launch [calib::edge [dict get $waves pulse] $level rise]
    set start [calib::edge [dict get $waves start] $level rise $launch]
    set returned [expr {$launch + [dict get $result round_trip_ps] * 1e-12}]
    set lin [crossing [dict get $waves xmirror.lin] $level $start]
    set trunk [crossing [dict get $waves xmirror.stop_l0] $level [expr {$returned - 1e-12}]]

    # Tap crossings and flop clocks
    set lines {}
    lappend lines "seg${segments}_n = [dict get $decoded n]" "seg${segments}_hold = [dict get $decoded hold]" \
        "seg${segments}_word = [dict get $result word]" \
        "seg${segments}_round_trip_ps = [dict get $result round_trip_ps]" \
        "seg${segments}_channel_ps = [dict get $result channel_ps]" \
        "seg${segments}_predly_tap_ps = [dict get $result tap_ps]" \
        "seg${segments}_start_ps = [calib::ps [expr {$start - $launch}]]" \
        "seg${segments}_lin_ps = [calib::ps [expr {$lin - $launch}]]" \
        "seg${segments}_stop_trunk_ps = [calib::ps [expr {$trunk - $returned}]]" \
        "seg${segments}_cpu_s = [format %.0f $seconds]" "seg${segments}_memory_mb = [format %.0f $megabytes]"
    for {set group 0} {$group < $clocks} {incr group} {
        set clock($group) [calib::edge [dict get $waves xmirror.cap_clk$group] $level rise [expr {$returned - 1e-12}]]
        lappend lines "seg${segments}_clock${group}_ps = [calib::ps [expr {$clock($group) - $returned}]]"
    }
    for {set tap 0} {$tap < $taps} {incr tap} {
        set time [crossing [dict get $waves xmirror.tap$tap] $level $start]
        set bit [expr {([dict get $result q$tap] > $level) ^ ($tap % 2)}]
        if {$time eq ""} {
            lappend lines "seg${segments}_tap$tap = none bit $bit"
            continue
        }
        set slack [expr {$clock([expr {$tap / 8}]) - $time}]
        lappend lines [format "seg%d_tap%d = %.1f slack %.1f bit %d" $segments $tap \
            [expr {($time - $launch) * 1e12}] [expr {$slack * 1e12}] $bit]
    }
    return $lines
}

proc probe::main {arguments} {
    set options [calib::options "capture_probe.tcl ?--corner C? ?--segments {1 4}? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corner tt --segments {1 4} --dir [file join $probe::root build capture_probe] --record {} --command {}] \
        $arguments]
    set folder [file normalize [dict get $options --dir]]
    file mkdir $folder
    calib::spice_init $folder
    set corner [calib::header [dict get $options --corner] [file join $folder header.sp]]
    calib::netlist [file join $folder netlist.sp]
    lassign [dict get $calib::corners $corner] process - supply
    set calib::launcher [loop::queue $loop::calib_mb]

    set command [dict get $options --command]
    if {$command eq ""} {
        set command "tclsh scripts/capture_probe.tcl $arguments"
    }
    set output [list "# $command (corner $corner, schematic)"]
    foreach segments [dict get $options --segments] {
        say "calibrating with $segments segments at $corner"
        lappend output {*}[run $folder $process $supply $segments]
    }
    puts [join $output \n]
    if {[dict get $options --record] ne ""} {
        calib::write_file [dict get $options --record] $output
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {probe::main $argv} message]} {
        puts stderr "probe: $message"
        exit 1
    }
}
