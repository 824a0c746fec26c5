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
    # Peak memory of the calibration deck with its held phase, and of the
    # capture alone, in MB
    variable calib_mb 4600
    variable capture_mb 3900
    variable full_mb 5900
    # Held phase at the loop's clock, after the reset. The first edges are
    # left out, because the turn latches load the code on them and the first
    # of them may give no output at all. One clock pulse is left out as a
    # marker, so that each output edge is paired with its own input although
    # the mirror holds more than a period.
    variable held_start 1.2e-9
    variable held_period 1.25e-9
    variable held_cycles 7
    variable held_marker 5
    variable held_skip 3
    variable held_tail 4e-9
    variable held_steps 100
    # Split decks: the short capture, then the same mirror held at its code
    # with the line cut a few units past its furthest turn. Each deck puts the
    # mirror ahead of every other device, and every device of the held mirror
    # that the capture also holds comes first in both, in the same order, so a
    # mismatch sample draws the same values for them.
    variable split_capture_mb 3200
    variable split_held_mb 1300
    variable segment_mb 25
    variable spare_units 4
    # Held schedule of the split deck: reset release and first clock edge,
    # three cycles left out, two measured, the marker, one more, and a tail of
    # the measured one-way delay and a margin
    # At ss_125C_1v71 the held mirror still moves by 2.2 ps from the third
    # cycle to the fourth, so three cycles settle it, as in the single deck.
    variable split_held {reset 0.2e-9 start 0.4e-9 cycles 7 marker 5 skip 3}
    variable split_tail 0.6e-9
    # Sweep points past the channel range run this much longer than the
    # capture's stop estimate, because a channel too long for W + D returns a
    # held level that clears the capture up to 4 ns after it arrives.
    variable held_tail 5e-9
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

# CPU seconds and peak memory of an ngspice run, from the last usage in its log
# A deck with a held phase reports its usage after each transient.
proc mirror::usage {log} {
    set seconds [lindex [regexp -all -inline {Total analysis time \(seconds\) =\s*([0-9.eE+-]+)} $log] end]
    set size [lindex [regexp -all -inline {Maximum ngspice program size =\s*([0-9.eE+-]+) MB} $log] end]
    if {![string is double -strict $seconds] || ![string is double -strict $size]} {
        error "no usage in the ngspice log"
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

# Supply of a header, for the levels that the held phase sets
proc mirror::header_vdd {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\.param\s.*\mvdd\s*=\s*([0-9.eE+-]+)} $text -> vdd] || ![string is double -strict $vdd]} {
        error "no vdd parameter in $header"
    }
    return $vdd
}

# Decode of the capture word in the deck's control language
#
# The lines repeat capdec (majority of three, one run, N below 62, hold at
# 2N + offset) and codemap with idle_up high, so that the deck can hold the
# mirror at its own code. The bench checks both against the logic after the run.
# They read the capture's measures q0 to q63, because from those measures on
# the names q0 to q63 no longer reach the nodes.
proc mirror::decode_lines {units offset vdd} {
    set level [expr {$vdd / 2.0}]
    set lines {}
    for {set tap 0} {$tap < $units} {incr tap} {
        set sense [expr {$tap % 2 ? "lt" : "gt"}]
        lappend lines "let dec_r$tap = q$tap $sense $level"
    }
    lappend lines "let dec_n = 0" "let dec_runs = 0" "let dec_last = 0"
    for {set tap 0} {$tap < $units} {incr tap} {
        set terms [list dec_r$tap]
        if {$tap > 0} {
            lappend terms dec_r[expr {$tap - 1}]
        }
        if {$tap < $units - 1} {
            lappend terms dec_r[expr {$tap + 1}]
        }
        lappend lines "let dec_band = ([join $terms +]) gt 1.5" \
            "let dec_runs = dec_runs + dec_band * (1 - dec_last)" \
            "let dec_n = dec_band * $tap + (1 - dec_band) * dec_n" \
            "let dec_last = dec_band"
    }
    lappend lines \
        "let dec_fail = ((dec_runs ne 1) + (dec_n ge [expr {$units - 2}])) gt 0.5" \
        "let dec_hold = 2 * dec_n + $offset" \
        "let dec_hold = dec_hold + (dec_hold lt 8) * (8 - dec_hold)" \
        "let dec_hold = dec_hold - (dec_hold gt 503) * (dec_hold - 503)" \
        "let dec_coarse = floor(dec_hold / 8)" \
        "let dec_fine = dec_hold - 8 * dec_coarse" \
        "let dec_odd = dec_coarse - 2 * floor(dec_coarse / 2)" \
        "let dec_partner = dec_coarse + 2 * (dec_coarse ne 63) - 1" \
        "let dec_unit_a = dec_odd * dec_partner + (1 - dec_odd) * dec_coarse" \
        "let dec_unit_b = dec_odd * dec_coarse + (1 - dec_odd) * dec_partner" \
        "let dec_drivers = dec_odd * (8 - dec_fine) + (1 - dec_odd) * dec_fine" \
        "print dec_n dec_runs dec_fail dec_hold dec_unit_a dec_unit_b dec_drivers"
    return $lines
}

# Clock of the held phase as pwl points, and the phase's stop time
# The pulses have 50 ps edges and the loop's duty cycle, and the marker
# cycle has none. A schedule dict (start cycles marker tail) replaces the
# single deck's.
proc mirror::held_clock {vdd {schedule {}}} {
    variable held_period
    set schedule [held_schedule $schedule]
    set edge 50e-12
    set points [list 0 0]
    for {set cycle 0} {$cycle < [dict get $schedule cycles]} {incr cycle} {
        if {$cycle == [dict get $schedule marker]} {
            continue
        }
        set rise [expr {[dict get $schedule start] + $cycle * $held_period}]
        set fall [expr {$rise + $held_period / 2 - $edge}]
        lappend points $rise 0 [expr {$rise + $edge}] $vdd $fall $vdd [expr {$fall + $edge}] 0
    }
    set stop [expr {[dict get $schedule start] + ([dict get $schedule cycles] - 1) * $held_period + [dict get $schedule tail]}]
    return [list [join [lmap value $points {format %.6g $value}]] $stop]
}

# Held schedule: the single deck's, with any given entries in its place
proc mirror::held_schedule {schedule} {
    variable held_start
    variable held_cycles
    variable held_marker
    variable held_skip
    variable held_tail
    return [dict merge [dict create start $held_start cycles $held_cycles marker $held_marker skip $held_skip \
        tail $held_tail] $schedule]
}

# Set the code sources to the decoded turns and weights
proc mirror::code_lines {turn_units vdd} {
    set lines {}
    foreach branch {a b} {
        for {set unit 0} {$unit < $turn_units} {incr unit} {
            lappend lines "let dec_level = (dec_unit_$branch eq $unit) * $vdd" \
                "alter vcode_$branch$unit dc = \$&dec_level"
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "let dec_level = (dec_drivers gt $bit) * $vdd" "alter vcode_w$bit dc = \$&dec_level"
    }
    return $lines
}

# Held phase of the calibration deck
#
# After the capture, the deck decodes the word, sets the turn and weight
# inputs of the same mirror to the hold code, switches it to its clock input
# and runs a second transient. Both transients use one mismatch draw, since
# the draw is made once per run. The second leaves pg unarmed and the
# reference still.
proc mirror::held_phase {header path} {
    variable held_period
    variable held_steps
    set units $::calib::units
    set turn_units $::calib::held_turn_units
    set vdd [header_vdd $header]
    lassign [held_clock $vdd] points stop
    set step [expr {$held_period / $held_steps}]
    set data [file rootname $path]_held.txt

    # Code inputs driven in both phases, tied above the units that can turn
    set lines [list "* Held phase: clock into the mirror, code inputs, loop loads" \
        "vheld held_source 0 pwl(0 0 1n 0)" \
        "rheld held_source held_in 100" \
        [calib::bench_buffer drive held_in line_out vpwr] \
        "vmode mode 0 dc {vdd}" \
        "xrefbuf held_in ref vpwr 0 refbuf" \
        {*}[loop::fbbuf_lines]]
    set pins [dict create in line_out mode mode y mirror_out]
    foreach branch {a b} first {0 1} {
        set nodes {}
        for {set unit 0} {$unit < $units} {incr unit} {
            if {$unit < $turn_units} {
                lappend nodes code_$branch$unit
                lappend lines "vcode_$branch$unit code_$branch$unit 0 dc [expr {$unit == $first ? "{vdd}" : 0}]"
            } else {
                lappend nodes 0
            }
        }
        dict set pins turn_$branch $nodes
    }
    set nodes {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend nodes code_w$bit
        lappend lines "vcode_w$bit code_w$bit 0 dc 0"
    }
    dict set pins weight $nodes

    # Enable every group for the capture, then those that any hold within the lean line needs
    # A hold with both turns below turn_units needs groups 0 to 5 at most.
    set held_enable [loop::enable_ties [expr {8 * ($turn_units - 1) - 1}] $vdd 0]
    set alters {}
    for {set group 0} {$group < 16} {incr group} {
        dict lappend pins enable fen$group
        lappend lines "vfen$group fen$group 0 dc {vdd}"
        lappend alters "alter vfen$group dc = [lindex $held_enable $group]"
    }

    # Decode, set the code and run the held transient
    set control [decode_lines $units $::loop::hold_offset $vdd]
    lappend control "let dec_fits = (dec_unit_a lt $turn_units) * (dec_unit_b lt $turn_units)" \
        "print dec_fits" "if dec_fail < 0.5" "if dec_fits > 0.5" {*}[code_lines $turn_units $vdd] \
        {*}$alters
    set clock_half [expr {$::calib::period / 2 - 50e-12}]
    lappend control "alter vmode dc = 0" \
        "alter @varm\[pwl\] = \[ 0 0 1e-9 0 \]" \
        "alter @vclock\[pulse\] = \[ 0 0 0.2e-9 50e-12 50e-12 $clock_half $::calib::period \]" \
        "alter @vheld\[pwl\] = \[ $points \]" \
        "tran $step $stop 0 $step" "rusage all" \
        "wrdata $data v(line_out) v(mirror_out)" "end" "end"
    return [dict create turn_units $turn_units pins $pins lines $lines control $control \
        saved {v(line_out) v(mirror_out)}]
}

# Decoded figures that the deck printed, checked against the logic
proc mirror::check_decode {log result} {
    foreach name {n runs fail hold unit_a unit_b drivers} {
        if {![regexp -line "^dec_$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            error "the deck printed no decoded $name"
        }
        set deck($name) [expr {round($value)}]
    }
    set logic [loop::logic capdec_cli +word=[dict get $result word] +offset=$::loop::hold_offset]
    if {$deck(fail) != [dict get $logic cal_fail]} {
        error "the deck decoded cal_fail $deck(fail), the logic [dict get $logic cal_fail]"
    }
    if {$deck(fail)} {
        return $logic
    }
    if {[regexp -line {^dec_fits\s*=\s*(\S+)} $log -> fits] && $fits < 0.5} {
        error "the hold code turns units $deck(unit_a) and $deck(unit_b), beyond the lean line's $::calib::held_turn_units"
    }
    if {$deck(n) != [dict get $logic n] || $deck(hold) != [dict get $logic hold]} {
        error "the deck decoded N $deck(n) and hold $deck(hold), the logic N [dict get $logic n] and hold [dict get $logic hold]"
    }
    set map [loop::logic codemap_cli +code=$deck(hold) +idle_up=1]
    set turn_a [loop::bits [dict get $map turn_a] 64]
    set turn_b [loop::bits [dict get $map turn_b] 64]
    set weight [loop::bits [dict get $map weight] 8]
    if {[lsearch -all $turn_a 1] ne $deck(unit_a) || [lsearch -all $turn_b 1] ne $deck(unit_b)
        || [llength [lsearch -all $weight 1]] != $deck(drivers) || [lsearch $weight 0] ni [list -1 $deck(drivers)]} {
        error "the deck set turns at $deck(unit_a) and $deck(unit_b) with $deck(drivers) weights, not the logic's code for hold $deck(hold)"
    }
    return $logic
}

# Delay of the held mirror's rising edges after the first few cycles, in ps
#
# The output edge after the only gap of more than one and a half periods
# belongs to the first input after the marker. The edges before that gap
# pair with the inputs before the marker, counted back from it.
proc mirror::held_delay {path vdd {schedule {}}} {
    variable held_period
    set schedule [held_schedule $schedule]
    set held_marker [dict get $schedule marker]
    set held_skip [dict get $schedule skip]
    set held_cycles [dict get $schedule cycles]
    set signals [measure::read_wrdata [file rootname $path].txt {line_out mirror_out}]
    set level [expr {$vdd / 2.0}]
    set inputs [measure::crossings [dict get $signals line_out] $level rise]
    set outputs [measure::crossings [dict get $signals mirror_out] $level rise]
    if {[llength $inputs] != $held_cycles - 1} {
        error "the held clock gave [llength $inputs] rising edges, not [expr {$held_cycles - 1}]"
    }

    # Find the marker's gap in the output
    set gaps {}
    for {set index 1} {$index < [llength $outputs]} {incr index} {
        if {[lindex $outputs $index] - [lindex $outputs $index-1] > 1.5 * $held_period} {
            lappend gaps $index
        }
    }
    if {[llength $gaps] != 1} {
        error "the held mirror's output shows [llength $gaps] gaps where the marker should leave one"
    }
    set after [lindex $gaps 0]

    # Pair the edges before the marker, counted back from it
    set delays {}
    for {set cycle [expr {$held_marker - 1}]; set index [expr {$after - 1}]} {$cycle >= $held_skip} {incr cycle -1; incr index -1} {
        if {$index < 0} {
            error "the held mirror gave no output for input [expr {$cycle + 1}]"
        }
        set delay [expr {[lindex $outputs $index] - [lindex $inputs $cycle]}]
        if {$delay <= 0} {
            error "the held mirror gave a rising edge before its input"
        }
        lappend delays $delay
    }
    if {[llength $delays] < 2} {
        error "the held mirror gave fewer than two rising edges to measure"
    }

    # Reject a delay that moves between cycles, since the code is static
    set spread [expr {([tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]) * 1e12}]
    if {$spread > 2.0} {
        error "the held mirror's delay moved by [format %.1f $spread] ps between cycles"
    }
    return [expr {[lindex $delays 0] * 1e12}]
}

# Kit transistors of a calibration deck and the cells that it includes
proc mirror::deck_mosfets {deck netlist} {
    set files [list $netlist]
    foreach cell {predly line mirror} {
        lappend files [file join $::mirror::root cells $cell.spice]
    }
    foreach suffix {_cells.sp _short.sp} {
        if {[file exists [file rootname $deck]$suffix]} {
            lappend files [file rootname $deck]$suffix
        }
    }
    return [calib::mosfets $deck $files]
}

# Calibrate one channel length, hold the same mirror at its decoded code and
# compare it with the channel's one-way delay, in one deck with both transients
proc mirror::point_single {folder name segments header netlist {sections {}}} {
    set calib::launcher [queue [expr {$calib::lean ? $::mirror::calib_mb : $::mirror::full_mb}]]
    set deck [file join $folder $name.sp]
    say "calibrating $segments segments and holding the mirror: $deck"
    set extra [dict merge [held_phase $header $deck] [dict create process {}]]
    if {$sections ne ""} {
        dict set extra short $sections
    }
    set result [calib::run $segments $header $netlist $deck $extra]
    if {$sections ne ""} {
        dict set result short_sections $sections
    }
    set handle [open [file rootname $deck].log]
    set log [read $handle]
    close $handle
    lassign [usage $log] seconds size
    dict set result calib_cpu_s $seconds
    dict set result calib_memory_mb $size
    dict set result calib_mosfets [deck_mosfets $deck $netlist]
    dict for {key value} [check_decode $log $result] {
        dict set result $key $value
    }
    if {[dict get $result cal_fail]} {
        return $result
    }
    if {[dict exists $result timing_error]} {
        error "the calibration passed with N = [dict get $result n] but its timing failed: [dict get $result timing_error]"
    }

    # Held mirror against the one-way delay
    set delay [held_delay [file rootname $deck]_held.txt [dict get $result vdd]]
    dict set result mirror_ps [format %.1f $delay]
    dict set result error_ps [format %.1f [expr {$delay - [dict get $result oneway_ps]}]]
    return $result
}

# Held line: the lean line's first units up to the last that runs
#
# Units that can turn but the capture holds lean are split, so that their
# forward and clock devices come first, in the capture's order, and their
# returns and latch cores follow every unit. Below the lean line's own cut,
# the last unit's return inputs are tied to the static levels that the units
# beyond it would pass back.
proc mirror::held_line {name last {fronts {}}} {
    set ordered [calib::capture_line line_ordered $::calib::held_turn_units]
    lassign [calib::unit_groups [lrange $ordered 1 end-1]] head groups
    if {$last < 1 || $last >= [llength $groups]} {
        error "held_line: the last unit must be 1 to [expr {[llength $groups] - 1}], not $last"
    }
    set kept [lrange $groups 0 $last]
    if {$last < $::calib::held_turn_units - 1} {
        set cut [calib::lean_line [expr {$last + 1}]]
        set unit [lsearch -inline -regexp $cut "^xu$last\\s"]
        set group [lindex $kept end]
        lset kept end [lreplace $group 0 0 $unit]
    }

    # Split the units between the capture's turn units and the lean ones
    set backs {}
    if {[dict size $fronts]} {
        for {set unit $::calib::capture_turn_units} {$unit <= min($last, $::calib::held_turn_units - 1)} {incr unit} {
            set group {}
            foreach line [lindex $kept $unit] {
                set cell [lindex $line end]
                if {![dict exists $fronts $cell]} {
                    lappend group $line
                    continue
                }
                set instance [lindex $line 0]
                set nodes [lmap node [dict get $fronts $cell] {string cat $instance _ $node}]
                set pins [lrange $line 1 end-1]
                lappend group "$instance $pins $nodes ${cell}_front"
                lappend backs "${instance}r $pins $nodes ${cell}_back"
            }
            lset kept $unit $group
        }
    }
    return [list ".subckt $name [lrange [lindex $ordered 0] 2 end]" {*}$head {*}[concat {*}$kept] {*}$backs ".ends $name"]
}

# Data input of a capture flop whose clock is low and reset released
# The first stage stays as an inverter into its own node, so the tap sees the
# flop's gate load.
proc mirror::capff_input {text} {
    lassign [calib::subckt $text capff] ports body
    calib::expect_ports capff $ports {d clk rst_b q vdd vss}
    set lines [list ".subckt capff_input d vdd vss"]
    foreach line $body {
        if {"d" ni [calib::element_nodes $line]} {
            continue
        }
        set line [calib::map_nodes $line {s1 vdd r1 vss}]
        foreach node [calib::element_nodes $line] {
            if {$node ni {d n1 vdd vss}} {
                error "the capture flop's input device \"$line\" reaches node $node, which has no held level"
            }
        }
        lappend lines $line
    }
    lappend lines ".ends capff_input"
    return $lines
}

# Held cells: the same mirror up to the line's last running unit, with the
# capture flops' inputs on the kept taps in place of the flops
# The mirror's devices after the line, such as the interpolator, follow the
# line, because the short capture leaves them out.
proc mirror::held_cells {netlist path last} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    lassign [calib::mirror_parts] ports front line back
    set lines [list "* Split held cells, written by scripts/mirror.tcl"]
    lappend lines {*}[calib::forward_unit $text] {*}[calib::latch_clock $text] {*}[capff_input $text]

    # Split the unit and the latch as the capture's lean units hold them
    set fronts [dict create]
    foreach cell {ldu latch} lean [list [calib::forward_unit $text] [calib::latch_clock $text]] {
        set names [lmap item [lrange $lean 1 end-1] {lindex $item 0}]
        lassign [calib::split_cell $text $cell $names ${cell}_front ${cell}_back] shared parts
        dict set fronts $cell $shared
        lappend lines {*}$parts
    }
    lappend lines {*}[held_line line_held $last $fronts] ".subckt mirror_held $ports" {*}$front "$line line_held" {*}$back
    for {set tap 0} {$tap <= $last} {incr tap} {
        lappend lines "Xcapin$tap tap$tap vpwr vss capff_input"
    }
    lappend lines ".ends mirror_held"
    calib::write_file $path $lines
}

# Held deck of the split point: the mirror first, at its code, with its clock
# drive, loop loads and reset
proc mirror::held_deck {header netlist cells path code vdd tail} {
    variable held_period
    variable held_steps
    variable split_held
    set schedule [dict merge $split_held [dict create tail $tail]]
    lassign [held_clock $vdd $schedule] points stop
    set step [expr {$held_period / $held_steps}]
    set reset [dict get $schedule reset]
    set lines [list "* nagskew held mirror at code $code" ".include $header" ".include $netlist" ".include $cells" \
        ".options method=trap klu" "" \
        "* Mirror first, so that its devices take the first mismatch draws" \
        "xmirror line_out 0 0 0 rst_b [loop::code_ties $code] [loop::enable_ties $code] mirror_out [calib::numbered q $::calib::units] vpwr 0 mirror_held" "" \
        "vsupply vpwr 0 {vdd}" \
        "vreset reset_source 0 pwl(0 0 $reset 0 [expr {$reset + 50e-12}] {vdd})" \
        "rreset reset_source reset_in 100" \
        [calib::bench_buffer reset reset_in rst_b vpwr] \
        "vheld held_source 0 pwl($points)" \
        "rheld held_source held_in 100" \
        [calib::bench_buffer drive held_in line_out vpwr] \
        "xrefbuf held_in ref vpwr 0 refbuf" \
        {*}[loop::fbbuf_lines] "" \
        ".save v(line_out) v(mirror_out)" ".tran 1p $stop 0 $step" ".control" "run" "rusage all" \
        "wrdata [file rootname $path].txt v(line_out) v(mirror_out)" ".endc" ".end"]
    calib::write_file $path $lines
    return $schedule
}

# Last running unit of the held line for a code: the furthest turn and the spares
proc mirror::held_units {code} {
    variable spare_units
    set ties [loop::code_ties $code]
    set turns [concat [lsearch -all [lrange $ties 0 63] vpwr] [lsearch -all [lrange $ties 64 127] vpwr]]
    if {[llength $turns] != 2} {
        error "code $code turns [llength $turns] units, not two"
    }
    return [expr {min($::calib::units - 1, [tcl::mathfunc::max {*}$turns] + $spare_units)}]
}

# Memory to queue for a capture deck, in MB
# A capture of the whole line grows with its channel, from 3185 MB at one
# segment to 3469 MB at sixteen in the sweep, so the long points ask for more.
proc mirror::capture_mb {taps segments} {
    variable split_capture_mb
    variable segment_mb
    if {![string is integer -strict $segments] || $segments < 1} {
        error "capture_mb: segments must be a positive count, not \"$segments\""
    }
    if {$taps != $::calib::units} {
        return $split_capture_mb
    }
    return [expr {$split_capture_mb + $segment_mb * ($segments - 1)}]
}

# Calibrate one channel length in the capture deck, hold the same mirror at
# its decoded code in the held deck and compare it with the channel's one-way
# delay
# The capture keeps the taps given, or the process's short capture, and a
# tail, when given, lengthens the run past the capture's stop estimate.
proc mirror::point {folder name segments header netlist process vdd2 {sections {}} {taps {}} {tail 0}} {
    set deck [file join $folder $name.sp]
    say "calibrating $segments segments: $deck"
    if {$taps eq ""} {
        set taps [dict get $::calib::capture_taps $process]
    }
    set calib::launcher [queue [capture_mb $taps $segments]]
    set extra [dict create cells [calib::capture_cells $netlist [file rootname $deck]_cells.sp $::calib::capture_turn_units $taps] \
        mirror_first 1 process $process vdd2 $vdd2 taps $taps]
    if {$sections ne ""} {
        dict set extra short $sections
    }
    if {$tail > 0} {
        dict set extra stop [expr {[calib::capture_stop $process $segments $vdd2] + $tail}]
    }
    set result [calib::run $segments $header $netlist $deck $extra]
    if {$sections ne ""} {
        dict set result short_sections $sections
    }
    set handle [open [file rootname $deck].log]
    lassign [usage [read $handle]] seconds size
    close $handle
    dict set result calib_cpu_s $seconds
    dict set result calib_memory_mb $size
    dict set result calib_mosfets [deck_mosfets $deck $netlist]
    set result [dict merge $result [loop::logic capdec_cli +word=[dict get $result word] +offset=$::loop::hold_offset]]
    if {[dict get $result cal_fail]} {
        return $result
    }
    if {[dict exists $result timing_error]} {
        error "the calibration passed with N = [dict get $result n] but its timing failed: [dict get $result timing_error]"
    }

    # Held mirror against the one-way delay
    set hold [dict get $result hold]
    set last [held_units $hold]
    set held [file join $folder ${name}_held.sp]
    set cells [file rootname $held]_cells.sp
    held_cells $netlist $cells $last
    set tail [expr {[dict get $result oneway_ps] * 1e-12 + $::mirror::split_tail}]
    set schedule [held_deck $header $netlist $cells $held $hold [dict get $result vdd] $tail]
    say "holding the mirror at code $hold with units 0 to $last: $held"
    set log [calib::spice $held [queue $::mirror::split_held_mb]]
    lassign [usage $log] seconds size
    dict set result held_units [expr {$last + 1}]
    dict set result held_cpu_s $seconds
    dict set result held_memory_mb $size
    dict set result held_mosfets [calib::mosfets $held [list $netlist $cells]]
    set delay [held_delay $held [dict get $result vdd] $schedule]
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
        n hold cal_fail mirror_ps error_ps calib_cpu_s calib_memory_mb calib_mosfets capture_taps held_units held_cpu_s
        held_memory_mb held_mosfets} {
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
    set vdd2 [env SIGNOFF_VDD2]
    set segments [calib::channel_segments $process]
    set result [point $folder calib $segments $header $netlist $process $vdd2]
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

# Sweep points at a process corner
#
# A point is a count of segments, or count:sections when the last segment is
# short. The points are placed with planning estimates, and every point prints
# the channel that it measured. A short segment of 1 to 4 sections takes 0.58,
# 0.65, 0.75 and 0.87 of a whole one at all three corners (make mirror-segments).
# The long points put the round trip near the top of the window and past it.
proc mirror::sweep_plan {process} {
    set segment [dict get {tt 167 ss 221 ff 117} $process]
    set fractions {0.58 0.65 0.75 0.87 1.0}
    set long [dict get {tt {10 14} ss {10 14} ff {12 16}} $process]
    set points {}
    for {set target 150} {$target <= 600} {incr target 50} {
        set best {}
        set best_error {}
        for {set whole 0} {$whole * $segment < $target} {incr whole} {
            for {set sections 1} {$sections <= 5} {incr sections} {
                set delay [expr {($whole + [lindex $fractions $sections-1]) * $segment}]
                set error [expr {abs($delay - $target)}]
                if {$best_error eq "" || $error < $best_error} {
                    set best_error $error
                    set best [expr {$sections == 5 ? $whole + 1 : "[expr {$whole + 1}]:$sections"}]
                }
            }
        }
        if {$best ni $points} {
            lappend points $best
        }
    }
    return [concat $points $long]
}

# Run folder, header and netlist of a hand run from its options
# Returns the folder, header and netlist paths, the corner's key, its process and vdd2.
proc mirror::hand_setup {options} {
    set folder [dict get $options --dir]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    set key [calib::header [dict get $options --corner] $header {} [dict get $options --vdd2]]
    calib::netlist $netlist
    lassign [dict get $::calib::corners $key] process - supply
    set vdd2 [dict get $options --vdd2]
    if {$vdd2 eq ""} {
        set vdd2 $supply
    }
    return [list $folder $header $netlist $key $process $vdd2]
}

# Channel sweep at one corner
# Every point is recorded as it ends, and a point that fails is recorded with
# its message, so the sweep goes on and exits non-zero at the end.
proc mirror::main_sweep {arguments} {
    set options [calib::options "mirror.tcl sweep ?--corner C? ?--points {1 2:3 2 ...}? ?--vdd2 V? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corner tt --dir [file join $::mirror::root build mirror sweep] --record {} \
            --points {} --vdd2 {} --command "tclsh scripts/mirror.tcl sweep $arguments"] $arguments]
    lassign [hand_setup $options] folder header netlist key process vdd2
    set points [dict get $options --points]
    if {$points eq ""} {
        set points [sweep_plan $process]
    }
    set whole [calib::channel_segments $process]

    set output [list "# made by [dict get $options --command] (corner $key, schematic)" "# points: $points"]
    set record [dict get $options --record]
    set failures 0
    set errors {}
    foreach point $points {
        if {![regexp {^(\d+)(?::(\d))?$} $point -> count sections]} {
            error "sweep point \"$point\" is not a segment count or count:sections"
        }
        set name [string map {: s} seg$point]
        # Keep the whole line, since the long points must reach its top
        set tail [expr {$count > $whole ? $::mirror::held_tail : 0}]
        if {[catch {point $folder $name $count $header $netlist $process $vdd2 $sections $calib::units $tail} result]} {
            incr failures
            set lines [list "# $name failed: [string map {\n " "} $result]"]
        } else {
            set lines {}
            if {[dict exists $result word]} {
                lappend lines "# $name capture word [dict get $result word]"
            }
            foreach figure {segments short_sections channel_ps oneway_ps round_trip_ps tap_ps w_ps d_ps dir_after_fwd_ps
                turn_margin_ps n_estimate n hold cal_fail mirror_ps error_ps calib_cpu_s calib_memory_mb calib_mosfets
                held_units held_cpu_s held_memory_mb held_mosfets} {
                if {[dict exists $result $figure]} {
                    lappend lines "${name}_$figure = [dict get $result $figure]"
                }
            }
            if {[dict exists $result timing_error]} {
                lappend lines "# ${name} timing: [dict get $result timing_error]"
            }
            set overrun [expr {[dict exists $result timing_error] || [dict get $result n_estimate] >= 62}]
            if {$overrun && ![dict get $result cal_fail]} {
                incr failures
                lappend lines "# $name overran the window but gave N = [dict get $result n] without cal_fail"
            } elseif {![dict get $result cal_fail]} {
                lappend errors [list [dict get $result channel_ps] [dict get $result error_ps]]
            } elseif {$count <= $whole} {
                incr failures
                lappend lines "# $name gave cal_fail inside the channel range"
            }
        }
        puts [join $lines \n]
        lappend output {*}$lines
        if {$record ne ""} {
            calib::write_file $record $output
        }
    }
    if {[llength $errors] >= 2} {
        set line "error_slope_percent = [format %.2f [expr {100.0 * [slope $errors]}]]"
        puts $line
        lappend output $line
    }
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
    if {$failures} {
        error "$failures sweep points failed"
    }
}

# Clean points of a sweep record as channel and error pairs, in ps
# A point counts when it calibrated without cal_fail, inside the window and
# with a held mirror. A point that failed may lack its timing figures, since
# a channel too long for the window returns no edge.
proc mirror::record_points {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(seg[0-9s]+)_([a-z_]+) = (\S+)$} $line -> name figure value]} {
            dict set figures $name $figure $value
        }
    }
    if {[dict size $figures] == 0} {
        error "the record holds no sweep point"
    }
    set points {}
    dict for {name values} $figures {
        if {![dict exists $values cal_fail]} {
            error "sweep point $name has no cal_fail"
        }
        if {[dict get $values cal_fail] || ![dict exists $values error_ps]} {
            continue
        }
        if {[dict exists $values n_estimate] && [dict get $values n_estimate] >= 62} {
            continue
        }
        if {![dict exists $values channel_ps]} {
            error "sweep point $name has no channel_ps"
        }
        foreach figure {channel_ps error_ps} {
            if {![string is double -strict [dict get $values $figure]]} {
                error "sweep point $name has $figure \"[dict get $values $figure]\", not a number"
            }
        }
        lappend points [list [dict get $values channel_ps] [dict get $values error_ps]]
    }
    return [lsort -real -index 0 $points]
}

# Error slope over the records of one corner and supply
proc mirror::main_slope {arguments} {
    set options [calib::options "mirror.tcl slope --records {F ...} ?--low PS? ?--high PS? ?--record F? ?--command C?" \
        [dict create --records {} --low 150 --high 600 --record {} --command "tclsh scripts/mirror.tcl slope $arguments"] $arguments]
    set records [dict get $options --records]
    if {$records eq ""} {
        error "no sweep record given"
    }

    # Gather the clean points of every record
    set points {}
    foreach path $records {
        say "reading $path"
        set handle [open $path]
        set text [read $handle]
        close $handle
        lappend points {*}[record_points $text]
    }
    set low [dict get $options --low]
    set high [dict get $options --high]
    set inside [lmap point $points {expr {[lindex $point 0] >= $low && [lindex $point 0] <= $high ? $point : [continue]}}]

    # Fit the error against the channel delay inside the range
    set output [list "# made by [dict get $options --command] (schematic)" "# records: [lmap path $records {file tail $path}]"]
    foreach point [lsort -real -index 0 $points] {
        lappend output "channel_ps = [lindex $point 0], error_ps = [lindex $point 1]"
    }
    lappend output "points_in_range = [llength $inside]" \
        "error_slope_percent = [format %.2f [expr {100.0 * [slope $inside]}]]" \
        "largest_error_ps = [format %.1f [tcl::mathfunc::max {*}[lmap point $inside {expr {abs([lindex $point 1])}}]]]"
    puts [join $output \n]
    if {[dict get $options --record] ne ""} {
        calib::write_file [dict get $options --record] $output
        say "recorded in [dict get $options --record]"
    }
}

# Delay of a whole or short segment between two whole ones, in ps
proc mirror::segment_delay {corner sections folder} {
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    set key [calib::header $corner $header]
    calib::netlist $netlist
    set lines [list "* channel segment of $sections sections at $key" ".include $header" ".include $netlist"]
    set cell chseg
    if {$sections != 5} {
        set handle [open $netlist]
        lappend lines {*}[calib::short_segment [read $handle] $sections]
        close $handle
        set cell chseg_short
    }
    lappend lines "vsupply vpwr 0 {vdd}" "vdir dir 0 0" \
        "vsource source 0 pulse(0 {vdd} 0.3n 50p 50p 1n 3n)" "rsource source source_in 100" \
        [calib::bench_buffer drive source_in chan0 vpwr] \
        "xseg1 chan0 chan1 dir vpwr vpwr 0 chseg" "xseg2 chan1 chan2 dir vpwr vpwr 0 $cell" \
        "xseg3 chan2 chan3 dir vpwr vpwr 0 chseg" \
        ".tran 1p 3n 0 5p" ".control" "run" "rusage all" \
        "meas tran enter when v(chan1)=[expr {[header_vdd $header] / 2.0}] rise=1" \
        "meas tran leave when v(chan2)=[expr {[header_vdd $header] / 2.0}] rise=1" ".endc" ".end"
    set deck [file join $folder segment_$sections.sp]
    calib::write_file $deck $lines
    set log [calib::spice $deck]
    foreach name {enter leave} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> time($name)] || ![string is double -strict $time($name)]} {
            error "no $name time in the log of $deck"
        }
    }
    return [expr {($time(leave) - $time(enter)) * 1e12}]
}

# Whole and short segments at the three corners
proc mirror::main_segments {arguments} {
    set options [calib::options "mirror.tcl segments ?--dir D? ?--record F? ?--command C?" \
        [dict create --dir [file join $::mirror::root build mirror segments] --record {} \
            --command "tclsh scripts/mirror.tcl segments $arguments"] $arguments]
    set output [list "# made by [dict get $options --command] (schematic, each segment between two whole ones)"]
    foreach corner {tt ss ff} {
        set whole [segment_delay $corner 5 [file join [dict get $options --dir] $corner]]
        lappend output "${corner}_segment_ps = [format %.1f $whole]"
        for {set sections 1} {$sections < 5} {incr sections} {
            set delay [segment_delay $corner $sections [file join [dict get $options --dir] $corner]]
            lappend output "${corner}_short${sections}_ps = [format %.1f $delay]" \
                "${corner}_short${sections}_fraction = [format %.3f [expr {$delay / $whole}]]"
        }
        puts [join [lrange $output end-8 end] \n]
    }
    set record [dict get $options --record]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
}

# Full and lean decks at one corner on the same channel
# The full deck holds the whole mirror through both transients. The capture
# deck is the lean one that the loop's calibration runs, without a held phase.
proc mirror::main_compare {arguments} {
    set options [calib::options "mirror.tcl compare ?--corner C? ?--vdd2 V? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corner tt --dir [file join $::mirror::root build mirror compare] --record {} --vdd2 {} \
            --command "tclsh scripts/mirror.tcl compare $arguments"] $arguments]
    lassign [hand_setup $options] folder header netlist key process vdd2
    set segments [calib::channel_segments $process]
    set figures {channel_ps oneway_ps round_trip_ps tap_ps w_ps d_ps dir_after_fwd_ps turn_margin_ps n_estimate
        n hold cal_fail mirror_ps error_ps calib_cpu_s calib_memory_mb calib_mosfets}
    set output [list "# made by [dict get $options --command] (corner $key, $segments segments, schematic)"]
    set record [dict get $options --record]

    # Full deck, lean deck, then the lean capture alone
    foreach variant {full lean capture} lean {0 1 1} {
        set calib::lean $lean
        if {$variant eq "capture"} {
            set calib::launcher [queue $::mirror::capture_mb]
            set deck [file join $folder $variant.sp]
            say "lean capture alone: $deck"
            set result [calib::run $segments $header $netlist $deck]
            set handle [open [file rootname $deck].log]
            lassign [usage [read $handle]] seconds size
            close $handle
            dict set result calib_cpu_s $seconds
            dict set result calib_memory_mb $size
            dict set result calib_mosfets [deck_mosfets $deck $netlist]
            set result [dict merge $result [loop::logic capdec_cli +word=[dict get $result word] +offset=$::loop::hold_offset]]
        } else {
            set result [point_single $folder $variant $segments $header $netlist]
        }
        set values($variant) $result
        lappend output "${variant}_capture_word = [dict get $result word]"
        foreach name $figures {
            if {[dict exists $result $name]} {
                lappend output "${variant}_$name = [dict get $result $name]"
            }
        }
        puts [join [lrange $output end-[llength $figures] end] \n]
        if {$record ne ""} {
            calib::write_file $record $output
        }
    }
    set calib::lean 1

    # Moves against the full deck
    foreach variant {lean capture} {
        foreach name {channel_ps round_trip_ps tap_ps turn_margin_ps n hold error_ps} {
            if {[dict exists $values(full) $name] && [dict exists $values($variant) $name]} {
                lappend output "${variant}_move_$name = [format %.2f [expr {[dict get $values($variant) $name] - [dict get $values(full) $name]}]]"
            }
        }
    }
    puts [join [lsearch -all -inline -glob $output *_move_*] \n]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
}

# Single and split decks at one corner on the same channel
proc mirror::main_split {arguments} {
    set options [calib::options "mirror.tcl split ?--corner C? ?--vdd2 V? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corner tt --dir [file join $::mirror::root build mirror split] --record {} --vdd2 {} \
            --command "tclsh scripts/mirror.tcl split $arguments"] $arguments]
    lassign [hand_setup $options] folder header netlist key process vdd2
    set segments [calib::channel_segments $process]
    set figures {channel_ps oneway_ps round_trip_ps tap_ps w_ps d_ps dir_after_fwd_ps turn_margin_ps n_estimate
        n hold cal_fail mirror_ps error_ps calib_cpu_s calib_memory_mb calib_mosfets held_units held_cpu_s
        held_memory_mb held_mosfets}
    set output [list "# made by [dict get $options --command] (corner $key, $segments segments, schematic)"]
    set record [dict get $options --record]

    # Single deck of the earlier bench, then the split decks
    set calib::lean 1
    foreach variant {single split} {
        if {$variant eq "single"} {
            set result [point_single $folder $variant $segments $header $netlist]
        } else {
            set result [point $folder $variant $segments $header $netlist $process $vdd2]
        }
        set values($variant) $result
        lappend output "${variant}_capture_word = [dict get $result word]"
        foreach name $figures {
            if {[dict exists $result $name]} {
                lappend output "${variant}_$name = [dict get $result $name]"
            }
        }
        foreach name {calib_cpu_s held_cpu_s} {
            if {[dict exists $result $name]} {
                dict incr values($variant) total_cpu_s [dict get $result $name]
            }
        }
        lappend output "${variant}_total_cpu_s = [dict get $values($variant) total_cpu_s]"
        puts [join [lrange $output end-[llength $figures] end] \n]
        if {$record ne ""} {
            calib::write_file $record $output
        }
    }

    # Moves of the split decks against the single deck
    foreach name {channel_ps round_trip_ps tap_ps turn_margin_ps n hold mirror_ps error_ps} {
        lappend output "split_move_$name = [format %.2f [expr {[dict get $values(split) $name] - [dict get $values(single) $name]}]]"
    }
    lappend output "split_cpu_ratio = [format %.3f [expr {double([dict get $values(split) total_cpu_s]) / [dict get $values(single) total_cpu_s]}]]"
    puts [join [lsearch -all -inline -regexp $output {^split_(move|cpu)_}] \n]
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
    set options [calib::options "mirror.tcl setup ?--corners {tt ss ff}? ?--dir D? ?--record F?" \
        [dict create --corners {tt ss ff} --dir [file join $::mirror::root build mirror setup] --record {}] $arguments]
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

namespace eval mirror {
    # Period capture: peak memory in MB, and the loop bench's hold and lock
    # codes at 800 MHz in the CI run of commit bf882f3, which the preset is
    # compared with
    variable period_mb 3200
    variable loop_codes {
        tt_025C_1v80 {hold 59 lock 84 settle_low 83 settle_high 84 tap_ps 69.66}
        ss_125C_1v71 {hold 59 lock 81 settle_low 80 settle_high 81 tap_ps 92.99}
        ff_n40C_1v89 {hold 71 lock 137 settle_low 137 settle_high 138 tap_ps 54.28}
    }
}

# Run the period capture and return its three words, the last stop pulse and the usage
#
# previous and whole are the words of the last two whole stop pulses. word is
# what the flops hold after the short pulse that ends the select, and it is
# the one that the sequencer decodes.
proc mirror::period_point {header netlist path process period} {
    variable period_mb
    set calib::launcher [queue $period_mb]
    set schedule [calib::period_deck $header $netlist $path $process $period]
    say "period capture at $process, [format %.0f [expr {1e-6 / $period}]] MHz: $path"
    set log [calib::spice $path $calib::launcher]
    set nodes {ref select start stop xmirror.cap_clk0}
    set waves [measure::read_wrdata [file rootname $path].txt $nodes]
    set level [expr {[header_vdd $header] / 2.0}]

    # Words of the last two whole pulses, and the final one read twice
    set final [calib::capture_voltages $log $calib::units $level]
    set result [dict create word_previous [calib::read_word $log _previous $level] \
        word_whole [calib::read_word $log _whole $level] word [calib::hex_word $final $level]]

    # Last stop pulse at the selector and at the flops
    set rises [measure::crossings [dict get $waves stop] $level rise]
    set last [lindex $rises end]
    if {$last eq ""} {
        error "the stop never rose"
    }
    set clock [dict get $waves xmirror.cap_clk0]
    dict set result stop_edges [llength $rises]
    dict set result last_stop_ps [calib::ps [calib::width [dict get $waves stop] $level $last]]

    # A stop pulse too short for the tree leaves no clock edge after it
    if {[catch {calib::edge $clock $level rise $last} clocked]} {
        dict set result last_clock_ps 0.0
    } else {
        dict set result stop_tree_ps [calib::ps [expr {$clocked - $last}]]
        dict set result last_clock_ps [calib::ps [calib::width $clock $level $last]]
    }
    dict set result select_cycles [dict get $schedule last]
    lassign [usage $log] seconds size
    dict set result cpu_s $seconds
    dict set result memory_mb $size
    dict set result mosfets [deck_mosfets $path $netlist]
    return $result
}

# Decode a period word with the logic's own period decoder, and in Tcl by the
# spacing of its edges, with the preset that each gives from a hold code
proc mirror::period_decode {word hold} {
    set decoded [logic_period $word $hold]
    set result [dict create logic_period [dict get $decoded period] logic_cal_fail [dict get $decoded cal_fail] \
        logic_preset [dict get $decoded preset] runs [llength [calib::band_runs $word]] \
        edges [join [calib::period_edges $word] ,]]
    foreach decode {spacing quarters} command {calib::period_spacing calib::period_quarters} quarters {0 1} {
        if {[catch {$command $word} period]} {
            dict set result ${decode}_period fail
            dict set result ${decode}_preset fail
            continue
        }
        set preset [calib::preset $hold $period $quarters]
        dict set result ${decode}_period $period
        dict set result ${decode}_preset [expr {[dict get $preset fail] ? "fail" : [dict get $preset code]}]
        dict set result ${decode}_added [dict get $preset added]
    }
    return $result
}

# Period, cal_fail and preset of a period word from the logic's period decoder
# The Tcl decode in quarter taps must agree with it, so a decoder that drifts
# from the rule fails the bench instead of passing a wrong preset.
proc mirror::logic_period {word hold} {
    set decoded [loop::logic perdec_cli +word=$word +hold=$hold]
    foreach name {period cal_fail preset} {
        if {![dict exists $decoded $name]} {
            error "the period decoder printed no $name for the word $word"
        }
    }
    set failed [catch {calib::period_quarters $word} quarters]
    if {[dict get $decoded cal_fail] == 0 && ($failed || $quarters != [dict get $decoded period])} {
        error "the period decoder gives [dict get $decoded period] quarter taps for $word, and its edges give $quarters"
    }
    return $decoded
}

# Period capture at one corner and one or more reference frequencies
# Each frequency is recorded as it ends. The run exits non-zero when the
# logic's decode fails or its preset is more than one coarse step from the
# loop bench's lock code, after every frequency has run.
proc mirror::main_period {arguments} {
    variable loop_codes
    set options [calib::options "mirror.tcl period ?--corner C? ?--mhz {800 600}? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corner tt --mhz 800 --dir [file join $::mirror::root build mirror period] --record {} \
            --vdd2 {} --command "tclsh scripts/mirror.tcl period $arguments"] $arguments]
    lassign [hand_setup $options] folder header netlist key process vdd2
    set codes [dict get $loop_codes $key]
    set hold [dict get $codes hold]
    set output [list "# made by [dict get $options --command] (corner $key, schematic)" \
        "# hold $hold and, at 800 MHz, lock code [dict get $codes lock] from the loop bench in the CI run of commit bf882f3"]
    set record [dict get $options --record]
    set failures {}
    foreach mhz [dict get $options --mhz] {
        if {![string is double -strict $mhz] || $mhz < 400 || $mhz > 1000} {
            error "a reference frequency is 400 to 1000 MHz, not \"$mhz\""
        }
        set name period_[format %.0f $mhz]
        set period [expr {1e-6 / $mhz}]
        set result [period_point $header $netlist [file join $folder $name.sp] $process $period]
        set first [llength $output]
        lappend output "${name}_capture_word [dict get $result word]" \
            "${name}_whole_word [dict get $result word_whole]" "${name}_previous_word [dict get $result word_previous]"
        foreach figure {select_cycles stop_edges stop_tree_ps last_stop_ps last_clock_ps cpu_s memory_mb mosfets} {
            if {[dict exists $result $figure]} {
                lappend output "${name}_$figure = [dict get $result $figure]"
            }
        }
        lappend output "${name}_ideal_taps = [format %.2f [expr {1e6 / $mhz / [dict get $codes tap_ps]}]]"

        # Decode the final word and the whole one before it
        foreach word {word word_whole} prefix [list $name ${name}_whole] {
            set decoded [period_decode [dict get $result $word] $hold]
            dict for {figure value} $decoded {
                lappend output "${prefix}_$figure = $value"
            }
            if {$word eq "word"} {
                set final $decoded
            }
        }
        set same [expr {[dict get $result word] eq [dict get $result word_whole]}]
        lappend output "${name}_word_kept = $same"

        # Compare with the loop bench's lock code at 800 MHz
        if {$mhz == 800} {
            set lock [dict get $codes lock]
            lappend output "${name}_lock_code = $lock"
            foreach decode {logic spacing quarters} {
                set preset [dict get $final ${decode}_preset]
                if {$preset ne "fail"} {
                    set codes_off [expr {$preset - $lock}]
                    lappend output "${name}_${decode}_preset_error_codes = $codes_off" \
                        "${name}_${decode}_preset_error_ps = [format %.1f [expr {$codes_off * [dict get $codes tap_ps] / 4.0}]]"
                }
            }
        }
        if {[dict get $final logic_cal_fail]} {
            lappend failures "$mhz MHz: the logic's decode raised cal_fail on the period word"
        } elseif {[dict get $final logic_preset] eq "fail"} {
            lappend failures "$mhz MHz: no preset code fits the window"
        } elseif {$mhz == 800 && abs([dict get $final logic_preset] - [dict get $codes lock]) > 8} {
            lappend failures "$mhz MHz: the preset is more than a coarse step from the lock code"
        }
        puts [join [lrange $output $first end] \n]
        if {$record ne ""} {
            calib::write_file $record $output
        }
    }
    foreach failure $failures {
        lappend output "# fail: $failure"
    }
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}

# Period capture at 800 MHz as a command bench under signoff
# The bench judges the decode alone. The preset is printed from the hold that
# the loop bench found at the same corner, and compared with its lock code.
proc mirror::period_bench {} {
    variable loop_codes
    set corner [env SIGNOFF_CORNER]
    if {![dict exists $loop_codes $corner]} {
        error "no recorded hold and lock code at $corner"
    }
    set codes [dict get $loop_codes $corner]
    set folder [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set result [period_point $header $netlist [file join $folder period.sp] [env SIGNOFF_PROCESS] 1.25e-9]
    set word [dict get $result word]
    set decoded [logic_period $word [dict get $codes hold]]
    puts "period capture word $word"
    puts "period capture edges [join [calib::period_edges $word] ,]"
    puts "period_word_kept = [expr {$word eq [dict get $result word_whole]}]"
    puts "period_runs = [llength [calib::band_runs $word]]"
    puts "period_quarters = [dict get $decoded period]"
    puts "period_cal_fail = [dict get $decoded cal_fail]"
    if {[dict get $decoded preset] ne "fail"} {
        puts "period_preset = [dict get $decoded preset]"
        puts "period_preset_error_codes = [expr {[dict get $decoded preset] - [dict get $codes lock]}]"
    }
    foreach figure {stop_tree_ps last_stop_ps last_clock_ps mosfets} {
        if {[dict exists $result $figure]} {
            puts "period_$figure = [dict get $result $figure]"
        }
    }
    measure::print_cost period [dict get $result cpu_s] [dict get $result memory_mb]
}

namespace eval mirror {
    # Held-stop clear: the stop pulses that must leave the capture alone, as
    # start and width in seconds, then the held stop. A long genuine return is
    # under 0.7 ns, and the reference's high phase in the period capture is
    # 0.83 ns at 600 MHz, so the pulses take 0.9 and 1.1 ns and a burst of ten
    # at 600 MHz with 60% duty.
    variable clear_mb 1500
    variable clear_reset 0.2e-9
    variable clear_pulses {2e-9 0.9e-9 6e-9 1.1e-9}
    variable clear_burst {10e-9 1.0e-9 1.6667e-9 10}
    variable clear_step 32e-9
    variable clear_stop 42e-9
}

# Pulses of the clear deck as start and width pairs, the burst's included
proc mirror::clear_schedule {} {
    variable clear_pulses
    variable clear_burst
    set pulses $clear_pulses
    lassign $clear_burst start width period count
    for {set pulse 0} {$pulse < $count} {incr pulse} {
        lappend pulses [expr {$start + $pulse * $period}] $width
    }
    return $pulses
}

# Deck of the mirror's stop tree, held-stop clear and capture flops alone
# Flop 0 samples a high tap, so it holds a one until the clear, and the other
# taps sit low.
proc mirror::clear_deck {header path} {
    variable root
    variable clear_reset
    variable clear_step
    variable clear_stop
    lassign [calib::mirror_parts] ports front line back capture

    # Stop pulses, then the held stop
    set points "0 0"
    foreach {start width} [clear_schedule] {
        append points " [format %.6g $start] 0 [format %.6g [expr {$start + 50e-12}]] {vdd}"
        append points " [format %.6g [expr {$start + $width}]] {vdd} [format %.6g [expr {$start + $width + 50e-12}]] 0"
    }
    append points " [format %.6g $clear_step] 0 [format %.6g [expr {$clear_step + 50e-12}]] {vdd}"

    # Stop tree and flops with the reset and stop sources through bench buffers
    set taps [lrepeat $calib::units 0]
    lset taps 0 vpwr
    set lines [list "* nagskew held-stop clear" ".include $header" ".include [file join $root cells capff.spice]" \
        ".subckt clear_path stop mode rst_b [calib::numbered tap $calib::units] vpwr vss" {*}$capture ".ends clear_path" \
        [calib::transient_options $header] "" \
        "vsupply vpwr 0 {vdd}" \
        "vreset reset_source 0 pwl(0 0 $clear_reset 0 [format %.6g [expr {$clear_reset + 50e-12}]] {vdd})" \
        "rreset reset_source reset_in 100" \
        [calib::bench_buffer reset reset_in rst_b vpwr] \
        "vstop stop_source 0 pwl($points)" \
        "rstop stop_source stop_in 100" \
        [calib::bench_buffer stop stop_in stop vpwr] "" \
        "xclear stop vpwr rst_b $taps vpwr 0 clear_path" "" \
        ".save v(stop) v(xclear.cap_rst_b) v(xclear.held_time) v(xclear.q0)" \
        ".tran 1p [format %.6g $clear_stop] 0 20p" ".control" "run" "rusage all" \
        "wrdata [file rootname $path].txt v(stop) v(xclear.cap_rst_b) v(xclear.held_time) v(xclear.q0)" ".endc" ".end"]
    calib::write_file $path $lines
}

# Figures of the clear deck from its waves: the time from the held stop's rise
# to the clear, the clears before it, the timer's peak before it as a share of
# vdd, and flop 0 before the held stop and at the end
proc mirror::clear_figures {waves vdd step} {
    foreach name {stop cap_rst_b held_time q0} {
        if {![dict exists $waves $name]} {
            error "the clear deck's waves hold no $name"
        }
    }
    set level [expr {$vdd / 2.0}]

    # Find the held stop's rise
    set rises [lmap time [measure::crossings [dict get $waves stop] $level rise] {
        expr {$time >= $step - 0.5e-9 ? $time : [continue]}}]
    if {![llength $rises]} {
        error "the stop never rose for the held stop"
    }
    set held [lindex $rises 0]

    # Count the clears before it and take the first one after it
    set falls [measure::crossings [dict get $waves cap_rst_b] $level fall]
    set early 0
    set clear {}
    foreach time $falls {
        if {$time < $held} {
            incr early
        } elseif {$clear eq ""} {
            set clear $time
        }
    }
    if {$clear eq ""} {
        error "the held stop never cleared the capture"
    }

    # Read the timer's peak and flop 0 around the held stop
    set peak 0.0
    foreach time [dict get $waves held_time time] value [dict get $waves held_time value] {
        if {$time < $held && $value > $peak} {
            set peak $value
        }
    }
    set q0 [dict get $waves q0]
    set before {}
    set after [lindex [dict get $q0 value] end]
    foreach time [dict get $q0 time] value [dict get $q0 value] {
        if {$time >= $held} {
            break
        }
        set before $value
    }
    return [dict create clear_ns [format %.3f [expr {($clear - $held) * 1e9}]] early_clears $early \
        timer_peak [format %.3f [expr {$peak / $vdd}]] q0_before [expr {$before > $level}] q0_after [expr {$after > $level}]]
}

# Held-stop clear at each corner, recorded
# A corner fails when a pulse before the held stop clears the capture, when
# flop 0 has not captured its one, or when the clear leaves it set.
proc mirror::main_clear {arguments} {
    variable clear_step
    set options [calib::options "mirror.tcl clear ?--corners {tt ss ff}? ?--dir D? ?--record F? ?--command C?" \
        [dict create --corners {tt ss ff} --dir [file join $::mirror::root build mirror clear] --record {} \
            --command "tclsh scripts/mirror.tcl clear $arguments"] $arguments]
    set output [list "# made by [dict get $options --command] (schematic)"]
    set failures {}
    foreach corner [dict get $options --corners] {
        set folder [file join [dict get $options --dir] $corner]
        file mkdir $folder
        set header [file join $folder header.sp]
        set key [calib::header $corner $header]
        set vdd [header_vdd $header]
        set deck [file join $folder clear.sp]
        clear_deck $header $deck
        say "held-stop clear at $key: $deck"
        set log [calib::spice $deck [queue $::mirror::clear_mb]]
        set waves [measure::read_wrdata [file rootname $deck].txt {stop cap_rst_b held_time q0}]
        set result [clear_figures $waves $vdd $clear_step]
        lassign [usage $log] seconds size
        lappend output "## $key"
        dict for {name value} $result {
            lappend output "$name = $value"
        }
        lappend output "clear_cpu_s = $seconds" "clear_memory_mb = $size"
        puts [join [lrange $output end-[expr {[dict size $result] + 2}] end] \n]
        if {[dict get $result early_clears] || ![dict get $result q0_before] || [dict get $result q0_after]} {
            lappend failures $key
        }
    }
    set record [dict get $options --record]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
    if {[llength $failures]} {
        error "the held-stop clear misbehaved at [join $failures {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    calib::spice_init [file join $mirror_root build mirror]
    set mode [lindex $argv 0]
    if {$mode eq "setup"} {
        set status [catch {mirror::main_setup [lrange $argv 1 end]} message]
    } elseif {$mode eq "sweep"} {
        set status [catch {mirror::main_sweep [lrange $argv 1 end]} message]
    } elseif {$mode eq "slope"} {
        set status [catch {mirror::main_slope [lrange $argv 1 end]} message]
    } elseif {$mode eq "segments"} {
        set status [catch {mirror::main_segments [lrange $argv 1 end]} message]
    } elseif {$mode eq "compare"} {
        set status [catch {mirror::main_compare [lrange $argv 1 end]} message]
    } elseif {$mode eq "split"} {
        set status [catch {mirror::main_split [lrange $argv 1 end]} message]
    } elseif {$mode eq "period"} {
        set status [catch {mirror::main_period [lrange $argv 1 end]} message]
    } elseif {$mode eq "clear"} {
        set status [catch {mirror::main_clear [lrange $argv 1 end]} message]
    } elseif {$mode eq "period-bench"} {
        set status [catch mirror::period_bench message]
    } else {
        set status [catch mirror::main message]
    }
    if {$status} {
        puts stderr "mirror: $message"
        exit 1
    }
}
