# Duty cycle along the clock path

set duty_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::bench]} {
    source [file join $duty_root bench run.tcl]
}
if {![namespace exists ::blocks]} {
    source [file join $duty_root scripts blocks.tcl]
}

namespace eval duty {
    variable root $::duty_root
    variable period 1.25e-9
    # Units of the short cdl; the last one must be odd, as unit 63 is
    variable units 4
    # Codes run by default: half weight, then both ends of the interpolator
    # Code 4 turns a at unit 0 and b at unit 1 with four drivers on each.
    # Code 0 puts every driver on a, code 8 every driver on b at unit 1.
    variable codes {4 0 8}
    # Reference cycles simulated and the cycles measured at their end
    variable cycles 12
    variable measured 5
    variable steps 100
    variable megabytes 1500
    # Stages in path order: node, supply, and whether the node is inverted
    # against the reference
    variable front_stages {
        clk_ref vdd 0
        ref vdd 0
        xline.lin vdd 0
        xline.xline.f2 vdd 0
        xline.xline.f4 vdd 0
        xline.a vdd 0
        xline.b vdd 0
        xline.xmix.mix vdd 1
        line_out vdd 0
    }
}

proc duty::say {text} {
    puts stderr "duty: $text"
    flush stderr
}

# Mean high time of a clock over a window, as a percentage of its period
#
# Only phases that start and end inside the window count, and the window
# must hold at least two of each. The mean period must lie within 5% of the
# nominal one, so a lost or extra edge fails instead of reading a duty.
proc duty::high_percent {signal level period from to} {
    foreach value [list $level $period $from $to] {
        if {![string is double -strict $value]} {
            error "high_percent: \"$value\" is not a number"
        }
    }
    if {$period <= 0 || $to <= $from} {
        error "high_percent: needs a positive period and a window that ends after it starts"
    }
    set high {}
    set low {}
    foreach phase [measure::phases $signal $level] {
        lassign $phase kind start width
        if {$start < $from || $start + $width > $to} {
            continue
        }
        lappend $kind $width
    }
    if {[llength $high] < 2 || [llength $low] < 2} {
        error "only [llength $high] high and [llength $low] low phases between $from and $to"
    }
    set mean_high [expr {[tcl::mathop::+ {*}$high] / [llength $high]}]
    set mean_low [expr {[tcl::mathop::+ {*}$low] / [llength $low]}]
    set cycle [expr {$mean_high + $mean_low}]
    if {abs($cycle - $period) > 0.05 * $period} {
        error "mean period [format %.1f [expr {$cycle * 1e12}]] ps, not [format %.1f [expr {$period * 1e12}]] ps"
    }
    return [expr {100.0 * $mean_high / $cycle}]
}

# Supply currents recorded: die 1 (the IP's front and the driver) and die 2
proc duty::supplies {} {
    return {i(vsupply) i(vsupply2)}
}

# Mean power drawn from a supply over a window, in microwatts
# A source that delivers power carries a negative current in ngspice.
proc duty::power_uw {signal supply from to} {
    set times [dict get $signal time]
    set values [dict get $signal value]
    set area 0.0
    set span 0.0
    for {set index 1} {$index < [llength $times]} {incr index} {
        set start [expr {max([lindex $times $index-1], $from)}]
        set end [expr {min([lindex $times $index], $to)}]
        if {$end <= $start} {
            continue
        }
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        set v0 [lindex $values $index-1]
        set slope [expr {$t1 > $t0 ? ([lindex $values $index] - $v0) / ($t1 - $t0) : 0.0}]
        set mean [expr {$v0 + $slope * (($start + $end) / 2.0 - $t0)}]
        set area [expr {$area + $mean * ($end - $start)}]
        set span [expr {$span + $end - $start}]
    }
    if {$span < 0.9 * ($to - $from)} {
        error "power_uw: the current covers [format %.2f [expr {$span * 1e9}]] ns of a [format %.2f [expr {($to - $from) * 1e9}]] ns window"
    }
    return [expr {-1e6 * $supply * $area / $span}]
}

# Name of a figure from a node
proc duty::figure_name {node} {
    set map {
        clk_ref source ref refbuf xline.lin cdl_mux xline.xline.f2 unit1_fwd xline.xline.f4 unit3_fwd
        xline.a interp_a xline.b interp_b xline.xmix.mix interp_mix line_out line_out
        chan0 txdrv die2_rx rx2 die2_fwd dly2 clk_die2 clk_die2 die2_ret dly2r
    }
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    if {[regexp {^chan([0-9]+)$} $node -> segment]} {
        return chseg$segment
    }
    error "no figure name for node $node"
}

# Stages of one run: the front always, the channel and die 2 with the path
proc duty::stages {segments path} {
    variable front_stages
    set stages $front_stages
    if {$path} {
        lappend stages chan0 vdd 0
        for {set segment 1} {$segment <= $segments} {incr segment} {
            lappend stages chan$segment vdd 0
        }
        lappend stages die2_rx vdd2 0 die2_fwd vdd2 0 clk_die2 vdd2 0 die2_ret vdd2 0
    }
    return $stages
}

# Instance of the short cdl holding one code
proc duty::cdl_line {code} {
    variable units
    set bits [blocks::code_bits $code]
    foreach name [dict keys $bits] {
        if {[regexp {^turn_[ab]([0-9]+)$} $name -> unit] && $unit >= $units && [dict get $bits $name]} {
            error "code $code turns unit $unit, past the $units units of the short line"
        }
    }
    set nodes {}
    foreach prefix {turn_a turn_b} {
        for {set unit 0} {$unit < 64} {incr unit} {
            lappend nodes [expr {[dict get $bits $prefix$unit] ? "vpwr" : "0"}]
        }
    }
    for {set index 0} {$index < 8} {incr index} {
        lappend nodes [expr {[dict get $bits w$index] ? "vpwr" : "0"}]
    }
    lappend nodes {*}[loop::enable_ties $code]
    return "xline ref rst_b $nodes line_out vpwr 0 cdl_short"
}

# Write the deck of one code
#
# The reference comes through 100 ohm into refbuf, which carries the
# loop's loads (cdl, pd and div8, pg's clock input as wire). The cdl is the
# cell itself with its line cut to a few units. Its output drives txdrv and
# the mirror's input mux, here a second short cdl. With the path, the channel
# has the loop's segments at the corner and die 2 is wired as in the loop.
proc duty::deck {path cells code segments with_path} {
    variable period
    variable cycles
    variable steps
    set half [expr {$period / 2 - 50e-12}]
    set header [file join [file dirname $path] header.sp]
    set netlist [file join [file dirname $path] netlist.sp]
    set lines [list "* nagskew duty along the clock path, code $code" \
        ".include $header" ".include $netlist" ".include $cells" \
        ".options method=trap klu" \
        {*}[loop::supply_lines] \
        "vsource source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)" \
        "rsource source clk_ref 100" \
        "vreset reset_source 0 pwl(0 0 0.5n 0 0.55n {vdd})" \
        "rreset reset_source reset_in 100" \
        {*}[blocks::bench_buffer reset reset_in rst_b vpwr] \
        "xrefbuf clk_ref ref vpwr 0 refbuf" \
        "xpd ref 0 early vpwr 0 pd" \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "cw_ref ref 0 30f" \
        "cw_pg ref 0 3f" \
        [cdl_line $code] \
        "xmirror line_out 0 0 mirror_lin vpwr 0 mirror_mux" \
        "xtxdrv line_out 0 vpwr 0 chan0 chan_rx vpwr 0 txdrv"]
    if {$with_path} {
        for {set segment 1} {$segment <= $segments} {incr segment} {
            lappend lines "xchseg$segment chan[expr {$segment - 1}] chan$segment 0 vrep vpwr 0 chseg"
        }
        lappend lines {*}[loop::die2_lines chan$segments rst2_b] "vreset2 rst2_b 0 0"
    } else {
        lappend lines "xchseg1 chan0 chan1 0 vrep vpwr 0 chseg" "xchan_end chan1 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03"
    }
    set saved {}
    foreach {node supply inverted} [stages $segments $with_path] {
        lappend saved "v($node)"
    }
    lappend saved {*}[supplies]
    set stop [expr {$cycles * $period}]
    lappend lines ".control" \
        "tran 1p $stop 0 [expr {$period / $steps}]" \
        "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [join $saved]" \
        ".endc" ".end"
    calib::write_file $path $lines
}

# Input mux of the mirror, as the load that it puts on the line output
# The mirror's elements that lie wholly on the mux's nodes are kept.
proc duty::mirror_mux {} {
    variable root
    lassign [calib::subckt [bench::read_file [file join $root cells mirror.spice]] mirror] ports body
    set nodes {in start mode mode_b pick_start start_m pick_in in_m lin lin_m1 lin_m2 vpwr vss}
    set lines [list ".subckt mirror_mux in start mode lin vpwr vss"]
    foreach line $body {
        set inside 1
        foreach node [calib::element_nodes $line] {
            if {$node ni $nodes} {
                set inside 0
            }
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 11 || [lsearch -regexp $lines {^\S+\s+\S+\s+in\s}] < 0} {
        error "no input mux on the mirror's in port"
    }
    lappend lines ".ends mirror_mux"
    return $lines
}

# Run one code and return its figures as name, value pairs
proc duty::run_code {folder corner code segments with_path} {
    variable root
    variable period
    variable cycles
    variable measured
    variable megabytes
    set name duty_code$code
    set deck [file join $folder $name.sp]
    deck $deck [file join $folder cells_short.sp] $code $segments $with_path
    say "running code $code at [dict get $corner name] in $folder"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec tclsh [file join $root scripts memory.tcl] $megabytes \
        /usr/bin/time -f "cpu_usage %U %S %M" ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [bench::read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such vector} $line]} {
            error "ngspice reported '$line' in $log"
        }
    }

    set stages [stages $segments $with_path]
    set nodes [lmap {node supply inverted} $stages {set node}]
    set names [concat [lmap node $nodes {string cat v( $node )}] [supplies]]
    set signals [measure::read_wrdata [file join $folder $name.txt] $names]
    set to [expr {$cycles * $period}]
    set from [expr {$to - $measured * $period}]
    set figures {}
    set lost {}
    foreach {node supply inverted} $stages {
        set level [expr {[dict get $corner $supply] / 2.0}]
        if {[catch {high_percent [dict get $signals v($node)] $level $period $from $to} high]} {
            lappend lost "[figure_name $node] ($high)"
            continue
        }
        lappend figures "code${code}_[figure_name $node]_high_pct" [format %.2f $high]
    }
    foreach current [supplies] name {die1 die2} supply {vdd vdd2} {
        set power [power_uw [dict get $signals $current] [dict get $corner $supply] $from $to]
        lappend figures "code${code}_${name}_power_uw" [format %.0f $power]
    }
    lassign [bench::usage $text] seconds size
    lappend figures usage [list $seconds $size]
    return [list $figures $lost]
}

proc duty::main {arguments} {
    variable root
    variable codes
    variable units
    set usage "usage: bench/duty.tcl ?--corner C? ?--codes {4 0 8}? ?--dir D?"
    if {[llength $arguments] % 2} {
        error $usage
    }
    set options [dict create --corner tt --codes $codes --dir {}]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    set corner [bench::corner [dict get $options --corner]]
    set folder [dict get $options --dir]
    if {$folder eq ""} {
        set folder [file join $root build duty_[dict get $corner name]]
    }
    file mkdir $folder
    set folder [file normalize $folder]

    # Write the corner, the leaf cells and the short cdl
    bench::header [dict get $corner name] [file join $folder header.sp]
    calib::netlist [file join $folder netlist.sp]
    set cells [file join $folder cells_short.sp]
    blocks::short_cells $cells $units
    set handle [open $cells a]
    puts $handle [join [mirror_mux] \n]
    close $handle
    calib::write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"]
    dict set corner vdd2 [dict get $corner vdd]
    set segments [calib::channel_segments [dict get $corner process]]

    puts "# duty at [dict get $corner name], schematic, [llength [dict get $options --codes]] codes, $segments segments"
    set first 1
    foreach code [dict get $options --codes] {
        lassign [run_code $folder $corner $code $segments $first] figures lost
        set first 0
        foreach {figure value} $figures {
            if {$figure eq "usage"} {
                measure::print_cost duty_code$code {*}$value
            } else {
                puts "$figure = $value"
            }
        }
        foreach stage $lost {
            lappend missed "code $code: no clock at $stage"
        }
    }
    if {[info exists missed]} {
        error [join $missed "; "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![namespace exists ::loop]} {
        source [file join $duty_root scripts loop.tcl]
    }
    if {[catch {duty::main $argv} message]} {
        puts stderr "duty: $message"
        exit 1
    }
}
