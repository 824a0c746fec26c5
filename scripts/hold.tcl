# Held lattice units bench

set root [file normalize [file dirname [file dirname [info script]]]]
if {[info commands ::loop::main] eq ""} {
    source [file join $root scripts loop.tcl]
}

namespace eval hold {
    # cdl code and mirror hold of each process: the lower code of the settled
    # dither and the hold code of the loop bench in the clean-clone CI run of
    # commit 68ac58f
    variable codes {tt {84 59} ss {80 59} ff {137 71}}
    # Reference cycles of the lines deck, and those before its judged window
    variable cycles 8
    variable lead_cycles 3
    # Held units kept past the enabled groups of the longer line
    variable held_kept 2
    # Largest move of a held select during the lines deck, in V
    # The deck starts the held selects at their 30 ms level. A larger move
    # means that the start-up disturbed them, so the deck shows nothing.
    variable move_limit 0.1
    # Peak memory of the lines deck, in MB: a base and each kept unit of both lines
    variable lines_mb 800
    variable unit_mb 100
}

proc hold::say {text} {
    puts stderr "hold: $text"
    flush stderr
}

# Select levels and unit draws of the quiet deck's log
# Returns a dict with levels (label to a dict of select to volts) and the
# draw of one unit of each line in uW.
proc hold::held_figures {log vdd} {
    set levels [dict create]
    foreach {label time} $loop::quiet_reads {
        foreach select [loop::quiet_selects] {
            set found [regexp -all -inline -nocase -line "^select_${select}_$label\\s*=\\s*(\\S+)" $log]
            if {[llength $found] != 2} {
                error "the select read select_${select}_$label is missing from the log or appears twice"
            }
            set value [lindex $found 1]
            if {![loop::finite $value] || $value < -0.2 || $value > $vdd + 0.2} {
                error "the select read select_${select}_$label reads \"$value\""
            }
            dict set levels $label $select $value
        }
    }
    set draws [dict map {cell pair} [loop::quiet_pairs $log $vdd] {expr {$pair * 1e3 / 2.0}}]
    return [dict create levels $levels draws $draws]
}

# Largest distance of any select from the level written at reset (0 V)
proc hold::worst_level {levels label} {
    set worst 0.0
    dict for {select value} [dict get $levels $label] {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# Mean level of one line's selects at a label
proc hold::line_level {levels label line} {
    set values {}
    dict for {select value} [dict get $levels $label] {
        if {[string match ${line}_* $select]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "no select of $line at $label"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# Held units of a line at a code, from the code map's forward enables
# A held unit must carry no turn, because its latches are never clocked.
proc hold::held_units {code} {
    set map [loop::logic codemap_cli +code=$code +idle_up=1]
    foreach name {enable turn_a turn_b} {
        if {![dict exists $map $name]} {
            error "held_units: the code map printed no $name for code $code"
        }
    }
    set groups [loop::bits [dict get $map enable] 16]
    set held {}
    for {set unit 0} {$unit < $loop::units} {incr unit} {
        if {![lindex $groups [expr {$unit / 4}]]} {
            lappend held $unit
        }
    }
    if {[llength $held] == 0} {
        error "held_units: code $code holds no unit"
    }
    foreach name {turn_a turn_b} {
        foreach unit [loop::turns [loop::bits [dict get $map $name] $loop::units]] {
            if {$unit in $held} {
                error "held_units: code $code turns at held unit $unit"
            }
        }
    }
    return $held
}

# Units kept in the lines deck: every enabled unit of either line and the
# first held units of the longer one
proc hold::kept_units {cdl_held mirror_held} {
    variable held_kept
    set first [expr {max([lindex $cdl_held 0], [lindex $mirror_held 0])}]
    set kept [expr {$first + $held_kept}]
    incr kept [expr {$kept % 2}]
    if {$kept > $loop::units} {
        error "kept_units: no held unit fits before the end of the line"
    }
    return $kept
}

# Initial conditions of a line's held selects up to the cut
# Their reset lies 30 ms back, so the deck starts them at the level that the
# quiet deck reached, and the operating point sets every other node to match.
proc hold::held_conditions {instance held kept level} {
    set lines {}
    foreach unit $held {
        if {$unit < $kept} {
            lappend lines ".ic v($instance.xline.sel_a$unit)=$level v($instance.xline.sel_b$unit)=$level"
        }
    }
    return $lines
}

# Held select nodes of a line up to the cut
proc hold::held_selects {instance held kept} {
    set nodes {}
    foreach unit $held {
        if {$unit < $kept} {
            lappend nodes $instance.xline.sel_a$unit $instance.xline.sel_b$unit
        }
    }
    return $nodes
}

# cdl at its code and the mirror at its hold, each fed from a refbuf and
# loaded by a refbuf and about 20 fF, with the held selects at their level
# The reset is long past, so the deck has none, and it starts from an operating
# point rather than from 0 V: a start from 0 V couples the rising nodes into
# the floating selects (0.55 V at ss_125C_1v71). Every running latch takes its
# code on its first tap edge, inside the lead-in.
proc hold::lines_deck {path code hold kept conditions selects} {
    variable cycles
    set period $loop::period
    set steps $loop::steps
    set stop [expr {($cycles + 0.5) * $period}]
    set step [expr {$period / $steps}]
    set last [expr {$stop - $step}]
    set short [file join [file dirname $path] short_cells.spice]
    blocks::short_cells $short $kept
    set half [expr {$period / 2 - 80e-12}]
    set outputs [concat [loop::numbered mq $kept] [lrepeat [expr {$loop::units - $kept}] 0]]
    set lines [list "* nagskew lines with held selects, code $code, hold $hold, $kept units" \
        {*}[loop::include_lines predly] ".include $short" [calib::transient_options [loop::env SIGNOFF_HEADER]] \
        "vsupply vpwr 0 {vdd}" "vreset rst_b 0 {vdd}" \
        "vsource source 0 pulse(0 {vdd} 0.2n 80p 80p $half $period)" \
        "rsource source clk_ref 100" \
        "xbuf_cdl clk_ref cdl_in vpwr 0 refbuf" \
        "xbuf_mirror clk_ref mirror_in vpwr 0 refbuf" \
        "xcdl cdl_in rst_b [loop::code_ties $code] [loop::enable_ties $code] cdl_out vpwr 0 cdl_short" \
        "xmirror mirror_in 0 0 0 rst_b [loop::code_ties $hold] [loop::enable_ties $hold] mirror_out $outputs vpwr 0 mirror_short"]
    foreach line {cdl mirror} {
        lappend lines "xload_$line ${line}_out ${line}_load vpwr 0 refbuf" \
            "xcap_$line ${line}_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1"
    }
    lappend lines {*}$conditions \
        ".tran $step $stop 0 $step" \
        ".control" "save clk_ref cdl_in mirror_in cdl_out mirror_out [join $selects]" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt v(clk_ref) v(cdl_in) v(mirror_in) v(cdl_out) v(mirror_out)"
    foreach node $selects {
        set name [string map {. _} $node]
        lappend lines "meas tran start_$name find v($node) at=$step" "meas tran end_$name find v($node) at=$last"
    }
    lappend lines ".endc" ".end"
    loop::write_file $path $lines
}

# Largest move of a held select from the start to the end of the lines deck
proc hold::largest_move {log selects} {
    set largest 0.0
    foreach node $selects {
        set name [string map {. _} $node]
        set values {}
        foreach kind {start end} {
            set found [regexp -all -inline -nocase -line "^${kind}_$name\\s*=\\s*(\\S+)" $log]
            if {[llength $found] != 2 || ![loop::finite [lindex $found 1]]} {
                error "the held select read ${kind}_$name is missing, garbled or repeated"
            }
            lappend values [lindex $found 1]
        }
        set largest [expr {max($largest, abs([lindex $values 1] - [lindex $values 0]))}]
    }
    return $largest
}

# Edges and phases of one output from a time to the end of its waveform
# A phase longer than the period's share leaves its complement short, so the
# figure is the smaller of the shortest phase and the period less the longest
# stretch without an edge, the open stretches at both ends included. An
# output with no edge after the start of the window gets 0%.
proc hold::output_figures {signal reference level period from} {
    set end [lindex [dict get $signal time] end]
    if {$from >= $end} {
        error "output_figures: the window starts at $from, after the waveform ends at $end"
    }
    set times [lmap time [measure::crossings $signal $level both] {expr {$time >= $from ? $time : [continue]}}]
    set expected [llength [lmap time [measure::crossings $reference $level both] {expr {$time >= $from ? 1 : [continue]}}]]
    set figures [dict create edges [llength $times] expected $expected]
    if {[llength $times] == 0} {
        return [dict merge $figures [dict create shortest 0.0 longest 100.0 percent 0.0]]
    }
    set widths [lmap first [lrange $times 0 end-1] second [lrange $times 1 end] {expr {$second - $first}}]
    set shortest [expr {[llength $widths] ? [tcl::mathfunc::min {*}$widths] : 0.0}]
    set longest [tcl::mathfunc::max {*}$widths [expr {[lindex $times 0] - $from}] [expr {$end - [lindex $times end]}]]
    set percent [expr {100.0 * max(0.0, min($shortest, $period - $longest)) / $period}]
    return [dict merge $figures [dict create shortest [expr {100.0 * $shortest / $period}] \
        longest [expr {100.0 * $longest / $period}] percent $percent]]
}

proc hold::main {} {
    variable codes
    set period $loop::period
    variable lead_cycles
    variable move_limit
    variable lines_mb
    variable unit_mb
    set folder [loop::env SIGNOFF_DIR]
    set vdd [loop::env SIGNOFF_VDD]
    set process [loop::env SIGNOFF_PROCESS]
    set level [expr {$vdd / 2.0}]
    if {![dict exists $codes $process]} {
        error "no lock code for process \"$process\""
    }
    lassign [dict get $codes $process] code hold
    file mkdir $folder

    # Follow a held pair of each line for 30 ms from reset
    say "following a held pair of units of each line for 30 ms from reset"
    set deck [file join $folder held.sp]
    loop::quiet_deck $deck
    set log [loop::spice $deck $loop::quiet_mb]
    measure::print_usage held $log
    set held [held_figures $log $vdd]
    set levels [dict get $held levels]
    foreach {label time} $loop::quiet_reads {
        puts "held_select_${label}_v = [format %.4f [worst_level $levels $label]]"
    }
    puts "held_select_v = [format %.4f [worst_level $levels 30ms]]"
    dict for {cell draw} [dict get $held draws] {
        puts "held_unit_${cell}_uw = [format %.4g $draw]"
    }

    # Run both lines at the lock code with the held selects at that level
    set cdl_held [held_units $code]
    set mirror_held [held_units $hold]
    set kept [kept_units $cdl_held $mirror_held]
    set conditions {}
    set selects {}
    foreach instance {xcdl xmirror} line {line mirror} units [list $cdl_held $mirror_held] {
        set start [line_level $levels 30ms $line]
        puts "held_start_[string range $instance 1 end]_v = [format %.4f $start]"
        lappend conditions {*}[held_conditions $instance $units $kept [format %.6f $start]]
        lappend selects {*}[held_selects $instance $units $kept]
    }
    say "running the cdl at code $code and the mirror at hold $hold, $kept units, held selects at their 30 ms level"
    set deck [file join $folder lines.sp]
    lines_deck $deck $code $hold $kept $conditions $selects
    set log [loop::spice $deck [expr {$lines_mb + $kept * $unit_mb}]]
    measure::print_usage lines $log
    puts "held_code = $code"
    puts "held_hold = $hold"
    puts "held_units_kept = $kept"

    # Check that the held selects kept their start level
    set moved [largest_move $log $selects]
    puts "held_select_moved_v = [format %.4f $moved]"
    if {$moved > $move_limit} {
        error "a held select moved by [format %.3f $moved] V in the lines deck, so its start was disturbed"
    }

    # Judge each output over the cycles after the lead-in
    set signals [measure::read_wrdata [file rootname $deck].txt {clk_ref cdl_in mirror_in cdl_out mirror_out}]
    set from [expr {($lead_cycles + 0.2) * $period}]
    set worst 100.0
    foreach line {cdl mirror} {
        set figures [output_figures [dict get $signals ${line}_out] [dict get $signals ${line}_in] $level $period $from]
        puts "held_${line}_edges = [dict get $figures edges]"
        puts "held_${line}_input_edges = [dict get $figures expected]"
        puts "held_${line}_shortest_pct = [format %.2f [dict get $figures shortest]]"
        puts "held_${line}_longest_pct = [format %.2f [dict get $figures longest]]"
        puts "held_${line}_min_phase_pct = [format %.2f [dict get $figures percent]]"
        if {[dict get $figures edges] != [dict get $figures expected]} {
            say "the $line gives [dict get $figures edges] edges where its input gives [dict get $figures expected]"
        }
        set worst [expr {min($worst, [dict get $figures percent])}]
    }
    puts "held_min_phase_pct = [format %.2f $worst]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch hold::main message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
