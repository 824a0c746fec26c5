# Added random jitter of the clock path

set root [file normalize [file dirname [file dirname [info script]]]]
# Name the namespace first, since loop.tcl loads blocks.tcl, which loads this file
namespace eval jitter {}
if {![namespace exists ::loop]} {
    source [file join $root scripts loop.tcl]
}

namespace eval jitter {
    variable root
    variable period 1.25e-9
    # Time steps a period and reference cycles of the transient
    variable steps 200
    variable cycles 9
    # Reference edge that is followed through the path, counted from 1
    variable launch 4
    # Turn unit of the a branch at the longest code that the loop holds
    # (code 495: a turns at unit 62 with 7 of 8 drivers, b at unit 61 with 1)
    variable turn_unit 62
    # The bench line has nine units; a turns at 6 and b at 5, as 62 and 61 do
    variable short_units 8
    variable short_turn_a 6
    variable short_turn_b 5
    # Code of those turns and that weight, whose enables the bench line takes
    variable short_code 47
    variable weight {1 0 0 0 0 0 0 0}
    # Lower end of the jitter band and the noise sweep
    # The band's upper end is half the reference frequency, where the edges
    # sample the noise, so it takes no setting of its own.
    variable band_low 1e4
    variable sweep_high 1e10
    variable points_per_decade 4
    # Peak memory of each run in MB, with margin
    variable megabytes 1500
    # Noise decks run side by side: the line jitter's, and the other cases
    # cut into the rest
    variable noise_decks 4
    # Loop code and mirror hold of line_jitter_ps when the caller gives none
    # Maintain holds codes up to 495, and calibration holds the mirror at
    # 2N + 1 with N below 62, so these give the longest path to the detector.
    variable loop_code 495
    variable loop_hold 123
}
set jitter::root $root

proc jitter::say {text} {
    puts stderr "jitter: $text"
    flush stderr
}

proc jitter::env {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set; run this bench through signoff"
    }
    return $::env($name)
}

interp alias {} jitter::write_file {} loop::write_file
interp alias {} jitter::numbered {} loop::numbered

proc jitter::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Stages of the path
#
# Each stage is {name group node devices count}: the node that it switches,
# its MOSFETs as instance paths, and how many such stages one clock edge
# passes at the longest code. Stages of the line stand for every unit of
# their kind, split by edge polarity.
proc jitter::stages {} {
    variable turn_unit
    set counts [unit_counts $turn_unit]
    set list [list \
        [list refbuf_mid refbuf xrefbuf.mid [prefixed xrefbuf {xn1 xp1}] 1] \
        [list refbuf_out refbuf ref [prefixed xrefbuf {xn2 xp2}] 1]]
    foreach stage [line_stages xcdl line_out] {
        lappend list [concat $stage [dict get $counts [lindex $stage 0]]]
    }
    lappend list \
        [list txdrv_up txdrv xtxdrv.upg [prefixed xtxdrv {xua1 xua2 xub xuc xun1 xun2 xun3 xun4}] 1] \
        [list txdrv_down txdrv xtxdrv.dng [prefixed xtxdrv {xda1 xda2 xda3 xdb xdn1 xdn2 xdn3 xdn4}] 1] \
        [list txdrv_out txdrv chan0 [prefixed xtxdrv {xop xon}] 1] \
        [list rx2_mid rx2 xrx2.yb [prefixed xrx2 {xap xan}] 1] \
        [list rx2_out rx2 die2_rx [prefixed xrx2 {xbp xbn}] 1] \
        [list dly2_first dly2 xdly2.s1 [prefixed xdly2 {xsi1p xsi1n}] 1] \
        [list dly2_even dly2 xdly2.s2 [prefixed xdly2 {xsi2p xsi2n}] 8] \
        [list dly2_odd dly2 xdly2.s3 [prefixed xdly2 {xsi3p xsi3n}] 8] \
        [list dly2_last dly2 xdly2.m [prefixed xdly2 {xsi18p xsi18n}] 1] \
        [list dly2_mid dly2 xdly2.mb [prefixed xdly2 {xep xen}] 1] \
        [list dly2_out dly2 die2_fwd [prefixed xdly2 {xfp xfn}] 1] \
        [list obuf_mid obuf xobuf.m [prefixed xobuf {xap xan}] 1] \
        [list obuf_out obuf clk_die2 [prefixed xobuf {xbp xbn}] 1]
    return $list
}

# Stages of one bench line (cdl or mirror), as {name group node devices}
# The line turns at unit 6, so units 2 and 3 stand for the two parities.
proc jitter::line_stages {cell out} {
    set line $cell.xline
    set nand {xnfa xnfb xpfa xpfb}
    set turn {xntaa xntab xptaa xptab}
    set back {xnraa xnrab xpraa xprab}
    set drivers {}
    foreach branch {a b} {
        for {set index 0} {$index < 8} {incr index} {
            foreach device {xpd xpe xne xnd} {
                lappend drivers ${device}_$branch$index
            }
        }
    }
    return [list \
        [list mux_pick mux $cell.pick_in [prefixed $cell {xpint xpinb xnint xninb}]] \
        [list mux_line mux $cell.lin [prefixed $cell {xplinx xpliny xnlinx1 xnliny1 xnliny2 xnlinx2}]] \
        [list forward_odd forward $line.f3 [prefixed $line.xu2 $nand]] \
        [list forward_even forward $line.f4 [prefixed $line.xu3 $nand]] \
        [list turn turn $line.xu6.ta [prefixed $line.xu6 $turn]] \
        [list return_turn return $line.ra6 [prefixed $line.xu6 $back]] \
        [list return_odd return $line.ra3 [prefixed $line.xu3 $back]] \
        [list return_even return $line.ra2 [prefixed $line.xu2 $back]] \
        [list return_out return $cell.a [prefixed $line.xu0 $back]] \
        [list interp_mix interp $cell.xmix.mix [prefixed $cell.xmix $drivers]] \
        [list interp_sharp interp $cell.xmix.sharp [prefixed $cell.xmix {xns1 xps1}]] \
        [list interp_sharpb interp $cell.xmix.sharpb [prefixed $cell.xmix {xns2 xps2}]] \
        [list interp_out interp $out [prefixed $cell.xmix {xno2 xpo2}]]]
}

# Turn unit of the branch that an edge is followed through at a line code
# A code turns one branch at unit code div 8 and gives the other, a unit
# further, code mod 8 of the eight drivers. The further branch is taken
# whenever it drives at all, which bounds the mixed edge's noise from above.
proc jitter::turn_of_code {code} {
    if {![string is integer -strict $code] || $code < 0} {
        error "turn_of_code: \"$code\" is not a line code"
    }
    set turn [expr {$code / 8 + ($code % 8 > 0)}]
    if {$turn > 63} {
        error "turn_of_code: code $code turns past unit 63"
    }
    return $turn
}

# Stages of each line kind that one edge passes with a turn at a unit
proc jitter::unit_counts {turn} {
    if {![string is integer -strict $turn] || $turn < 0 || $turn > 63} {
        error "unit_counts: \"$turn\" is not a turn unit"
    }
    set counts [dict create mux_pick 1 mux_line 1]
    dict set counts forward_odd [expr {$turn - $turn / 2}]
    dict set counts forward_even [expr {$turn / 2}]
    dict set counts turn 1
    dict set counts return_turn [expr {min($turn, 1)}]
    dict set counts return_odd [expr {$turn / 2}]
    dict set counts return_even [expr {max(0, $turn - 1 - $turn / 2)}]
    dict set counts return_out 1
    foreach name {interp_mix interp_sharp interp_sharpb interp_out} {
        dict set counts $name 1
    }
    return $counts
}

proc jitter::prefixed {path names} {
    return [lmap name $names {string cat $path . $name}]
}

# Nodes one edge crosses in order, from the reference pin to clk_die2
proc jitter::path {} {
    set nodes [concat {clk_ref xrefbuf.mid ref} [line_path xcdl] line_out xtxdrv.dng chan0 chan1 xrx2.yb die2_rx]
    for {set stage 1} {$stage <= 17} {incr stage} {
        lappend nodes xdly2.s$stage
    }
    lappend nodes xdly2.m xdly2.mb die2_fwd xobuf.m clk_die2
    return $nodes
}

# Nodes of one bench line from its input mux to its interpolator's last inner node
proc jitter::line_path {cell} {
    variable short_turn_a
    set nodes [list $cell.pick_in $cell.lin]
    for {set unit 1} {$unit <= $short_turn_a} {incr unit} {
        lappend nodes $cell.xline.f$unit
    }
    lappend nodes $cell.xline.xu$short_turn_a.ta
    for {set unit $short_turn_a} {$unit >= 1} {incr unit -1} {
        lappend nodes $cell.xline.ra$unit
    }
    lappend nodes $cell.a $cell.xmix.mix $cell.xmix.sharp $cell.xmix.sharpb
    return $nodes
}

# Select and weight state of one bench line, and its idle ends
proc jitter::line_state {cell} {
    variable short_units
    set nodes [list $cell.b $cell.xline.f$short_units $cell.xline.ra7 $cell.xline.rb7]
    for {set unit 0} {$unit < $short_units} {incr unit} {
        lappend nodes $cell.xline.xu$unit.ta $cell.xline.xu$unit.tb $cell.xline.sel_a$unit $cell.xline.sel_b$unit \
            $cell.tap$unit
        if {$unit > 0} {
            lappend nodes $cell.xline.rb$unit
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend nodes $cell.wq$bit $cell.weight$bit $cell.weight_b$bit
    }
    lappend nodes $cell.both_b $cell.wclk
    return $nodes
}

# Nodes held at their transient values in the noise runs
# Every switching or static node of the bench's signal path and the select
# and weight state, so that each bistable element keeps its transient state
proc jitter::held {} {
    set nodes [concat [path] xtxdrv.upg [line_state xcdl] die2_oe]

    # The segment's line and repeater, since a DC point has no RC delay
    foreach node {l1 l2 l3 l4 m fu fd} {
        lappend nodes xchseg1.$node
    }
    return [lsort -unique $nodes]
}

# Supply of a node: die 2 nodes swing to vdd2
proc jitter::die2 {node} {
    return [regexp {^(xrx2|xdly2|xobuf|die2_|clk_die2)} $node]
}

# Bench line: nine units of the line's own cells with their latches
# It keeps the port list of the full line, so the cdl cell takes it in place
# of the 65 units, and the unused ports stay open.
proc jitter::short_line {} {
    variable short_units
    set ports [concat in rst_b [numbered turn_a 64] [numbered turn_b 64] a b [numbered tap 64] [numbered fen 16] vpwr vss]
    set lines [list ".subckt line $ports"]
    for {set unit 0} {$unit < $short_units} {incr unit} {
        set fin [expr {$unit == 0 ? "in" : "f$unit"}]
        set ra_out [expr {$unit == 0 ? "a" : "ra$unit"}]
        set rb_out [expr {$unit == 0 ? "b" : "rb$unit"}]
        if {$unit == $short_units - 1} {
            set ra_in vss
            set rb_in vpwr
        } else {
            set ra_in ra[expr {$unit + 1}]
            set rb_in rb[expr {$unit + 1}]
        }
        lappend lines "xu$unit $fin f[expr {$unit + 1}] $ra_in $ra_out $rb_in $rb_out sel_a$unit sel_b$unit fen[expr {$unit / 4}] tap$unit vpwr vss ldu"
    }
    lappend lines "xspare f$short_units spare_f vss spare_ra vpwr spare_rb vss vss vss spare_tap vpwr vss ldu"
    for {set unit 0} {$unit < $short_units} {incr unit} {
        lappend lines \
            "xla$unit turn_a$unit tap$unit rst_b sel_a$unit selb_a$unit vpwr vss latch" \
            "xlb$unit turn_b$unit tap$unit rst_b sel_b$unit selb_b$unit vpwr vss latch" \
            "cw_tap$unit tap$unit vss 1f"
    }
    lappend lines "cw_rst rst_b vss 150f" ".ends line"
    return $lines
}

# Circuit common to both runs, with the reference source given
# The noise runs leave out the detector and divider on ref. Their dynamic
# nodes float in a DC point with the clock stopped, which kept the operating
# point from converging at the slow corner, and ref is held anyway.
proc jitter::circuit {source {loads 1}} {
    variable short_units
    variable short_turn_a
    variable short_turn_b
    variable weight
    variable short_code
    set turn_a [lrepeat 64 0]
    set turn_b [lrepeat 64 0]
    lset turn_a $short_turn_a vpwr
    lset turn_b $short_turn_b vpwr
    set weights [lmap bit $weight {expr {$bit ? "vpwr" : "0"}}]
    set lines [concat [loop::include_lines cdl] [short_line] [loop::supply_lines] [loop::reference_lines $source]]
    if {$loads} {
        lappend lines "xpd ref 0 early vpwr 0 pd" "xdiv8 ref rst_b clk8 vpwr 0 div8"
    }
    lappend lines \
        "xcdl ref rst_b $turn_a $turn_b $weights [loop::enable_ties $short_code] line_out vpwr 0 cdl" \
        "xtxdrv line_out 0 vpwr 0 chan0 chan_rx vpwr 0 txdrv" \
        "xchseg1 chan0 chan1 0 vrep vpwr 0 chseg" \
        {*}[loop::die2_lines chan1 0]
    return $lines
}

# Transient of the path at the longest code, reset released at the start
proc jitter::transient_deck {path} {
    variable period
    variable steps
    variable cycles
    set half [expr {$period / 2 - 50e-12}]
    set stop [expr {0.2e-9 + $cycles * $period}]
    set step [expr {$period / $steps}]
    set nodes [held]
    set lines [list "* nagskew jitter path, transient" \
        {*}[circuit "vsource source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)"] \
        "vreset rst_b 0 pwl(0 0 0.1n 0 0.15n {vdd})" \
        ".options method=trap klu" \
        ".save [lmap node $nodes {string cat v( $node )}]" \
        ".tran $step $stop 0 $step" \
        ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node $nodes {string cat v( $node )}]" \
        ".endc" ".end"]
    write_file $path $lines
    return $nodes
}

# Start ngspice on a deck through the memory queue
# The pipe is opened for writing because ngspice's output goes to the log,
# and Tcl cannot read a pipe whose output is redirected.
proc jitter::start {deck} {
    variable root
    variable megabytes
    set deck [file normalize $deck]
    set log [file rootname $deck].log
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {open "|[list tclsh [file join $root scripts memory.tcl] $megabytes \
        /usr/bin/time -f "cpu_seconds %U %S" ngspice -b [file tail $deck] >& $log]" w} job]
    cd $here
    if {$failed} {
        error "ngspice could not start on $deck: $job"
    }
    return [list $job $deck]
}

# Wait for one run to end and return its log
proc jitter::finish {run} {
    lassign $run job deck
    set log [file rootname $deck].log
    if {[catch {close $job} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open input file|no such vector|cannot alter} $line]} {
            error "ngspice reported '$line' in $log"
        }
    }
    return $text
}

# CPU seconds and peak memory in MB of one run, from its log
# The CPU is GNU time's user and system time, because ngspice's own analysis
# time covers only the last analysis of a control section.
proc jitter::usage {log} {
    set lines [regexp -all -inline -line {^cpu_seconds.*$} $log]
    if {[llength $lines] != 1} {
        error "expected one cpu_seconds line in the ngspice log, found [llength $lines]"
    }
    set line [string trimright [lindex $lines 0]]
    if {![regexp {^cpu_seconds (\S+) (\S+)$} $line -> user system]
            || ![string is double -strict $user] || ![string is double -strict $system]
            || $user < 0 || $system < 0} {
        error "garbled time line \"$line\" in the ngspice log"
    }
    if {![regexp {Maximum ngspice program size =\s*(\S+) MB} $log -> size] || ![string is double -strict $size]} {
        error "no program size in the ngspice log"
    }
    return [list [expr {$user + $system}] $size]
}

# Cases in time order, cut into runs of consecutive cases of nearly equal count
# Consecutive cases keep each deck's holds moving little from one case to
# the next, as in a single deck.
proc jitter::batches {cases count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "batches: the deck count must be a whole number of one or more, not \"$count\""
    }
    if {![llength $cases]} {
        error "batches: no cases"
    }
    set ordered [lsort -real -command {apply {{x y} {expr {[dict get $x time] < [dict get $y time] ? -1 : 1}}}} $cases]
    set total [llength $ordered]
    set count [expr {min($count, $total)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        set first [expr {$index * $total / $count}]
        set last [expr {($index + 1) * $total / $count - 1}]
        lappend result [lrange $ordered $first $last]
    }
    return $result
}

# Follow one edge through a chain of nodes
#
# Each node's crossing is its first crossing of its level after the previous
# node's. The result is a dict of node to {time direction}.
proc jitter::follow {signals nodes levels start} {
    set result [dict create]
    set after $start
    foreach node $nodes {
        set found {}
        foreach transition [measure::transitions [dict get $signals $node] [dict get $levels $node]] {
            lassign $transition time direction
            if {$time > $after} {
                set found $transition
                break
            }
        }
        if {$found eq ""} {
            error "follow: no crossing of $node after [format %.4g $after] s"
        }
        dict set result $node $found
        set after [lindex $found 0]
    }
    return $result
}

# Slope in V/s at a crossing, from the crossings 10% of the swing either side
proc jitter::slope {signal level swing time} {
    set below [expr {$level - 0.1 * $swing}]
    set above [expr {$level + 0.1 * $swing}]
    set nearest {}
    foreach edge_level [list $below $above] {
        set best {}
        foreach crossing [measure::crossings $signal $edge_level both] {
            if {$best eq "" || abs($crossing - $time) < abs($best - $time)} {
                set best $crossing
            }
        }
        if {$best eq "" || abs($best - $time) > 1e-9} {
            error "slope: no crossing of [format %.3f $edge_level] V near [format %.4g $time] s"
        }
        lappend nearest $best
    }
    lassign $nearest t_below t_above
    if {$t_below == $t_above} {
        error "slope: the edge at [format %.4g $time] s is a step"
    }
    return [expr {0.2 * $swing / abs($t_above - $t_below)}]
}

# Report whether a value is a finite number of zero or more
# The kit's thick-oxide nfet fully on reads negative thermal noise, and
# ngspice may print nan for it, so either fails the stage.
proc jitter::non_negative {value} {
    if {![string is double -strict $value] || [catch {expr {$value >= 0 && $value < 1e300}} ok]} {
        return 0
    }
    return $ok
}

# Timing variance of one stage, in s^2
#
# The stage's noise current at its output node (A^2/Hz, from .noise at the
# edge's bias point) is integrated by the edge for the time the output takes
# from its rail to the crossing, window = (swing/2)/slope, and divided by
# the current that moves the node there. The window's response is taken as a
# single pole, T^2/(1 + (pi f T)^2), which has the window's low-frequency
# gain and its white-noise area. The clock samples the result once a period,
# so noise above half the reference frequency folds into the band: the
# integral runs from the band's lower end to the top of the sweep, plus the
# pole's exact tail for a white density beyond it.
proc jitter::variance {frequencies densities window current {low 1e4}} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "variance: need matching frequency and density lists of two or more points"
    }
    if {$window <= 0 || $current == 0} {
        error "variance: window and current must be non-zero"
    }
    if {[lindex $frequencies 0] > $low} {
        error "variance: the sweep starts above [format %g $low] Hz"
    }

    # Integrate f g(f) over ln f, which is exact for a 1/f density
    set total 0.0
    set previous {}
    foreach frequency $frequencies density $densities {
        if {![non_negative $density]} {
            error "variance: bad noise density \"$density\" at $frequency Hz"
        }
        if {$previous ne "" && $frequency <= [lindex $previous 0]} {
            error "variance: frequencies must rise"
        }
        set weighted [expr {$frequency * $density * $window * $window / (1 + pow(acos(-1) * $frequency * $window, 2))}]
        if {$previous ne ""} {
            lassign $previous f0 g0
            if {$frequency > $low} {
                set from [expr {max($f0, $low)}]
                set g_from [expr {$f0 >= $low ? $g0 : $g0 + ($weighted - $g0) * log($from / $f0) / log($frequency / $f0)}]
                set total [expr {$total + 0.5 * ($g_from + $weighted) * log($frequency / $from)}]
            }
        }
        set previous [list $frequency $weighted]
    }
    set top [lindex $frequencies end]
    set pi [expr {acos(-1)}]
    set tail [expr {[lindex $densities end] * $window / $pi * ($pi / 2 - atan($pi * $top * $window))}]
    return [expr {($total + $tail) / ($current * $current)}]
}

# Quadrature sum of stage variances with their counts, in s^2
proc jitter::total {results {group {}}} {
    set sum 0.0
    foreach result $results {
        if {$group ne "" && [dict get $result group] ne $group} {
            continue
        }
        set sum [expr {$sum + [dict get $result count] * [dict get $result variance]}]
    }
    return $sum
}

# Device model of every MOSFET in the cells, by subcircuit and instance
proc jitter::models {files} {
    set map [dict create]
    foreach file $files {
        set cell {}
        foreach line [split [read_file $file] \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set cell [string tolower $name]
            } elseif {[regexp -nocase {^\s*\.ends} $line]} {
                set cell {}
            } elseif {$cell ne "" && [regexp -nocase {^\s*(x\S+)\s.*\s(sky130_fd_pr__[np]fet_\w+)} $line -> instance model]} {
                dict set map $cell [string tolower $instance] [string tolower $model]
            }
        }
    }
    return $map
}

# Noise vector of one device path, such as xcdl.xline.xu2.xnfa
proc jitter::noise_vector {models path} {
    set parts [split $path .]
    set instance [lindex $parts end]
    set parent [lindex $parts end-1]
    set cells {xrefbuf refbuf xcdl cdl xline line xmix interp xtxdrv txdrv xrx2 rx2 xdly2 dly2 xobuf obuf}
    if {[regexp {^xu[0-9]+$} $parent]} {
        set cell ldu
    } elseif {[dict exists $cells $parent]} {
        set cell [dict get $cells $parent]
    } else {
        error "noise_vector: no cell for $path"
    }
    if {![dict exists $models $cell $instance]} {
        error "noise_vector: $instance is not a MOSFET of $cell"
    }
    return "onoise.m.$path.m[dict get $models $cell $instance]"
}

# Noise deck: the circuit held at each stage's crossing, one .noise a stage
#
# Every held node is tied to a DC source through a kit poly resistor (about
# 100 ohm). Three passes move each source until its node sits at the
# transient's value, because the circuit pushes the edge's currents into
# the holds. The stage's own node is held the same way, so the noise of its
# devices flows into that resistor, and the probe current source gives the
# node's impedance to refer it back to a current. The cases are taken in the
# order given, which batches makes the time order.
#
# An operating point that fails plain Newton goes straight to source
# stepping (gminsteps=0). At ff_n40C_1v89 nearly every point needs a
# stepping, and gmin stepping took 27% more CPU for the same spectra.
proc jitter::noise_deck {path cases nodes models} {
    variable band_low
    variable sweep_high
    variable points_per_decade
    set lines [list "* nagskew jitter path, noise at the edges' bias points" \
        {*}[circuit "vsource source 0 dc 0" 0] \
        "vreset rst_b 0 dc {vdd}" \
        ".options sparse gminsteps=0"]
    set index 0
    foreach node $nodes {
        lappend lines "vhold$index hold$index 0 dc 0" \
            "xhold$index hold$index $node 0 sky130_fd_pr__res_high_po_5p73 l=0.3"
        incr index
    }
    set probes [lsort -unique [lmap case $cases {dict get $case node}]]
    foreach node $probes {
        lappend lines "iprobe[lsearch $nodes $node] 0 $node dc 0 ac 1"
    }
    lappend lines ".control"
    set count [llength $nodes]
    set reference [lsearch $nodes clk_ref]
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "let source$index = 0" "let seen$index = 0" "let last_source$index = 0" "let last_seen$index = 0" \
            "let gain$index = 1"
    }
    lappend lines "let held_current = 0" "let worst = 0"

    # Reset only the holds of the nodes that switched since the case before
    # (an alter costs about 12 ms)
    set previous {}
    foreach case $cases {
        set targets [dict get $case targets]
        set probe [lsearch $nodes [dict get $case node]]
        lappend lines "alter vsource dc = [lindex $targets $reference]"
        for {set index 0} {$index < $count} {incr index} {
            set target [lindex $targets $index]
            if {$previous eq "" || abs($target - [lindex $previous $index]) > 5e-4} {
                lappend lines "let source$index = $target" "let last_source$index = $target - 1" \
                    "let last_seen$index = $target - 1" "alter vhold$index dc = \$&source$index"
            }
        }
        set previous $targets

        # Move the source of every node that misses by more than 0.5 mV by the
        # error over the node's gain from its source, measured from the two
        # settings before (a secant step, kept within 0.1 to 1.2). A source
        # stays within 0.5 V of its target, because a wild setting stops the
        # operating point from converging at the slow corner.
        for {set pass 0} {$pass < 3} {incr pass} {
            lappend lines "op"
            for {set index 0} {$index < $count} {incr index} {
                lappend lines "let const.seen$index = v([lindex $nodes $index])"
            }
            lappend lines "setplot const"
            for {set index 0} {$index < $count} {incr index} {
                set target [lindex $targets $index]
                lappend lines "if abs($target - seen$index) > 5e-4" \
                    "let gain$index = min(max((seen$index - last_seen$index + 1e-5) / (source$index - last_source$index + 1e-5), 0.1), 1.2)" \
                    "let last_seen$index = seen$index" "let last_source$index = source$index" \
                    "let source$index = source$index + ($target - seen$index) / gain$index" \
                    "let source$index = min(max(source$index, [expr {$target - 0.5}]), [expr {$target + 0.5}])" \
                    "alter vhold$index dc = \$&source$index" "end"
            }
            lappend lines "destroy all"
        }

        # Check every hold against the transient
        set name [dict get $case name]
        lappend lines "op"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let const.seen$index = v([lindex $nodes $index])"
        }
        lappend lines "let const.held_current = i(vhold$probe)" "setplot const" "let worst = 0"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "let worst = max(worst, abs(seen$index - [lindex $targets $index]))"
        }
        lappend lines "echo \"held $name \$&held_current \$&worst\"" "destroy all"
        set vectors [lmap device [dict get $case devices] {noise_vector $models $device}]
        lappend lines \
            "noise v([dict get $case node]) iprobe$probe dec $points_per_decade $band_low $sweep_high 1" \
            "setplot noise1" \
            "wrdata noise_$name.txt onoise_spectrum inoise_spectrum $vectors" \
            "destroy noise1 noise2" "setplot const"
    }
    lappend lines "rusage all" ".endc" ".end"
    write_file $path $lines
}

# Read one stage's noise file into frequencies and its devices' current density
proc jitter::stage_density {path devices} {
    set names [concat total_voltage total_current $devices]
    set signals [measure::read_wrdata $path $names]
    set frequencies [dict get $signals total_voltage time]
    set voltages [dict get $signals total_voltage value]
    set currents [dict get $signals total_current value]
    set densities {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set impedance [expr {[lindex $voltages $index] / [lindex $currents $index]}]
        set sum 0.0
        foreach device $devices {
            set value [lindex [dict get $signals $device value] $index]
            if {![non_negative $value]} {
                error "stage_density: $device gives a noise density of \"$value\" in $path"
            }
            set sum [expr {$sum + $value * $value}]
        }
        lappend densities [expr {$sum / ($impedance * $impedance)}]
    }
    return [list $frequencies $densities]
}

# Line jitter that the detector sees
#
# The detector compares a rising fb edge with the rising ref edge that
# arrives with it. That fb edge left refbuf a loop delay (several periods)
# earlier and then passed the cdl at the loop's code, the mirror at its hold
# and fbbuf. refbuf is the only stage on both sides, but it carries the two
# edges at different times, and its noise at instants that far apart is
# uncorrelated. Its variance therefore counts twice and nothing cancels.
# That is exact for white noise, which dominates, and errs high for the part
# of its flicker noise that the two edges share.
#
# fbbuf is a refbuf with copies of refbuf's loads, and the mirror is the
# cdl's own mux, line and interpolator, so the jitter path's rising-edge
# stages of refbuf and the cdl stand for them. The mirror takes the cdl's
# stages with the hold's counts.

# Cases of the jitter path that the line jitter needs: refbuf and the cdl on the rising edge
proc jitter::line_cases {cases} {
    return [lmap case $cases {
        expr {[dict get $case polarity] eq "rise" && [dict get $case group] in {refbuf mux forward turn return interp}
            ? $case : [continue]}
    }]
}

# Variance in s^2 of fb against ref, by block and in total
#
# The variances are a dict of the jitter path's stage names (refbuf_mid,
# refbuf_out and the cdl's stages) to the variance of one such stage on the
# rising edge. refbuf counts twice and once more for fbbuf, the cdl's stages
# by the loop code's turn and again, for the mirror, by the hold's turn.
proc jitter::detector_variance {variances code hold} {
    set line [lmap stage [line_stages xcdl line_out] {lindex $stage 0}]
    set expected [concat refbuf_mid refbuf_out $line]
    foreach name $expected {
        if {![dict exists $variances $name]} {
            error "detector_variance: no variance for stage $name"
        }
        set value [dict get $variances $name]
        if {![non_negative $value]} {
            error "detector_variance: stage $name has a variance of \"$value\""
        }
    }
    foreach name [dict keys $variances] {
        if {$name ni $expected} {
            error "detector_variance: $name is not a stage of ref or fb"
        }
    }

    set buffer [expr {[dict get $variances refbuf_mid] + [dict get $variances refbuf_out]}]
    set result [dict create refbuf [expr {2 * $buffer}] cdl 0.0 mirror 0.0 fbbuf $buffer]
    foreach {block code_of_block} [list cdl $code mirror $hold] {
        set counts [unit_counts [turn_of_code $code_of_block]]
        foreach name $line {
            dict set result $block [expr {[dict get $result $block] + [dict get $counts $name] * [dict get $variances $name]}]
        }
    }
    dict set result total [tcl::mathop::+ {*}[dict values $result]]
    return $result
}

# Start one deck through the reuse store, beside others
# GNU time wraps the store's lock and fill, so its file holds the CPU of
# the run, or next to none when a kept run is copied.
proc jitter::reuse_start {deck} {
    variable megabytes
    set deck [file normalize $deck]
    set usage [file rootname $deck].usage
    file delete $usage
    set command [list /usr/bin/time -o $usage -f "cpu_seconds %U %S" {*}[reuse::fill_command $deck $megabytes]]
    if {[catch {open "|$command 2>@stderr" r} job]} {
        error "ngspice could not start on $deck: $job"
    }
    return [list $job $deck $usage]
}

# Wait for one reused or fresh run and return {log seconds megabytes}
# A copied run costs no memory here, so its peak is given as zero.
proc jitter::reuse_finish {run} {
    lassign $run job deck usage
    set log [file rootname $deck].log
    set reply [string trim [read $job]]
    if {[catch {close $job} message]} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    if {![file exists $log]} {
        error "no log of $deck"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open input file|no such vector|cannot alter} $line]} {
            error "ngspice reported '$line' in $log"
        }
    }
    lassign [usage "[read_file $usage]\n$text"] seconds megabytes
    if {[reuse::copied $deck $reply]} {
        set megabytes 0
    }
    return [list $text $seconds $megabytes]
}

# Run decks side by side through the reuse store, in the order given
proc jitter::reuse_all {decks} {
    set runs {}
    set errors {}
    foreach deck $decks {
        if {[catch {reuse_start $deck} run]} {
            lappend errors $run
            break
        }
        lappend runs $run
    }
    set results {}
    foreach run $runs {
        if {[catch {reuse_finish $run} result]} {
            lappend errors $result
        }
        lappend results $result
    }
    if {[llength $errors]} {
        error [join $errors "; "]
    }
    return $results
}

# Transient of the jitter path, run or copied, with its followed edges
# Returns a dict of nodes, signals, levels, swings and the rising and
# falling edges. Its cost is printed as line_jitter_tran, because the line
# jitter runs it too.
proc jitter::path_transient {folder} {
    variable launch
    set vdd [env SIGNOFF_VDD]
    set vdd2 [env SIGNOFF_VDD2]

    # Run the path on transistors at the longest code
    say "transient of the path at the longest code"
    set deck [file join $folder jitter_tran.sp]
    set nodes [transient_deck $deck]
    lassign [lindex [reuse_all [list $deck]] 0] log seconds megabytes
    measure::print_cost line_jitter_tran $seconds $megabytes
    set signals [measure::read_wrdata [file rootname $deck].txt $nodes]
    set levels [dict create]
    set swings [dict create]
    foreach node $nodes {
        set swing [expr {[die2 $node] ? $vdd2 : $vdd}]
        dict set swings $node $swing
        dict set levels $node [expr {$swing / 2.0}]
    }

    # Keep die 2's return driver off, as in the loop between calibrations
    set oe [dict get $signals die2_oe]
    if {[tcl::mathfunc::max {*}[dict get $oe value]] > $vdd2 / 2} {
        error "tx2 was enabled during the transient"
    }

    # Follow a rising and a falling reference edge to clk_die2
    set path [path]
    set rises [measure::crossings [dict get $signals clk_ref] [dict get $levels clk_ref] rise]
    if {[llength $rises] < $launch} {
        error "fewer than $launch reference edges in the transient"
    }
    set start [expr {[lindex $rises [expr {$launch - 1}]] - 1e-12}]
    set edges [dict create]
    dict set edges rise [follow $signals $path $levels $start]
    set fall_start [lindex [dict get $edges rise clk_ref] 0]
    set falls [measure::crossings [dict get $signals clk_ref] [dict get $levels clk_ref] fall]
    set fall_time [lindex [lmap time $falls {expr {$time > $fall_start ? $time : [continue]}}] 0]
    dict set edges fall [follow $signals $path $levels [expr {$fall_time - 1e-12}]]
    return [dict create nodes $nodes signals $signals levels $levels swings $swings edges $edges]
}

# Bias point, slope and window of every stage on both edges
# txdrv's pull-up gate is followed from line_out like the pull-down's.
proc jitter::path_cases {run} {
    dict with run {}
    set cases {}
    foreach polarity {rise fall} {
        set crossing_times [dict get $edges $polarity]
        set upg [follow $signals {xtxdrv.upg} $levels [expr {[lindex [dict get $crossing_times line_out] 0]}]]
        dict set crossing_times xtxdrv.upg [dict get $upg xtxdrv.upg]
        lappend cases {*}[edge_cases $signals $crossing_times [stages] $nodes $levels $swings $polarity]
    }
    return $cases
}

# Run the transient and start the noise deck of the line jitter's cases
#
# The deck goes through the reuse store, so a bench at the same corner that
# has run it already gives its run. Returns a dict for line_finish.
proc jitter::line_start {folder} {
    variable root
    set run [path_transient $folder]
    set cases [path_cases $run]
    set line [line_cases $cases]
    set models [models [list [env SIGNOFF_NETLIST] [file join $root cells cdl.spice]]]
    set deck [file join $folder jitter_line_noise.sp]
    noise_deck $deck [lindex [batches $line 1] 0] [dict get $run nodes] $models
    say "line jitter: noise at [llength $line] bias points of refbuf and the cdl"
    return [dict create folder $folder run $run cases $cases line $line models $models job [reuse_start $deck]]
}

# Wait for the line jitter's noise deck and print the line jitter at a code and hold
# Returns a dict of the figure in ps (jitter) and the line cases' results.
proc jitter::line_finish {state code hold} {
    dict with state {}
    lassign [reuse_finish $job] log seconds megabytes
    measure::print_cost line_jitter_noise $seconds $megabytes
    set results [stage_results $line $log $folder $models]

    # Add the stages with the counts of the code and the hold
    set variances [dict create]
    foreach result $results {
        dict set variances [dict get $result stage] [dict get $result variance]
    }
    set sums [detector_variance $variances $code $hold]
    say "line jitter: fb against ref from .noise at the edges' bias points and the edge slopes, cdl at code $code, mirror at $hold"
    foreach block {refbuf cdl mirror fbbuf} {
        puts "line_jitter_${block}_ps = [format %.3f [expr {sqrt([dict get $sums $block]) * 1e12}]]"
    }
    set jitter [expr {sqrt([dict get $sums total]) * 1e12}]
    puts "line_jitter_ps = [format %.3f $jitter]"
    return [dict create jitter $jitter results $results]
}

# Line jitter that the detector sees, in ps, at a loop code and mirror hold
# Runs or copies its decks in the folder and prints their cost and the
# figure. The code and hold default to the longest that the loop holds.
proc jitter::line_jitter {folder {code ""} {hold ""}} {
    variable loop_code
    variable loop_hold
    if {$code eq ""} {
        set code $loop_code
    }
    if {$hold eq ""} {
        set hold $loop_hold
    }
    turn_of_code $code
    turn_of_code $hold
    return [dict get [line_finish [line_start $folder] $code $hold] jitter]
}

# Bias point, slope and window of each stage at one followed edge
# The case names take the prefix given and the edge's polarity.
proc jitter::edge_cases {signals crossing_times stages nodes levels swings polarity {prefix ""}} {
    set cases {}
    foreach stage $stages {
        lassign $stage name group node devices count
        lassign [dict get $crossing_times $node] time direction
        set signal [dict get $signals $node]
        set slope [slope $signal [dict get $levels $node] [dict get $swings $node] $time]
        set targets [lmap held $nodes {format %.5f [measure::value_at [dict get $signals $held] $time]}]
        lappend cases [dict create name $prefix${name}_$polarity stage $name group $group node $node \
            devices $devices count $count polarity $polarity direction $direction time $time \
            slope $slope window [expr {[dict get $levels $node] / $slope}] targets $targets]
    }
    return $cases
}

# Timing variance of every case from its noise file and its bias report
proc jitter::stage_results {cases log folder models} {
    variable band_low
    set results {}
    foreach case $cases {
        set name [dict get $case name]
        if {![regexp -line "^held $name (\\S+) (\\S+)\\s*$" $log -> current error]} {
            error "no bias report for $name in the noise logs"
        }
        if {![string is double -strict $current] || ![string is double -strict $error] || $error > 0.02} {
            error "the holds of $name missed the transient's bias by $error V"
        }
        set vectors [lmap device [dict get $case devices] {noise_vector $models $device}]
        lassign [stage_density [file join $folder noise_$name.txt] $vectors] frequencies densities
        set variance [variance $frequencies $densities [dict get $case window] $current $band_low]
        lappend results [dict merge $case [dict create current $current variance $variance]]
    }
    return $results
}

proc jitter::main {} {
    variable noise_decks
    variable loop_code
    variable loop_hold
    set folder [env SIGNOFF_DIR]

    # Run the path and start the line jitter's deck
    set state [line_start $folder]
    set edges [dict get $state run edges]
    foreach polarity {rise fall} {
        set delay [expr {[lindex [dict get $edges $polarity clk_die2] 0] - [lindex [dict get $edges $polarity clk_ref] 0]}]
        puts "path_delay_${polarity}_ps = [format %.1f [expr {$delay * 1e12}]]"
    }

    # Noise at the other bias points, the decks beside the line jitter's
    set line [dict get $state line]
    set rest [lmap case [dict get $state cases] {expr {$case in $line ? [continue] : $case}}]
    set batches [batches $rest [expr {max(1, $noise_decks - 1)}]]
    say "noise at [llength $rest] more bias points in [llength $batches] decks"
    set runs {}
    set errors {}
    set index 0
    foreach batch $batches {
        set name noise[incr index]
        set deck [file join $folder jitter_$name.sp]
        noise_deck $deck $batch [dict get $state run nodes] [dict get $state models]
        if {[catch {start $deck} run]} {
            lappend errors $run
            break
        }
        lappend runs $name $run
    }

    # Wait for every run before any failure is raised
    if {[catch {line_finish $state $loop_code $loop_hold} finished]} {
        lappend errors $finished
    }
    set logs {}
    foreach {name run} $runs {
        if {[catch {finish $run} log]} {
            lappend errors $log
            continue
        }
        measure::print_cost $name {*}[usage $log]
        lappend logs $log
    }
    if {[llength $errors]} {
        error [join $errors "; "]
    }

    # Refer each stage's noise to time and add the stages in quadrature
    set results [concat [dict get $finished results] \
        [stage_results $rest [join $logs \n] $folder [dict get $state models]]]

    # Print the estimate, its largest groups and the stage table
    say "estimate from .noise at the edges' bias points and the edge slopes; ngspice devices are silent in transient"
    set worst 0.0
    foreach polarity {rise fall} {
        set edge_results [lmap result $results {expr {[dict get $result polarity] eq $polarity ? $result : [continue]}}]
        set rms [expr {sqrt([total $edge_results]) * 1e12}]
        puts "rms_${polarity}_ps = [format %.3f $rms]"
        set worst [expr {max($worst, $rms)}]
        set groups {}
        foreach group {refbuf mux forward turn return interp txdrv rx2 dly2 obuf} {
            set value [expr {sqrt([total $edge_results $group]) * 1e12}]
            puts "${polarity}_${group}_ps = [format %.3f $value]"
            lappend groups [list $group $value]
        }
        set ranked [lsort -real -decreasing -index 1 $groups]
        say "largest contributors to the $polarity edge: [join [lmap item [lrange $ranked 0 2] {format "%s %.2f ps" {*}$item}] {, }]"
        foreach result $edge_results {
            say [format "  %-16s x%-3d slope %6.2f V/ns  window %5.1f ps  current %7.1f uA  %6.3f ps each" \
                [dict get $result stage] [dict get $result count] [expr {[dict get $result slope] * 1e-9}] \
                [expr {[dict get $result window] * 1e12}] [expr {abs([dict get $result current]) * 1e6}] \
                [expr {sqrt([dict get $result variance]) * 1e12}]]
        }
    }
    set count 0
    foreach stage [stages] {
        incr count [lindex $stage 4]
    }
    puts "stages = $count"
    puts "rms_ps = [format %.3f $worst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "line"} {
        if {[llength $argv] != 2} {
            puts stderr "usage: tclsh scripts/jitter.tcl line FOLDER"
            exit 2
        }
        if {[catch {jitter::line_jitter [lindex $argv 1]} message]} {
            puts stderr "jitter: $message"
            exit 1
        }
        exit 0
    }
    if {[catch jitter::main message]} {
        puts stderr "jitter: $message"
        exit 1
    }
}
