# Watchdog bench with co-simulated logic

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts loop.tcl]

namespace eval watchdog {
    variable root
    # Reference frequencies in MHz
    variable frequencies {600 700 800}
    # Each point spans at least 17 ring periods, more than the 15 ring edges
    # from a clk8 change to the flag, and at least one beat of clk8 across a
    # ring period. The points tied to the ring walk clk8 by 1/16 of the
    # divisor in ring periods each clk8 cycle, so every one of them beats
    # within 17 ring periods. A count given by --cycles sets every point to
    # that many clk8 cycles and the walk to a ring period over them.
    variable ring_span 17
    variable ring_walk 16
    variable point_cycles {}
    # Stop of the reference at each level, and the return at 600 MHz
    # An empty stop lasts 16 reference periods and 32 ring periods: the flag
    # comes within 16 ring periods of the last clk8 rise, and the stop then
    # holds it for as long again. A return lasts one clk8 cycle past the
    # release allowance, so a flag that has not cleared counts as false.
    variable stop_ns {}
    variable return_mhz 600
    variable return_cycles 13
    # clk8 cycles after a return that the release may take: eight changes,
    # three ring edges of latency and a margin
    variable release_cycles 12
    variable reset_ns 4
    variable edge 50e-12
    # Ring warm-up and window of the frequency run
    variable ring_settle_ns 30
    variable ring_stop_ns 120
    # Largest time step of the ring alone, a fiftieth of the 800 MHz period
    variable max_step 25e-12
    # Largest time step of the whole bench
    # The reference's edges set most time points. A cap of 100 ps ran no
    # faster at typical, since each longer step took more Newton iterations.
    variable run_step 25e-12
    # Truncation tolerance of the whole bench
    # ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an
    # XSPICE device, so the ring and divider would step far finer than in any
    # other deck. The control variable xtrtol sets it back.
    variable run_trtol 7
    # Long stops of the divider alone at each level, and their largest step
    # The ring sets the time step of the whole bench, so the long stops run
    # without it. A drop of the flag needs a clk8 rise, and none may come.
    variable hold_us 20
    variable hold_step 10e-9
}
set watchdog::root $root

proc watchdog::env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc watchdog::say {text} {
    puts stderr "watchdog: $text"
    flush stderr
}

proc watchdog::write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

interp alias {} watchdog::link_image {} loop::link_image

# Ring with its clock root, as the watchdog logic loads it
proc watchdog::ring_lines {} {
    return [list \
        "xwdring vpwr ring_clk vpwr 0 wdring" \
        "cw_ring ring_clk 0 50f" \
        "xringroot_n ring_root ring_clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        "xringroot_p ring_root ring_clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58"]
}

# Short run of the ring alone for its frequency
proc watchdog::ring_deck {path} {
    variable ring_stop_ns
    write_file $path [list "* nagskew watchdog ring" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" \
        ".options method=trap klu" "vsupply vpwr 0 {vdd}" {*}[ring_lines] \
        ".save v(ring_clk)" ".tran 1p ${ring_stop_ns}n 0 $watchdog::max_step uic" \
        ".control" "run" "rusage all" "wrdata [file rootname [file tail $path]].txt v(ring_clk)" ".endc" ".end"]
}

# Mean frequency of a clock from its rising edges in a window
proc watchdog::frequency {signal level from {to {}}} {
    set rises [lmap time [measure::crossings $signal $level rise] {
        expr {$time >= $from && ($to eq "" || $time <= $to) ? $time : [continue]}
    }]
    if {[llength $rises] < 3} {
        error "fewer than three rising edges between [format %.3g $from] s and [expr {$to eq "" ? "the end" : [format %.3g $to]}]"
    }
    return [expr {([llength $rises] - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# clk8 cycles for the clk8 edge to walk once across a ring period
proc watchdog::beat_cycles {clk8_hz ring_hz} {
    set ratio [expr {$ring_hz / $clk8_hz}]
    set offset [expr {abs($ratio - round($ratio))}]
    if {$offset < 1e-9} {
        error "clk8 at [format %.6g $clk8_hz] Hz sits exactly on a ring harmonic and never beats"
    }
    return [expr {1.0 / $offset}]
}

# Reference points as {name hertz kind cycles}: the fixed frequencies, then
# clk8 at 1x and 1/2x the ring and at every smaller whole fraction of it whose
# reference, walk included, lands in 600 to 800 MHz
proc watchdog::points {ring_hz} {
    variable frequencies
    variable point_cycles
    variable ring_walk
    set points {}
    foreach mhz $frequencies {
        set hertz [expr {$mhz * 1e6}]
        lappend points [list "${mhz} MHz" $hertz fixed [point_length [expr {8 / $hertz}] $ring_hz]]
    }
    for {set divisor 1} {$divisor <= 2 || 8 * $ring_hz / $divisor >= 600e6} {incr divisor} {
        if {$point_cycles ne ""} {
            set clk8_period [expr {$divisor / $ring_hz + 1.0 / ($ring_hz * $point_cycles)}]
        } else {
            set clk8_period [expr {$divisor * (1.0 + 1.0 / $ring_walk) / $ring_hz}]
        }
        set hertz [expr {8 / $clk8_period}]
        if {$divisor > 2 && ($hertz < 600e6 || $hertz > 800e6)} {
            continue
        }
        set name [expr {$divisor == 1 ? "clk8 at 1x the ring" : "clk8 at 1/${divisor}x the ring"}]
        lappend points [list $name $hertz ring [point_length $clk8_period $ring_hz]]
    }
    return $points
}

# clk8 cycles of one point: one beat and the ring span, or the fixed count
proc watchdog::point_length {clk8_period ring_hz} {
    variable point_cycles
    variable ring_span
    if {$point_cycles ne ""} {
        return $point_cycles
    }
    set span [expr {int(ceil($ring_span / ($ring_hz * $clk8_period) - 1e-9))}]
    set beat [expr {int(ceil([beat_cycles [expr {1.0 / $clk8_period}] $ring_hz] - 1e-9))}]
    return [expr {max($span, $beat)}]
}

# Stop length in seconds, given or from the ring
proc watchdog::stop_length {ring_hz} {
    variable stop_ns
    variable return_mhz
    if {$stop_ns ne ""} {
        return [expr {$stop_ns * 1e-9}]
    }
    return [expr {2 * (8.0 / ($return_mhz * 1e6) + 16.0 / $ring_hz)}]
}

# Edges of the reference as {time level} and the phases of the run
#
# The running points follow each other without a gap. The reference then
# stops high after a rising edge, returns at 600 MHz, stops low after a
# falling edge and returns again.
proc watchdog::schedule {points stop_length} {
    variable return_mhz
    variable return_cycles
    set edges {}
    set phases {}
    set time 1e-9

    # Run every point
    foreach point $points {
        lassign $point name hertz kind cycles
        set period [expr {1.0 / $hertz}]
        set start $time
        for {set cycle 0} {$cycle < 8 * $cycles} {incr cycle} {
            lappend edges [list $time 1] [list [expr {$time + $period / 2}] 0]
            set time [expr {$time + $period}]
        }
        lappend phases [list run $name $start $time $hertz]
    }

    # Stop high, then low, each followed by a return
    set period [expr {1.0 / ($return_mhz * 1e6)}]
    foreach level {1 0} {
        if {$level} {
            lappend edges [list $time 1]
            set last $time
            set start [expr {$time + $stop_length}]
            lappend edges [list $start 0]
            set time [expr {$start + $period / 2}]
        } else {
            set last [lindex $edges end 0]
            set start [expr {$last + $stop_length}]
            set time $start
        }
        lappend phases [list stop [expr {$level ? "stop high" : "stop low"}] $last $start {}]
        for {set cycle 0} {$cycle < 8 * $return_cycles} {incr cycle} {
            lappend edges [list $time 1] [list [expr {$time + $period / 2}] 0]
            set time [expr {$time + $period}]
        }
        lappend phases [list return "return at $return_mhz MHz" $start $time [expr {$return_mhz * 1e6}]]
    }
    return [list $edges $phases $time]
}

# Piecewise-linear source from the edges, each edge 50 ps long
proc watchdog::pwl {edges} {
    variable edge
    set points [list "0 0"]
    set level 0
    foreach item $edges {
        lassign $item time next
        if {$next == $level} {
            error "edge at $time s does not change the level"
        }
        lappend points [format "%.6e %s %.6e %s" $time [expr {$level ? "{vdd}" : 0}] \
            [expr {$time + $edge}] [expr {$next ? "{vdd}" : 0}]]
        set level $next
    }
    set lines [list "vsource source 0 pwl("]
    foreach point $points {
        lappend lines "+ $point"
    }
    lappend lines "+ )"
    return $lines
}

# Input stage of a cell as a load: the devices on its input, with the nodes
# that they reach mapped to held levels or kept as the stage's own output
proc watchdog::input_load {text cell name keep map allowed ports} {
    lassign [calib::subckt $text $cell] cell_ports body
    set lines [list ".subckt $name $ports"]
    foreach line $body {
        set nodes [calib::element_nodes $line]
        if {![llength [lmap node $nodes {expr {$node in $keep ? $node : [continue]}}]]} {
            continue
        }
        set line [calib::map_nodes $line $map]
        foreach node [calib::element_nodes $line] {
            if {$node ni $allowed} {
                error "the input device \"$line\" of $cell reaches node $node, which has no held level"
            }
        }
        lappend lines $line
    }
    if {[llength $lines] == 1} {
        error "$cell has no device on [join $keep {, }]"
    }
    lappend lines ".ends $name"
    return $lines
}

# Loads of refbuf in the loop, as the input stages of the line and detector
#
# The whole ldu and pd switch inner nodes at their own times on every edge
# of the reference, and each such edge costs the bench time steps. The line's
# unit keeps its forward NAND as an inverter into fout and its turn NANDs,
# whose selects are low, as gates to the supply. The detector keeps its two
# input inverters, as far as rin.
proc watchdog::load_cells {netlist path} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    set lines [list "* refbuf loads, written by scripts/watchdog.tcl"]
    lappend lines {*}[input_load $text ldu ldu_input {fin} {f_m vss ta vdd tb vdd ta_m vdd tb_m vdd} \
        {fin fout vdd vss} "fin vdd vss"]
    lappend lines {*}[input_load $text pd pd_input {ref refb} {} {ref refb rin vdd vss} "ref vdd vss"]
    calib::write_file $path $lines
}

# Reference through refbuf into the divider, with reset and loads
proc watchdog::divider_lines {edges} {
    variable reset_ns
    set reset [expr {$reset_ns * 1e-9}]

    # Reference through 100 ohm into refbuf, loaded as in the loop
    set lines [pwl $edges]
    lappend lines \
        "rsource source clk_ref 100" \
        "xrefbuf clk_ref ref vpwr 0 refbuf" \
        "cw_ref ref 0 40f" \
        "xrefload_line ref vpwr 0 ldu_input" \
        "xrefload_pd ref vpwr 0 pd_input" ""

    # Reset through 100 ohm and an inverter pair
    lappend lines \
        "vreset reset_source 0 pwl(0 0 $reset 0 [expr {$reset + 50e-12}] {vdd})" \
        "rreset reset_source reset_in 100" \
        [calib::bench_buffer reset reset_in rst_b vpwr] ""

    # Divider into the controller clock root
    lappend lines \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "cw_clk8 clk8 0 50f" \
        "xclk8root_n clk8_root clk8 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        "xclk8root_p clk8_root clk8 vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58"
    return $lines
}

# Edges of the long stops: eight clk8 cycles at 600 MHz before each stop,
# which is high after a rise, then low after a fall
proc watchdog::hold_schedule {} {
    variable hold_us
    set period [expr {1.0 / 600e6}]
    set edges {}
    set stops {}
    set time 1e-9
    foreach level {1 0} {
        for {set cycle 0} {$cycle < 64} {incr cycle} {
            lappend edges [list $time 1] [list [expr {$time + $period / 2}] 0]
            set time [expr {$time + $period}]
        }
        if {$level} {
            lappend edges [list $time 1]
            set last $time
        } else {
            set last [lindex $edges end 0]
        }
        set time [expr {$last + $hold_us * 1e-6}]
        lappend stops [list $last $time]
        if {$level} {
            lappend edges [list $time 0]
            set time [expr {$time + $period / 2}]
        }
    }
    return [list $edges $stops $time]
}

# Long stops of the reference into the divider alone
proc watchdog::hold_deck {path edges stop} {
    variable hold_step
    set lines [list "* nagskew watchdog divider hold" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" ".include loads.sp" \
        ".options method=trap klu" "vsupply vpwr 0 {vdd}" "" {*}[divider_lines $edges] "" \
        ".save v(clk_ref) v(clk8)" \
        ".tran 1p $stop 0 $hold_step uic" \
        ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt v(clk_ref) v(clk8)" \
        ".endc" ".end"]
    write_file $path $lines
}

# clk8 edges and swing in each stop, from 20 ns after its last reference edge
proc watchdog::hold_figures {clk8 level stops} {
    set toggles 0
    set swing 0.0
    foreach stop $stops {
        lassign $stop from to
        set from [expr {$from + 20e-9}]
        foreach time [measure::crossings $clk8 $level both] {
            if {$time > $from && $time <= $to} {
                incr toggles
            }
        }
        set values {}
        foreach time [dict get $clk8 time] value [dict get $clk8 value] {
            if {$time > $from && $time <= $to} {
                lappend values $value
            }
        }
        if {[llength $values] < 2} {
            error "fewer than two samples of clk8 in the stop from [format %.4g $from] s"
        }
        set swing [expr {max($swing, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    return [dict create toggles $toggles swing $swing]
}

# Whole deck: reference input, divider and ring on transistors, logic co-simulated
proc watchdog::deck {path edges stop} {
    set image [link_image [file dirname $path] watchdog_cosim]
    set lines [list "* nagskew watchdog" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" ".include loads.sp" \
        ".options method=trap klu" "vsupply vpwr 0 {vdd}" ""]

    lappend lines {*}[divider_lines $edges] {*}[ring_lines] ""

    # Watchdog logic
    lappend lines \
        "aadc \[ring_clk clk8 rst_b\] \[d_ring d_clk8 d_rst_b\] adc_logic" \
        ".model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)" \
        "awatchdog \[d_ring d_clk8 d_rst_b\] \[d_ref_lost\] watchdog_logic" \
        ".model watchdog_logic d_cosim(simulation=\"ivlng\" delay=1p sim_args=\[\"$image\"\])" \
        "adac \[d_ref_lost\] \[ref_lost\] dac_logic" \
        ".model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)" ""

    # Save only the measured nodes
    lappend lines \
        ".save v(clk_ref) v(clk8) v(ring_clk) v(ref_lost) v(rst_b)" \
        ".tran 1p $stop 0 $watchdog::run_step uic" \
        ".control" "set xtrtol=$watchdog::run_trtol" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt v(clk_ref) v(clk8) v(ring_clk) v(ref_lost) v(rst_b)" \
        ".endc" ".end"
    write_file $path $lines
}

# Rises of the flag while the reference runs
#
# A running window starts at the reset release, or a release allowance after
# a return, and ends where the next stop begins. A flag already high when a
# window opens counts as one, as does every rise inside it.
proc watchdog::false_flags {flag level windows} {
    set rises [measure::crossings $flag $level rise]
    set count 0
    foreach window $windows {
        lassign $window from to
        if {[measure::value_at $flag $from] >= $level} {
            incr count
        }
        foreach rise $rises {
            if {$rise > $from && $rise <= $to} {
                incr count
            }
        }
    }
    return $count
}

# Freeze after one stop
#
# The flag's first rise after the stop is taken from the last reference edge
# and from the reference rise behind the last clk8 rise. The second is the
# worst case over where in the divider's count the reference stops, because
# later reference edges give no further clk8 rise. Falls of the flag before
# the return are drops of the freeze.
proc watchdog::freeze {reference clk8 flag level stop_from stop_to} {
    set edges [lmap time [measure::crossings $reference $level both] {expr {$time <= $stop_to ? $time : [continue]}}]
    if {[llength $edges] == 0} {
        error "no reference edge before the stop at [format %.4g $stop_from] s"
    }
    set last_edge [lindex $edges end]
    set rise {}
    foreach time [measure::crossings $flag $level rise] {
        if {$time > $last_edge && $time <= $stop_to} {
            set rise $time
            break
        }
    }
    if {$rise eq ""} {
        error "the flag did not rise in the stop from [format %.4g $last_edge] s to [format %.4g $stop_to] s"
    }
    set clk8_rises [lmap time [measure::crossings $clk8 $level rise] {expr {$time <= $rise ? $time : [continue]}}]
    if {[llength $clk8_rises] == 0} {
        error "no clk8 rise before the flag at [format %.4g $rise] s"
    }
    set last_clk8 [lindex $clk8_rises end]
    set causes [lmap time [measure::crossings $reference $level rise] {expr {$time <= $last_clk8 ? $time : [continue]}}]
    if {[llength $causes] == 0} {
        error "no reference rise before the last clk8 rise at [format %.4g $last_clk8] s"
    }
    set drops 0
    foreach time [measure::crossings $flag $level fall] {
        if {$time > $rise && $time <= $stop_to} {
            incr drops
        }
    }
    return [dict create last_edge_s [expr {$rise - $last_edge}] worst_s [expr {$rise - [lindex $causes end]}] \
        clk8_s [expr {$rise - $last_clk8}] drops $drops]
}

# Time from the first edge of a return to the flag's fall
proc watchdog::release {flag level from to} {
    foreach time [measure::crossings $flag $level fall] {
        if {$time > $from && $time <= $to} {
            return [expr {$time - $from}]
        }
    }
    error "the flag did not clear in the return from [format %.4g $from] s to [format %.4g $to] s"
}

# Worst freeze over the stops, and the drops of all of them
proc watchdog::worst_freeze {results} {
    if {[llength $results] == 0} {
        error "no stop to judge"
    }
    set worst 0
    set last 0
    set drops 0
    foreach result $results {
        set worst [expr {max($worst, [dict get $result worst_s])}]
        set last [expr {max($last, [dict get $result last_edge_s])}]
        incr drops [dict get $result drops]
    }
    return [dict create worst_s $worst last_edge_s $last drops $drops]
}

# Read the recorded nodes of a run
proc watchdog::read_run {path} {
    return [measure::read_wrdata $path {clk_ref clk8 ring_clk ref_lost rst_b}]
}

# Read the options: --frequencies "600 650 ...", --step-mhz N, --stop-ns N, --hold-us N, --cycles N, --step-ps N
proc watchdog::options {arguments} {
    if {[llength $arguments] % 2} {
        error "option \"[lindex $arguments end]\" has no value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --frequencies {
                foreach mhz $value {
                    if {![string is double -strict $mhz] || $mhz < 100 || $mhz > 2000} {
                        error "--frequencies takes MHz from 100 to 2000, not \"$mhz\""
                    }
                }
                set watchdog::frequencies $value
            }
            --step-mhz {
                if {![string is integer -strict $value] || $value < 1 || $value > 200} {
                    error "--step-mhz takes a whole number from 1 to 200, not \"$value\""
                }
                set watchdog::frequencies {}
                for {set mhz 600} {$mhz <= 800} {incr mhz $value} {
                    lappend watchdog::frequencies $mhz
                }
            }
            --stop-ns {
                if {![string is integer -strict $value] || $value < 400} {
                    error "--stop-ns takes a whole number of at least 400, not \"$value\""
                }
                set watchdog::stop_ns $value
            }
            --hold-us {
                if {![string is integer -strict $value] || $value < 1 || $value > 1000} {
                    error "--hold-us takes a whole number from 1 to 1000, not \"$value\""
                }
                set watchdog::hold_us $value
            }
            --step-ps {
                if {![string is integer -strict $value] || $value < 5 || $value > 200} {
                    error "--step-ps takes a whole number from 5 to 200, not \"$value\""
                }
                set watchdog::run_step [expr {$value * 1e-12}]
            }
            --hold-step-ns {
                if {![string is integer -strict $value] || $value < 1 || $value > 100} {
                    error "--hold-step-ns takes a whole number from 1 to 100, not \"$value\""
                }
                set watchdog::hold_step [expr {$value * 1e-9}]
            }
            --cycles {
                if {![string is integer -strict $value] || $value < 16} {
                    error "--cycles takes a whole number of at least 16, not \"$value\""
                }
                set watchdog::point_cycles $value
            }
            default {
                error "unknown option \"$option\""
            }
        }
    }
}

proc watchdog::main {arguments} {
    variable release_cycles
    variable return_mhz
    options $arguments
    set started [clock milliseconds]
    set folder [env SIGNOFF_DIR]
    set level [expr {[env SIGNOFF_VDD] / 2.0}]

    # Measure the ring alone
    say "measuring the ring at [env SIGNOFF_CORNER]"
    set deck [file join $folder ring.sp]
    ring_deck $deck
    set log [calib::spice $deck]
    measure::print_usage ring $log
    set ring [measure::read_wrdata [file rootname $deck].txt ring_clk]
    set ring_hz [frequency [dict get $ring ring_clk] $level [expr {$watchdog::ring_settle_ns * 1e-9}]]
    puts "ring_alone_mhz = [format %.2f [expr {$ring_hz / 1e6}]]"

    # Write the loads of refbuf
    load_cells [env SIGNOFF_NETLIST] [file join $folder loads.sp]

    # Build the reference schedule from the ring
    set points [points $ring_hz]
    set stop_length [stop_length $ring_hz]
    lassign [schedule $points $stop_length] edges phases stop
    foreach point $points {
        lassign $point name hertz kind cycles
        say "point $name: reference at [format %.2f [expr {$hertz / 1e6}]] MHz, $cycles clk8 cycles"
    }
    say "stops of [format %.1f [expr {$stop_length * 1e9}]] ns high and low, returns at $return_mhz MHz"

    # Run the whole bench
    set deck [file join $folder watchdog.sp]
    deck $deck $edges $stop
    say "running [format %.2f [expr {$stop * 1e6}]] us of reference, divider, ring and logic"
    set log [calib::spice $deck]
    measure::print_usage cosim $log
    set signals [read_run [file rootname $deck].txt]
    set reference [dict get $signals clk_ref]
    set clk8 [dict get $signals clk8]
    set flag [dict get $signals ref_lost]

    # Ring in the same run
    set ring_run [frequency [dict get $signals ring_clk] $level [expr {$watchdog::ring_settle_ns * 1e-9}]]
    puts "ring_mhz = [format %.2f [expr {$ring_run / 1e6}]]"

    # Divider and clk8 against the ring at each point
    set windows {}
    set from [lindex [measure::crossings [dict get $signals rst_b] $level rise] 0]
    if {$from eq ""} {
        error "rst_b never rose"
    }
    set divider_ok 1
    set longest 0
    foreach phase $phases {
        lassign $phase kind name start end hertz
        switch -- $kind {
            run {
                set clk8_hz [frequency $clk8 $level [expr {$start + 16.0 / $hertz}] $end]
                set ratio [expr {$hertz / $clk8_hz}]
                if {abs($ratio - 8) > 0.02} {
                    set divider_ok 0
                }
                set beat [beat_cycles $clk8_hz $ring_run]
                set longest [expr {max($longest, $beat)}]
                say [format "%s: reference %.2f MHz, clk8 %.3f MHz, %.4f of the ring, beat %.1f clk8 cycles, division %.3f" \
                    $name [expr {$hertz / 1e6}] [expr {$clk8_hz / 1e6}] [expr {$clk8_hz / $ring_run}] $beat $ratio]
            }
            stop {
                lappend windows [list $from $start]
            }
            return {
                set from [expr {$start + $release_cycles * 8.0 / $hertz}]
            }
        }
    }
    lappend windows [list $from $stop]
    puts "divider_ok = $divider_ok"
    puts "beat_cycles_max = [format %.1f $longest]"

    # Freeze and release at each stop
    set results {}
    set releases {}
    set failures {}
    foreach phase $phases next [lrange $phases 1 end] {
        lassign $phase kind name start end
        if {$kind ne "stop"} {
            continue
        }
        if {[catch {freeze $reference $clk8 $flag $level $start $end} result]} {
            lappend failures "$name: $result"
            continue
        }
        lappend results $result
        set tag [expr {$name eq "stop high" ? "high" : "low"}]
        puts "freeze_${tag}_ns = [format %.1f [expr {[dict get $result worst_s] * 1e9}]]"
        say [format "%s: flag %.1f ns after the last reference edge, %.1f ns after the last clk8 rise, %d drops" \
            $name [expr {[dict get $result last_edge_s] * 1e9}] [expr {[dict get $result clk8_s] * 1e9}] [dict get $result drops]]
        lassign $next next_kind next_name next_start next_end
        if {[catch {release $flag $level $next_start $next_end} time]} {
            lappend failures "$name: $time"
        } else {
            lappend releases $time
        }
    }
    puts "false_flags = [false_flags $flag $level $windows]"
    if {[llength $releases]} {
        puts "release_ns = [format %.1f [expr {[tcl::mathfunc::max {*}$releases] * 1e9}]]"
    }
    if {[llength $failures]} {
        foreach failure $failures {
            say $failure
        }
        error "freeze or release not seen, so freeze_ns is not printed"
    }
    # Hold the divider through the long stops
    lassign [hold_schedule] edges stops stop
    set deck [file join $folder hold.sp]
    hold_deck $deck $edges $stop
    say "holding the reference high and low for $watchdog::hold_us us each, divider alone"
    set log [calib::spice $deck]
    measure::print_usage hold $log
    set held [measure::read_wrdata [file rootname $deck].txt {clk_ref clk8}]
    set hold [hold_figures [dict get $held clk8] $level $stops]
    puts "hold_us = $watchdog::hold_us"
    puts "hold_toggles = [dict get $hold toggles]"
    puts "hold_swing_mv = [format %.1f [expr {[dict get $hold swing] * 1e3}]]"

    set summary [worst_freeze $results]
    puts "freeze_drops = [dict get $summary drops]"
    puts "freeze_last_edge_ns = [format %.1f [expr {[dict get $summary last_edge_s] * 1e9}]]"
    puts "freeze_ns = [format %.1f [expr {[dict get $summary worst_s] * 1e9}]]"
    puts "bench_wall_s = [expr {([clock milliseconds] - $started) / 1000}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[catch {watchdog::main $argv} message]} {
        puts stderr "watchdog: $message"
        exit 1
    }
}
