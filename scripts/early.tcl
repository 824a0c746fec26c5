# Detector output timing at the controller

set early_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::bench]} {
    source [file join $early_root bench run.tcl]
}
if {![namespace exists ::measure]} {
    source [file join $early_root scripts measure.tcl]
}

namespace eval early {
    variable root $::early_root
    # Reference periods at 800 and 600 MHz, in seconds
    variable periods {1.25e-9 1.6667e-9}
    # fb's skew against ref in ps, cycle by cycle
    # The sign alternates every cycle, so early changes on every reference
    # cycle, and clk8 edges every eight cycles meet three sizes of one sign.
    # Halfway the pattern skips a step, so the second half meets the other
    # sign, including the slow decisions close to the aperture.
    variable skews_ps {60 -5 1 -60 5 -1}
    # Reset release, then the reference cycles that follow it
    variable release 6e-9
    variable cycles 56
    variable megabytes 600
    # Smallest margin wanted, as a share of the period
    variable aim_pct 25.0
}

proc early::say {text} {
    puts stderr "early: $text"
    flush stderr
}

# Margins of the controller's sample of early at clk8's rising edges
#
# For every clk8 rise with an early change on both sides, the setup margin is
# the rise less early's last change before it, and the hold margin is early's
# next change less the rise. An early change exactly at a rise counts against
# both. The result is a dict of the smallest of each, the edges judged, and the
# smaller margin as a percentage of the period.
proc early::margins {clk8 early level period} {
    if {![string is double -strict $period] || $period <= 0} {
        error "margins: period \"$period\" is not a positive time"
    }
    set rises [measure::crossings $clk8 $level rise]
    set changes [measure::crossings $early $level both]
    if {[llength $rises] == 0} {
        error "margins: clk8 never rises"
    }
    if {[llength $changes] < 2} {
        error "margins: early changes [llength $changes] times, too few to bracket a clk8 edge"
    }
    set setup {}
    set hold {}
    set judged 0
    foreach rise $rises {
        set before {}
        set after {}
        foreach change $changes {
            if {$change <= $rise} {
                set before $change
            }
            if {$change >= $rise && $after eq ""} {
                set after $change
            }
        }
        if {$before eq "" || $after eq ""} {
            continue
        }
        incr judged
        set setup_here [expr {$rise - $before}]
        set hold_here [expr {$after - $rise}]
        if {$setup eq "" || $setup_here < $setup} {
            set setup $setup_here
        }
        if {$hold eq "" || $hold_here < $hold} {
            set hold $hold_here
        }
    }
    if {$judged == 0} {
        error "margins: no clk8 rise has an early change on both sides"
    }
    return [dict create setup $setup hold $hold edges $judged \
        percent [expr {100.0 * min($setup, $hold) / $period}]]
}

# Times of fb's source edges, ref's source edges shifted by the cycle's skew
proc early::fb_source {start period count vdd} {
    variable skews_ps
    set points [list 0 0]
    set high [expr {$period / 2.0 - 50e-12}]
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        set step [expr {$cycle < $count / 2 ? $cycle : $cycle + 1}]
        set skew [expr {[lindex $skews_ps [expr {$step % [llength $skews_ps]}]] * 1e-12}]
        set rise [expr {$start + $cycle * $period + $skew}]
        lappend points [format %.6g $rise] 0 [format %.6g [expr {$rise + 50e-12}]] $vdd \
            [format %.6g [expr {$rise + 50e-12 + $high}]] $vdd [format %.6g [expr {$rise + 100e-12 + $high}]] 0
    }
    return "pwl($points)"
}

# Write the deck at one period
#
# ref and fb each pass a refbuf and carry the loads that the loop gives them
# (the cdl's first unit, div8's clock, pd and the route). early and clk8 each
# drive a controller flop input, and clk8 its route as well.
proc early::deck {header netlist vdd period path data} {
    variable release
    variable cycles
    set start [expr {$release + 2e-9}]
    set count [expr {$cycles + int(ceil(($start - 0.2e-9) / $period)) + 2}]
    set stop [expr {$start + ($cycles + 0.5) * $period}]
    set half [expr {$period / 2.0 - 50e-12}]
    # Align the reference so that its rises fall on fb's unskewed rises
    set delay [expr {$start - floor(($start - 0.2e-9) / $period) * $period}]
    set lines [list "* detector output timing at [format %.4g [expr {1e-6 / $period}]] MHz" \
        ".include $header" ".include $netlist" "" \
        "* controller flop input" \
        ".subckt flopin in vdd vss" \
        "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88" \
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        ".ends flopin" "" \
        "vsupply vpwr 0 {vdd}" ""]

    # Drive ref and fb through equal source impedances and buffers
    lappend lines "* reference and feedback" \
        "vsource source 0 pulse(0 {vdd} [format %.6g $delay] 50p 50p [format %.6g $half] [format %.6g $period])" \
        "rsource source clk_ref 100" \
        "xrefbuf clk_ref ref vpwr 0 refbuf" \
        "vfeedback feedback 0 [fb_source [expr {$start - floor(($start - 0.2e-9) / $period) * $period}] $period $count $vdd]" \
        "rfeedback feedback fb_in 100" \
        "xfbbuf fb_in fb vpwr 0 refbuf" \
        "cw_ref ref 0 40f" \
        "cw_fb fb 0 40f" ""

    # Load ref and fb as the loop does
    lappend lines "* loads of ref and fb" \
        "xrefload_line ref refload_fout vpwr refload_ra vpwr refload_rb 0 0 refload_tap vpwr 0 ldu" \
        "xfbload_line fb fbload_fout vpwr fbload_ra vpwr fbload_rb 0 0 fbload_tap vpwr 0 ldu" \
        "xfbload_div fb 0 fbload_clk8 vpwr 0 div8" ""

    # Release the divider from reset
    lappend lines "* reset" \
        "vreset reset_source 0 pwl(0 0 [format %.6g $release] 0 [format %.6g [expr {$release + 50e-12}]] {vdd})" \
        "rreset reset_source reset_in 100" \
        [calib::bench_buffer reset reset_in rst_b vpwr] ""

    # Detector, divider and the controller's inputs
    lappend lines "* blocks under test" \
        "xpd ref fb early vpwr 0 pd" \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "xearlyload early vpwr 0 flopin" \
        "xclk8load clk8 vpwr 0 flopin" \
        "cw_clk8 clk8 0 50f" ""

    set step [format %.4g [expr {$period / 50.0}]]
    lappend lines ".options method=trap klu" \
        ".tran $step [format %.6g $stop] 0 $step" \
        ".control" "run" "rusage all" \
        "meas tran vdd_level find v(vpwr) at=1n" \
        "wrdata $data v(ref) v(fb) v(early) v(clk8)" \
        ".endc" ".end"
    calib::write_file $path $lines
}

# Run one period at one corner and return its figures
proc early::run_period {corner folder period} {
    variable root
    variable megabytes
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder cells.sp]
    set corner [bench::header $corner $header]
    calib::netlist $netlist
    set vdd [dict get [bench::corner $corner] vdd]
    calib::write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"]
    set ::env(SPICE_USERINIT_DIR) $folder
    set deck [file join $folder early.sp]
    set data [file join $folder early.txt]
    file delete -force $data
    deck $header $netlist $vdd $period $deck $data
    say "running at $corner, [format %.0f [expr {1e-6 / $period}]] MHz: $deck"
    set log [calib::spice $deck [list tclsh [file join $root scripts memory.tcl] $megabytes]]
    set signals [measure::read_wrdata $data {ref fb early clk8}]

    set level [expr {$vdd / 2.0}]
    set result [margins [dict get $signals clk8] [dict get $signals early] $level $period]
    lassign [measure::ngspice_usage $log] seconds size
    dict set result cpu_s $seconds
    dict set result memory_mb $size
    return $result
}

proc early::main {arguments} {
    variable root
    variable periods
    variable aim_pct
    set usage "usage: early.tcl ?--corner C? ?--dir D? ?--record F? ?--command TEXT?"
    if {[llength $arguments] % 2 != 0} {
        error $usage
    }
    set options [dict create --corner tt --dir {} --record {} --command {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    set corner [dict get [bench::corner [dict get $options --corner]] name]
    set folder [dict get $options --dir]
    if {$folder eq ""} {
        set folder [file join $root build early $corner]
    }
    set command [dict get $options --command]
    if {$command eq ""} {
        set command "tclsh scripts/early.tcl $arguments"
    }

    # Measure both ends of the frequency range
    set output [list "# Made by $command at $corner (schematic)"]
    set smallest {}
    foreach period $periods {
        set mhz [format %.0f [expr {1e-6 / $period}]]
        set result [run_period $corner [file join $folder $mhz] $period]
        lappend output \
            "early_setup_${mhz}_ps = [format %.1f [expr {[dict get $result setup] * 1e12}]]" \
            "early_hold_${mhz}_ps = [format %.1f [expr {[dict get $result hold] * 1e12}]]" \
            "early_edges_${mhz} = [dict get $result edges]" \
            "early_margin_${mhz}_pct = [format %.2f [dict get $result percent]]" \
            "early_${mhz}_cpu_s = [format %.0f [dict get $result cpu_s]]" \
            "early_${mhz}_memory_mb = [format %.0f [dict get $result memory_mb]]"
        if {$smallest eq "" || [dict get $result percent] < $smallest} {
            set smallest [dict get $result percent]
        }
    }
    set works [expr {$smallest >= $aim_pct}]
    lappend output "early_margin_pct = [format %.2f $smallest]" "early_works = $works"
    puts [join $output \n]
    set record [dict get $options --record]
    if {$record ne ""} {
        set handle [open $record a]
        puts $handle [join $output \n]
        close $handle
        say "recorded in $record"
    }
    return $works
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {early::main $argv} works]} {
        puts stderr "early: $works"
        exit 1
    }
    exit [expr {$works ? 0 : 1}]
}
