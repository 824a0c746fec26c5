# Calibration round trip on transistors

set calib_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::measure]} {
    source [file join $calib_root scripts measure.tcl]
}
if {![namespace exists ::reuse]} {
    source [file join $calib_root scripts reuse.tcl]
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
    # Units of the lean capture line that keep their returns and select latches
    # Calibration turns units 0 and 1. A held code is 2N + 1 quarter taps with
    # N at most 63, so it turns unit 16 at most.
    variable lean 1
    variable capture_turn_units 2
    variable held_turn_units 17
    # Taps of the short capture by process, and the guard below its cut
    # 600 ps of channel with vdd2 at 1.71 V gives N of 31 at tt and 39 at ff.
    # The guard taps must still be idle when the run ends, which shows that
    # the pulse's front stayed short of the cut.
    variable capture_taps {tt 40 ss 40 ff 48}
    variable guard_taps 4
    # Timing of the short capture in seconds: the reference's first edge, the
    # reset release and the arm, then the estimates that set the stop. The
    # round trip is twice the channel plus the rest, which grows as vdd2
    # falls. The tail covers the stop tree, about 0.4 ns at tt, the flops'
    # settling and the returned pulse's tail at the driver, and 0.5 ns more
    # for a flop whose data moved with the stop to resolve. Mismatch sample 8
    # at tt left flop 24 at 0.59 V and falling at the end of a run without it.
    variable short_timing {clock 0.45e-9 reset 0.15e-9 arm 0.3e-9}
    variable launch {tt 0.95e-9 ss 1.12e-9 ff 0.85e-9}
    variable trip_segment {tt 165e-12 ss 218e-12 ff 118e-12}
    variable trip_rest {tt {2.05e-9 1.81e-9} ss {2.59e-9 2.30e-9} ff {1.66e-9 1.46e-9}}
    variable trip_tail {tt 1.28e-9 ss 1.45e-9 ff 1.2e-9}
    # Time between the two reads of the capture word, which must agree
    variable settle_check 50e-12
    # Levels of a select latch's inner nodes with d low and reset released
    # The clock load keeps every device on clk and clkb at these levels.
    variable latch_levels {mb vdd pm vdd nm1 vdd ps1 vdd ps2 vdd ns vss nk1 vss}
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
#
# Extra parts, when given, come from the mirror bench as a dict: pins of the
# mirror that it drives, netlist lines and saved vectors, control lines run
# after the capture, the units that its codes may turn, and the sections of a
# short last segment. It may also give the mirror's own cells file and cell
# (cells), put the mirror ahead of every other device (mirror_first), and move
# the clock's first edge, the reset release, the arm and the stop (clock,
# reset, arm, stop, in seconds). A process, vdd2 and taps select the short
# capture (see short_plan), and an empty process keeps the whole line.
proc calib::deck {segments header netlist path {extra {}}} {
    variable root
    variable period
    variable reset_release
    variable arm_time
    variable stop_time
    variable max_step
    variable units
    variable lean
    variable capture_turn_units
    variable short_timing
    variable settle_check
    if {![string is integer -strict $segments] || $segments < 1 || $segments > 16} {
        error "calib::deck: segments must be 1 to 16, not \"$segments\""
    }
    set capture [has_capture]
    set predly [has_cell predly]
    set plan [short_plan $segments $extra]
    set half [expr {$period / 2 - 50e-12}]
    set defaults [dict create clock 0.2e-9 reset $reset_release arm $arm_time stop $stop_time]
    if {[dict size $plan]} {
        set defaults [dict merge $defaults $short_timing [dict create stop [dict get $plan stop]]]
    }
    foreach name {clock reset arm stop} {
        set timing($name) [expr {[dict exists $extra $name] ? [dict get $extra $name] : [dict get $defaults $name]}]
    }
    set far chan$segments

    set lines [list "* nagskew calibration, $segments segments" \
        ".include $header" ".include $netlist"]
    set mirror_cell mirror
    set predly_cell predly
    set taps $units
    if {$capture} {
        set turn_units [expr {[dict exists $extra turn_units] ? [dict get $extra turn_units] : $capture_turn_units}]
        if {[dict size $plan]} {
            set taps [dict get $plan taps]
            set predly_cell predly_capture
        }
        if {[dict exists $extra cells]} {
            lassign [dict get $extra cells] cells mirror_cell
            lappend lines ".include $cells"
        } elseif {[dict size $plan] && $lean} {
            set cells [file rootname $path]_cells.sp
            capture_cells $netlist $cells $turn_units $taps
            lappend lines ".include $cells"
            set mirror_cell mirror_capture
        } elseif {$lean} {
            set cells [file rootname $path]_cells.sp
            lean_cells $netlist $turn_units $cells
            lappend lines ".include $cells"
            set mirror_cell mirror_lean
        } else {
            lappend lines ".include [file join $root cells line.spice]" ".include [file join $root cells mirror.spice]"
        }
    }
    if {$predly && $predly_cell eq "predly"} {
        lappend lines ".include [file join $root cells predly.spice]"
    }
    set short [expr {[dict exists $extra short] ? [dict get $extra short] : 5}]
    if {$short != 5} {
        set cell [file rootname $path]_short.sp
        set handle [open $netlist]
        write_file $cell [list "* Short channel segment, written by scripts/calib.tcl" {*}[short_segment [read $handle] $short]]
        close $handle
        lappend lines ".include $cell"
    }
    lappend lines [transient_options $header] ""
    set mirror_at [llength $lines]
    lappend lines \
        "* Supplies" \
        "vsupply vpwr 0 {vdd}" "vsupply2 vpwr2 0 {vdd2}" "vrepeat vrep 0 {vdd}" ""

    # Bench sources through 100 ohm into kit inverter pairs
    lappend lines "* Reference, arm and resets" \
        "vclock clock_source 0 pulse(0 {vdd} $timing(clock) 50p 50p $half $period)" \
        "rclock clock_source clock_in 100" \
        [bench_buffer clock clock_in clk vpwr] \
        "varm arm_source 0 pwl(0 0 $timing(arm) 0 [expr {$timing(arm) + 50e-12}] {vdd})" \
        "rarm arm_source arm_in 100" \
        [bench_buffer arm arm_in arm vpwr] \
        "vreset reset_source 0 pwl(0 0 $timing(reset) 0 [expr {$timing(reset) + 50e-12}] {vdd})" \
        "rreset reset_source reset_in 100" \
        [bench_buffer reset reset_in rst_b vpwr] \
        "vreset2 reset2_source 0 pwl(0 0 $timing(reset) 0 [expr {$timing(reset) + 50e-12}] {vdd2})" \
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
        set cell [expr {$segment == $segments && $short != 5 ? "chseg_short" : "chseg"}]
        lappend lines "xseg$segment chan[expr {$segment - 1}] chan$segment dir vrep vpwr 0 $cell"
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
        lappend lines "* Capture" "xpredly pulse start vpwr 0 $predly_cell"
    }
    if {$capture} {
        set pins [dict create in 0 mode vpwr turn_a [lrepeat $units 0] turn_b [lrepeat $units 0] \
            weight [lrepeat 8 0] enable [loop::enable_ties capture] y mirror_y]
        dict set pins turn_a [lreplace [dict get $pins turn_a] 0 0 vpwr]
        dict set pins turn_b [lreplace [dict get $pins turn_b] 1 1 vpwr]
        if {[dict exists $extra pins]} {
            set pins [dict merge $pins [dict get $extra pins]]
        }
        set mirror "xmirror [dict get $pins in] start rx [dict get $pins mode] rst_b [dict get $pins turn_a]\
            [dict get $pins turn_b] [dict get $pins weight] [dict get $pins enable] [dict get $pins y] [numbered q $taps] vpwr 0 $mirror_cell"
        if {[dict exists $extra mirror_first]} {
            set lines [linsert $lines $mirror_at "* Mirror first, so that its devices take the first mismatch draws" $mirror ""]
        } else {
            lappend lines $mirror
        }
    }
    if {[dict exists $extra lines]} {
        lappend lines {*}[dict get $extra lines]
    }
    lappend lines ""

    # Record the waveforms and the final capture word
    set nodes [probes $segments $predly]
    set data [file rootname $path].txt
    set saved [lmap node $nodes {string cat v( $node )}]
    if {$capture} {
        lappend saved {*}[lmap name [numbered q $taps] {string cat v( $name )}]
    }
    if {[dict exists $extra saved]} {
        lappend saved {*}[dict get $extra saved]
    }

    # Save only what is measured, since the mirror holds thousands of nodes
    lappend lines ".save $saved" ".tran 1p [format %.6g $timing(stop)] 0 $max_step" ".control" "run" "rusage all" \
        "wrdata [file tail $data] [lmap node $nodes {string cat v( $node )}]"
    if {$capture} {
        # Read the word one step before the end, since a find at the very last
        # point can fall outside the run by rounding. The early reads come
        # first, because from a measure on its name no longer reaches the node.
        set read [expr {$timing(stop) - $max_step}]
        foreach name [numbered q $taps] {
            lappend lines "meas tran ${name}_early find v($name) at=[format %.6g [expr {$read - $settle_check}]]"
        }
        foreach name [numbered q $taps] {
            lappend lines "meas tran $name find v($name) at=[format %.6g $read]"
        }
    }
    if {[dict exists $extra control]} {
        lappend lines {*}[dict get $extra control]
    }
    lappend lines ".endc" ".end"
    write_file $path $lines
    return
}

# Simulator options of a transient deck under a header
# Below 0 C they go straight to source stepping, since gmin stepping fails on
# the calibration deck there and its fallback takes about 3,000 iterations
# (76 s at ff_n40C_1v89), where source stepping reaches the same operating
# point within 1 mV in about 570. The block decks' operating points behave
# the same way.
proc calib::transient_options {header} {
    set options ".options method=trap klu"
    set temperature [header_temperature $header]
    if {$temperature ne "" && $temperature < 0} {
        append options " gminsteps=0"
    }
    return $options
}

# Temperature that a header sets, or nothing when it sets none
proc calib::header_temperature {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.temp\s+(\S+)} $text -> temperature]} {
        return ""
    }
    if {![string is double -strict $temperature]} {
        error "the header $header sets the temperature \"$temperature\""
    }
    return $temperature
}

# Process, vdd2, taps and stop of the short capture, or none for the whole line
#
# The extra parts may give the process, vdd2 and taps. Otherwise a run under
# signoff takes its corner's process and vdd2, so that the loop's calibration
# runs short too. An empty process, or a hand run, keeps the whole line.
proc calib::short_plan {segments extra} {
    variable capture_taps
    variable units
    if {[dict exists $extra process]} {
        set process [dict get $extra process]
    } elseif {[info exists ::env(SIGNOFF_PROCESS)]} {
        set process $::env(SIGNOFF_PROCESS)
    } else {
        return {}
    }
    if {$process eq ""} {
        return {}
    }
    if {[dict exists $extra vdd2]} {
        set vdd2 [dict get $extra vdd2]
    } elseif {[info exists ::env(SIGNOFF_VDD2)]} {
        set vdd2 $::env(SIGNOFF_VDD2)
    } else {
        error "the short capture at process $process needs vdd2"
    }
    if {[dict exists $extra taps]} {
        set taps [dict get $extra taps]
    } elseif {[dict exists $capture_taps $process]} {
        set taps [dict get $capture_taps $process]
    } else {
        error "no capture length for process \"$process\""
    }
    if {![string is integer -strict $taps] || $taps < 8 || $taps > $units} {
        error "the short capture takes 8 to $units taps, not \"$taps\""
    }
    return [dict create process $process vdd2 $vdd2 taps $taps stop [capture_stop $process $segments $vdd2]]
}

# Stop of the short capture in seconds
# The rest of the round trip is interpolated in vdd2 between its values at
# 1.71 and 1.89 V, extended below 1.71 V and held above 1.89 V.
proc calib::capture_stop {process segments vdd2} {
    variable launch
    variable trip_segment
    variable trip_rest
    variable trip_tail
    if {![dict exists $trip_segment $process]} {
        error "no round-trip estimate for process \"$process\""
    }
    if {![string is double -strict $vdd2]} {
        error "vdd2 \"$vdd2\" is not a voltage"
    }
    lassign [dict get $trip_rest $process] low high
    set share [expr {min(1.0, ($vdd2 - 1.71) / 0.18)}]
    set rest [expr {$low + ($high - $low) * $share}]
    return [expr {[dict get $launch $process] + 2 * $segments * [dict get $trip_segment $process] + $rest
        + [dict get $trip_tail $process]}]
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
    return [checked_log $log]
}

# Read a run's log, failing on any ngspice error in it
proc calib::checked_log {log} {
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

# Megabytes of a launcher that is the memory queue alone, or nothing
proc calib::queued_megabytes {launcher} {
    if {[llength $launcher] == 3 && [lindex $launcher 0] eq "tclsh"
            && [file tail [lindex $launcher 1]] eq "memory.tcl" && [string is integer -strict [lindex $launcher 2]]} {
        return [lindex $launcher 2]
    }
    return ""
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
proc calib::run {segments header netlist path {extra {}}} {
    variable launcher
    variable units
    deck $segments $header $netlist $path $extra
    say "running $segments segments: $path"

    # Run a plain queued calibration through the deck reuse
    # The model and loop benches build the same deck at a corner, so it then
    # runs once for both. A deck with extra parts may name its own folder.
    set megabytes [queued_megabytes $launcher]
    set reused 0
    if {[dict size $extra] == 0 && $megabytes ne ""} {
        set log [file rootname $path].log
        if {[catch {reuse::run $path $megabytes} reused]} {
            error "ngspice failed on $path: $reused (see $log)"
        }
        set log [checked_log $log]
    } else {
        set log [spice $path $launcher]
    }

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

    set result [dict create segments $segments vdd $vdd vdd2 $vdd2 reused $reused]

    # Capture word, read twice, and filled past a short capture's cut
    if {$capture} {
        set taps [llength [regexp -all -line -inline {^meas tran q\d+ } $text]]
        set voltages [capture_voltages $log $taps $level]
        foreach name [numbered q $taps] voltage $voltages {
            dict set result $name [format %.3f $voltage]
        }
        if {$taps < $units} {
            set voltages [fill_word $voltages $units $vdd]
            dict set result capture_taps $taps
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

# Final levels of the capture flops from a log, each read twice
# Both reads of a flop must lie on the same side of the level, or the word
# was still moving when the run ended.
proc calib::capture_voltages {log taps level} {
    set voltages {}
    for {set tap 0} {$tap < $taps} {incr tap} {
        foreach name [list q$tap q${tap}_early] {
            if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value($name)] || ![string is double -strict $value($name)]} {
                error "no final value of $name in the ngspice log"
            }
        }
        if {($value(q$tap) > $level) != ($value(q${tap}_early) > $level)} {
            error "capture flop $tap changed between the last two reads, so the run ended before the word settled"
        }
        lappend voltages $value(q$tap)
    }
    if {$taps == 0} {
        error "the ngspice log holds no capture flop"
    }
    return $voltages
}

# Capture levels of a short capture, filled to the whole line
#
# Taps past the cut never see the pulse, so they take their idle levels:
# low on even taps and high on odd ones. The guard taps below the cut must
# still be idle, or the pulse's front may have passed the cut. A word with
# no tap off its idle level fails too, since its band may lie past the cut.
proc calib::fill_word {voltages units vdd} {
    variable guard_taps
    set taps [llength $voltages]
    if {$taps <= $guard_taps || $taps > $units} {
        error "a short capture of $taps taps cannot be filled to $units"
    }
    set busy {}
    for {set tap 0} {$tap < $taps} {incr tap} {
        if {([lindex $voltages $tap] > $vdd / 2.0) != $tap % 2} {
            lappend busy $tap
        }
    }
    if {[llength $busy] == 0} {
        error "no tap of the short capture left its idle level, so the band may lie past its cut at $taps"
    }
    foreach tap $busy {
        if {$tap >= $taps - $guard_taps} {
            error "tap $tap is not idle, so the pulse came within $guard_taps taps of the capture's cut at $taps"
        }
    }
    for {set tap $taps} {$tap < $units} {incr tap} {
        lappend voltages [expr {$tap % 2 ? $vdd : 0.0}]
    }
    return $voltages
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
    set level [dict get {tt nom ss high ff low} $process]
    write_file $path [model_lines $process $level $temperature $vdd $vdd2]
    return $key
}

# Model lines of a process, a passive level (nom, low or high), a temperature and both supplies
# The kit's sections load the typical passives with every process, so the
# passive corner is swapped in by file.
proc calib::model_lines {process level temperature vdd vdd2} {
    set rescap [dict get {nom typical low low high high} $level]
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
    return $lines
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

# Body and ports of one subcircuit in a netlist's text
proc calib::subckt {text cell} {
    set inside 0
    foreach line [split [regsub -all {\n\+} $text " "] \n] {
        set line [string trim [regsub {\s\$.*$} $line ""]]
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $line -> ports]} {
                set inside 1
                set body {}
            }
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            return [list $ports $body]
        }
        if {$line ne "" && ![string match {\**} $line]} {
            lappend body $line
        }
    }
    error "no subcircuit $cell in the netlist"
}

# Nodes of one element line
proc calib::element_nodes {line} {
    set words [regexp -all -inline {\S+} $line]
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        c - r - l {
            return [lrange $words 1 2]
        }
        m {
            return [lrange $words 1 4]
        }
        x {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend nodes $word
            }
            return [lrange $nodes 0 end-1]
        }
    }
    error "cannot read the nodes of \"$line\""
}

# Rename the nodes of one element line through a map
proc calib::map_nodes {line map} {
    set words [regexp -all -inline {\S+} $line]
    set count [llength [element_nodes $line]]
    for {set index 1} {$index <= $count} {incr index} {
        set node [lindex $words $index]
        if {[dict exists $map $node]} {
            lset words $index [dict get $map $node]
        }
    }
    return [join $words]
}

proc calib::expect_ports {cell ports expected} {
    if {[join $ports] ne [join $expected]} {
        error "$cell has ports \"[join $ports]\", not the \"[join $expected]\" that the lean capture was built for"
    }
}

# Lattice unit without its return chain
# The forward NAND, both turn NANDs on fin and the tap inverter stay, so fin and
# fout carry every load that hangs on them in the full unit.
proc calib::forward_unit {text} {
    lassign [subckt $text ldu] ports body
    expect_ports ldu $ports {fin fout ra_in ra_out rb_in rb_out sel_a sel_b fen tap vdd vss}
    set lines [list ".subckt ldu_forward fin fout sel_a sel_b fen tap vdd vss"]
    foreach line $body {
        if {[lsearch -regexp [element_nodes $line] {^r[ab]_}] < 0} {
            lappend lines $line
        }
    }
    lappend lines ".ends ldu_forward"
    return $lines
}

# Clock input of a select latch that holds a low d
# Every device on clk and clkb stays, with its other nodes at the levels that
# the whole latch holds, so the tap sees the latch's own gate load. Without
# these loads the tap edges come up to 54 ps early at tt, most of a tap.
proc calib::latch_clock {text} {
    variable latch_levels
    return [clock_load $text latch {d clk rst_b q qb vdd vss} latch_clock {clk clkb} $latch_levels {clk clkb} "the latch's"]
}

# Line whose first units keep their returns and latches
#
# Units from turn_units on carry no turn in the run, so their returns only
# pass static levels back. The cut ties the last kept unit's return inputs to
# those levels, found by inverting the line's end ties once a unit.
proc calib::lean_line {turn_units} {
    variable root
    set handle [open [file join $root cells line.spice]]
    set text [read $handle]
    close $handle
    lassign [subckt $text line] ports body
    set last -1
    foreach line $body {
        if {[regexp {^xu(\d+)\s} $line -> unit]} {
            set last [expr {max($last, $unit)}]
            set units($unit) [element_nodes $line]
        }
    }
    if {$turn_units < 1 || $turn_units > $last} {
        error "lean_line: turn_units must be 1 to $last, not $turn_units"
    }

    # Static return levels at the cut
    set cut [expr {$turn_units - 1}]
    set flips [expr {$last - $cut}]
    set map [dict create]
    foreach branch {a b} position {2 4} {
        set end [lindex $units($last) $position]
        if {$end ni {vpwr vss}} {
            error "lean_line: unit $last ends branch $branch on $end, not a rail"
        }
        set high [expr {($end eq "vpwr") ^ ($flips % 2)}]
        dict set map [lindex $units($cut) $position] [expr {$high ? "vpwr" : "vss"}]
    }

    set lines [list ".subckt line_lean $ports"]
    foreach line $body {
        set nodes [element_nodes $line]
        set unit {}
        if {[regexp {^xspare\s} $line]} {
            set unit [expr {$last + 1}]
        }
        if {[regexp {^xu(\d+)\s} $line -> unit] || $unit ne ""} {
            if {$unit == $cut} {
                lappend lines [map_nodes $line $map]
            } elseif {$unit > $cut} {
                lassign $nodes fin fout - - - - sel_a sel_b enable tap supply ground
                set sel_a [expr {$unit <= $last ? "vss" : $sel_a}]
                set sel_b [expr {$unit <= $last ? "vss" : $sel_b}]
                lappend lines "[lindex $line 0] $fin $fout $sel_a $sel_b $enable $tap $supply $ground ldu_forward"
            } else {
                lappend lines $line
            }
        } elseif {[regexp {^xl[ab](\d+)\s} $line -> unit] && $unit > $cut} {
            lassign $nodes - clock - - - supply ground
            lappend lines "[lindex $line 0] $clock $supply $ground latch_clock"
        } else {
            lappend lines $line
        }
    }
    lappend lines ".ends line_lean"
    return $lines
}

# Channel segment with the first sections of its line
# The repeaters and the end caps stay. The kept line ends on the segment's own
# end node, so its last section cap gives way to the end cap.
proc calib::short_segment {text sections} {
    lassign [subckt $text chseg] ports body
    expect_ports chseg $ports {a b dir vddr vdd vss}

    # Follow the resistors from a to m
    set chain [list a]
    while {[lindex $chain end] ne "m"} {
        set next {}
        foreach line $body {
            if {[string match -nocase xr* [lindex $line 0]]} {
                lassign [element_nodes $line] first second
                if {$first eq [lindex $chain end] && $second ni $chain} {
                    set next $second
                }
            }
        }
        if {$next eq "" || [llength $chain] > 20} {
            error "the channel segment's line does not run from a to m"
        }
        lappend chain $next
    }
    set total [expr {[llength $chain] - 1}]
    if {![string is integer -strict $sections] || $sections < 1 || $sections > $total} {
        error "short_segment: sections must be 1 to $total, not \"$sections\""
    }

    set dropped [lrange $chain [expr {$sections + 1}] end-1]
    set end [lindex $chain $sections]
    set lines [list ".subckt chseg_short $ports"]
    foreach line $body {
        set nodes [element_nodes $line]
        set kind [string tolower [string range [lindex $line 0] 0 1]]
        set beyond 0
        foreach node $nodes {
            if {$node in $dropped} {
                set beyond 1
            }
        }
        if {$beyond} {
            continue
        }
        if {$end ne "m" && $kind eq "xc" && $end in $nodes} {
            continue
        }
        if {$end ne "m" && $kind eq "xr" && $end in $nodes && "m" in $nodes} {
            continue
        }
        lappend lines [map_nodes $line [dict create $end m]]
    }
    lappend lines ".ends chseg_short"
    return $lines
}

# Lean mirror cells for a deck, from the netlist's leaf cells
proc calib::lean_cells {netlist turn_units path} {
    variable root
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines [list "* Lean capture cells, written by scripts/calib.tcl"]
    lappend lines {*}[forward_unit $text] {*}[latch_clock $text] {*}[lean_line $turn_units]

    # Mirror around the lean line
    set handle [open [file join $root cells mirror.spice]]
    set text [read $handle]
    close $handle
    lassign [subckt $text mirror] ports body
    lappend lines ".subckt mirror_lean $ports"
    set found 0
    foreach line $body {
        if {[regexp {^[xX]line\s.*\sline$} $line]} {
            set line "[string range $line 0 end-4]line_lean"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "the mirror has $found line instances, not one"
    }
    lappend lines ".ends mirror_lean"
    write_file $path $lines
}

# Clock input of a capture flop past the short capture's cut
# Every device on clk stays with its other nodes on rails, so that the stop
# tree drives the flop's own gate load and no device conducts between rails.
proc calib::flop_clock {text} {
    return [clock_load $text capff {d clk rst_b q vdd vss} capff_clock {clk} {s1 vdd n2 vdd s2 vss qb vdd s3 vdd} \
        {clk ck1} "the capture flop's"]
}

# Clock load of a cell: the devices on its clocks, with their other nodes at
# held levels, as a subcircuit of clk and the rails
proc calib::clock_load {text cell ports name clocks levels held owner} {
    lassign [subckt $text $cell] found body
    expect_ports $cell $found $ports
    set lines [list ".subckt $name clk vdd vss"]
    foreach line $body {
        set nodes [element_nodes $line]
        if {![llength [lmap node $clocks {expr {$node in $nodes ? $node : [continue]}}]]} {
            continue
        }
        set line [map_nodes $line $levels]
        foreach node [element_nodes $line] {
            if {$node ni [concat $held vdd vss]} {
                error "$owner clock device \"$line\" reaches node $node, which has no held level"
            }
        }
        lappend lines $line
    }
    lappend lines ".ends $name"
    return $lines
}

# Pre-delay whose select latches are clock loads, as in the capture line
# Its latches sit in reset with d low, so their inner nodes hold the levels
# that latch_clock gives them.
proc calib::predly_capture {} {
    variable root
    set handle [open [file join $root cells predly.spice]]
    set text [read $handle]
    close $handle
    lassign [subckt $text predly] ports body
    set lines [list ".subckt predly_capture $ports"]
    set count 0
    foreach line $body {
        if {[regexp {^xl[ab]\d+\s} $line]} {
            lassign [element_nodes $line] d clock reset - - supply ground
            if {$d ne "vss" || $reset ne "vss"} {
                error "the pre-delay latch \"$line\" is not held in reset with d low"
            }
            set line "[lindex $line 0] $clock $supply $ground latch_clock"
            incr count
        }
        lappend lines $line
    }
    if {$count == 0} {
        error "the pre-delay has no select latch"
    }
    lappend lines ".ends predly_capture"
    return $lines
}

# Lines of a line's body by unit
# Returns the elements that belong to no unit, one list a unit with its
# select latches and tap wire, and the other instances (the spare unit),
# each in the body's order.
proc calib::unit_groups {body} {
    set head {}
    set tail {}
    set units {}
    foreach line $body {
        if {[regexp {^(?:xu|xla|xlb|cw_tap)(\d+)\s} $line -> unit]} {
            dict lappend units $unit $line
        } elseif {[string match -nocase x* $line]} {
            lappend tail $line
        } else {
            lappend head $line
        }
    }
    set groups {}
    for {set unit 0} {$unit < [dict size $units]} {incr unit} {
        if {![dict exists $units $unit]} {
            error "the line has no unit $unit"
        }
        lappend groups [dict get $units $unit]
    }
    return [list $head $groups $tail]
}

# Lean line with each unit's devices together, in unit order, up to a last unit
# Without the line's end the spare goes too, and the last unit's fout drives
# nothing but its own tap.
proc calib::capture_line {name turn_units {last 63}} {
    set lines [lean_line $turn_units]
    lassign [unit_groups [lrange $lines 1 end-1]] head groups tail
    if {$last < $turn_units || $last >= [llength $groups]} {
        error "capture_line: the last unit must be $turn_units to [expr {[llength $groups] - 1}], not $last"
    }
    if {$last < [llength $groups] - 1} {
        set tail {}
    }
    set ports [lrange [lindex $lines 0] 2 end]
    return [list ".subckt $name $ports" {*}$head {*}[concat {*}[lrange $groups 0 $last]] {*}$tail ".ends $name"]
}

# Mirror body in four parts: the devices ahead of the line, the line, the
# devices after it, and the capture clock tree with the flops
proc calib::mirror_parts {} {
    variable root
    variable units
    set handle [open [file join $root cells mirror.spice]]
    set text [read $handle]
    close $handle
    lassign [subckt $text mirror] ports body
    set front {}
    set line {}
    set back {}
    set capture {}
    foreach item $body {
        if {[regexp {^[xX]line\s.*\sline$} $item]} {
            lappend line [string range $item 0 end-5]
        } elseif {[regexp {^(?:[xX][np]stop|cw_stop|cw_cap_clk|[xX]cap\d|[xX]clr|cw_clr)} $item]} {
            lappend capture $item
        } elseif {[llength $line]} {
            lappend back $item
        } else {
            lappend front $item
        }
    }
    if {[llength $line] != 1} {
        error "the mirror has [llength $line] line instances, not one"
    }
    if {[llength [lsearch -all -regexp $capture {^[xX]cap\d+\s}]] != $units} {
        error "the mirror's capture flops are not the $units that the capture expects"
    }
    return [list $ports $front [lindex $line 0] $back $capture]
}

# Two subcircuits that together make one cell: the named devices in the
# cell's order, then the others
# Inner nodes that both halves reach become extra ports of each, after the
# cell's own ports, and are returned with the lines.
proc calib::split_cell {text cell names front back} {
    lassign [subckt $text $cell] ports body
    set parts [dict create front {} back {}]
    foreach line $body {
        dict lappend parts [expr {[lindex $line 0] in $names ? "front" : "back"}] $line
    }
    foreach part {front back} {
        set nodes($part) {}
        foreach line [dict get $parts $part] {
            foreach node [element_nodes $line] {
                if {$node ni $nodes($part) && $node ni $ports} {
                    lappend nodes($part) $node
                }
            }
        }
    }
    set found [lmap line [dict get $parts front] {lindex $line 0}]
    if {$found ne $names} {
        error "$cell holds \"[join $found]\" of the devices \"[join $names]\""
    }
    set shared [lmap node $nodes(front) {expr {$node in $nodes(back) ? $node : [continue]}}]
    return [list $shared [list ".subckt $front $ports $shared" {*}[dict get $parts front] ".ends $front" \
        ".subckt $back $ports $shared" {*}[dict get $parts back] ".ends $back"]]
}

# Short capture cells: the mirror's devices ahead of the line, the lean line
# up to one unit past the last tap, the stop tree, flops on the kept taps and
# clock loads in place of the others
#
# The interpolator, its weight latches and the return chains past the turn
# units are left out, because no capture figure depends on them.
proc calib::capture_cells {netlist path turn_units taps {line_name line_capture} {cell mirror_capture}} {
    variable units
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [mirror_parts] ports front line back capture
    set last [expr {min($taps, $units - 1)}]
    set kept [lmap port $ports {expr {[regexp {^q(\d+)$} $port -> tap] && $tap >= $taps ? [continue] : $port}}]
    set lines [list "* Capture cells, written by scripts/calib.tcl"]
    lappend lines {*}[forward_unit $text] {*}[latch_clock $text] {*}[flop_clock $text] {*}[predly_capture] \
        {*}[capture_line $line_name $turn_units $last] ".subckt $cell $kept" {*}$front "$line $line_name"
    foreach item $capture {
        if {[regexp {^[xX]cap(\d+)\s} $item -> tap] && $tap >= $taps} {
            lassign [element_nodes $item] - clock - - supply ground
            set item "[lindex $item 0] $clock $supply $ground capff_clock"
        }
        lappend lines $item
    }
    lappend lines ".ends $cell"
    write_file $path $lines
    return [list $path $cell]
}

# Kit transistors in a deck, counted through its subcircuits
# Only the listed files are read for subcircuits, so the kit's own are left out.
proc calib::mosfets {deck files} {
    set top {}
    set current {}
    foreach file [linsert $files 0 $deck] {
        set handle [open $file]
        set text [read $handle]
        close $handle
        foreach line [split [regsub -all {\n\+} $text " "] \n] {
            set line [string trim $line]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> current]} {
                set cells($current) {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set current {}
            } elseif {[regexp -nocase {^x} $line]} {
                set words [regexp -all -inline {\S+} $line]
                set model [lindex $words [expr {[llength [element_nodes $line]] + 1}]]
                if {$current eq ""} {
                    if {$file eq $deck} {
                        lappend top $model
                    }
                } else {
                    lappend cells($current) $model
                }
            }
        }
    }
    set total 0
    foreach model $top {
        incr total [cell_mosfets cells $model]
    }
    return $total
}

proc calib::cell_mosfets {cells_name model} {
    upvar 1 $cells_name cells
    if {[string match -nocase sky130_fd_pr__*fet_* $model]} {
        return 1
    }
    if {![info exists cells($model)]} {
        return 0
    }
    set count 0
    foreach child $cells($model) {
        incr count [cell_mosfets cells $child]
    }
    return $count
}

# Parse name-value options against their defaults
proc calib::options {usage defaults arguments} {
    if {[llength $arguments] % 2} {
        error "usage: $usage"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "usage: $usage"
        }
        dict set options $name $value
    }
    return $options
}

# Run ngspice on one thread with the kit's compatibility mode
proc calib::spice_init {folder} {
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        file mkdir $folder
        write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa"]
        set ::env(SPICE_USERINIT_DIR) $folder
    }
}

proc calib::main {arguments} {
    set options [options "calib.tcl ?--corner C? ?--segments {1 4}? ?--vdd V? ?--vdd2 V? ?--dir D? ?--record F?" \
        [dict create --corner tt --segments {1 4} --dir [file join $calib::root build calib] \
            --record {} --vdd {} --vdd2 {}] $arguments]
    set folder [dict get $options --dir]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    spice_init $folder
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

# Loop bench's calibration alone, as a command bench under signoff
# The deck and its figures are the ones that the loop bench prints.
proc calib::bench {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_PROCESS} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this bench through signoff"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set segments [channel_segments $::env(SIGNOFF_PROCESS)]
    set calib::launcher [list tclsh [file join $root scripts memory.tcl] $loop::calib_mb]
    say "calibrating with $segments segments"
    set deck [file join $folder calib.sp]
    set result [run $segments $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $deck]
    set result [dict merge $result [loop::logic capdec_cli +word=[dict get $result word] +offset=$loop::hold_offset]]
    puts "calib_segments = $segments"
    puts "calib_channel_ps = [dict get $result channel_ps]"
    foreach name {n cal_fail hold tap_ps round_trip_ps w_ps d_ps turn_margin_ps die2_residual_ps} {
        puts "calib_$name = [dict get $result $name]"
    }
    if {[dict get $result reused]} {
        measure::print_cost calib 0 0
    } else {
        set handle [open [file rootname $deck].log]
        measure::print_usage calib [read $handle]
        close $handle
    }
    set files [list $::env(SIGNOFF_NETLIST) [file rootname $deck]_cells.sp]
    puts "calib_mosfets = [mosfets $deck $files]"
    if {[dict exists $result capture_taps]} {
        puts "calib_capture_taps = [dict get $result capture_taps]"
    }
    say "capture word [dict get $result word]"
}

# Period capture

namespace eval calib {
    # Taps by process, used only to place the period capture's select window
    variable period_tap_estimate {tt 69.7e-12 ss 93.0e-12 ff 54.3e-12}
    # The capture selects change on clk8, which lags the reference at refbuf's
    # output by 2.87 taps (the divider bench). The sequencer flop's clock to
    # output is left out, which gives the shortest last stop pulse. The bench
    # buffer and refbuf take 2.9 taps from the source (201 ps at tt).
    variable clk8_delay_taps 2.87
    variable reference_path_taps 2.9
    # Reference cycles after the line has filled, so that two whole captures
    # can be compared before the last one
    variable period_spare_cycles 3
    variable period_tail 1.5e-9
    # Time after a reference edge at the source at which the word from the
    # previous stop edge is read, well ahead of the stop tree
    variable period_read_after 30e-12
    # The sequencer's preset constants
    variable preset_insertion 70
    variable preset_low 48
    variable preset_high 456
    variable period_min 4
    variable capture_top 62
}

# Reference edges, select window and reads of the period capture at a process
#
# The select rises on clk8 just after reference edge 1, while the reference is
# high, so start and stop both rise with it. It falls on clk8 just after edge
# last, which leaves a stop pulse as short as clk8's delay. The sequencer
# holds the selects for 24 reference cycles. The run stops once the line has
# filled and two more whole captures have followed, because a running line
# repeats the same word from then on.
proc calib::period_schedule {process period} {
    variable period_tap_estimate
    variable clk8_delay_taps
    variable reference_path_taps
    variable period_spare_cycles
    variable period_tail
    variable period_read_after
    variable units
    if {![dict exists $period_tap_estimate $process]} {
        error "no tap estimate for process \"$process\""
    }
    if {![string is double -strict $period] || $period < 1.0e-9 || $period > 2.5e-9} {
        error "the period capture takes a reference period of 1 to 2.5 ns, not \"$period\""
    }
    set tap [dict get $period_tap_estimate $process]
    set first 0.5e-9
    set delay [expr {($reference_path_taps + $clk8_delay_taps) * $tap}]
    set fill [expr {int(ceil(($units * $tap + 1e-9) / $period))}]
    set last [expr {1 + $fill + $period_spare_cycles}]
    set select_on [expr {$first + $period + $delay}]
    set select_off [expr {$first + $last * $period + $delay}]
    return [dict create period $period first $first select_on $select_on select_off $select_off last $last \
        previous [expr {$first + ($last - 1) * $period + $period_read_after}] \
        whole [expr {$first + $last * $period + $period_read_after}] \
        stop [expr {$select_off + $period_tail}] clk8_delay $delay]
}

# Two-input selector of kit NAND2s on ldu sizes
# No cell holds the mirror's start and stop selectors yet, so the deck builds
# each as the NAND-NAND selector that the logic's mirror_start and
# mirror_stop imply. The idle leg (pre-delay or channel return) sits low while
# the reference is selected, so its NAND holds the output stage's second
# input high.
proc calib::selector {name select in out} {
    set upper "sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.189 ad=0.3654 ps=0.3 pd=3.1"
    set lower "sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.189 ps=3.1 pd=0.3"
    set pull_up "sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36"
    return [list \
        "x${name}n1 ${name}_b $in ${name}_m1 0 $upper $ 3x: ldu NAND, the reference at the output" \
        "x${name}n2 ${name}_m1 $select 0 0 $lower $ 3x: ldu NAND" \
        "x${name}p1 ${name}_b $in vpwr vpwr $pull_up $ 4.5x: ldu NAND, equal edges" \
        "x${name}p2 ${name}_b $select vpwr vpwr $pull_up $ 4.5x: ldu NAND, equal edges" \
        "x${name}n3 $out ${name}_b ${name}_m2 0 $upper $ 3x: drives the mirror's input NAND like a unit" \
        "x${name}n4 ${name}_m2 vpwr 0 0 $lower $ 3x: idle leg, held high" \
        "x${name}p3 $out ${name}_b vpwr vpwr $pull_up $ 4.5x: equal edges into the mirror" \
        "x${name}p4 $out vpwr vpwr vpwr $pull_up $ 4.5x: idle leg, off" \
        "c${name}_wire $out 0 10f $ about 65 um to the mirror's input"]
}

# Write the period capture deck: the running reference selected onto the
# mirror's start and stop, with the whole capture line
# Returns the schedule.
proc calib::period_deck {header netlist path process period} {
    variable units
    variable max_step
    variable capture_turn_units
    variable settle_check
    set schedule [period_schedule $process $period]
    set half [expr {$period / 2 - 50e-12}]
    set cells [file rootname $path]_cells.sp
    capture_cells $netlist $cells $capture_turn_units $units

    set lines [list "* nagskew period capture, $process at [format %.0f [expr {1e-6 / $period}]] MHz" \
        ".include $header" ".include $netlist" ".include $cells"]
    lappend lines [transient_options $header] "" "* Supplies" "vsupply vpwr 0 {vdd}" ""

    # Reference through refbuf, reset and the capture select
    set on [dict get $schedule select_on]
    set off [dict get $schedule select_off]
    lappend lines "* Reference, reset and select" \
        "vclock clock_source 0 pulse(0 {vdd} [dict get $schedule first] 50p 50p $half $period)" \
        "rclock clock_source clock_in 100" \
        [bench_buffer clock clock_in clk vpwr] \
        "xrefbuf clk ref vpwr 0 refbuf" \
        "cref_load ref 0 60f $ cdl and pd inputs and their wires, the rest of refbuf's 70 fF" \
        "vreset reset_source 0 pwl(0 0 0.2n 0 0.25n {vdd})" \
        "rreset reset_source reset_in 100" \
        [bench_buffer reset reset_in rst_b vpwr] \
        "vselect select_source 0 pwl(0 0 $on 0 [expr {$on + 50e-12}] {vdd} $off {vdd} [expr {$off + 50e-12}] 0)" \
        "rselect select_source select_in 100" \
        [bench_buffer select select_in select vpwr] ""

    # Start and stop selectors, then the capture with calibration's turns
    lappend lines "* Selectors" {*}[selector start select ref start] {*}[selector stop select ref stop] ""
    set turn_a [lreplace [lrepeat $units 0] 0 0 vpwr]
    set turn_b [lreplace [lrepeat $units 0] 1 1 vpwr]
    lappend lines "* Capture" \
        "xmirror 0 start stop vpwr rst_b $turn_a $turn_b [lrepeat 8 0] [loop::enable_ties capture] mirror_y\
            [numbered q $units] vpwr 0 mirror_capture" ""

    # Read the word before the last two stop edges and at the end
    set nodes {ref select start stop xmirror.cap_clk0}
    set data [file rootname $path].txt
    set saved [concat [lmap node $nodes {string cat v( $node )}] [lmap name [numbered q $units] {string cat v( $name )}]]
    set stop [dict get $schedule stop]
    set read [expr {$stop - $max_step}]
    lappend lines ".save $saved" ".tran 1p [format %.6g $stop] 0 $max_step" ".control" "run" "rusage all" \
        "wrdata $data [lmap node $nodes {string cat v( $node )}]"
    foreach name [numbered q $units] {
        lappend lines "meas tran ${name}_previous find v($name) at=[format %.6g [dict get $schedule previous]]" \
            "meas tran ${name}_whole find v($name) at=[format %.6g [dict get $schedule whole]]" \
            "meas tran ${name}_early find v($name) at=[format %.6g [expr {$read - $settle_check}]]"
    }
    foreach name [numbered q $units] {
        lappend lines "meas tran $name find v($name) at=[format %.6g $read]"
    }
    lappend lines ".endc" ".end"
    write_file $path $lines
    return $schedule
}

# Capture word from one read of every flop in a log, as hex
proc calib::read_word {log suffix level} {
    variable units
    set voltages {}
    for {set tap 0} {$tap < $units} {incr tap} {
        set name q$tap$suffix
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no value of $name in the ngspice log"
        }
        lappend voltages $value
    }
    return [hex_word $voltages $level]
}

# Bits of a capture word as the logic's decoder filters them, bit 0 first
# Odd taps are inverted back, and a bit takes the majority of itself and its
# two neighbours, with zeros beyond both ends.
proc calib::band_bits {word} {
    variable units
    if {![regexp {^[0-9a-fA-F]{16}$} $word]} {
        error "a capture word is 16 hex digits, not \"$word\""
    }
    set raw {}
    set tap 0
    foreach bit [loop::bits $word $units] {
        lappend raw [expr {$bit ^ ($tap % 2)}]
        incr tap
    }
    set band {}
    for {set tap 0} {$tap < $units} {incr tap} {
        set below [expr {$tap == 0 ? 0 : [lindex $raw $tap-1]}]
        set above [expr {$tap == $units - 1 ? 0 : [lindex $raw $tap+1]}]
        set here [lindex $raw $tap]
        lappend band [expr {($below + $here + $above) >= 2}]
    }
    return $band
}

# Runs of ones in a filtered word, each as its first and last tap
proc calib::band_runs {word} {
    set runs {}
    set first -1
    set tap 0
    foreach bit [concat [band_bits $word] 0] {
        if {$bit && $first < 0} {
            set first $tap
        } elseif {!$bit && $first >= 0} {
            lappend runs [list $first [expr {$tap - 1}]]
            set first -1
        }
        incr tap
    }
    return $runs
}

# Leading edges of a running reference in a capture word
# The last tap of each run is where a rising edge had come to. A run that
# ends at the top tap may go on past the line, so it gives no edge.
proc calib::period_edges {word} {
    variable units
    set edges {}
    foreach run [band_runs $word] {
        lassign $run first last
        if {$last < $units - 1} {
            lappend edges $last
        }
    }
    return $edges
}

# Period in taps from the spacing of the leading edges, first to last
proc calib::period_spacing {word} {
    set edges [period_edges $word]
    if {[llength $edges] < 2} {
        error "the word $word holds [llength $edges] leading edges, and the spacing needs two"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [expr {int(floor(double($span) / ([llength $edges] - 1) + 0.5))}]
}

# Period in quarter taps from the span of the leading edges, first to last
proc calib::period_quarters {word} {
    set edges [period_edges $word]
    if {[llength $edges] < 2} {
        error "the word $word holds [llength $edges] leading edges, and the span needs two"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    return [expr {int(floor(4.0 * $span / ([llength $edges] - 1) + 0.5))}]
}

# Preset of the sequencer from a hold code and a period in taps, or in
# quarter taps with quarters set
# Returns the code and the periods added, or fail and the reason.
proc calib::preset {hold period {quarters 0}} {
    variable preset_insertion
    variable preset_low
    variable preset_high
    variable period_min
    variable capture_top
    foreach {name value} [list hold $hold period $period] {
        if {![string is integer -strict $value] || $value < 0} {
            error "preset: the $name must be a whole number, not \"$value\""
        }
    }
    set step [expr {$quarters ? $period : 4 * $period}]
    if {$step < 4 * $period_min || $step >= 4 * $capture_top} {
        return [dict create fail 1 reason "a period of $step quarter taps is outside [expr {4 * $period_min}] to\
            [expr {4 * $capture_top - 1}]" added 0]
    }
    set sum [expr {-$preset_insertion - $hold}]
    set added 0
    while {$sum < $preset_low} {
        incr sum $step
        incr added
    }
    if {$sum > $preset_high} {
        return [dict create fail 1 reason "the sum $sum passes the window's top at $preset_high" added $added]
    }
    return [dict create fail 0 code $sum added $added]
}

# Line enables come from the loop bench's code map
if {![namespace exists ::loop]} {
    source [file join $calib_root scripts loop.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "bench"} {
        set status [catch calib::bench message]
    } else {
        set status [catch {calib::main $argv} message]
    }
    if {$status} {
        puts stderr "calib: $message"
        exit 1
    }
}
