# Calibration round trip on transistors

set calib_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::measure]} {
    source [file join $calib_root scripts measure.tcl]
}

namespace eval calib {
    variable root $::calib_root
    # Reference period and bench timing in seconds
    variable period 1.25e-9
    variable reset_release 1e-9
    variable arm_time 1.6e-9
    variable stop_time 10e-9
    # A hundredth of a period, as in the loop's transistor decks
    variable max_step 12.5e-12
    variable units 64
    # Command words in front of ngspice, such as a lock that queues big runs
    variable launcher {}
    variable leaf_cells {ldu latch capff interp refbuf pd pg txdrv div8 wdring
        rx2 dly2 obuf dly2r tx2 turn2 chseg}
    variable corners {
        tt_025C_1v80 {tt 25 1.80}
        ss_125C_1v71 {ss 125 1.71}
        ff_n40C_1v89 {ff -40 1.89}
    }
}

proc calib::say {text} {
    puts stderr "calib: $text"
    flush stderr
}

proc calib::numbered {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

proc calib::write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Report whether a parent cell is built
proc calib::has_cell {cell} {
    variable root
    return [file exists [file join $root cells $cell.spice]]
}

# Report whether the whole capture (line, mirror and pre-delay) is built
proc calib::has_capture {} {
    return [expr {[has_cell line] && [has_cell mirror] && [has_cell predly]}]
}

# Segments that make at least 600 ps of channel at a process corner
# One segment is about 162 ps at tt, 214 at ss and 115 at ff (schematic, with
# the corner's passives), so the fast corner needs six.
proc calib::channel_segments {process} {
    switch -- $process {
        tt - ss {return 4}
        ff {return 6}
    }
    error "no channel length for process \"$process\""
}

# Write the calibration deck for 1 to 16 channel segments
#
# The deck takes models, temperature, vdd and vdd2 from the header and the
# leaf cells from the netlist. pg fires into txdrv and predly; die 2 returns
# the pulse through rx2, dly2, dly2r and tx2 under turn2, and the returned
# edge at txdrv rx stops the mirror's capture flops.
proc calib::deck {segments header netlist path} {
    variable root
    variable period
    variable reset_release
    variable arm_time
    variable stop_time
    variable max_step
    variable units
    if {![string is integer -strict $segments] || $segments < 1 || $segments > 16} {
        error "calib::deck: segments must be 1 to 16, not \"$segments\""
    }
    set capture [has_capture]
    set predly [has_cell predly]
    set half [expr {$period / 2 - 50e-12}]
    set far chan$segments

    set lines [list "* nagskew calibration, $segments segments" \
        ".include $header" ".include $netlist"]
    if {$capture} {
        lappend lines ".include [file join $root cells line.spice]" ".include [file join $root cells mirror.spice]"
    }
    if {$predly} {
        lappend lines ".include [file join $root cells predly.spice]"
    }
    lappend lines ".options method=trap klu" "" \
        "* Supplies" \
        "vsupply vpwr 0 {vdd}" "vsupply2 vpwr2 0 {vdd2}" "vrepeat vrep 0 {vdd}" ""

    # Bench sources through 100 ohm into kit inverter pairs
    lappend lines "* Reference, arm and resets" \
        "vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)" \
        "rclock clock_source clock_in 100" \
        [bench_buffer clock clock_in clk vpwr] \
        "varm arm_source 0 pwl(0 0 $arm_time 0 [expr {$arm_time + 50e-12}] {vdd})" \
        "rarm arm_source arm_in 100" \
        [bench_buffer arm arm_in arm vpwr] \
        "vreset reset_source 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 50e-12}] {vdd})" \
        "rreset reset_source reset_in 100" \
        [bench_buffer reset reset_in rst_b vpwr] \
        "vreset2 reset2_source 0 pwl(0 0 $reset_release 0 [expr {$reset_release + 50e-12}] {vdd2})" \
        "rreset2 reset2_source reset2_in 100" \
        [bench_buffer reset2 reset2_in rst_b2 vpwr2] ""

    # Die 1 pulse generator and driver
    lappend lines "* Die 1" \
        "xpg clk arm pulse dir vpwr 0 pg" \
        "xenp en dir vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26" \
        "xenn en dir 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42" \
        "xtxdrv 0 pulse en 0 chan0 rx vpwr 0 txdrv" ""

    # Channel segments
    lappend lines "* Channel"
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend lines "xseg$segment chan[expr {$segment - 1}] chan$segment dir vrep vpwr 0 chseg"
    }
    lappend lines ""

    # Die 2 forward path and return twin
    lappend lines "* Die 2" \
        "xrx2 $far sense vpwr2 0 rx2" \
        "xdly2 sense forward vpwr2 0 dly2" \
        "xobuf forward clk_die2 vpwr2 0 obuf" \
        "xcload clk_die2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" \
        "xdly2r forward return vpwr2 0 dly2r" \
        "xtx2 return oe $far vpwr2 0 tx2" \
        "xturn2 rst_b2 sense oe vpwr2 0 turn2" ""

    # Pre-delay, then the capture in calibration mode with code 0 on the turns
    if {$predly} {
        lappend lines "* Capture" "xpredly pulse start vpwr 0 predly"
    }
    if {$capture} {
        set turn_a [lrepeat $units 0]
        set turn_b [lrepeat $units 0]
        lset turn_a 0 vpwr
        lset turn_b 1 vpwr
        lappend lines \
            "xmirror 0 start rx vpwr rst_b $turn_a $turn_b [lrepeat 8 0] mirror_y [numbered q $units] vpwr 0 mirror"
    }
    lappend lines ""

    # Record the waveforms and the final capture word
    set nodes [probes $segments $predly]
    set data [file rootname $path].txt
    set saved [lmap node $nodes {string cat v( $node )}]
    if {$capture} {
        lappend saved {*}[lmap name [numbered q $units] {string cat v( $name )}]
    }

    # Save only what is measured, since the mirror holds thousands of nodes
    lappend lines ".save $saved" ".tran 1p $stop_time 0 $max_step" ".control" "run" "rusage all" \
        "wrdata $data [lmap node $nodes {string cat v( $node )}]"
    if {$capture} {
        foreach name [numbered q $units] {
            lappend lines "meas tran $name find v($name) at=$stop_time"
        }
    }
    lappend lines ".endc" ".end"
    write_file $path $lines
    return
}

# List the nodes that the deck records
proc calib::probes {segments predly} {
    set nodes [list vpwr vpwr2 pulse dir en chan0 rx xseg$segments.rev]
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend nodes chan$segment xseg$segment.m
    }
    lappend nodes sense forward clk_die2 return oe
    if {$predly} {
        lappend nodes start xpredly.tap0 xpredly.tap8
    }
    return $nodes
}

# Inverter pair on a bench source
proc calib::bench_buffer {name in out supply} {
    return [join [list \
        "x${name}p1 ${name}_mid $in $supply $supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58" \
        "x${name}n1 ${name}_mid $in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        "x${name}p2 $out ${name}_mid $supply $supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58" \
        "x${name}n2 $out ${name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58"] \n]
}

# Run ngspice on a deck and return its log, failing on any error
proc calib::spice {deck {prefix {}}} {
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec {*}$prefix ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open input file|mismatched xspice} $line]} {
            error "ngspice reported '$line' in $log"
        }
    }
    return $text
}

# Return the first crossing of a kind at or after a time
proc calib::edge {signal level kind {after -1} {count 1}} {
    set found 0
    foreach time [measure::crossings $signal $level $kind] {
        if {$time >= $after && [incr found] == $count} {
            return $time
        }
    }
    error "no $kind edge number $count after [format %.3g $after] s"
}

# Return the width of the first high phase starting at or after a time
proc calib::width {signal level {after -1}} {
    foreach phase [measure::phases $signal $level] {
        lassign $phase kind start width
        if {$kind eq "high" && $start >= $after} {
            return $width
        }
    }
    error "no complete high phase after [format %.3g $after] s"
}

proc calib::ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Pack capture voltages into a hex word, bit 0 last
proc calib::hex_word {voltages level} {
    set value 0
    set bit 0
    foreach voltage $voltages {
        if {$voltage > $level} {
            set value [expr {$value | (1 << $bit)}]
        }
        incr bit
    }
    return [format %016llx $value]
}

# Write, run and measure one calibration
#
# The result holds the figures as name-value pairs, in picoseconds where
# they are times, and the capture word when the mirror is built.
proc calib::run {segments header netlist path} {
    variable launcher
    variable units
    deck $segments $header $netlist $path
    say "running $segments segments: $path"
    set log [spice $path $launcher]

    # Take the capture and pre-delay from the deck, since cells may appear while it runs
    set handle [open $path]
    set text [read $handle]
    close $handle
    set capture [regexp -line {^xmirror } $text]
    set predly [regexp -line {^xpredly } $text]
    set far chan$segments
    set nodes [probes $segments $predly]
    set waves [measure::read_wrdata [file rootname $path].txt $nodes]
    set vdd [lindex [dict get $waves vpwr value] end]
    set vdd2 [lindex [dict get $waves vpwr2 value] end]
    set level [expr {$vdd / 2.0}]
    set level2 [expr {$vdd2 / 2.0}]
    foreach node $nodes {
        set wave($node) [dict get $waves $node]
    }

    set result [dict create segments $segments vdd $vdd vdd2 $vdd2]

    # Capture word
    if {$capture} {
        set voltages {}
        foreach name [numbered q $units] {
            if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> voltage] || ![string is double -strict $voltage]} {
                error "no final value of $name in the log of $path"
            }
            lappend voltages $voltage
            dict set result $name [format %.3f $voltage]
        }
        dict set result word [hex_word $voltages $level]
    }

    # Time the pulse through the channel
    # A channel too long for the window can leave no returned edge. The word
    # then decides, so the failure is kept as a figure for the caller to judge.
    if {[catch {
        # Pulse, dir and the round trip
        set launch [edge $wave(pulse) $level rise]
        set pulse_end [edge $wave(pulse) $level fall $launch]
        set dir_rise [edge $wave(dir) $level rise $launch]
        dict set result w_ps [ps [expr {$pulse_end - $launch}]]
        dict set result d_ps [ps [expr {$dir_rise - $pulse_end}]]
        set returned [edge $wave(rx) $level rise $dir_rise]
        dict set result round_trip_ps [ps [expr {$returned - $launch}]]

        # Pulse width at every repeater output, forward then returned
        for {set segment 1} {$segment <= $segments} {incr segment} {
            set forward_node $wave(chan$segment)
            set return_node $wave(xseg$segment.m)
            dict set result width_fwd${segment}_ps [ps [width $forward_node $level $launch]]
            dict set result width_ret${segment}_ps [ps [width $return_node $level $dir_rise]]
        }
        dict set result width_ret0_ps [ps [width $wave(chan0) $level $dir_rise]]

        # Die 2 turn and the arrival of dir at the far repeater
        set far_wave $wave($far)
        set far_fwd_rise [edge $far_wave $level rise $launch]
        set far_fwd_fall [edge $far_wave $level fall $far_fwd_rise]
        set far_ret_rise [edge $far_wave $level rise $dir_rise]
        set dir_far [edge $wave(xseg$segments.rev) $level rise $launch]
        dict set result transit_ps [ps [expr {$far_fwd_rise - $launch}]]
        dict set result channel_ps [ps [expr {$far_fwd_rise - [edge $wave(chan0) $level rise $launch]}]]
        if {$segments > 1} {
            set first [edge $wave(chan1) $level rise $launch]
            dict set result segment_ps [ps [expr {($far_fwd_rise - $first) / ($segments - 1)}]]
        }
        dict set result turn_ps [ps [expr {$far_ret_rise - $far_fwd_rise}]]
        dict set result turn_margin_ps [ps [expr {($far_ret_rise - $far_fwd_rise) - ($dir_rise - $launch)}]]
        dict set result dir_after_fwd_ps [ps [expr {$dir_far - $far_fwd_fall}]]
        dict set result dir_before_ret_ps [ps [expr {$far_ret_rise - $dir_far}]]
        set die2_out [edge $wave(clk_die2) $level2 rise $far_fwd_rise]
        dict set result die2_fwd_ps [ps [expr {$die2_out - $far_fwd_rise}]]
        dict set result oneway_ps [ps [expr {$die2_out - $launch}]]
        dict set result die2_residual_ps [ps [expr {($far_ret_rise - $far_fwd_rise) / 2.0 - ($die2_out - $far_fwd_rise)}]]
        dict set result width_die2_ps [ps [width $wave(clk_die2) $level2 $far_fwd_rise]]
        dict set result oe_width_ps [ps [width $wave(oe) $level2 $far_fwd_rise]]

        # Tap from the pre-delay's forward taps, and where the leading edge lands
        if {$predly} {
            set first_tap [edge $wave(xpredly.tap0) $level rise $launch]
            set last_tap [edge $wave(xpredly.tap8) $level rise $launch]
            set started [edge $wave(start) $level rise $launch]
            set tap [expr {($last_tap - $first_tap) / 8.0}]
            dict set result tap_ps [format %.2f [expr {$tap * 1e12}]]
            dict set result predly_taps [format %.2f [expr {($started - $launch) / $tap}]]
            dict set result n_estimate [format %.1f [expr {($returned - $started) / $tap}]]
        }
    } message]} {
        dict set result timing_error $message
    }
    return $result
}

# Write a header for a hand run at a named corner
proc calib::header {corner path {vdd {}} {vdd2 {}}} {
    variable corners
    set key [lsearch -inline -glob [dict keys $corners] ${corner}*]
    if {$key eq ""} {
        error "unknown corner \"$corner\"; use one of [dict keys $corners]"
    }
    lassign [dict get $corners $key] process temperature supply
    if {$vdd eq ""} {
        set vdd $supply
    }
    if {$vdd2 eq ""} {
        set vdd2 $supply
    }
    # Swap the passives with the process, as signoff's corners do
    set passives [dict get {tt {nom typical} ss {high high} ff {low low}} $process]
    lassign $passives level rescap
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1" \
        ".param process_mc_factor=1" ".param mismatch_factor=1"]
    foreach name [list parameters_fet_$process parameters_res_$level parameters_cap_$level models_global \
        models_fet models_bjt models_diodes models_resistors models_capacitors] {
        lappend lines ".include [file join $kit continuous $name.spice]"
    }
    lappend lines ".include [file join $kit corners $process.spice]" \
        ".include [file join $kit corners $process specialized_cells.spice]" \
        ".include [file join $kit rescap res_${rescap}__cap_${rescap}.spice]" \
        ".include [file join $kit rescap res_${rescap}__cap_${rescap}__lin.spice]" \
        ".temp $temperature" ".param vdd=$vdd vdd2=$vdd2"
    write_file $path $lines
    return $key
}

# Concatenate the leaf cells that exist into one netlist
proc calib::netlist {path} {
    variable root
    variable leaf_cells
    set lines {}
    foreach cell $leaf_cells {
        set file [file join $root cells $cell.spice]
        if {[file exists $file]} {
            set handle [open $file]
            lappend lines [string trimright [read $handle]]
            close $handle
        }
    }
    write_file $path $lines
}

proc calib::main {arguments} {
    set options [dict create --corner tt --segments {1 4} --dir [file join $calib::root build calib] \
        --record {} --vdd {} --vdd2 {}]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "usage: calib.tcl ?--corner C? ?--segments {1 4}? ?--vdd V? ?--vdd2 V? ?--dir D? ?--record F?"
        }
        dict set options $name $value
    }
    set folder [dict get $options --dir]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]

    # Run ngspice on one thread with the kit's compatibility mode
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa"]
        set ::env(SPICE_USERINIT_DIR) $folder
    }
    set corner [header [dict get $options --corner] $header [dict get $options --vdd] [dict get $options --vdd2]]
    netlist $netlist
    if {![has_capture]} {
        say "the mirror is not built yet, so the round trip is taken at txdrv rx alone"
    }

    set output {}
    lappend output "# tclsh scripts/calib.tcl $arguments (corner $corner)"
    foreach segments [dict get $options --segments] {
        set result [run $segments $header $netlist [file join $folder calib_$segments.sp]]
        dict for {name value} $result {
            lappend output "seg${segments}_$name = $value"
        }
    }
    puts [join $output \n]
    set record [dict get $options --record]
    if {$record ne ""} {
        write_file $record $output
        say "recorded in $record"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {calib::main $argv} message]} {
        puts stderr "calib: $message"
        exit 1
    }
}
