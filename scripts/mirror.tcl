# Mirror capture bench

set mirror_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::loop]} {
    source [file join $mirror_root scripts loop.tcl]
}

namespace eval mirror {
    variable root $::mirror_root
    # Capture-flop setup deck: clock time and fout offsets in seconds
    variable setup_clock 1.6e-9
    variable setup_offsets {}
    for {set offset -80} {$offset <= 200} {incr offset 5} {
        lappend setup_offsets [expr {$offset * 1e-12}]
    }
    variable setup_mb 2400
    # Peak memory of the calibration and the held-mirror decks, in MB
    variable calib_mb 5600
    variable held_mb 4800
    # Held-mirror deck at the loop's clock, with the first edges left out
    # because the turn latches load the code on them
    variable held_period 1.25e-9
    variable held_cycles 8
    variable held_skip 3
    variable held_steps 100
}

proc mirror::say {text} {
    puts stderr "mirror: $text"
    flush stderr
}

proc mirror::env {name {default ""}} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $default
}

# Command words that queue a run for its memory
proc mirror::queue {megabytes} {
    variable root
    return [list tclsh [file join $root scripts memory.tcl] $megabytes]
}

# CPU seconds and peak memory of one ngspice run, from its log
proc mirror::usage {log} {
    if {![regexp {Total analysis time \(seconds\) =\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "no analysis time in the ngspice log"
    }
    if {![regexp {Maximum ngspice program size =\s*([0-9.eE+-]+) MB} $log -> size]} {
        error "no program size in the ngspice log"
    }
    return [list [format %.0f $seconds] [format %.0f $size]]
}

# Capture-flop setup deck
#
# Each flop sees one fout edge through a copy of the line's tap inverter, at
# its own offset ahead of a shared clock edge. fout falls for a rising d and
# rises for a falling d, as on even and odd taps.
proc mirror::setup_deck {header vdd path} {
    variable setup_clock
    variable setup_offsets
    set lines [list "* capff setup, both polarities" ".include $header" \
        ".include [file join $::mirror::root cells capff.spice]" \
        ".options method=trap klu" "vsupply vpwr 0 {vdd}" ""]

    # Clear, then clock through a leaf buffer per eight flops
    lappend lines "* Clear and clock" \
        "vreset reset_source 0 pwl(0 0 0.3n 0 0.35n {vdd})" \
        "rreset reset_source reset_in 100" \
        [calib::bench_buffer reset reset_in rst_b vpwr] \
        "vclock clock_source 0 pwl(0 0 [expr {$setup_clock - 150e-12}] 0 [expr {$setup_clock - 100e-12}] {vdd})" \
        "rclock clock_source clock_in 100" \
        [calib::bench_buffer clock clock_in clock_root vpwr]
    set count [expr {2 * [llength $setup_offsets]}]
    set leaves [expr {($count + 7) / 8}]
    for {set leaf 0} {$leaf < $leaves} {incr leaf} {
        lappend lines \
            "xleafn$leaf leaf_b$leaf clock_root 0 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
            "xleafp$leaf leaf_b$leaf clock_root vpwr vpwr sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58" \
            "xleafn2_$leaf clk$leaf leaf_b$leaf 0 0 sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58" \
            "xleafp2_$leaf clk$leaf leaf_b$leaf vpwr vpwr sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58" \
            "cleaf$leaf clk$leaf 0 6f"
    }
    lappend lines ""

    # One flop per polarity and offset, fout from an ldu-sized inverter
    set index 0
    foreach polarity {rise fall} {
        foreach offset $setup_offsets {
            set edge [expr {$setup_clock + 110e-12 - $offset}]
            if {$polarity eq "fall"} {
                set levels "{vdd} [expr {$edge - 25e-12}] {vdd} [expr {$edge + 25e-12}] 0"
            } else {
                set levels "0 [expr {$edge - 25e-12}] 0 [expr {$edge + 25e-12}] {vdd}"
            }
            lappend lines \
                "vd$index src$index 0 pwl(0 $levels)" \
                "rd$index src$index in$index 100" \
                "xdrvn$index fout$index in$index 0 0 sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.3654 ps=3.1 pd=3.1" \
                "xdrvp$index fout$index in$index vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 as=0.5481 ad=0.5481 ps=4.36 pd=4.36" \
                "cfout$index fout$index 0 15f" \
                "xtapn$index d$index fout$index 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42" \
                "xtapp$index d$index fout$index vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42" \
                "xflop$index d$index clk[expr {$index / 8}] rst_b q$index vpwr 0 capff"
            incr index
        }
    }
    set stop [expr {$setup_clock + 600e-12}]
    set rise_probe 0
    set fall_probe [llength $setup_offsets]
    lappend lines "" ".tran 1p $stop 0 2p" ".control" "run" "rusage all" \
        "meas tran clock_at when v(clk0)=[expr {$vdd / 2.0}] rise=1" \
        "meas tran fout_fall_at when v(fout$rise_probe)=[expr {$vdd / 2.0}] fall=1" \
        "meas tran fout_rise_at when v(fout$fall_probe)=[expr {$vdd / 2.0}] rise=1"
    for {set flop 0} {$flop < $index} {incr flop} {
        lappend lines "meas tran final$flop find v(q$flop) at=$stop"
    }
    lappend lines ".endc" ".end"
    calib::write_file $path $lines
    return $index
}

# Setup of each polarity from the setup deck's log, in picoseconds
#
# The setup is the shortest fout-to-clock time at which the flop takes the new
# value, measured from fout at half supply to the flop's clock at half supply.
proc mirror::setup_figures {log vdd} {
    variable setup_offsets
    set count [llength $setup_offsets]
    foreach name {clock_at fout_fall_at fout_rise_at} {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value($name)] || ![string is double -strict $value($name)]} {
            error "no $name in the setup log"
        }
    }
    set result [dict create]
    foreach polarity {rise fall} base {0 1} measured {fout_fall_at fout_rise_at} {
        set wanted [expr {$polarity eq "rise" ? 1 : 0}]
        set best {}
        set previous 0
        for {set step 0} {$step < $count} {incr step} {
            set flop [expr {$base * $count + $step}]
            if {![regexp -line "^\\s*final$flop\\s*=\\s*(\\S+)" $log -> voltage] || ![string is double -strict $voltage]} {
                error "no final value of flop $flop in the setup log"
            }
            set taken [expr {($voltage > $vdd / 2.0) == $wanted}]
            if {$taken && !$previous} {
                set best $step
            }
            if {!$taken} {
                set best {}
            }
            set previous $taken
        }
        if {$best eq "" || $best == 0} {
            error "the $polarity-d flops never take the new value, or take it at every offset"
        }
        set fout [expr {$value($measured) + [lindex $setup_offsets 0] - [lindex $setup_offsets $best]}]
        dict set result setup_d_${polarity}_ps [format %.1f [expr {($value(clock_at) - $fout) * 1e12}]]
    }
    dict set result setup_skew_ps [format %.1f [expr {[dict get $result setup_d_fall_ps] - [dict get $result setup_d_rise_ps]}]]
    return $result
}

# Held mirror at a code, driven like the cdl output and loaded like the loop
proc mirror::held_deck {header netlist hold path} {
    variable root
    variable held_period
    variable held_cycles
    variable held_steps
    set half [expr {$held_period / 2 - 50e-12}]
    set stop [expr {($held_cycles + 0.2) * $held_period}]
    set step [expr {$held_period / $held_steps}]
    set lines [list "* nagskew held mirror at code $hold" ".include $header" ".include $netlist" \
        ".include [file join $root cells line.spice]" ".include [file join $root cells mirror.spice]" \
        ".options method=trap klu" "vsupply vpwr 0 {vdd}" "" \
        "* Clock through 100 ohm and a driver like the cdl output" \
        "vsource source 0 pulse(0 {vdd} 0.2n 50p 50p $half $held_period)" \
        "rsource source clock_in 100" \
        [calib::bench_buffer drive clock_in line_out vpwr] \
        "vreset rst_b 0 pwl(0 0 0.1n 0 0.15n {vdd})" "" \
        "* Mirror with the loop's fbbuf and detector loads" \
        "xmirror line_out 0 0 0 rst_b [loop::code_ties $hold] mirror_out [loop::numbered mq 64] vpwr 0 mirror" \
        "xrefbuf clock_in ref vpwr 0 refbuf" \
        {*}[loop::fbbuf_lines] "" \
        ".save v(line_out) v(mirror_out)" \
        ".tran $step $stop 0 $step" ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt v(line_out) v(mirror_out)" ".endc" ".end"]
    calib::write_file $path $lines
}

# Delay of the held mirror's rising edges after the first few cycles, in ps
# The clock runs at the loop's rate, since the select latches hold their
# levels dynamically and droop over a longer low phase at the hot corner.
proc mirror::held_delay {path vdd} {
    variable held_period
    variable held_skip
    set signals [measure::read_wrdata [file rootname $path].txt {line_out mirror_out}]
    set level [expr {$vdd / 2.0}]

    # Pair edges by count, since the mirror holds more than a period
    set outputs [measure::crossings [dict get $signals mirror_out] $level rise]
    set delays {}
    foreach rise [measure::crossings [dict get $signals line_out] $level rise] output $outputs {
        if {$rise eq "" || $output eq ""} {
            break
        }
        if {$output <= $rise} {
            error "the held mirror gave a rising edge before its input"
        }
        if {$rise > $held_skip * $held_period} {
            lappend delays [expr {$output - $rise}]
        }
    }
    if {[llength $delays] < 2} {
        error "the held mirror gave fewer than two rising edges to measure"
    }

    # Reject a delay that moves between cycles, since the code is static
    set spread [expr {([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) * 1e12}]
    if {$spread > 2.0} {
        error "the held mirror's delay moved by [format %.1f $spread] ps between cycles"
    }
    return [expr {[lindex $delays end] * 1e12}]
}

# Calibrate one channel length, hold the mirror at the decoded code and
# compare it with the channel's one-way delay
proc mirror::point {folder name segments header netlist} {
    set calib::launcher [queue $::mirror::calib_mb]
    set deck [file join $folder $name.sp]
    say "calibrating $segments segments: $deck"
    set result [calib::run $segments $header $netlist $deck]
    set handle [open [file rootname $deck].log]
    lassign [usage [read $handle]] seconds size
    close $handle
    dict set result calib_cpu_s $seconds
    dict set result calib_memory_mb $size
    dict for {key value} [loop::logic capdec_cli +word=[dict get $result word] +offset=$::loop::hold_offset] {
        dict set result $key $value
    }
    if {[dict get $result cal_fail]} {
        return $result
    }
    if {[dict exists $result timing_error]} {
        error "the calibration passed but its timing failed: [dict get $result timing_error]"
    }

    # Held mirror against the one-way delay
    set held [file join $folder ${name}_held.sp]
    held_deck $header $netlist [dict get $result hold] $held
    say "holding the mirror at code [dict get $result hold]: $held"
    set log [calib::spice $held [queue $::mirror::held_mb]]
    lassign [usage $log] seconds size
    dict set result held_cpu_s $seconds
    dict set result held_memory_mb $size
    set delay [held_delay $held [dict get $result vdd]]
    dict set result mirror_ps [format %.1f $delay]
    dict set result error_ps [format %.1f [expr {$delay - [dict get $result oneway_ps]}]]
    return $result
}

# Figures of one point under a prefix
# The capture word goes on a line of its own, since it is not a number
proc mirror::print_point {prefix result} {
    if {[dict exists $result word]} {
        puts "${prefix}capture word [dict get $result word]"
    }
    foreach name {segments channel_ps oneway_ps round_trip_ps tap_ps w_ps d_ps dir_after_fwd_ps turn_margin_ps
        n hold cal_fail mirror_ps error_ps calib_cpu_s calib_memory_mb held_cpu_s held_memory_mb} {
        if {[dict exists $result $name]} {
            puts "$prefix$name = [dict get $result $name]"
        }
    }
}

# Mirror bench: the 600 ps point at the corner that signoff sets
proc mirror::main {} {
    set folder [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set process [env SIGNOFF_PROCESS]
    env SIGNOFF_VDD2
    set segments [calib::channel_segments $process]
    set result [point $folder calib $segments $header $netlist]
    print_point "" $result
    if {[dict get $result cal_fail]} {
        error "calibration failed at $segments segments, so the capture error cannot be measured"
    }
    if {[dict get $result channel_ps] < 600} {
        error "the channel is [dict get $result channel_ps] ps, short of 600 ps"
    }
    puts "capture_error_ps = [format %.1f [expr {abs([dict get $result error_ps])}]]"
}

# Least-squares slope of the error against the channel delay
proc mirror::slope {points} {
    set count [llength $points]
    if {$count < 2} {
        error "the slope needs two or more points, not $count"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point x y
        set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
    }
    if {$denominator == 0} {
        error "the slope needs two different channel delays"
    }
    return [expr {$numerator / $denominator}]
}

# Channel sweep at one corner: whole segments up to 600 ps, then longer
# channels toward and past the top of the capture window
proc mirror::main_sweep {arguments} {
    set options [dict create --corner tt --dir [file join $::mirror::root build mirror sweep] --record {} \
        --segments {} --long {} --vdd2 {}]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "usage: mirror.tcl sweep ?--corner C? ?--segments {1 2 3 4}? ?--long {12 16}? ?--vdd2 V? ?--dir D? ?--record F?"
        }
        dict set options $name $value
    }
    set folder [dict get $options --dir]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    set key [calib::header [dict get $options --corner] $header {} [dict get $options --vdd2]]
    calib::netlist $netlist
    lassign [dict get $::calib::corners $key] process
    set segments [dict get $options --segments]
    if {$segments eq ""} {
        for {set count 1} {$count <= [calib::channel_segments $process]} {incr count} {
            lappend segments $count
        }
    }
    set long [dict get $options --long]
    if {$long eq ""} {
        set long {12 16}
    }

    set output [list "# tclsh scripts/mirror.tcl sweep $arguments (corner $key, schematic)"]
    set points {}
    foreach count [concat $segments $long] {
        set result [point $folder seg$count $count $header $netlist]
        set lines {}
        foreach name {segments channel_ps oneway_ps round_trip_ps tap_ps w_ps d_ps dir_after_fwd_ps turn_margin_ps
            n_estimate word n hold cal_fail mirror_ps error_ps timing_error calib_cpu_s calib_memory_mb held_cpu_s held_memory_mb} {
            if {[dict exists $result $name]} {
                lappend lines "seg${count}_$name = [dict get $result $name]"
            }
        }
        puts [join $lines \n]
        lappend output {*}$lines
        if {$count in $segments && ![dict get $result cal_fail]} {
            lappend points [list [dict get $result channel_ps] [dict get $result error_ps]]
        }
        # A round trip past the window, or none at all, must raise cal_fail
        if {$count in $long && ![dict get $result cal_fail]} {
            if {[dict exists $result timing_error] || [dict get $result n_estimate] >= 62} {
                error "$count segments overran the capture but gave N = [dict get $result n] without cal_fail"
            }
        }
    }
    if {[llength $points] >= 2} {
        set line "error_slope_percent = [format %.2f [expr {100.0 * [slope $points]}]]"
        puts $line
        lappend output $line
    }
    set record [dict get $options --record]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
}

# Run the setup deck at one corner, by hand or from make
proc mirror::setup {corner folder} {
    file mkdir $folder
    set header [file join $folder header.sp]
    set key [calib::header $corner $header]
    set deck [file join $folder setup.sp]
    lassign [dict get $::calib::corners $key] process temperature vdd
    setup_deck $header $vdd $deck
    say "capff setup at $key: $deck"
    set log [calib::spice $deck [queue $::mirror::setup_mb]]
    set result [setup_figures $log $vdd]
    lassign [usage $log] seconds size
    dict set result setup_cpu_s $seconds
    dict set result setup_memory_mb $size
    return [list $key $result]
}

proc mirror::main_setup {arguments} {
    set options [dict create --corners {tt ss ff} --dir [file join $::mirror::root build mirror setup] --record {}]
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "usage: mirror.tcl setup ?--corners {tt ss ff}? ?--dir D? ?--record F?"
        }
        dict set options $name $value
    }
    set output [list "# tclsh scripts/mirror.tcl setup $arguments (schematic)"]
    foreach corner [dict get $options --corners] {
        lassign [setup $corner [file join [dict get $options --dir] $corner]] key result
        lappend output "## $key"
        dict for {name value} $result {
            lappend output "$name = $value"
        }
        puts [join [lrange $output end-[dict size $result] end] \n]
    }
    set record [dict get $options --record]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set init [file join $mirror_root build mirror]
        file mkdir $init
        calib::write_file [file join $init .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa"]
        set ::env(SPICE_USERINIT_DIR) $init
    }
    set mode [lindex $argv 0]
    if {$mode eq "setup"} {
        set status [catch {mirror::main_setup [lrange $argv 1 end]} message]
    } elseif {$mode eq "sweep"} {
        set status [catch {mirror::main_sweep [lrange $argv 1 end]} message]
    } else {
        set status [catch mirror::main message]
    }
    if {$status} {
        puts stderr "mirror: $message"
        exit 1
    }
}
