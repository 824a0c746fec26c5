# Block measurements at one corner

set blocks_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::measure]} {
    source [file join $blocks_root scripts measure.tcl]
}
if {![namespace exists ::reuse]} {
    source [file join $blocks_root scripts reuse.tcl]
}

namespace eval blocks {
    variable root $::blocks_root
    # Reference period of the line deck and its time steps a period
    # Fifty steps a period left about 3 ps of numerical scatter on the 13 ps
    # fine steps at ff_n40C_1v89; a hundred took the same CPU there.
    variable period 1.25e-9
    variable steps 100
    # Units of the short lines, enough for turns at units 0 to 4
    # The last unit must be odd, as unit 63 is, because the idle return
    # chains pass a turn only with the full line's parity at their ends.
    variable units 6
    # Codes walked by the short cdl, each with the reference cycles from its
    # change to its measured edge: code 0, then every fine step at odd unit 1
    # and at even unit 2. A weight step is clean on the first edge after its
    # change, a turn move on the second, and codes 16 and 24 also move the
    # idle branch. Code 0 is measured on the third edge, because the second
    # is still 1.7 ps late at ss_125C_1v71.
    # A change lands on the edge after the previous measured edge, because a
    # change that lands while a measured edge is still in the cdl moves that
    # edge by up to 0.9 ps at ff_n40C_1v89.
    variable walk {0 3 8 2 9 1 10 1 11 1 12 1 13 1 14 1 15 1 16 2 17 1 18 1 19 1 20 1 21 1 22 1 23 1 24 2}
    # Codes of the short mirror by the window that starts them
    variable mirror_walk {0 0 10 8 14 24}
    # Time after the last measured edge that takes it through cdl, mirror
    # and fbbuf, by process. The schematic's fb edge arrived 2.19, 3.00 and
    # 1.66 ns after it, so 0.4 to 0.5 ns is left for an extracted line.
    variable tail {tt 2.6e-9 ss 3.5e-9 ff 2.2e-9}
    # Control changes after their edge, in periods
    # A cdl change reaches the weight latches before that edge does, so that
    # they take it while a and b are both high. A mirror change follows the
    # previous window's measured edge once it has left the mirror (3 ns
    # through cdl and mirror at the slow corner).
    variable cdl_change 0.3
    variable mirror_change 2.5
    # Peak memory of the decks in MB, with some margin
    variable line_mb 1800
    variable channel_mb 2800
    variable small_mb 300
    # Taps of the channel deck's short capture, and the first tap of its fit
    # Units 0 and 1 carry calibration's turns and their returns, so their taps
    # keep out of the fit of the lean line that the leading edge lands in.
    variable capture_taps 24
    variable capture_fit_from 2
    # Skew of fb from the detector's flip point in its noise transients
    # At 20 ps the winning arbiter node falls as a plain NAND output. Nearer
    # the flip, regeneration slows that edge and the skew's effect alike, so
    # a single-stage estimate there overstates the noise (0.23 ps for each
    # arbiter node at 2 ps against 0.05 ps at 20 ps, at tt_025C_1v80).
    variable pd_noise_skew 20e-12
    # Detector stages whose noise moves the decision: node, edge, run and
    # MOSFETs. The port inverters of both sides switch in either run, and
    # each arbiter node falls in the run where its side leads.
    variable pd_stages {
        refb fall lead {xnr1 xpr1}
        rin rise lead {xnr2 xpr2}
        fbb fall lead {xnf1 xpf1}
        fin rise lead {xnf2 xpf2}
        ga fall lead {xna1 xna2 xpa1 xpa2}
        gb fall lag {xnb1 xnb2 xpb1 xpb2}
    }
    # CPU seconds and peak MB of each deck run, by deck name
    variable usage {}
}

proc blocks::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc blocks::say {text} {
    puts stderr "blocks: $text"
    flush stderr
}

proc blocks::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc blocks::write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc blocks::numbered {prefix count {first 0}} {
    set names {}
    for {set index $first} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# CPU seconds used so far by the finished children of this process
# ngspice's own analysis time leaves out a control section's later runs, so
# the children's times from the kernel are taken instead.
proc blocks::children_cpu {} {
    set handle [open /proc/self/stat]
    set stat [read $handle]
    close $handle
    set fields [split [string trim [string range $stat [expr {[string last ")" $stat] + 2}] end]]]
    return [expr {double([lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
}

# Run one deck through the memory queue and return its log
# Any ngspice error or a missing log fails the run; a missing value fails
# where it is read. The run's CPU seconds and peak memory are kept. A deck
# that another bench or corner has run unchanged is copied from that run
# (scripts/reuse.tcl), and costs this run no CPU and no memory.
proc blocks::spice {deck megabytes} {
    variable usage
    set log [file rootname $deck].log
    set before [children_cpu]
    if {[catch {reuse::run $deck $megabytes} reused]} {
        error "ngspice failed on $deck: $reused (see $log)"
    }
    set seconds [expr {[children_cpu] - $before}]
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open input file|no such vector|cannot alter} $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {Maximum ngspice program size =\s*([0-9.eE+-]+) MB} $text -> size]} {
        error "no program size in $log"
    }
    if {$reused} {
        set size 0
    }
    dict set usage [file rootname [file tail $deck]] [list $seconds $size]
    return $text
}

# Printed values of a log, as a dict of name to number
proc blocks::printed {log names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "no value of $name in the ngspice log"
        }
        dict set values $name $value
    }
    return $values
}

proc blocks::header_lines {title} {
    return [list "* $title" ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
}

# Bench source through 100 ohm into a kit inverter pair
proc blocks::bench_buffer {name in out supply} {
    return [list \
        "x${name}p1 ${name}_mid $in $supply $supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58" \
        "x${name}n1 ${name}_mid $in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        "x${name}p2 $out ${name}_mid $supply $supply sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58" \
        "x${name}n2 $out ${name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58"]
}

# Short line, cdl and mirror
#
# Each is the cell's own netlist with the line cut to a few units: the units,
# latches, tap wires and capture flops past the cut are dropped, and the last
# unit's return inputs are tied as the full line ties unit 63. Taps and turn
# bits past the cut are tied low at the parent's line instance. A held-off
# unit loads its input less than a running one, because its output does not
# swing against the gate, so the spare keeps the enable of the unit it replaces.
proc blocks::short_cells {path units} {
    variable root
    set lines {}

    # Line
    foreach line [split [read_file [file join $root cells line.spice]] \n] {
        if {[regexp {^\.subckt line } $line]} {
            set line [regsub {^\.subckt line } $line ".subckt line_short "]
        } elseif {[regexp {^\.ends line} $line]} {
            set line ".ends line_short"
        } elseif {[regexp {^x(u|la|lb)([0-9]+) } $line -> kind index] || [regexp {^cw_tap([0-9]+) } $line -> index]} {
            if {$index >= $units} {
                continue
            }
            if {$kind eq "u" && $index == $units - 1} {
                set tokens [split $line]
                lset tokens 3 vss
                lset tokens 5 vpwr
                set line [join $tokens]
            }
        } elseif {[regexp {^xspare f64 } $line]} {
            # The spare stands in for the first unit past the cut, so it takes that unit's group enable
            set tokens [split [regsub {^xspare f64 } $line "xspare f$units "]]
            lset tokens 9 fen[expr {$units / 4}]
            set line [join $tokens]
        }
        lappend lines $line
    }
    if {[llength [lsearch -all -regexp $lines {^xu[0-9]+ }]] != $units} {
        error "the line netlist does not have the expected unit lines"
    }

    # Parents
    foreach cell {cdl mirror} {
        set found 0
        foreach line [split [read_file [file join $root cells $cell.spice]] \n] {
            if {[regexp "^\\.subckt $cell " $line]} {
                set line [regsub "^\\.subckt $cell " $line ".subckt ${cell}_short "]
            } elseif {[regexp "^\\.ends $cell" $line]} {
                set line ".ends ${cell}_short"
            } elseif {[regexp -nocase {^xline } $line]} {
                set tokens [lmap token [split $line] {
                    if {[regexp {^(turn_a|turn_b|tap)([0-9]+)$} $token -> kind index] && $index >= $units} {
                        string cat vss
                    } else {
                        string cat $token
                    }
                }]
                lset tokens end line_short
                set line [join $tokens]
                incr found
            } elseif {[regexp -nocase {^xcap([0-9]+) } $line -> index] && $index >= $units} {
                continue
            }
            lappend lines $line
        }
        if {$found != 1} {
            error "cells/$cell.spice does not hold one line instance"
        }
    }
    write_file $path $lines
}

# Turn and weight bits of a code, as the logic's code map with the idle branch above
proc blocks::code_bits {code} {
    set coarse [expr {$code >> 3}]
    set fine [expr {$code & 7}]
    set partner [expr {$coarse == 63 ? 62 : $coarse + 1}]
    if {$coarse % 2 == 0} {
        set unit_a $coarse
        set unit_b $partner
        set drivers_b $fine
    } else {
        set unit_b $coarse
        set unit_a $partner
        set drivers_b [expr {8 - $fine}]
    }
    set bits [dict create]
    for {set unit 0} {$unit < 64} {incr unit} {
        dict set bits turn_a$unit [expr {$unit == $unit_a}]
        dict set bits turn_b$unit [expr {$unit == $unit_b}]
    }
    for {set index 0} {$index < 8} {incr index} {
        dict set bits w$index [expr {$index < $drivers_b}]
    }
    return $bits
}

# Rising edge of the reference that starts cycle n
proc blocks::edge_time {cycle} {
    variable period
    return [expr {0.2e-9 + 25e-12 + $cycle * $period}]
}

# Reference cycle whose rising edge is measured in a window
proc blocks::measured_cycle {window} {
    variable walk
    if {$window < 0 || 2 * $window >= [llength $walk]} {
        error "no window $window in the walk"
    }
    set cycle -1
    foreach {code settle} [lrange $walk 0 [expr {2 * $window + 1}]] {
        incr cycle [expr {1 + $settle}]
    }
    return $cycle
}

# Reference cycle measured in the window before, or -1 for the first
proc blocks::previous_cycle {window} {
    if {$window == 0} {
        return -1
    }
    return [measured_cycle [expr {$window - 1}]]
}

# Reference cycle whose rising edge carries a window's cdl change
proc blocks::window_cycle {window} {
    return [expr {[previous_cycle $window] + 1}]
}

# Control sources of one line, from its first code and a list of change time and code
proc blocks::control_lines {prefix first changes} {
    variable units
    set names [concat [numbered turn_a $units] [numbered turn_b $units] [numbered w 8]]
    set lines {}
    foreach name $names {
        set level [dict get [code_bits $first] $name]
        set points [list 0 [expr {$level ? "{vdd}" : 0}]]
        foreach {start code} $changes {
            set next [dict get [code_bits $code] $name]
            if {$next != $level} {
                set from [expr {$level ? "{vdd}" : 0}]
                set to [expr {$next ? "{vdd}" : 0}]
                lappend points [format %.4g $start] $from [format %.4g [expr {$start + 50e-12}]] $to
                set level $next
            }
        }
        lappend lines "v${prefix}_$name ${prefix}_${name}_source 0 pwl($points)" \
            "r${prefix}_$name ${prefix}_${name}_source ${prefix}_$name 100"
    }
    return $lines
}

# Ports of a short line's turns and weights at its parent's instance
proc blocks::control_ports {prefix} {
    variable units
    set ports {}
    foreach kind {turn_a turn_b} {
        for {set unit 0} {$unit < 64} {incr unit} {
            lappend ports [expr {$unit < $units ? "${prefix}_$kind$unit" : "0"}]
        }
    }
    return [concat $ports [lmap name [numbered w 8] {string cat ${prefix}_$name}]]
}

# Codes of the cdl's walk
proc blocks::walk_codes {} {
    variable walk
    return [dict keys $walk]
}

# Code of the mirror by the window whose edge measures it, the last window of each code
proc blocks::mirror_ends {} {
    variable mirror_walk
    set ends {}
    foreach {window code} [lrange $mirror_walk 2 end] {
        lappend ends [expr {$window - 1}]
    }
    lappend ends [expr {[llength [walk_codes]] - 1}]
    set codes [dict create]
    foreach {window code} $mirror_walk end $ends {
        dict set codes $end $code
    }
    return $codes
}

# Refuse a walk that measures the mirror before four edges have passed it at its new code
# A mirror change lands between the edges of cycles m + 2 and m + 3 after the
# measured edge m of the window before, so the fourth edge after it is m + 5.
proc blocks::check_walk {} {
    variable walk
    variable mirror_walk
    foreach {code settle} $walk {
        if {![string is integer -strict $settle] || $settle < 1} {
            error "code $code of the walk has a settling of \"$settle\" cycles"
        }
    }
    foreach {window code} $mirror_walk {end held} [mirror_ends] {
        if {[measured_cycle $end] < [previous_cycle $window] + 5} {
            error "the mirror's code $code is measured on cycle [measured_cycle $end], before four edges have passed it"
        }
    }
}

# Change times and codes of the cdl
proc blocks::cdl_changes {} {
    variable period
    set changes {}
    set window 0
    foreach code [lrange [walk_codes] 1 end] {
        incr window
        lappend changes [expr {[edge_time [window_cycle $window]] + $blocks::cdl_change * $period}] $code
    }
    return $changes
}

# Change times and codes of the mirror
proc blocks::mirror_changes {} {
    variable period
    set changes {}
    foreach {window code} [lrange $blocks::mirror_walk 2 end] {
        lappend changes [expr {[edge_time [previous_cycle $window]] + $blocks::mirror_change * $period}] $code
    }
    return $changes
}

# Nodes recorded by the line deck
proc blocks::line_nodes {} {
    variable units
    return [concat clk_ref ref cdl_y mirror_y fb [lmap name [numbered f [expr {$units + 1}] 1] {string cat xmirror.xline.$name}]]
}

# Short cdl walking its codes into the mirror, which walks with it
# The slice is the loop from clk_ref to fb with its real loads: refbuf, the
# cdl into txdrv and the mirror, the mirror into fbbuf, and the detector.
# Each line's enables hold the groups of every code of its walk, which cover
# all of the kept units.
proc blocks::line_deck {path cells} {
    variable period
    variable steps
    variable units
    check_walk
    set half [expr {$period / 2 - 50e-12}]
    set codes [walk_codes]

    # Run the last measured edge through cdl, mirror and fbbuf
    set process [env SIGNOFF_PROCESS]
    if {![dict exists $blocks::tail $process]} {
        error "no line deck tail for process \"$process\""
    }
    set stop [format %.4g [expr {[edge_time [measured_cycle [expr {[llength $codes] - 1}]]] + [dict get $blocks::tail $process]}]]
    set step [expr {$period / $steps}]
    set lines [header_lines "nagskew short cdl and mirror, codes [join $codes {, }]"]
    lappend lines ".include $cells" [calib::transient_options [env SIGNOFF_HEADER]] \
        "vsupply vpwr 0 {vdd}" \
        "vsource source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)" \
        "rsource source clk_ref 100" \
        "vreset reset_source 0 pwl(0 0 0.1n 0 0.15n {vdd})" \
        "rreset reset_source rst_b 100" \
        "xrefbuf clk_ref ref vpwr 0 refbuf" \
        "xpd ref fb early vpwr 0 pd" \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "xrefload ref refload_fout vpwr refload_ra vpwr refload_rb 0 0 vpwr refload_tap vpwr 0 ldu" \
        "xcdl ref rst_b [control_ports cdl] [loop::enable_ties $codes] cdl_y vpwr 0 cdl_short" \
        "xtxdrv cdl_y 0 vpwr 0 chan0 chan_rx vpwr 0 txdrv" \
        "xchseg chan0 chan1 0 vpwr vpwr 0 chseg" \
        "xrx2 chan1 die2_rx vpwr 0 rx2" \
        "xmirror cdl_y 0 0 0 rst_b [control_ports mirror] [loop::enable_ties [dict values $blocks::mirror_walk]] mirror_y [numbered q $units] [lrepeat [expr {64 - $units}] 0] vpwr 0 mirror_short" \
        "xfbbuf mirror_y fb vpwr 0 refbuf" \
        "xfbload fb fbload_fout vpwr fbload_ra vpwr fbload_rb 0 0 vpwr fbload_tap vpwr 0 ldu" \
        "xfbdiv fb 0 fbload_clk8 vpwr 0 div8" \
        {*}[control_lines cdl [lindex $codes 0] [cdl_changes]] \
        {*}[control_lines mirror [lindex $blocks::mirror_walk 1] [mirror_changes]]
    set nodes [line_nodes]
    lappend lines ".save [lmap node $nodes {string cat v( $node )}]" \
        ".tran $step $stop 0 $step" ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node $nodes {string cat v( $node )}]" \
        ".endc" ".end"
    write_file $path $lines
}

# Rising edge of one signal at or after a time, and the delay to the rising
# edge of another that lies nearest an estimate
proc blocks::rise_after {from to level time estimate} {
    set start {}
    foreach edge [measure::crossings $from $level rise] {
        if {$edge >= $time - 1e-13} {
            set start $edge
            break
        }
    }
    if {$start eq "" || $start - $time > 0.2e-9} {
        error "no rising edge within 0.2 ns after [format %.4g $time] s"
    }
    set best {}
    foreach edge [measure::crossings $to $level rise] {
        if {$edge > $start && ($best eq "" || abs($edge - $start - $estimate) < abs($best - $start - $estimate))} {
            set best $edge
        }
    }
    if {$best eq "" || abs($best - $start - $estimate) > 0.5e-9} {
        error "no rising edge within 0.5 ns of [format %.4g [expr {$start + $estimate}]] s"
    }
    return [list $start [expr {$best - $start}]]
}

# Delays from every crossing of one signal to the next crossing of another
proc blocks::next_crossings {from to level after} {
    set later [measure::crossings $to $level both]
    set delays {}
    foreach edge [measure::crossings $from $level both] {
        if {$edge < $after} {
            continue
        }
        foreach other $later {
            if {$other > $edge} {
                lappend delays [expr {$other - $edge}]
                break
            }
        }
    }
    return $delays
}

# Steps of the cdl and mirror, the capture tap and the insertion
proc blocks::measure_line {folder cells} {
    variable units
    set codes [walk_codes]
    set deck [file join $folder line.sp]
    line_deck $deck $cells
    say "running the short cdl and mirror: $deck"
    set log [spice $deck $blocks::line_mb]
    set waves [measure::read_wrdata [file rootname $deck].txt [line_nodes]]
    set level [expr {[env SIGNOFF_VDD] / 2.0}]

    set mirror_codes [mirror_ends]

    # Each window's measured rising edge, through refbuf and cdl, and at a
    # mirror code's last window on through mirror and fbbuf
    set cdl [dict create]
    set mirror [dict create]
    set refbuf {}
    set fbbuf {}
    set guess 0.8e-9
    foreach code $codes {
        set window [expr {[dict size $cdl]}]
        set cycle [measured_cycle $window]
        lassign [rise_after [dict get $waves clk_ref] [dict get $waves ref] $level [expr {[edge_time $cycle] - 0.1e-9}] 0.1e-9] pin delay
        lappend refbuf $delay
        lassign [rise_after [dict get $waves ref] [dict get $waves cdl_y] $level [expr {$pin + $delay}] $guess] start delay
        dict set cdl $code [expr {$delay * 1e12}]
        set guess $delay
        if {[dict exists $mirror_codes $window]} {
            # The cdl at the mirror's code is the mirror's estimate, since they are one design
            set held [dict get $mirror_codes $window]
            set estimate [expr {[dict get $cdl $held] * 1e-12}]
            lassign [rise_after [dict get $waves cdl_y] [dict get $waves mirror_y] $level [expr {$start + $delay}] $estimate] start delay
            dict set mirror $held [expr {$delay * 1e12}]
            lassign [rise_after [dict get $waves mirror_y] [dict get $waves fb] $level [expr {$start + $delay}] 0.1e-9] start delay
            lappend fbbuf $delay
        }
    }

    # Tap from the mirror's forward nodes, both edges
    set first [dict get $waves xmirror.xline.f1]
    set last [dict get $waves xmirror.xline.f$units]
    set taps [lmap delay [next_crossings $first $last $level [edge_time [measured_cycle 0]]] {
        expr {$delay / ($units - 1)}
    }]
    if {[llength $taps] < 10} {
        error "too few forward edges in the mirror's short line"
    }

    set result [dict create cdl_ps $cdl mirror_ps $mirror]
    dict set result tap_ps [expr {[tcl::mathop::+ {*}$taps] / [llength $taps] * 1e12}]
    dict set result refbuf_ps [expr {[tcl::mathop::+ {*}$refbuf] / [llength $refbuf] * 1e12}]
    dict set result fbbuf_ps [expr {[tcl::mathop::+ {*}$fbbuf] / [llength $fbbuf] * 1e12}]
    return $result
}

# Channel deck: pg, txdrv, one segment out and back through die 2's turn, and
# the calibration's short capture started by predly and stopped by the return
# The return comes back through the same segment reversed by dir, as in the
# calibration.
proc blocks::channel_deck {path} {
    variable period
    variable capture_taps
    set half [expr {$period / 2 - 50e-12}]
    set cells [file rootname $path]_cells.sp
    calib::capture_cells [env SIGNOFF_NETLIST] $cells $calib::capture_turn_units $capture_taps
    set lines [header_lines "nagskew channel blocks and capture"]
    lappend lines ".include $cells" [calib::transient_options [env SIGNOFF_HEADER]] \
        "vsupply vpwr 0 {vdd}" "vsupply2 vpwr2 0 {vdd2}" "vrepeat vrep 0 {vdd}" \
        "vclock clock_source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)" \
        "rclock clock_source clock_in 100" \
        {*}[bench_buffer clock clock_in clk vpwr] \
        "varm arm_source 0 pwl(0 0 1.6n 0 1.65n {vdd})" \
        "rarm arm_source arm_in 100" \
        {*}[bench_buffer arm arm_in arm vpwr] \
        "vreset reset_source 0 pwl(0 0 1n 0 1.05n {vdd})" \
        "rreset reset_source reset_in 100" \
        {*}[bench_buffer reset reset_in rst_b vpwr] \
        "vreset2 reset2_source 0 pwl(0 0 1n 0 1.05n {vdd2})" \
        "rreset2 reset2_source reset2_in 100" \
        {*}[bench_buffer reset2 reset2_in rst_b2 vpwr2]

    # Die 1 pulse, driver and pre-delay
    lappend lines \
        "xpg clk arm pulse dir vpwr 0 pg" \
        "xenp en dir vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26" \
        "xenn en dir 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42" \
        "xtxdrv 0 pulse en 0 chan0 rx vpwr 0 txdrv" \
        "xpredly pulse start vpwr 0 predly_capture"

    # One segment and die 2
    lappend lines \
        "xseg1 chan0 chan1 dir vrep vpwr 0 chseg" \
        "xrx2 chan1 sense vpwr2 0 rx2" \
        "xdly2 sense forward vpwr2 0 dly2" \
        "xobuf forward clk_die2 vpwr2 0 obuf" \
        "xcload clk_die2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" \
        "xdly2r forward return vpwr2 0 dly2r" \
        "xturn2 rst_b2 sense oe vpwr2 0 turn2" \
        "xtx2 return oe chan1 vpwr2 0 tx2"

    # Capture in calibration mode with code 0 on the turns, as the calibration holds it
    set turn_a [lreplace [lrepeat 64 0] 0 0 vpwr]
    set turn_b [lreplace [lrepeat 64 0] 1 1 vpwr]
    lappend lines "xmirror 0 start rx vpwr rst_b $turn_a $turn_b [lrepeat 8 0] [loop::enable_ties capture]\
        mirror_y [numbered q $capture_taps] vpwr 0 mirror_capture"
    set nodes [concat {pulse dir xseg1.rev chan0 chan1 clk_die2 rx start xmirror.cap_clk0} \
        [numbered xmirror.tap $capture_taps] [numbered q $capture_taps]]

    # Stop 2 ns after the slow corner's return, so that a predly twice as long still ends inside the run
    # The time step is capped as in the calibration deck. A cap of 25 ps made
    # die 2's 18-stage delay chains 43 ps slower at tt_025C_1v80.
    lappend lines ".save [lmap node $nodes {string cat v( $node )}]" \
        ".tran 1p 9n 0 [format %.4g $calib::max_step]" ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node $nodes {string cat v( $node )}]" \
        ".endc" ".end"
    write_file $path $lines
    return $nodes
}

# First crossing of a kind after a time
proc blocks::edge {signal level kind {after -1}} {
    foreach time [measure::crossings $signal $level $kind] {
        if {$time > $after} {
            return $time
        }
    }
    error "no $kind edge after [format %.4g $after] s"
}

proc blocks::measure_channel {folder} {
    variable capture_taps
    set deck [file join $folder channel.sp]
    set nodes [channel_deck $deck]
    say "running the channel blocks and the capture: $deck"
    set log [spice $deck $blocks::channel_mb]
    set waves [measure::read_wrdata [file rootname $deck].txt $nodes]
    set level [expr {[env SIGNOFF_VDD] / 2.0}]
    set level2 [expr {[env SIGNOFF_VDD2] / 2.0}]
    foreach node $nodes {
        set wave($node) [dict get $waves $node]
    }
    set launch [edge $wave(pulse) $level rise]
    set tail [edge $wave(pulse) $level fall $launch]
    set reverse [edge $wave(dir) $level rise $launch]
    set out [edge $wave(chan0) $level rise $launch]
    set far [edge $wave(chan1) $level rise $out]
    set turned [edge $wave(chan1) $level rise $reverse]
    set back [edge $wave(chan0) $level rise $turned]
    set received [edge $wave(rx) $level rise $back]
    set started [edge $wave(start) $level rise $launch]
    set result [dict create]
    foreach {name from to} [list \
            pulse_width_ps $launch $tail \
            dir_delay_ps $tail $reverse \
            dir_buffer_ps $reverse [edge $wave(xseg1.rev) $level rise $reverse] \
            driver_out_ps $launch $out \
            segment_fwd_ps $out $far \
            die2_turn_ps $far $turned \
            die2_fwd_ps $far [edge $wave(clk_die2) $level2 rise $far] \
            segment_rev_ps $turned $back \
            receiver_ps $back $received \
            predly_ps $launch $started \
            capture_stop_ps $received [edge $wave(xmirror.cap_clk0) $level rise $received]] {
        dict set result $name [expr {($to - $from) * 1e12}]
    }

    # Crossings of the capture taps after the start, in ps from the launch
    # A long predly, such as a predly with twice its units, can push the last
    # taps past the end of the run, so the taps that crossed are fitted.
    set crossings {}
    for {set tap 0} {$tap < $capture_taps} {incr tap} {
        if {[catch {edge $wave(xmirror.tap$tap) $level both $started} time]} {
            break
        }
        lappend crossings [expr {($time - $launch) * 1e12}]
    }
    set result [dict merge $result [capture_line_fit $crossings]]

    # Leading edge of this deck's own word, odd taps inverted back
    set edge -1
    for {set tap 0} {$tap < $capture_taps} {incr tap} {
        set value [lindex [dict get $wave(q$tap) value] end]
        if {($value > $level) ^ ($tap % 2)} {
            set edge $tap
        }
    }
    dict set result capture_deck_edge $edge
    dict set result capture_deck_trip_ps [expr {($received - $launch) * 1e12}]
    return $result
}

# Start, tap and pair skew of the capture line from its tap crossings
# Each tap inverter rises through its small PMOS into the flop's input and
# two latch clocks, so an even tap, which rises, lags an odd one, which falls.
# Odd taps give the start and the tap, as c = start + k tap, and the even
# taps' mean lag behind that line gives the skew.
proc blocks::capture_line_fit {crossings} {
    variable capture_fit_from
    set count [llength $crossings]
    set first $capture_fit_from
    if {$count - $first < 6} {
        error "capture fit: [expr {$count - $first}] taps from tap $first, at least 6 needed"
    }
    foreach time $crossings {
        if {![string is double -strict $time]} {
            error "capture fit: crossing \"$time\" is not a time"
        }
    }

    # Tap from the odd and even taps over the same span
    set spans {}
    foreach parity {0 1} {
        set low [expr {$first + (($first + $parity) % 2)}]
        set high [expr {$count - 1 - (($count - 1 + $parity) % 2)}]
        if {$high - $low < 4} {
            error "capture fit: too few taps of one parity"
        }
        lappend spans [expr {([lindex $crossings $high] - [lindex $crossings $low]) / ($high - $low)}]
    }
    set tap [expr {([lindex $spans 0] + [lindex $spans 1]) / 2.0}]
    if {$tap <= 0} {
        error "capture fit: the taps cross in reverse order"
    }

    # Start from the odd taps, skew from the even ones
    set odd {}
    set even {}
    for {set index $first} {$index < $count} {incr index} {
        set rest [expr {[lindex $crossings $index] - $index * $tap}]
        if {$index % 2} {
            lappend odd $rest
        } else {
            lappend even $rest
        }
    }
    set start [expr {[tcl::mathop::+ {*}$odd] / [llength $odd]}]
    set skew [expr {[tcl::mathop::+ {*}$even] / [llength $even] - $start}]
    return [dict create capture_start_ps $start capture_tap_ps $tap capture_skew_ps $skew]
}

# A bench deck of bench/, with the corner's header and netlist in front
# Its resource use is printed before the control section ends.
proc blocks::bench_copy {name path} {
    variable root
    set text [split [read_file [file join $root bench $name.sp]] \n]
    set end [lsearch -exact $text .endc]
    if {$end < 0} {
        error "bench/$name.sp has no control section"
    }
    set text [linsert $text $end "rusage all"]
    write_file $path [list {*}[header_lines "[lindex $text 0], from bench/$name.sp"] {*}[lrange $text 1 end]]
}

proc blocks::measure_pd {folder} {
    set deck [file join $folder pd.sp]
    bench_copy pd $deck
    say "running the detector bench: $deck"
    set log [spice $deck $blocks::small_mb]
    set values [printed $log {works offset_ps aperture_ps hysteresis_ps source_offset_ps}]
    if {[dict get $values works] != 1} {
        error "the detector bench reports a wrong decision sign or a lost decision"
    }
    return $values
}

# MOSFETs of a cell and their models, and the cell's nodes other than its supplies
proc blocks::cell_devices {path cell} {
    set devices [dict create]
    set nodes {}
    set inside 0
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s} $line -> name drain gate source body model]} {
            dict set devices [string tolower $name] [string tolower $model]
            lappend nodes $drain $gate $source
        }
    }
    if {[dict size $devices] == 0} {
        error "no MOSFET of $cell in $path"
    }
    set nodes [lsort -unique [lmap node $nodes {expr {$node in {vdd vss} ? [continue] : $node}}]]
    return [list $devices $nodes]
}

# Two detector decisions, fb ahead of the flip point and behind it
# The ports are driven as in the detector bench, through a bench inverter
# pair and refbuf each, and early drives an inverter.
proc blocks::pd_transient_deck {path flip nodes} {
    variable pd_noise_skew
    set period 1.25e-9
    set half [expr {$period / 2 - 50e-12}]
    set saved [lmap node $nodes {string cat v( $node )}]
    set lines [header_lines "nagskew detector decisions for its noise"]
    lappend lines [calib::transient_options [env SIGNOFF_HEADER]] \
        ".param skew=0" \
        "vsupply vpwr 0 {vdd}" \
        "vref ref_source 0 pulse(0 {vdd} 0.3n 50p 50p $half $period)" \
        "vfb fb_source 0 pulse(0 {vdd} {0.3n+skew} 50p 50p $half $period)" \
        "rref ref_source ref_in 100" \
        "rfb fb_source fb_in 100" \
        {*}[bench_buffer ref_bench ref_in ref_bench vpwr] \
        {*}[bench_buffer fb_bench fb_in fb_bench vpwr] \
        "xrefbuf ref_bench ref vpwr 0 refbuf" \
        "xfbbuf fb_bench fb vpwr 0 refbuf" \
        "cw_ref ref 0 40f" \
        "cw_fb fb 0 40f" \
        "xpd ref fb early vpwr 0 pd" \
        "xloadn early_b early 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88" \
        "xloadp early_b early vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58" \
        ".control"
    foreach {run skew} [list lead [expr {$flip - $pd_noise_skew}] lag [expr {$flip + $pd_noise_skew}]] {
        lappend lines "alterparam skew = [format %.6g $skew]" "reset" "tran 2p 3.8n 0 2p" \
            "wrdata pd_noise_$run.txt $saved" "destroy all"
    }
    lappend lines "rusage all" ".endc" ".end"
    write_file $path $lines
}

# Noise deck: the detector alone, held at each stage's crossing, one .noise a stage
# Every node is tied to a DC source through a kit poly resistor of about
# 100 ohm, and four passes move each source until its node sits at the
# transient's value. The stage's current into its own hold is the current
# that moves the node, and the probe gives the node's impedance, which turns
# the devices' output noise back into a current.
proc blocks::pd_noise_deck {path cases nodes} {
    set lines [header_lines "nagskew detector noise at its decision bias points"]
    lappend lines ".options sparse gminsteps=0" "vsupply vpwr 0 {vdd}" \
        "xpd ref fb early vpwr 0 pd" \
        "xloadn early_b early 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88" \
        "xloadp early_b early vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58"
    set count [llength $nodes]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "vhold$index hold$index 0 dc 0" \
            "xhold$index hold$index [lindex $nodes $index] 0 sky130_fd_pr__res_high_po_5p73 l=0.3"
    }
    foreach case $cases {
        set probe [lsearch $nodes [dict get $case node]]
        lappend lines "iprobe$probe 0 [dict get $case node] dc 0 ac 1"
    }
    # Make the vectors in the constant plot, where the passes write them
    lappend lines ".control"
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let source$index = 0" "let seen$index = 0"
    }
    lappend lines "let held_current = 0" "let worst = 0"

    foreach case $cases {
        set targets [dict get $case targets]
        set probe [lsearch $nodes [dict get $case node]]
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let source$index = [lindex $targets $index]" "alter vhold$index dc = \$&source$index"
        }

        # Move each missing source by its node's error
        for {set pass 0} {$pass < 4} {incr pass} {
            lappend lines "op"
            for {set index 0} {$index < $count} {incr index} {
                lappend lines "let const.seen$index = v([lindex $nodes $index])"
            }
            lappend lines "setplot const"
            for {set index 0} {$index < $count} {incr index} {
                set target [lindex $targets $index]
                lappend lines "if abs($target - seen$index) > 5e-4" \
                    "let source$index = source$index + $target - seen$index" \
                    "alter vhold$index dc = \$&source$index" "end"
            }
            lappend lines "destroy all"
        }

        # Report the worst hold and the stage current, then the noise
        lappend lines "op"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let const.seen$index = v([lindex $nodes $index])"
        }
        lappend lines "let const.held_current = i(vhold$probe)" "setplot const" "let worst = 0"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let worst = max(worst, abs(seen$index - [lindex $targets $index]))"
        }
        set name [dict get $case name]
        lappend lines "echo \"held $name \$&held_current \$&worst\"" "destroy all" \
            "noise v([dict get $case node]) iprobe$probe dec $jitter::points_per_decade $jitter::band_low $jitter::sweep_high 1" \
            "setplot noise1" \
            "wrdata pd_noise_$name.txt onoise_spectrum inoise_spectrum [dict get $case vectors]" \
            "destroy noise1 noise2" "setplot const"
    }
    lappend lines "rusage all" ".endc" ".end"
    write_file $path $lines
}

# Stage current of one noise case from its bias report, failing when the
# holds missed the transient's bias by more than 20 mV
proc blocks::held_current {log name} {
    if {![regexp -line "^held $name (\\S+) (\\S+)\\s*\$" $log -> current error]} {
        error "no bias report for the detector's $name in the noise log"
    }
    if {![string is double -strict $current] || ![string is double -strict $error] || $error < 0 || $error > 0.02} {
        error "the holds of the detector's $name missed the transient's bias by \"$error\" V"
    }
    if {[catch {expr {abs($current) > 0 && abs($current) < 1}} flowing] || !$flowing} {
        error "the detector's $name carries a current of \"$current\" A at its bias point"
    }
    return $current
}

# Timing noise of the detector's decision in ps
#
# An estimate from .noise at the bias points of its decision and the edge
# slopes, because the kit's devices are silent in a transient. The port
# inverters and the arbiter's winning node are added in quadrature, with
# the noise referred to time as the jitter bench refers its stages.
proc blocks::measure_pd_noise {folder flip} {
    variable root
    variable pd_stages
    lassign [cell_devices [file join $root cells pd.spice] pd] devices cell_nodes
    set nodes [concat [lmap node $cell_nodes {expr {$node in {ref fb early} ? $node : "xpd.$node"}}] early_b]
    set nodes [lsort -unique $nodes]
    set vdd [env SIGNOFF_VDD]
    set level [expr {$vdd / 2.0}]

    # Run both decisions
    set deck [file join $folder pd_tran.sp]
    pd_transient_deck $deck $flip $nodes
    say "running the detector's decisions for its noise: $deck"
    spice $deck $blocks::small_mb

    # Find each stage's crossing in the third reference cycle and its bias point
    set start [expr {0.3e-9 + 2 * 1.25e-9}]
    set cases {}
    foreach {node direction run instances} $pd_stages {
        set signals [measure::read_wrdata [file join $folder pd_noise_$run.txt] $nodes]
        set full [expr {$node in {ref fb early} ? $node : "xpd.$node"}]
        set time [edge [dict get $signals $full] $level $direction $start]
        if {$time > $start + 1e-9} {
            error "the detector's $node has no $direction edge within 1 ns of the decision"
        }
        set slope [jitter::slope [dict get $signals $full] $level $vdd $time]
        set targets [lmap held $nodes {format %.5f [measure::value_at [dict get $signals $held] $time]}]
        set vectors {}
        foreach instance $instances {
            if {![dict exists $devices $instance]} {
                error "$instance is not a MOSFET of the detector"
            }
            lappend vectors onoise.m.xpd.$instance.m[dict get $devices $instance]
        }
        lappend cases [dict create name $node node $full targets $targets vectors $vectors \
            window [expr {$level / $slope}] slope $slope]
    }

    # Hold each crossing and run its noise
    set deck [file join $folder pd_noise.sp]
    pd_noise_deck $deck $cases $nodes
    say "running .noise at [llength $cases] bias points of the detector: $deck"
    set log [spice $deck $blocks::small_mb]

    # Refer each stage's noise to time and add them
    set total 0.0
    foreach case $cases {
        set name [dict get $case name]
        set current [held_current $log $name]
        lassign [jitter::stage_density [file join $folder pd_noise_$name.txt] [dict get $case vectors]] frequencies densities
        set variance [jitter::variance $frequencies $densities [dict get $case window] $current $jitter::band_low]
        set total [expr {$total + $variance}]
        say [format "  detector %-5s slope %6.2f V/ns  window %5.1f ps  current %7.1f uA  %6.3f ps" $name \
            [expr {[dict get $case slope] * 1e-9}] [expr {[dict get $case window] * 1e12}] \
            [expr {abs($current) * 1e6}] [expr {sqrt($variance) * 1e12}]]
    }
    return [expr {sqrt($total) * 1e12}]
}

proc blocks::measure_ring {folder} {
    set deck [file join $folder wdring.sp]
    bench_copy wdring $deck
    say "running the watchdog ring bench: $deck"
    set log [spice $deck $blocks::small_mb]
    set values [printed $log {works freq_mhz}]
    if {[dict get $values works] != 1} {
        error "the watchdog ring bench reports a ring outside 100 to 300 MHz or one that does not stop"
    }
    return $values
}

# Eight interpolator steps of the unit whose weight walks from a code
proc blocks::fine_steps {cdl first} {
    set steps {}
    for {set code $first} {$code < $first + 8} {incr code} {
        foreach measured [list $code [expr {$code + 1}]] {
            if {![dict exists $cdl $measured]} {
                error "the walk measured no code $measured"
            }
        }
        lappend steps [expr {[dict get $cdl [expr {$code + 1}]] - [dict get $cdl $code]}]
    }
    return $steps
}

# The loop bench's calibration deck at its own channel, which the model's
# capture is compared with and takes nothing from
proc blocks::measure_capture {folder} {
    variable usage
    set deck [file join $folder calib.sp]
    set calib::launcher [loop::queue $loop::calib_mb]
    say "running the loop's calibration at $loop::segments segments: $deck"
    set before [children_cpu]
    set result [calib::run $loop::segments [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST] $deck]
    set seconds [expr {[children_cpu] - $before}]
    lassign [measure::ngspice_usage [read_file [file rootname $deck].log]] - size
    dict set usage calib [list $seconds $size]
    return [capture_figures $result [decode $result]]
}

# Leading edge, hold and cal_fail that the logic decodes from a calibration's word
proc blocks::decode {result} {
    if {![dict exists $result word]} {
        return {}
    }
    return [loop::logic capdec_cli +word=[dict get $result word] +offset=$loop::hold_offset]
}

# Capture figures of a calibration result and its decoded word
proc blocks::capture_figures {result decoded} {
    if {[dict exists $result timing_error]} {
        error "the calibration deck gave no round trip: [dict get $result timing_error]"
    }
    if {![dict exists $result word]} {
        error "the calibration deck holds no capture"
    }
    foreach name {n cal_fail hold} {
        if {![dict exists $decoded $name] || ![string is integer -strict [dict get $decoded $name]]} {
            error "the capture decoder gave no $name for word [dict get $result word]"
        }
    }
    if {[dict get $decoded cal_fail]} {
        error "the calibration failed at [dict get $result segments] segments (word [dict get $result word])"
    }

    set capture [dict create n [dict get $decoded n] hold [dict get $decoded hold]]
    foreach name {channel_ps round_trip_ps tap_ps} {
        dict set capture $name [dict get $result $name]
    }
    return $capture
}

# Controller cycles from a step to the next decision, from the logic
# Every SETTLE in the logic must agree, since the product and the loop's
# co-simulated controller take their decisions from the same count.
proc blocks::decision_cycles {} {
    variable root
    set counts {}
    foreach path [lsort [glob -nocomplain -directory [file join $root rtl] *.sv]] {
        foreach {match cycles} [regexp -all -inline {(?:localparam|parameter)\s+(?:int\s+)?SETTLE\s*=\s*([0-9]+)\s*[;,)]} [read_file $path]] {
            lappend counts $cycles
        }
    }
    set counts [lsort -unique -integer $counts]
    if {[llength $counts] == 0} {
        error "no SETTLE in the logic"
    }
    if {[llength $counts] > 1} {
        error "the logic holds more than one SETTLE: [join $counts {, }]"
    }
    return [lindex $counts 0]
}

# Start the line jitter in its own folder beside the block decks
# Its decks are built as the jitter bench builds them, and run here.
proc blocks::start_line_jitter {folder} {
    variable root
    set place [file join $folder line_jitter]
    file mkdir $place
    return [open "|[list tclsh [file join $root scripts jitter.tcl] line $place 2>@ stderr]" r]
}

# Wait for the line jitter, keep its decks' usage and return it in ps
proc blocks::finish_line_jitter {job} {
    variable usage
    set output [read $job]
    if {[catch {close $job} message]} {
        error "the line jitter failed: $message"
    }
    set printed [dict create]
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = ([0-9.eE+-]+)$} $line -> name value] || ![string is double -strict $value]} {
            error "the line jitter printed a garbled line: \"$line\""
        }
        dict set printed $name $value
    }
    foreach deck {line_jitter_tran line_jitter_noise} {
        foreach part {cpu_s memory_mb} {
            if {![dict exists $printed ${deck}_$part]} {
                error "the line jitter printed no ${deck}_$part"
            }
        }
        dict set usage $deck [list [dict get $printed ${deck}_cpu_s] [dict get $printed ${deck}_memory_mb]]
    }
    if {![dict exists $printed line_jitter_ps]} {
        error "the line jitter printed no line_jitter_ps"
    }
    return [dict get $printed line_jitter_ps]
}

# Measure every block and return the parameters and the runs' usage
proc blocks::parameters {folder} {
    set cells [file join $folder short_cells.spice]
    short_cells $cells $blocks::units
    set jitter [start_line_jitter $folder]
    try {
        set line [measure_line $folder $cells]
        set channel [measure_channel $folder]
        set pd [measure_pd $folder]
        set pd_noise [measure_pd_noise $folder [expr {[dict get $pd source_offset_ps] * 1e-12}]]
        set ring [measure_ring $folder]
        set tap [dict get $line tap_ps]
        set predly_units [expr {round([dict get $channel predly_ps] / (2 * $tap))}]
        set capture [measure_capture $folder]
    } on error {message options} {
        catch {close $jitter}
        return -options $options $message
    }
    set line_jitter [finish_line_jitter $jitter]

    # Steps of the cdl: unit 1 is odd and unit 2 even, from codes 8 to 24
    set cdl [dict get $line cdl_ps]
    set mirror [dict get $line mirror_ps]
    set values [dict create]
    dict set values tap_ps $tap
    dict set values predly_units $predly_units
    dict set values coarse_even_ps [expr {[dict get $cdl 24] - [dict get $cdl 16]}]
    dict set values coarse_odd_ps [expr {[dict get $cdl 16] - [dict get $cdl 8]}]
    foreach {prefix first} {fine_ps_ 16 fine_odd_ps_ 8} {
        foreach size [fine_steps $cdl $first] step {1 2 3 4 5 6 7 8} {
            dict set values $prefix$step $size
        }
    }
    dict set values mirror_quarter_ps [expr {([dict get $mirror 24] - [dict get $mirror 8]) / 16.0}]
    dict set values insertion_ps [expr {[dict get $line refbuf_ps] + [dict get $cdl 0] + [dict get $mirror 0] + [dict get $line fbbuf_ps]}]
    dict set values driver_ps [expr {[dict get $channel driver_out_ps] + [dict get $channel receiver_ps]}]
    dict set values die2_turn_ps [dict get $channel die2_turn_ps]
    dict set values pd_offset_ps [dict get $pd offset_ps]
    dict set values pd_aperture_ps [dict get $pd aperture_ps]
    dict set values decision_cycles [decision_cycles]
    dict set values ring_mhz [dict get $ring freq_mhz]
    dict set values line_jitter_ps $line_jitter
    foreach name {capture_start_ps capture_tap_ps capture_skew_ps capture_stop_ps} {
        dict set values $name [dict get $channel $name]
    }

    # Names beyond the shared set
    dict set values refbuf_ps [dict get $line refbuf_ps]
    foreach name {driver_out_ps segment_fwd_ps segment_rev_ps pulse_width_ps dir_delay_ps dir_buffer_ps
            receiver_ps die2_fwd_ps predly_ps} {
        dict set values $name [dict get $channel $name]
    }
    dict set values coarse_unit0_ps [expr {[dict get $cdl 8] - [dict get $cdl 0]}]
    dict set values cdl_zero_ps [dict get $cdl 0]
    dict set values mirror_zero_ps [dict get $mirror 0]
    dict set values fbbuf_ps [dict get $line fbbuf_ps]
    dict set values pd_hysteresis_ps [dict get $pd hysteresis_ps]
    dict set values pd_noise_ps $pd_noise

    # Own capture of the channel deck, and the transistor calibration that the model is compared with
    foreach name {capture_deck_edge capture_deck_trip_ps} {
        dict set values $name [dict get $channel $name]
    }
    foreach name {channel_ps round_trip_ps tap_ps n hold} {
        dict set values calib_$name [dict get $capture $name]
    }

    return [list $values $blocks::usage]
}

# Write the parameter file
proc blocks::write_parameters {path values} {
    set lines [list "# nagskew block parameters at [env SIGNOFF_CORNER], measured by blocks::parameters"]
    dict for {name value} $values {
        if {$name in {predly_units decision_cycles calib_n calib_hold capture_deck_edge}} {
            lappend lines "$name = $value"
        } else {
            lappend lines [format "%s = %.3f" $name $value]
        }
    }
    write_file $path $lines
}

# Measure into a folder, write parameters.txt there and print each deck's cost
proc blocks::main {folder} {
    file mkdir $folder
    say "measuring the blocks at [env SIGNOFF_CORNER] in $folder"
    lassign [parameters $folder] values usage
    write_parameters [file join $folder parameters.txt] $values
    dict for {name figures} $usage {
        measure::print_cost blocks_$name {*}$figures
    }
}

# Line enables come from the loop bench's code map, and the detector's noise
# is referred to time as the jitter bench refers its stages
if {![namespace exists ::loop]} {
    source [file join $blocks_root scripts loop.tcl]
}
if {![namespace exists ::jitter]} {
    source [file join $blocks_root scripts jitter.tcl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/blocks.tcl FOLDER"
        exit 2
    }
    if {[catch {blocks::main [lindex $argv 0]} message]} {
        puts stderr "blocks: $message"
        exit 1
    }
}
