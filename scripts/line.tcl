# Transistor line bench

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts loop.tcl]

namespace eval line {
    variable root
    variable period 1.25e-9
    # Time steps a period, and below 0 C
    # At ff_n40C_1v89 a cap of a fiftieth of a period leaves the line at the
    # Newton iteration limit on nearly every time point, and a hundredth runs
    # faster there. A seventieth takes a tenth fewer iterations than a
    # hundredth but moves the edges of clk_die2 by up to 17 ps.
    variable steps 50
    variable cold_steps 100
    # Select edges, as the controller's outputs give them
    variable edge 60e-12
    # Update phases swept across the period
    variable phases 8
    # Bound on the tap under mismatch at each process corner, and on the
    # insertion of the mux and interpolator. They only place the bench's waits.
    # The model bench measures a tap of 70, 93 and 55 ps at tt, ss and ff, and a
    # process not listed here takes the slowest bound.
    variable tap_bounds {tt 80e-12 ss 100e-12 ff 65e-12}
    variable slow_tap 100e-12
    variable insertion 0.6e-9
    # Reference cycles of reset at the start of each segment
    variable reset_cycles 1.5
    # Run time past the last window, for die 2 to show it
    # The path from line_out to clk_die2 is under 2.5 ns at every corner (2.15 ns
    # at ss_125C_1v71), and a run that ends before die 2's last window fails.
    variable die2_cycles 2
    # Peak memory of one run in MB, for the whole line and for each unit of a
    # shortened one
    variable megabytes 4000
    variable unit_megabytes 50
    variable units 64
    # Units kept past the furthest turn
    # Past the turn only the forward chain switches, and the output's path sees
    # it through the inputs of the next unit alone. That unit is kept with the
    # short line's spare cell behind it as its load.
    variable spare_units 1
    # Segments of the bench: start code, then cases of {name target...}
    # A target is a code to walk to, or flip, which moves the idle branch across
    # a whole code. Each carry_N case moves the turn at unit N in both directions
    # at all eight update phases, with the weight steps on either side.
    variable segments {
        {28 {dither {29 28 29 28 29 28 29 28}}
            {carry_3 {25 24 flip flip flip flip flip flip flip flip flip flip flip flip flip flip flip 23 24 flip 25}}
            {override_down {17}} {release_down {18}} {override_up {50}} {release_up {49}}}
        {241 {carry_30 {240 flip flip flip flip flip flip flip flip flip flip flip flip flip flip flip 239 240 flip 241}}}
    }
    # Carry at the far end of the line, recorded outside sign-off
    # It needs the whole line (about 3.8 GB and 820 CPU s at typical a run),
    # which CI's time cannot hold at three corners.
    variable long_segments {
        {489 {carry_61 {488 flip flip flip flip flip flip flip flip flip flip flip flip flip flip flip 487 488 flip 489}}}
    }
    # Mismatch samples: the low end with an override of +1 unit in every sample
    # The carries at units 30 and 61 under mismatch run outside sign-off
    # (sample_carries), one by turns a sample. Each moves its carry's turn
    # twice each way, at two update phases half a period apart that step on by
    # one a sample pair, so eight samples cover every phase at both units.
    variable sample_segments {
        {28 {dither {29 28 29 28 29 28 29 28}} {override_down {20}} {release_down {21}}
            {override_up {29}} {release_up {28}}}
    }
    variable sample_carries {
        {240 {carry_30 {flip flip flip flip}}}
        {488 {carry_61 {flip flip flip flip}}}
    }
    # Move of one period from the low end of the coarse window, longer than a
    # period at every corner (the fast corner needs 92 codes)
    variable period_segments {
        {16 {period_move {112}}}
    }
    # Preset: the code jumps from 0 to the preset while txdrv holds the channel
    # low for two clk8 cycles, and the release is then repeated at each phase
    variable preset_code 80
    variable preset_hold_cycles 16
    variable release_cycles 3
    variable rehold_cycles 2
    variable code_cache [dict create]
}
set line::root $root

proc line::say {text} {
    puts stderr "line: $text"
    flush stderr
}

# Select bits of one code, from the logic's own code map
proc line::select {code idle_up} {
    variable code_cache
    set key $code,$idle_up
    if {![dict exists $code_cache $key]} {
        set map [loop::logic codemap_cli +code=$code +idle_up=$idle_up]
        dict set code_cache $key [dict create \
            turn_a [loop::bits [dict get $map turn_a] 64] \
            turn_b [loop::bits [dict get $map turn_b] 64] \
            weight [loop::bits [dict get $map weight] 8]]
    }
    return [dict get $code_cache $key]
}

# States from a code to a target, one change a step, as the controller walks
# At a whole code the idle branch first moves to the side of the walk while it
# has no weight, and the weight step follows.
proc line::walk {code idle_up target} {
    set states {}
    while {$code != $target} {
        set up [expr {$target > $code}]
        if {$code % 8 == 0 && $idle_up != $up} {
            set idle_up $up
        } else {
            incr code [expr {$up ? 1 : -1}]
            if {$code % 8 == 0} {
                set idle_up [expr {!$up}]
            }
        }
        lappend states [list $code $idle_up]
    }
    return $states
}

interp alias {} line::turns {} loop::turns

# Check one change of the select bits and return its kind (turn or weight)
# A change moves either a turn of a branch with no weight or the weight, never
# both, and the two branches stay one unit apart.
proc line::change_kind {before after} {
    foreach state [list $before $after] {
        set a [turns [dict get $state turn_a]]
        set b [turns [dict get $state turn_b]]
        if {[llength $a] != 1 || [llength $b] != 1 || abs($a - $b) != 1} {
            error "turns a $a and b $b are not one unit apart"
        }
    }
    set turn_moved [expr {[dict get $before turn_a] ne [dict get $after turn_a]
        || [dict get $before turn_b] ne [dict get $after turn_b]}]
    set weight_moved [expr {[dict get $before weight] ne [dict get $after weight]}]
    if {$turn_moved && $weight_moved} {
        error "a change moves a turn and the weight at once"
    }
    if {$turn_moved} {
        foreach branch {a b} {
            if {[dict get $before turn_$branch] eq [dict get $after turn_$branch]} {
                continue
            }
            foreach state [list $before $after] {
                set drivers_b [tcl::mathop::+ {*}[dict get $state weight]]
                if {($branch eq "a" && $drivers_b != 8) || ($branch eq "b" && $drivers_b != 0)} {
                    error "the turn of branch $branch moves while it has weight"
                }
            }
        }
        return turn
    }
    if {$weight_moved} {
        set step [expr {[tcl::mathop::+ {*}[dict get $after weight]] - [tcl::mathop::+ {*}[dict get $before weight]]}]
        if {abs($step) != 1} {
            error "a weight change moves $step drivers"
        }
        return weight
    }
    error "a change moves nothing"
}

# Time of an update at a reference cycle and phase index
proc line::slot {cycle phase} {
    variable period
    variable phases
    return [expr {0.2e-9 + ($cycle + double($phase) / $phases) * $period}]
}

# Earliest slot of a phase index at or after a time
proc line::next_slot {time phase} {
    variable period
    set cycle [expr {int(floor(($time - [slot 0 $phase]) / $period))}]
    while {[slot $cycle $phase] < $time - 1e-15} {
        incr cycle
    }
    return [slot $cycle $phase]
}

# Bound on the tap at a process corner
proc line::tap_bound {process} {
    variable tap_bounds
    if {[dict exists $tap_bounds $process]} {
        return [dict get $tap_bounds $process]
    }
    return [tcl::mathfunc::max {*}[dict values $tap_bounds]]
}

# Time for every edge in the line to pass a turn at a unit
proc line::turn_wait {unit} {
    variable slow_tap
    variable insertion
    variable period
    return [expr {max($period, ($unit + 1) * $slow_tap + $insertion)}]
}

# Time for the line to fill after reset up to a unit and take its weights
proc line::fill_wait {unit} {
    variable slow_tap
    variable insertion
    variable period
    return [expr {2 * ($unit + 1) * $slow_tap + $insertion + $period}]
}

# Place every change of the bench in time
#
# Returns a dict: resets (list of {assert release}), events (list of
# {time code idle_up kind case phase}), cases (list of {name start end}) and
# the windows that are judged. Weight steps take the update phases in turn
# across the whole plan. The turn moves at each unit and in each direction
# take theirs from the order given, so every carry lands at every phase. A
# weight step waits until edges have passed the last turn that moved, while
# one turn move may follow another a period later, because the idle branch
# carries no weight.
proc line::schedule {segments {turn_order {0 1 2 3 4 5 6 7}}} {
    variable period
    variable phases
    variable reset_cycles
    set time 0.0
    set resets {}
    set events {}
    set cases {}
    set windows {}
    set weight_phase 0
    set turn_counts [dict create]
    foreach segment $segments {
        set cases_of_segment [lassign $segment code]
        set idle_up 1
        set assert $time
        set release [expr {$assert + $reset_cycles * $period}]
        lappend resets [list $assert $release]
        set state [select $code $idle_up]
        set units [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]]]
        set judged [expr {$release + [fill_wait [tcl::mathfunc::max {*}$units]]}]
        set earliest [expr {$judged + 2 * $period}]
        set settled $earliest
        lappend events [list $assert $code $idle_up reset reset_$code 0]
        lappend cases [list reset_$code $judged {}]

        foreach case $cases_of_segment {
            lassign $case name targets
            foreach target $targets {
                if {$target eq "flip"} {
                    if {$code % 8 != 0} {
                        error "case $name flips the idle branch at code $code, which is not a whole code"
                    }
                    set moves [list [list $code [expr {!$idle_up}]]]
                } else {
                    set moves [walk $code $idle_up $target]
                }
                foreach next $moves {
                    lassign $next next_code next_idle
                    set after [select $next_code $next_idle]
                    set kind [change_kind $state $after]
                    if {$kind eq "turn"} {
                        set key "[expr {$code / 8}] $next_idle"
                        dict incr turn_counts $key
                        set count [expr {[dict get $turn_counts $key] - 1}]
                        set phase [lindex $turn_order [expr {$count % [llength $turn_order]}]]
                        set time [next_slot $earliest $phase]
                    } else {
                        set phase $weight_phase
                        set weight_phase [expr {($weight_phase + 1) % $phases}]
                        set time [next_slot [expr {max($earliest, $settled)}] $phase]
                    }
                    if {[lindex $cases end 0] ne $name} {
                        lset cases end 2 $time
                        lappend cases [list $name $time {}]
                    }
                    lappend events [list $time $next_code $next_idle $kind $name $phase]
                    set earliest [expr {$time + $period}]
                    if {$kind eq "turn"} {
                        set units [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]] \
                            [turns [dict get $after turn_a]] [turns [dict get $after turn_b]]]
                        set settled [expr {max($settled, $time + [turn_wait [tcl::mathfunc::max {*}$units]])}]
                    }
                    set state $after
                    set code $next_code
                    set idle_up $next_idle
                }
            }
        }
        set time [expr {max($earliest, $settled) + 2 * $period}]
        lset cases end 2 $time
        lappend windows [list $judged $time]
    }
    return [dict create resets $resets events $events cases $cases windows $windows stop $time holds {}]
}

# Update phases of the turn moves in a plan, as {unit direction} to phases
proc line::turn_phases {plan} {
    set result [dict create]
    foreach event [dict get $plan events] {
        lassign $event time code idle_up kind name phase
        if {$kind eq "turn"} {
            dict lappend result [list [expr {$code / 8}] [expr {$idle_up ? "up" : "down"}]] $phase
        }
    }
    return $result
}

# Check that the turn at a unit moves both ways at every update phase
proc line::check_carry {plan unit} {
    variable phases
    set found [turn_phases $plan]
    foreach direction {up down} {
        set seen {}
        if {[dict exists $found [list $unit $direction]]} {
            set seen [lsort -integer -unique [dict get $found [list $unit $direction]]]
        }
        if {[llength $seen] != $phases} {
            error "the turn at unit $unit moves $direction only at update phases {$seen}"
        }
    }
}

# Plan of the preset: reset at code 0 with the channel held low, a jump to the
# preset, and the channel released two clk8 cycles later
#
# The release is then repeated at each update phase: the channel is held low
# again for a few cycles and released a phase later. Each release opens a
# case whose window starts a quarter period before it and ends a quarter
# period before the next hold, so the first phase after every release is
# judged and the cut before each hold is not.
proc line::preset_plan {} {
    variable period
    variable phases
    variable reset_cycles
    variable preset_code
    variable preset_hold_cycles
    variable release_cycles
    variable rehold_cycles
    set release [expr {$reset_cycles * $period}]
    set state [select 0 1]
    set units [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]]]
    set judged [expr {$release + [fill_wait [tcl::mathfunc::max {*}$units]]}]
    set load [next_slot [expr {$judged + 2 * $period}] 0]
    set events [list [list 0.0 0 1 reset reset_0 0] [list $load $preset_code 1 load preset 0]]
    set free [expr {$load + $preset_hold_cycles * $period}]
    set holds [list [list 0.0 $free]]
    set cases {}
    set windows {}
    for {set phase 0} {$phase < $phases} {incr phase} {
        if {$phase > 0} {
            set free [next_slot [expr {$hold + $rehold_cycles * $period}] $phase]
            lappend holds [list $hold $free]
        }
        set hold [expr {$free + $release_cycles * $period}]
        set from [expr {$free - $period / 4}]
        set to [expr {$hold - $period / 4}]
        lappend cases [list release_$phase $from $to]
        lappend windows [list $from $to]
    }
    return [dict create resets [list [list 0.0 $release]] events $events cases $cases windows $windows \
        stop $hold holds $holds]
}

# Select node of one bit, and the bit's value in a state
proc line::bit_value {state field index} {
    return [lindex [dict get $state $field] $index]
}

proc line::bit_names {} {
    variable units
    set names {}
    foreach field {turn_a turn_b} {
        for {set index 0} {$index < $units} {incr index} {
            lappend names [list $field $index]
        }
    }
    for {set index 0} {$index < 8} {incr index} {
        lappend names [list weight $index]
    }
    return $names
}

# Nodes of the cdl's select inputs and the sources that drive them
# A bit that never changes is tied to a rail. Every other bit gets a PWL with
# the controller's edges, which changes at each event that moves it.
proc line::select_lines {plan} {
    variable edge
    variable period
    set half [expr {$edge / 2}]
    set nodes {}
    set sources {}
    set states {}
    foreach event [dict get $plan events] {
        lassign $event time code idle_up kind
        set at [expr {$kind eq "reset" ? $time + $period / 2 : $time}]
        lappend states [list $at [select $code $idle_up]]
    }
    foreach bit [bit_names] {
        lassign $bit field index
        set first [bit_value [lindex $states 0 1] $field $index]
        set points [list 0 [expr {$first ? "{vdd}" : 0}]]
        set value $first
        set changes 0
        foreach pair [lrange $states 1 end] {
            lassign $pair at state
            set next [bit_value $state $field $index]
            if {$next != $value} {
                lappend points [format %.4e [expr {$at - $half}]] [expr {$value ? "{vdd}" : 0}] \
                    [format %.4e [expr {$at + $half}]] [expr {$next ? "{vdd}" : 0}]
                set value $next
                incr changes
            }
        }
        set node [string map {turn_a ta turn_b tb weight w} $field]$index
        if {$changes == 0} {
            lappend nodes [expr {$first ? "vpwr" : "0"}]
        } else {
            lappend nodes sel_$node
            lappend sources "vsel_$node sel_$node 0 pwl([join $points])"
        }
    }
    return [list $nodes $sources]
}

# Reset held at the start of each segment
proc line::reset_line {plan} {
    variable edge
    set half [expr {$edge / 2}]
    set points {0 0}
    foreach reset [dict get $plan resets] {
        lassign $reset assert release
        if {$assert > 0} {
            lappend points [format %.4e [expr {$assert - $half}]] "{vdd}" [format %.4e [expr {$assert + $half}]] 0
        }
        lappend points [format %.4e [expr {$release - $half}]] 0 [format %.4e [expr {$release + $half}]] "{vdd}"
    }
    return "vreset rst_b 0 pwl([join $points])"
}

# Power-up states opposite to the first code on every select latch
proc line::wrong_states {plan vdd kept} {
    set first [lindex [dict get $plan events] 0]
    set state [select [lindex $first 1] [lindex $first 2]]
    set values {}
    for {set index 0} {$index < $kept} {incr index} {
        foreach branch {a b} {
            set bit [bit_value $state turn_$branch $index]
            lappend values "v(xcdl.xline.sel_$branch$index)=[expr {$bit ? 0 : $vdd}]"
        }
    }
    for {set index 0} {$index < 8} {incr index} {
        set bit [bit_value $state weight $index]
        lappend values "v(xcdl.wq$index)=[expr {$bit ? 0 : $vdd}]"
    }
    set lines {}
    foreach group [lmap {a b c d e f g h} $values {list $a $b $c $d $e $f $g $h}] {
        lappend lines ".ic [join $group]"
    }
    return $lines
}

# Hold of the channel by txdrv, as its node and its source lines
# The node is tied low where the plan holds nothing.
proc line::hold_line {plan} {
    variable edge
    set holds [dict get $plan holds]
    if {[llength $holds] == 0} {
        return [list 0 {}]
    }
    set half [expr {$edge / 2}]
    set points [list 0 [expr {[lindex $holds 0 0] > 0 ? 0 : "{vdd}"}]]
    foreach hold $holds {
        lassign $hold assert free
        if {$assert > 0} {
            lappend points [format %.4e [expr {$assert - $half}]] 0 [format %.4e [expr {$assert + $half}]] "{vdd}"
        }
        lappend points [format %.4e [expr {$free - $half}]] "{vdd}" [format %.4e [expr {$free + $half}]] 0
    }
    return [list hold_low [list "vhold hold_low 0 pwl([join $points])"]]
}

# Nodes from line_out to clk_die2 that are in phase, each hop under a period
proc line::path_nodes {} {
    return [concat line_out [loop::numbered chan [expr {$loop::segments + 1}]] die2_rx die2_fwd clk_die2]
}

# Nodes that the bench records, under the names that the bench reads
proc line::recorded {} {
    return [concat ref [path_nodes] die2_oe [loop::numbered weight 8]]
}

proc line::saved {} {
    return [concat v(ref) [lmap node [path_nodes] {string cat v( $node )}] v(die2_oe) \
        [lmap node [loop::numbered xcdl.weight 8] {string cat v( $node )}]]
}

# Units that a plan needs, cut past its furthest turn
proc line::kept_units {plan} {
    variable spare_units
    set furthest 0
    foreach event [dict get $plan events] {
        lassign $event time code idle_up
        set state [select $code $idle_up]
        foreach unit [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]]] {
            set furthest [expr {max($furthest, $unit)}]
        }
    }
    return [loop::cut_units $furthest $spare_units]
}

# Channel of the loop at this corner and die 2 behind it
# The repeaters face die 2 throughout. turn2 is held in reset, so tx2 stays off
# as after calibration; released, it would arm while the preset holds the
# channel quiet and echo the first pulse.
proc line::channel_lines {hold} {
    set lines [list "xtxdrv line_out 0 vpwr $hold chan0 chan_rx vpwr 0 txdrv"]
    foreach line [loop::channel_lines] {
        if {[string match xchseg* $line]} {
            set tokens [split $line]
            if {[lindex $tokens 3] ne "dir"} {
                error "the channel segment \"$line\" has no dir pin where the bench expects it"
            }
            lappend lines [join [lreplace $tokens 3 3 0]]
        }
    }
    lappend lines {*}[loop::die2_lines chan$loop::segments 0]
    return $lines
}

# Write the bench deck
proc line::deck {path plan vdd temp kept} {
    variable root
    variable period
    variable units
    variable die2_cycles
    lassign [select_lines $plan] nodes sources
    lassign [hold_line $plan] hold hold_source
    set step [expr {$period / ($temp < 0 ? $line::cold_steps : $line::steps)}]
    set stop [expr {[dict get $plan stop] + $die2_cycles * $period}]
    set cells [list [file join $root cells line.spice] [file join $root cells cdl.spice]]
    set cdl cdl
    if {$kept < $units} {
        # Name the cut cells after the deck, because every deck of a run is
        # written before the first one starts
        set cells [list [file rootname $path]_cells.spice]
        blocks::short_cells [lindex $cells 0] $kept
        set cdl cdl_short
    }
    set lines [list "* nagskew line bench, [llength [dict get $plan events]] events, $kept units" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        {*}[lmap cell $cells {string cat ".include " $cell}] \
        ".options method=trap klu" \
        {*}[loop::supply_lines] ""]

    # Reference through refbuf, with the detector and divider on it as in the loop
    lappend lines "* Reference" {*}[loop::reference_lines] \
        "xpd ref 0 early vpwr 0 pd" \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" ""

    # Line under test with the controller's selects and reset
    lappend lines "* Line" [reset_line $plan] {*}$sources \
        "xcdl ref rst_b [join $nodes] [loop::enable_ties [lmap event [dict get $plan events] {lindex $event 1}]] line_out vpwr 0 $cdl" {*}[wrong_states $plan $vdd $kept] ""

    # Loads: the channel to die 2, and the mirror's input NAND and first stage
    # with mode low
    lappend lines "* Channel and die 2" {*}$hold_source {*}[channel_lines $hold] "" \
        "* Mirror input" \
        "xmpint pick_in line_out vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "xmpinb pick_in vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
        "xmnint pick_in line_out in_m 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=0.3" \
        "xmninb in_m vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=0.3 ps=2.26" \
        "xmplinx lin vpwr vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36" \
        "xmpliny lin pick_in vpwr vpwr sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36" \
        "xmnlinx1 lin vpwr lin_m1 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0945 pd=1.84 ps=0.3" \
        "xmnliny1 lin_m1 pick_in 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.1827 pd=0.3 ps=1.84" \
        "xmnliny2 lin pick_in lin_m2 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.0945 pd=1.84 ps=0.3" \
        "xmnlinx2 lin_m2 vpwr 0 0 sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.0945 as=0.1827 pd=0.3 ps=1.84" \
        "xmunit lin mirror_f1 vpwr mirror_a vpwr mirror_b 0 0 vpwr mirror_tap vpwr 0 ldu" ""

    # Run, keeping only the recorded nodes
    lappend lines ".save [join [saved]]" \
        ".tran $step [format %.4e $stop] 0 $step uic" \
        ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [join [saved]]" \
        ".endc" ".end"
    loop::write_file $path $lines
}

# Shortest output phase of each case, as {case percent kind start}
#
# Every phase wholly inside a judged window counts, for the case in which it
# starts, so a phase across the boundary of two cases is never left out.
proc line::case_phases {signal level period cases windows} {
    if {$period <= 0} {
        error "case_phases: period must be positive, not $period"
    }
    set shortest [dict create]
    foreach phase [measure::phases $signal $level] {
        lassign $phase kind start width
        set end [expr {$start + $width}]
        set inside 0
        foreach window $windows {
            if {$start >= [lindex $window 0] && $end <= [lindex $window 1]} {
                set inside 1
            }
        }
        if {!$inside} {
            continue
        }
        set index 0
        foreach case $cases {
            lassign $case name from to
            if {$start >= $from && $start < $to} {
                if {![dict exists $shortest $index] || $width < [lindex [dict get $shortest $index] 1]} {
                    dict set shortest $index [list $kind $width $start]
                }
                break
            }
            incr index
        }
    }
    set results {}
    set index 0
    foreach case $cases {
        set name [lindex $case 0]
        if {![dict exists $shortest $index]} {
            error "case_phases: no complete phase in case $name"
        }
        lassign [dict get $shortest $index] kind width start
        lappend results [list $name [expr {100.0 * $width / $period}] $kind $start]
        incr index
    }
    return $results
}

# Pick the shortest of the cases' phases, and the earlier phase of a tie
proc line::worst_case {results} {
    if {[llength $results] == 0} {
        error "worst_case: no case"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[lindex $result 1] < [lindex $worst 1]
                || ([lindex $result 1] == [lindex $worst 1] && [lindex $result 3] < [lindex $worst 3])} {
            set worst $result
        }
    }
    return $worst
}

# Delay from the first to the last of a chain of in-phase nodes
#
# Each hop is matched to its next edge, so the nodes must be placed less than
# a period apart, and the hops' mean delays add up to the path's. Only input
# edges inside the window count.
proc line::path_delay {signals nodes level from to} {
    if {[llength $nodes] < 2} {
        error "path_delay: a path needs two nodes, not {$nodes}"
    }
    foreach node $nodes {
        if {![dict exists $signals $node]} {
            error "path_delay: no signal $node"
        }
    }
    set total 0.0
    foreach input [lrange $nodes 0 end-1] output [lrange $nodes 1 end] {
        set pairs [measure::edge_delays [dict get $signals $input] [dict get $signals $output] $level next]
        set total [expr {$total + [dict get [measure::summary $pairs $from $to] mean]}]
    }
    return $total
}

# Cases and windows moved later by a delay
proc line::shifted {cases windows delay} {
    set moved_cases [lmap case $cases {
        lassign $case name from to
        list $name [expr {$from + $delay}] [expr {$to + $delay}]
    }]
    set moved_windows [lmap window $windows {
        lassign $window from to
        list [expr {$from + $delay}] [expr {$to + $delay}]
    }]
    return [list $moved_cases $moved_windows]
}

# Shortest phase of each case over two nodes, as {case percent kind start node}
# A tie goes to the first node.
proc line::worst_nodes {first second {names {line die2}}} {
    if {[llength $first] != [llength $second]} {
        error "worst_nodes: [llength $first] cases at one node but [llength $second] at the other"
    }
    lassign $names first_name second_name
    return [lmap one $first other $second {
        if {[lindex $one 0] ne [lindex $other 0]} {
            error "worst_nodes: case [lindex $one 0] meets case [lindex $other 0]"
        }
        if {[lindex $other 1] < [lindex $one 1]} {
            list {*}$other $second_name
        } else {
            list {*}$one $first_name
        }
    }]
}

# High time in percent of the whole cycles inside a window
# The cycles run from the first rising edge in the window to the last.
proc line::high_fraction {signal level from to} {
    set inside {}
    foreach phase [measure::phases $signal $level] {
        lassign $phase kind start width
        if {$start >= $from && $start + $width <= $to} {
            lappend inside $phase
        }
    }
    while {[llength $inside] && [lindex $inside 0 0] ne "high"} {
        set inside [lrange $inside 1 end]
    }
    if {[llength $inside] % 2} {
        set inside [lrange $inside 0 end-1]
    }
    if {[llength $inside] == 0} {
        error "high_fraction: no whole cycle between $from and $to"
    }
    set high 0.0
    set total 0.0
    foreach phase $inside {
        lassign $phase kind start width
        if {$kind eq "high"} {
            set high [expr {$high + $width}]
        }
        set total [expr {$total + $width}]
    }
    return [expr {100.0 * $high / $total}]
}

# High fraction furthest from half, and the first of a tie
proc line::worst_duty {values} {
    if {[llength $values] == 0} {
        error "worst_duty: no value"
    }
    set worst [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value - 50.0) > abs($worst - 50.0)} {
            set worst $value
        }
    }
    return $worst
}

# Code behind each rising output edge of a segment, as {time code}
#
# Updates are {time code weights}, the weights as a list of bits. The weights
# that form a rising edge are the ones on the weight lines a quarter period
# before it. The edge belongs to the latest update before it whose weights
# match, looking back over at most three updates, because an update near the
# latch's clock may be taken one cycle later. Turn moves keep the weights, so
# the latest match gives the right code either way.
proc line::edge_codes {output weights level period updates from to} {
    set result {}
    foreach time [measure::crossings $output $level rise] {
        if {$time < $from || $time > $to} {
            continue
        }
        set sample [expr {$time - $period / 4}]
        set pattern [lmap weight $weights {expr {[measure::value_at $weight $sample] > $level}}]
        set latest -1
        for {set index 0} {$index < [llength $updates]} {incr index} {
            if {[lindex $updates $index 0] < $time} {
                set latest $index
            }
        }
        set found {}
        for {set index $latest} {$index >= 0 && $index > $latest - 3} {incr index -1} {
            lassign [lindex $updates $index] update_time code bits
            if {$bits eq $pattern} {
                set found $code
                break
            }
        }
        if {$found eq ""} {
            error "the weights [join $pattern {}] at [format %.4g $sample] s match no code of the last three updates"
        }
        lappend result [list $time $found]
    }
    return $result
}

# Delay of each output edge after its reference edge, folded into one period
# and unwrapped along the segment, as {code delay}
proc line::edge_delays {edges reference level period} {
    set references [measure::crossings $reference $level rise]
    set result {}
    set previous {}
    foreach edge $edges {
        lassign $edge time code
        set before {}
        foreach reference_time $references {
            if {$reference_time > $time} {
                break
            }
            set before $reference_time
        }
        if {$before eq ""} {
            error "no reference edge before the output edge at [format %.4g $time] s"
        }
        set delay [expr {$time - $before}]
        if {$previous ne ""} {
            set delay [expr {$previous + [measure::fold_phase [expr {$delay - $previous}] $period]}]
        }
        lappend result [list $code $delay]
        set previous $delay
    }
    return $result
}

# Steps between successive codes of a segment
#
# Successive edges with one code are averaged. Each change of code gives one
# step {from to seconds}. A change of more than one code means that the
# output never showed the codes between, and is an error.
proc line::code_steps {delays} {
    set runs {}
    foreach pair $delays {
        lassign $pair code delay
        if {[llength $runs] && [lindex $runs end 0] == $code} {
            lassign [lindex $runs end] code total count
            lset runs end [list $code [expr {$total + $delay}] [expr {$count + 1}]]
        } else {
            lappend runs [list $code $delay 1]
        }
    }
    set steps {}
    foreach first [lrange $runs 0 end-1] second [lrange $runs 1 end] {
        lassign $first from total_from count_from
        lassign $second to total_to count_to
        if {abs($to - $from) != 1} {
            error "the output went from code $from to code $to without showing the codes between"
        }
        lappend steps [list $from $to [expr {$total_to / $count_to - $total_from / $count_from}]]
    }
    return [list $runs $steps]
}

# Plans of one run, one a deck
# A nominal deck must move the turn of each carry_N case both ways at every
# update phase.
proc line::plans {which seed} {
    variable segments
    switch -- $which {
        bench {
            if {$seed ne ""} {
                return [sample_plans $seed]
            }
            set plans {}
            foreach segment $segments {
                set plan [schedule [list $segment]]
                foreach case [lrange $segment 1 end] {
                    if {[regexp {^carry_([0-9]+)$} [lindex $case 0] -> unit]} {
                        check_carry $plan $unit
                    }
                }
                lappend plans $plan
            }
            return $plans
        }
        long {
            set plans [lmap segment $line::long_segments {schedule [list $segment]}]
            check_carry [lindex $plans 0] 61
            return $plans
        }
        sample_carries {
            return [list [sample_carry $seed]]
        }
        samples {
            return [lmap segment $line::sample_segments {schedule [list $segment]}]
        }
        period {
            return [lmap segment $line::period_segments {schedule [list $segment]}]
        }
        preset {
            return [list [preset_plan]]
        }
    }
    error "NAGSKEW_LINE_CASES is '$which', not bench, long, sample_carries, samples, period or preset"
}

# Plans of one mismatch sample in sign-off: the low end
proc line::sample_plans {seed} {
    variable sample_segments
    check_seed $seed
    return [lmap segment $sample_segments {schedule [list $segment]}]
}

# Carry of one mismatch sample, chosen by the seed
proc line::sample_carry {seed} {
    variable sample_carries
    variable phases
    check_seed $seed
    set index [expr {$seed - 1}]
    set count [llength $sample_carries]
    set carry [lindex $sample_carries [expr {$index % $count}]]
    set half [expr {$phases / 2}]
    set first [expr {($index / $count) % $half}]
    return [schedule [list $carry] [list $first [expr {$first + $half}]]]
}

proc line::check_seed {seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "the sample seed is \"$seed\", not a whole number from 1"
    }
}

proc line::main {} {
    variable period
    variable units
    set folder [loop::env SIGNOFF_DIR]
    set vdd [loop::env SIGNOFF_VDD]
    set level [expr {$vdd / 2.0}]
    set which [loop::env NAGSKEW_LINE_CASES bench]
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set line::slow_tap [tap_bound [loop::env SIGNOFF_PROCESS]]
    say "waits placed for a tap of [format %.0f [expr {$line::slow_tap * 1e12}]] ps"
    set plans [plans $which $seed]

    # Write each plan's deck, cut to the units it turns in
    set runs {}
    set number 0
    foreach plan $plans {
        incr number
        set kept [kept_units $plan]
        set cycles [expr {[dict get $plan stop] / $period + $line::die2_cycles}]
        say "deck $number: [llength [dict get $plan events]] updates in [format %.0f $cycles] reference cycles on $kept units"
        set deck [file join $folder line$number.sp]
        deck $deck $plan $vdd [loop::env SIGNOFF_TEMP] $kept
        lappend runs [list $deck [expr {$line::megabytes - ($units - $kept) * $line::unit_megabytes}] $kept $cycles]
    }

    # Run the decks side by side
    set logs [run_decks $runs]

    # Judge each deck in plan order
    set line_results {}
    set die2_results {}
    set duties [dict create line {} die2 {}]
    set steps [dict create fine {} coarse {} wrong_sign 0]
    set steps_ok 1
    set seconds 0.0
    set peak 0.0
    set number 0
    foreach plan $plans run $runs log $logs {
        incr number
        lassign $run deck megabytes kept cycles
        lassign [measure::ngspice_usage $log] run_seconds run_peak
        set seconds [expr {$seconds + $run_seconds}]
        set peak [expr {max($peak, $run_peak)}]
        puts "line${number}_units = $kept"
        puts "line${number}_cycles = [format %.0f $cycles]"
        measure::print_cost line$number $run_seconds $run_peak
        set signals [measure::read_wrdata [file rootname $deck].txt [recorded]]
        set results [judge $plan $signals $level $number]
        lappend line_results {*}[lindex $results 0]
        lappend die2_results {*}[lindex $results 1]

        # Static high fraction and steps, where the plan starts from a reset
        if {$which eq "preset"} {
            set steps_ok 0
            continue
        }
        lassign [lindex $results 2] line_high die2_high
        puts "line${number}_line_high_pct = [format %.2f $line_high]"
        puts "line${number}_die2_high_pct = [format %.2f $die2_high]"
        dict lappend duties line $line_high
        dict lappend duties die2 $die2_high
        if {[catch {step_data $plan $signals $level} data]} {
            say "no step table from deck $number: $data"
            set steps_ok 0
        } else {
            set steps [merge_steps $steps $data]
        }
    }
    puts "line_cpu_s = [format %.0f $seconds]"
    puts "line_memory_mb = [format %.0f $peak]"
    figures $line_results $die2_results $duties $steps $steps_ok
}

# Run decks side by side and return their logs in order
#
# Each run is {deck megabytes ...} and goes through calib::spice and the
# memory queue in its own process. A failed run fails the bench only once
# every other run has ended, so no ngspice is left running.
proc line::run_decks {runs} {
    variable root
    set jobs {}
    set failures {}
    say "running [join [lmap run $runs {file tail [lindex $run 0]}] {, }]"
    foreach run $runs {
        lassign $run deck megabytes
        set command [list tclsh [file join $root scripts line.tcl] spice $deck $megabytes]
        if {[catch {open "|$command 2>@1" r} job]} {
            lappend failures "could not start a run of $deck: $job"
            break
        }
        lappend jobs $job
    }

    # Wait for every run
    foreach job $jobs {
        set output [string trim [read $job]]
        if {[catch {close $job} message]} {
            lappend failures [expr {$output eq "" ? $message : $output}]
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }

    # Read the logs, which calib::spice has checked
    return [lmap run $runs {
        set handle [open [file rootname [lindex $run 0]].log]
        set text [read $handle]
        close $handle
        set text
    }]
}

# Judge one run at line_out and at clk_die2
#
# Returns the cases' shortest phases at each node and, for a plan that starts
# from a reset, the high fractions at both nodes in its reset case. Die 2's
# windows are the line's, later by the path's delay, measured in the reset
# case or in the steady part of the preset's last release.
proc line::judge {plan signals level number} {
    variable period
    # Check that tx2 stayed off once the first reset was released
    # The run starts from zero on every node, and turn2 takes a few picoseconds
    # to pull its enable down.
    set ready [lindex [dict get $plan resets] 0 1]
    foreach time [dict get $signals die2_oe time] value [dict get $signals die2_oe value] {
        if {$time >= $ready && $value > $level} {
            error "tx2 was enabled on die 2 at [format %.4g $time] s, so the channel did not carry the line alone"
        }
    }
    set cases [dict get $plan cases]
    set windows [dict get $plan windows]
    lassign [lindex $cases 0] name from to
    if {[dict get $plan holds] ne ""} {
        lassign [lindex $cases end] name from to
        set from [expr {$from + $period}]
    }
    set delay [path_delay $signals [path_nodes] $level $from $to]
    puts "line${number}_die2_delay_ps = [format %.1f [expr {$delay * 1e12}]]"
    lassign [shifted $cases $windows $delay] die2_cases die2_windows
    set last [lindex [dict get $signals clk_die2 time] end]
    if {[lindex $die2_windows end 1] > $last} {
        error "die 2's last window ends at [format %.4g [lindex $die2_windows end 1]] s, after the run's end"
    }
    set line [case_phases [dict get $signals line_out] $level $period $cases $windows]
    set die2 [case_phases [dict get $signals clk_die2] $level $period $die2_cases $die2_windows]
    set duty {}
    if {[dict get $plan holds] eq ""} {
        set duty [list [high_fraction [dict get $signals line_out] $level $from $to] \
            [high_fraction [dict get $signals clk_die2] $level [expr {$from + $delay}] [expr {$to + $delay}]]]
    }
    return [list $line $die2 $duty]
}

# Print the phases of every case at both nodes, the duties and the steps
proc line::figures {line_results die2_results duties steps steps_ok} {
    variable period
    foreach line $line_results die2 $die2_results {
        puts "phase_[lindex $line 0]_line_pct = [format %.2f [lindex $line 1]]"
        puts "phase_[lindex $die2 0]_die2_pct = [format %.2f [lindex $die2 1]]"
    }
    puts "min_phase_line_pct = [format %.2f [lindex [worst_case $line_results] 1]]"
    puts "min_phase_die2_pct = [format %.2f [lindex [worst_case $die2_results] 1]]"
    lassign [worst_case [worst_nodes $line_results $die2_results]] name percent kind start node
    say "shortest phase: $kind, [format %.1f [expr {$percent * $period * 1e10}]] ps at $node, at [format %.3f [expr {$start * 1e9}]] ns in case $name"
    puts "min_phase_time_ns = [format %.3f [expr {$start * 1e9}]]"
    puts "min_phase_high = [expr {$kind eq "high"}]"
    puts "min_phase_at_die2 = [expr {$node eq "die2"}]"
    puts "min_phase_pct = [format %.2f $percent]"
    if {[llength [dict get $duties line]]} {
        puts "line_high_pct = [format %.2f [worst_duty [dict get $duties line]]]"
        puts "die2_high_pct = [format %.2f [worst_duty [dict get $duties die2]]]"
    }

    # A fault in the line can leave codes unseen at the output, which voids the
    # step table but not the phases above.
    if {$steps_ok && [dict size [dict get $steps fine]]} {
        puts [join [step_lines $steps] \n]
        puts "step_table_ok = 1"
    } else {
        puts "step_table_ok = 0"
    }
}

# Fine and coarse steps of one run, as {fine {key values} coarse {unit ps} wrong_sign n}
proc line::step_data {plan signals level} {
    variable period
    set output [dict get $signals line_out]
    set weights [lmap name [loop::numbered weight 8] {dict get $signals $name}]
    set events [dict get $plan events]
    set fine {}
    set coarse {}
    set wrong_sign 0
    foreach window [dict get $plan windows] {
        lassign $window from to
        set mine [lmap event $events {expr {[lindex $event 0] < $to ? $event : [continue]}}]
        set first [lsearch -exact -index 3 [lreverse $mine] reset]
        set updates [lmap event [lrange $mine end-$first end] {
            lassign $event time code idle_up
            list $time $code [dict get [select $code $idle_up] weight]
        }]
        set edges [edge_codes $output $weights $level $period $updates $from $to]
        lassign [code_steps [edge_delays $edges [dict get $signals ref] $level $period]] runs steps
        foreach step $steps {
            lassign $step from_code to_code seconds
            dict lappend fine "${from_code}_$to_code" [expr {$seconds * 1e12}]
            if {($to_code - $from_code) * $seconds <= 0} {
                incr wrong_sign
            }
        }
        set means [dict create]
        foreach run $runs {
            lassign $run code total count
            dict set means $code [expr {$total / $count}]
        }
        dict for {code delay} $means {
            if {$code % 8 == 0 && [dict exists $means [expr {$code + 8}]]} {
                dict set coarse [expr {$code / 8}] [expr {([dict get $means [expr {$code + 8}]] - $delay) * 1e12}]
            }
        }
    }
    return [dict create fine $fine coarse $coarse wrong_sign $wrong_sign]
}

# Add one run's steps to those of the runs before
proc line::merge_steps {total data} {
    set fine [dict get $total fine]
    dict for {key values} [dict get $data fine] {
        dict lappend fine $key {*}$values
    }
    dict set total fine $fine
    dict set total coarse [dict merge [dict get $total coarse] [dict get $data coarse]]
    dict incr total wrong_sign [dict get $data wrong_sign]
    return $total
}

# Lines to print of the merged steps
proc line::step_lines {steps} {
    set fine [dict get $steps fine]
    set coarse [dict get $steps coarse]
    set lines {}
    set magnitudes {}
    foreach key [lsort -dictionary [dict keys $fine]] {
        set values [dict get $fine $key]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        lappend lines "fine_step_${key}_ps = [format %.2f $mean]"
        lappend magnitudes [expr {abs($mean)}]
    }
    dict for {unit value} $coarse {
        lappend lines "coarse_step_${unit}_ps = [format %.2f $value]"
    }
    lappend lines "fine_step_min_ps = [format %.2f [tcl::mathfunc::min {*}$magnitudes]]"
    lappend lines "fine_step_max_ps = [format %.2f [tcl::mathfunc::max {*}$magnitudes]]"
    if {[dict size $coarse]} {
        lappend lines "coarse_step_mean_ps = [format %.2f [expr {[tcl::mathop::+ {*}[dict values $coarse]] / [dict size $coarse]}]]"
    }
    lappend lines "steps_wrong_sign = [dict get $steps wrong_sign]"
    return $lines
}

# Judge the step table of a finished run from its printed figures
# Every code step must move the output the way that the code moves, and a run
# whose table is void or missing fails.
proc line::check_steps {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach name {step_table_ok steps_wrong_sign fine_step_min_ps} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$log prints no $name"
        }
        dict set values $name $value
    }
    if {[dict get $values step_table_ok] != 1} {
        error "the step table of $log is void"
    }
    set wrong [dict get $values steps_wrong_sign]
    if {$wrong > 0} {
        error "$wrong code steps of the wrong sign in $log"
    }
    return "every code step moves the right way, the smallest by [dict get $values fine_step_min_ps] ps"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "steps"} {
        if {[llength $argv] != 2} {
            puts stderr "usage: tclsh scripts/line.tcl steps COMMAND_LOG"
            exit 2
        }
        if {[catch {line::check_steps [lindex $argv 1]} message]} {
            puts "line steps: $message"
            exit 1
        }
        puts "line steps: $message"
        exit 0
    }
    if {[lindex $argv 0] eq "spice"} {
        if {[llength $argv] != 3} {
            puts stderr "usage: tclsh scripts/line.tcl spice DECK MEGABYTES"
            exit 2
        }
        lassign $argv command deck megabytes
        if {[catch {calib::spice $deck [loop::queue $megabytes]} message]} {
            puts stderr $message
            exit 1
        }
        exit 0
    }
    if {[catch line::main message]} {
        puts stderr "line: $message"
        exit 1
    }
}
