# Transistor line bench

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts loop.tcl]

namespace eval line {
    variable root
    variable period 1.25e-9
    # Time steps a period, and below 0 C
    # At ff_n40C_1v89 a cap of a fiftieth of a period leaves the line at the
    # Newton iteration limit on nearly every time point, and a hundredth runs
    # faster there.
    variable steps 50
    variable cold_steps 100
    # Select edges, as the controller's outputs give them
    variable edge 60e-12
    # Update phases swept across the period by each case
    variable phases 8
    # Bound on the tap at every corner and under mismatch, and on the insertion
    # of the mux and interpolator. They only place the bench's waits.
    variable slow_tap 100e-12
    variable insertion 0.6e-9
    # Reference cycles of reset at the start of each segment
    variable reset_cycles 1.5
    # Peak memory of one run in MB, for the whole line and for each unit of a
    # shortened one
    variable megabytes 3700
    variable unit_megabytes 50
    variable units 64
    # Segments of the bench: start code, then cases of {name target...}
    variable segments {
        {28 {dither {29 28 29 28 29 28 29 28}} {override_down {20}} {release_down {21}}
            {override_up {53}} {release_up {52}}}
        {241 {carry_30 {239 241}}}
        {489 {carry_61 {487 489}}}
    }
    # Mismatch samples keep the low end alone, with an override of +1 unit
    variable sample_segments {
        {28 {dither {29 28 29 28 29 28 29 28}} {override_down {20}} {release_down {21}}
            {override_up {29}} {release_up {28}}}
    }
    # Move of one period from the low end of the coarse window, longer than a
    # period at every corner (the fast corner needs 92 codes)
    variable period_segments {
        {16 {period_move {112}}}
    }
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
# {time code idle_up kind case}) and cases (list of {name start end}) whose
# windows are judged. Each case sweeps its updates across the period, one
# phase index a change.
proc line::schedule {segments} {
    variable period
    variable reset_cycles
    set time 0.0
    set resets {}
    set events {}
    set cases {}
    set windows {}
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
        lappend events [list $assert $code $idle_up reset reset_$code]
        lappend cases [list reset_$code $judged {}]

        foreach case $cases_of_segment {
            lassign $case name targets
            set phase 0
            foreach target $targets {
                foreach next [walk $code $idle_up $target] {
                    lassign $next next_code next_idle
                    set after [select $next_code $next_idle]
                    set kind [change_kind $state $after]
                    set time [next_slot $earliest $phase]
                    if {[lindex $cases end 0] ne $name} {
                        lset cases end 2 $time
                        lappend cases [list $name $time {}]
                    }
                    lappend events [list $time $next_code $next_idle $kind $name]
                    if {$kind eq "turn"} {
                        set units [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]] \
                            [turns [dict get $after turn_a]] [turns [dict get $after turn_b]]]
                        set earliest [expr {$time + [turn_wait [tcl::mathfunc::max {*}$units]]}]
                    } else {
                        set earliest [expr {$time + $period}]
                    }
                    set state $after
                    set code $next_code
                    set idle_up $next_idle
                    set phase [expr {($phase + 1) % $line::phases}]
                }
            }
        }
        set time [expr {$earliest + 2 * $period}]
        lset cases end 2 $time
        lappend windows [list $judged $time]
    }
    return [dict create resets $resets events $events cases $cases windows $windows stop $time]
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

# Nodes that the bench records
proc line::recorded {} {
    return [concat ref line_out [loop::numbered xcdl.weight 8]]
}

# Units that a plan needs, cut past its furthest turn
proc line::kept_units {plan} {
    set furthest 0
    foreach event [dict get $plan events] {
        lassign $event time code idle_up
        set state [select $code $idle_up]
        foreach unit [concat [turns [dict get $state turn_a]] [turns [dict get $state turn_b]]] {
            set furthest [expr {max($furthest, $unit)}]
        }
    }
    return [loop::cut_units $furthest]
}

# Write the bench deck
proc line::deck {path plan vdd temp kept} {
    variable root
    variable period
    variable units
    lassign [select_lines $plan] nodes sources
    set step [expr {$period / ($temp < 0 ? $line::cold_steps : $line::steps)}]
    set stop [dict get $plan stop]
    set cells [list [file join $root cells line.spice] [file join $root cells cdl.spice]]
    set cdl cdl
    if {$kept < $units} {
        set cells [list [file join [file dirname $path] short_cells.spice]]
        blocks::short_cells [lindex $cells 0] $kept
        set cdl cdl_short
    }
    set lines [list "* nagskew line bench, [llength [dict get $plan events]] events, $kept units" \
        ".include [loop::env SIGNOFF_HEADER]" \
        ".include [loop::env SIGNOFF_NETLIST]" \
        {*}[lmap cell $cells {string cat ".include " $cell}] \
        ".options method=trap klu" \
        "vsupply vpwr 0 {vdd}" ""]

    # Reference through refbuf, with the detector and divider on it as in the loop
    lappend lines "* Reference" {*}[loop::reference_lines] \
        "xpd ref 0 early vpwr 0 pd" \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" ""

    # Line under test with the controller's selects and reset
    lappend lines "* Line" [reset_line $plan] {*}$sources \
        "xcdl ref rst_b [join $nodes] [loop::enable_ties [lmap event [dict get $plan events] {lindex $event 1}]] line_out vpwr 0 $cdl" {*}[wrong_states $plan $vdd $kept] ""

    # Loads: the channel driver into a segment's capacitance, and the mirror's
    # input NAND and first stage with mode low
    lappend lines "* Loads" \
        "xtxdrv line_out 0 vpwr 0 chan0 chan_rx vpwr 0 txdrv" \
        "xchan chan0 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2" \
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
    set saved [lmap node [recorded] {string cat v( $node )}]
    lappend lines ".save [join $saved]" \
        ".tran $step [format %.4e $stop] 0 $step uic" \
        ".control" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [join $saved]" \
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

proc line::main {} {
    variable period
    variable units
    set folder [loop::env SIGNOFF_DIR]
    set vdd [loop::env SIGNOFF_VDD]
    set level [expr {$vdd / 2.0}]
    set which [loop::env NAGSKEW_LINE_CASES bench]
    switch -- $which {
        bench {
            set sample [expr {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""}]
            set segments [expr {$sample ? $line::sample_segments : $line::segments}]
        }
        period {set segments $line::period_segments}
        default {error "NAGSKEW_LINE_CASES is '$which', not bench or period"}
    }

    # Run each segment in its own deck, cut to the units it turns in
    set results {}
    set steps [dict create fine {} coarse {} wrong_sign 0]
    set steps_ok 1
    set seconds 0.0
    set peak 0.0
    set number 0
    foreach segment $segments {
        incr number
        set plan [schedule [list $segment]]
        set kept [kept_units $plan]
        set cycles [expr {[dict get $plan stop] / $period}]
        say "segment $number: [llength [dict get $plan events]] updates in [format %.0f $cycles] reference cycles on $kept units"
        set deck [file join $folder line$number.sp]
        deck $deck $plan $vdd [loop::env SIGNOFF_TEMP] $kept
        set megabytes [expr {$line::megabytes - ($units - $kept) * $line::unit_megabytes}]
        set log [calib::spice $deck [loop::queue $megabytes]]
        lassign [measure::ngspice_usage $log] run_seconds run_peak
        set seconds [expr {$seconds + $run_seconds}]
        set peak [expr {max($peak, $run_peak)}]
        puts "line${number}_units = $kept"
        puts "line${number}_cycles = [format %.0f $cycles]"
        measure::print_cost line$number $run_seconds $run_peak

        set names [concat ref line_out [loop::numbered weight 8]]
        set signals [measure::read_wrdata [file rootname $deck].txt $names]
        lappend results {*}[case_phases [dict get $signals line_out] $level $period \
            [dict get $plan cases] [dict get $plan windows]]
        if {[catch {step_data $plan $signals $level} data]} {
            say "no step table from segment $number: $data"
            set steps_ok 0
        } else {
            set steps [merge_steps $steps $data]
        }
    }
    puts "line_cpu_s = [format %.0f $seconds]"
    puts "line_memory_mb = [format %.0f $peak]"
    figures $results $steps $steps_ok
}

# Print the phases of every case and the steps of every segment
proc line::figures {results steps steps_ok} {
    variable period
    foreach result $results {
        lassign $result name percent
        puts "phase_${name}_pct = [format %.2f $percent]"
    }
    lassign [worst_case $results] name percent kind start
    say "shortest phase: $kind, [format %.1f [expr {$percent * $period * 1e10}]] ps, at [format %.3f [expr {$start * 1e9}]] ns in case $name"
    puts "min_phase_time_ns = [format %.3f [expr {$start * 1e9}]]"
    puts "min_phase_high = [expr {$kind eq "high"}]"
    puts "min_phase_pct = [format %.2f $percent]"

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

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch line::main message]} {
        puts stderr "line: $message"
        exit 1
    }
}
