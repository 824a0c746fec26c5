# Line bench procs

source [file join $::root scripts line.tcl]

set period 1.25e-9

# Square wave from a list of edge times, starting low, 20 ps edges
proc square {edges {high 1.8}} {
    set times {0.0}
    set values {0.0}
    set level 0.0
    foreach edge $edges {
        lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}]
        lappend values $level [expr {$level == 0.0 ? $high : 0.0}]
        set level [lindex $values end]
    }
    lappend times [expr {[lindex $edges end] + 1e-9}]
    lappend values $level
    return [measure::signal $times $values]
}

# Clock of a period with rising edges at start + k period
proc clock {start count period {high_fraction 0.5}} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} {
        lappend edges [expr {$start + $k * $::period}] [expr {$start + ($k + $high_fraction) * $::period}]
    }
    return $edges
}

# Level that steps between values at given times
proc level_signal {pairs} {
    set times {0.0}
    set values [list [lindex $pairs 1]]
    foreach {time value} [lrange $pairs 2 end] {
        lappend times [expr {$time - 10e-12}] [expr {$time + 10e-12}]
        lappend values [lindex $values end] $value
    }
    lappend times 1e-6
    lappend values [lindex $values end]
    return [measure::signal $times $values]
}

case "walk up across a whole code moves the idle branch first" {
    set states [line::walk 22 1 26]
    expect_equal $states {{23 1} {24 0} {24 1} {25 1} {26 1}} "states"
}

case "walk down across a whole code moves the idle branch first" {
    set states [line::walk 26 1 22]
    expect_equal $states {{25 1} {24 1} {24 0} {23 0} {22 0}} "states"
}

case "walk to the same code is empty" {
    expect_equal [line::walk 30 1 30] {} "states"
}

proc state {a b drivers_b} {
    set turn_a [lrepeat 64 0]
    set turn_b [lrepeat 64 0]
    lset turn_a $a 1
    lset turn_b $b 1
    set weight {}
    for {set i 0} {$i < 8} {incr i} {
        lappend weight [expr {$i < $drivers_b}]
    }
    return [dict create turn_a $turn_a turn_b $turn_b weight $weight]
}

case "a weight step of one driver is a weight change" {
    expect_equal [line::change_kind [state 4 5 2] [state 4 5 3]] weight "kind"
    expect_equal [line::change_kind [state 4 5 3] [state 4 5 2]] weight "kind"
}

case "a turn move of the branch with no weight is a turn change" {
    expect_equal [line::change_kind [state 4 3 0] [state 4 5 0]] turn "b idle"
    expect_equal [line::change_kind [state 4 5 8] [state 6 5 8]] turn "a idle"
}

case "a turn move of a branch with weight is refused" {
    expect_error {line::change_kind [state 4 3 1] [state 4 5 1]} "*branch b moves while it has weight*"
    expect_error {line::change_kind [state 4 5 7] [state 6 5 7]} "*branch a moves while it has weight*"
}

case "a turn move with a weight step, a double step or no change is refused" {
    expect_error {line::change_kind [state 4 3 0] [state 4 5 1]} "*turn and the weight at once*"
    expect_error {line::change_kind [state 4 5 2] [state 4 5 4]} "*moves 2 drivers*"
    expect_error {line::change_kind [state 4 5 2] [state 4 5 2]} "*moves nothing*"
}

case "branches two units apart are refused" {
    expect_error {line::change_kind [state 4 5 8] [state 4 6 8]} "*not one unit apart*"
}

case "updates sweep the phase and wait for a turn to settle" {
    set plan [dict create]
    set time [line::next_slot 0.0 3]
    expect_near $time [expr {0.2e-9 + 3 * $::period / 8}] 1e-15 "first slot"
    expect_near [line::next_slot [expr {$time + 1e-12}] 3] [expr {$time + $::period}] 1e-15 "next slot"
    expect_near [line::turn_wait 61] [expr {62 * 100e-12 + 0.6e-9}] 1e-15 "wait at unit 61"
    expect_near [line::turn_wait 1] $::period 1e-15 "wait near the input"
}

case "case phases find each case's shortest phase" {
    # 625 ps phases, but the high phase from 5.5 ns ends 225 ps early
    set edges [clock 0.5e-9 10 $::period]
    lset edges 9 [expr {[lindex $edges 9] - 225e-12}]
    set out [square $edges]
    set results [line::case_phases $out 0.9 $::period {{first 0.4e-9 4.6e-9} {second 4.6e-9 12e-9}} {{0.4e-9 12e-9}}]
    expect_equal [lindex $results 0 0] first "first name"
    expect_near [lindex $results 0 1] 50.0 0.1 "first percent"
    expect_equal [lindex $results 1 0] second "second name"
    expect_near [lindex $results 1 1] 32.0 0.1 "second percent"
    expect_equal [lindex $results 1 2] high "second kind"
    expect_near [lindex $results 1 3] 5.5e-9 1e-12 "second start"
}

case "case phases count a phase across two cases for the case where it starts" {
    set edges [clock 0.5e-9 10 $::period]
    lset edges 9 [expr {[lindex $edges 9] - 225e-12}]
    set out [square $edges]
    set results [line::case_phases $out 0.9 $::period {{first 0.4e-9 5.6e-9} {second 5.6e-9 12e-9}} {{0.4e-9 12e-9}}]
    expect_near [lindex $results 0 1] 32.0 0.1 "first percent"
    expect_near [lindex $results 1 1] 50.0 0.1 "second percent"
}

case "case phases leave out a phase across the end of a window" {
    set edges [clock 0.5e-9 10 $::period]
    lset edges 9 [expr {[lindex $edges 9] - 225e-12}]
    set out [square $edges]
    set results [line::case_phases $out 0.9 $::period {{first 0.4e-9 5.6e-9}} {{0.4e-9 5.8e-9}}]
    expect_near [lindex $results 0 1] 50.0 0.1 "first percent"
}

case "case phases keep two cases of one name apart" {
    set edges [clock 0.5e-9 10 $::period]
    lset edges 9 [expr {[lindex $edges 9] - 225e-12}]
    set out [square $edges]
    set results [line::case_phases $out 0.9 $::period {{dither 0.4e-9 4.6e-9} {dither 4.6e-9 12e-9}} {{0.4e-9 12e-9}}]
    expect_near [lindex $results 0 1] 50.0 0.1 "first"
    expect_near [lindex $results 1 1] 32.0 0.1 "second"
}

case "case phases fail on a case with no complete phase" {
    set out [square [clock 0.5e-9 4 $::period]]
    expect_error {line::case_phases $out 0.9 $::period {{late 20e-9 30e-9}} {{0 40e-9}}} "*no complete phase in case late*"
}

case "worst case picks the shortest in either order" {
    set a {dither 47.5 high 1e-9}
    set b {carry_61 41.2 low 9e-9}
    expect_equal [line::worst_case [list $a $b]] $b "a then b"
    expect_equal [line::worst_case [list $b $a]] $b "b then a"
}

case "worst case resolves a tie to the earlier phase" {
    set a {first 45.0 high 3e-9}
    set b {second 45.0 low 2e-9}
    expect_equal [line::worst_case [list $a $b]] $b "a then b"
    expect_equal [line::worst_case [list $b $a]] $b "b then a"
}

case "worst case of nothing fails" {
    expect_error {line::worst_case {}} "*no case*"
}

# Two weight lines: 00 until 4 ns, 10 until 8 ns, 11 after
proc two_weights {} {
    return [list [level_signal {0 0.0 4e-9 1.8}] [level_signal {0 0.0 8e-9 1.8}]]
}

case "edge codes follow the weights on the lines" {
    set out [square [clock 1e-9 10 $::period]]
    set updates {{0 20 {0 0}} {3.9e-9 21 {1 0}} {7.9e-9 22 {1 1}}}
    set edges [line::edge_codes $out [two_weights] 0.9 $::period $updates 0 20e-9]
    set codes [lmap edge $edges {lindex $edge 1}]
    expect_equal $codes {20 20 20 21 21 21 22 22 22 22} "codes"
}

case "edge codes take an update that the latch caught a cycle late" {
    # The update at 5 ns has not reached the weight lines until 8 ns
    set out [square [clock 1e-9 10 $::period]]
    set updates {{0 20 {0 0}} {3.9e-9 21 {1 0}} {5e-9 22 {1 1}}}
    set edges [line::edge_codes $out [two_weights] 0.9 $::period $updates 0 20e-9]
    set codes [lmap edge $edges {lindex $edge 1}]
    expect_equal $codes {20 20 20 21 21 21 22 22 22 22} "codes"
}

case "edge codes fail on weights that match no recent update" {
    set out [square [clock 1e-9 10 $::period]]
    set updates {{0 20 {0 0}} {3.9e-9 21 {0 1}}}
    expect_error {line::edge_codes $out [two_weights] 0.9 $::period $updates 0 20e-9} "*match no code*"
}

case "edge delays unwrap across the period" {
    # Output edges 1.0, 1.1, 1.2, 1.3 ns after reference edges 1.25 ns apart
    set reference [square [clock 0.5e-9 8 $::period]]
    set delays {1.0e-9 1.1e-9 1.2e-9 1.3e-9}
    set edges {}
    set k 0
    foreach delay $delays {
        lappend edges [list [expr {0.5e-9 + (2 * $k + 1) * $::period + $delay}] [expr {30 + $k}]]
        incr k
    }
    set result [line::edge_delays $edges $reference 0.9 $::period]
    set base [lindex $result 0 1]
    foreach pair $result delay $delays {
        expect_near [expr {[lindex $pair 1] - $base}] [expr {$delay - 1.0e-9}] 1e-13 "code [lindex $pair 0]"
    }
}

case "edge delays fail on an edge before any reference edge" {
    set reference [square [clock 5e-9 4 $::period]]
    expect_error {line::edge_delays {{1e-9 20}} $reference 0.9 $::period} "*no reference edge*"
}

case "code steps average each code and give signed steps" {
    set delays {{20 100e-12} {20 102e-12} {21 117.5e-12} {22 135e-12} {21 118e-12}}
    lassign [line::code_steps $delays] runs steps
    expect_equal [llength $runs] 4 "runs"
    expect_near [expr {[lindex $runs 0 1] / [lindex $runs 0 2]}] 101e-12 1e-16 "first mean"
    expect_equal [lmap step $steps {lrange $step 0 1}] {{20 21} {21 22} {22 21}} "codes"
    expect_near [lindex $steps 0 2] 16.5e-12 1e-16 "up step"
    expect_near [lindex $steps 2 2] -17e-12 1e-16 "down step"
}

case "code steps fail when the output skips a code" {
    expect_error {line::code_steps {{20 100e-12} {22 135e-12}}} "*from code 20 to code 22*"
}

case "a plan keeps one unit past its furthest turn, rounded up to an even count" {
    expect_equal [line::kept_units [line::schedule $line::sample_segments]] 6 "samples, furthest turn at unit 4"
    expect_equal [line::kept_units [line::schedule [lrange $line::segments 0 0]]] 10 "low end, furthest turn at unit 7"
    expect_equal [line::kept_units [line::schedule [lrange $line::segments 1 1]]] 34 "carry at unit 30, furthest turn at unit 31"
    expect_equal [line::kept_units [line::schedule $line::long_segments]] 64 "units of the carry at code 61"
}

case "steps of two runs merge, each fine step averaged over both" {
    set first [dict create fine {20_21 {10.0}} coarse {3 100.0} wrong_sign 0]
    set second [dict create fine {20_21 {14.0} 21_22 {-2.0}} coarse {30 120.0} wrong_sign 1]
    foreach order [list [list $first $second] [list $second $first]] {
        set total [dict create fine {} coarse {} wrong_sign 0]
        foreach data $order {
            set total [line::merge_steps $total $data]
        }
        set lines [line::step_lines $total]
        expect_equal [lsearch -inline $lines fine_step_20_21_ps*] "fine_step_20_21_ps = 12.00" "mean of 10 and 14"
        expect_equal [lsearch -inline $lines fine_step_min_ps*] "fine_step_min_ps = 2.00" "smallest magnitude"
        expect_equal [lsearch -inline $lines coarse_step_mean_ps*] "coarse_step_mean_ps = 110.00" "coarse mean"
        expect_equal [lsearch -inline $lines steps_wrong_sign*] "steps_wrong_sign = 1" "wrong signs"
    }
}

# Three in-phase nodes of a path: b 0.6 ns after a, c 1.0 ns after b
proc path_signals {} {
    set signals [dict create]
    foreach node {a b c} delay {0 0.6e-9 1.6e-9} {
        dict set signals $node [square [clock [expr {0.5e-9 + $delay}] 12 $::period]]
    }
    return $signals
}

case "path delay adds the hops past a whole period" {
    set delay [line::path_delay [path_signals] {a b c} 0.9 1e-9 8e-9]
    expect_near $delay 1.6e-9 1e-12 "a to c"
    expect_near [line::path_delay [path_signals] {a b} 0.9 1e-9 8e-9] 0.6e-9 1e-12 "a to b"
}

case "path delay of swapped nodes is the rest of a period" {
    # c to a by next edges is 0.9 ns, not the 1.6 ns of the path
    set delay [line::path_delay [path_signals] {c a} 0.9 3e-9 9e-9]
    expect_near $delay 0.9e-9 1e-12 "c to a"
}

case "path delay fails on a missing node, one node, or no edge in the window" {
    expect_error {line::path_delay [path_signals] {a x c} 0.9 1e-9 8e-9} "*no signal x*"
    expect_error {line::path_delay [path_signals] {a} 0.9 1e-9 8e-9} "*needs two nodes*"
    expect_error {line::path_delay [path_signals] {a b c} 0.9 30e-9 40e-9} "*no values*"
}

case "shifted moves cases and windows by the delay" {
    lassign [line::shifted {{reset_28 1e-9 2e-9} {dither 2e-9 5e-9}} {{1e-9 5e-9}} 1.5e-9] cases windows
    expect_equal [lmap case $cases {lindex $case 0}] {reset_28 dither} "names"
    expect_near [lindex $cases 1 1] 3.5e-9 1e-15 "dither start"
    expect_near [lindex $cases 1 2] 6.5e-9 1e-15 "dither end"
    expect_near [lindex $windows 0 0] 2.5e-9 1e-15 "window start"
    expect_near [lindex $windows 0 1] 6.5e-9 1e-15 "window end"
}

case "worst nodes keep the shorter phase of each case in either order" {
    set line {{dither 44.0 high 1e-9} {carry_30 41.0 low 9e-9}}
    set die2 {{dither 38.0 low 2e-9} {carry_30 45.0 high 10e-9}}
    set result [line::worst_nodes $line $die2]
    expect_equal [lindex $result 0] {dither 38.0 low 2e-9 die2} "dither"
    expect_equal [lindex $result 1] {carry_30 41.0 low 9e-9 line} "carry"
    set result [line::worst_nodes $die2 $line {die2 line}]
    expect_equal [lindex $result 0] {dither 38.0 low 2e-9 die2} "dither swapped"
    expect_equal [lindex $result 1] {carry_30 41.0 low 9e-9 line} "carry swapped"
    expect_equal [line::worst_case $result] {dither 38.0 low 2e-9 die2} "worst"
}

case "worst nodes fail on cases that do not pair" {
    expect_error {line::worst_nodes {{a 40 high 0}} {}} "*1 cases at one node but 0*"
    expect_error {line::worst_nodes {{a 40 high 0}} {{b 40 high 0}}} "*case a meets case b*"
}

case "high fraction of a 62% clock over whole cycles" {
    set out [square [clock 0.5e-9 10 $::period 0.62]]
    expect_near [line::high_fraction $out 0.9 0.3e-9 12e-9] 62.0 0.05 "from a low phase"
    # A window that opens inside a high phase drops that phase and its low
    expect_near [line::high_fraction $out 0.9 0.9e-9 12e-9] 62.0 0.05 "from a high phase"
    set out [square [clock 0.5e-9 10 $::period 0.38]]
    expect_near [line::high_fraction $out 0.9 0.3e-9 12e-9] 38.0 0.05 "38%"
}

case "high fraction fails with no whole cycle" {
    set out [square [clock 0.5e-9 10 $::period]]
    expect_error {line::high_fraction $out 0.9 0.4e-9 1.2e-9} "*no whole cycle*"
    expect_error {line::high_fraction $out 0.9 40e-9 50e-9} "*no whole cycle*"
}

case "worst duty is the one furthest from half in either order" {
    expect_equal [line::worst_duty {47.0 62.0}] 62.0 "47 then 62"
    expect_equal [line::worst_duty {62.0 47.0}] 62.0 "62 then 47"
    expect_equal [line::worst_duty {45.0 53.0}] 45.0 "low side"
    expect_equal [line::worst_duty {53.0 45.0}] 45.0 "low side swapped"
    expect_error {line::worst_duty {}} "*no value*"
}

case "every nominal carry moves both ways at all eight phases" {
    foreach segment [concat $line::segments $line::long_segments] {
        set plan [line::schedule [list $segment]]
        foreach case [lrange $segment 1 end] {
            if {[regexp {^carry_([0-9]+)$} [lindex $case 0] -> unit]} {
                line::check_carry $plan $unit
                incr checked
            }
        }
    }
    expect_equal $checked 3 "carry cases"
    expect_equal [llength [line::plans long {}]] 1 "decks of the long carry"
}

case "the waits follow the tap bound of the process corner" {
    expect_equal [line::tap_bound tt] 80e-12 "typical"
    expect_equal [line::tap_bound ff] 65e-12 "fast"
    expect_equal [line::tap_bound ss] 100e-12 "slow"
    expect_equal [line::tap_bound nokit] 100e-12 "a process not listed takes the slowest bound"
    set saved $line::slow_tap
    set stops {}
    foreach tap {100e-12 80e-12 65e-12} {
        set line::slow_tap $tap
        set plan [line::schedule [lrange $line::segments 1 1]]
        line::check_carry $plan 30
        lappend stops [format %.2f [expr {[dict get $plan stop] / $line::period}]]
    }
    set line::slow_tap $saved
    expect_equal $stops {38.54 37.54 35.54} "cycles of the carry at unit 30"
}

case "a carry walked as before lands at two phases and is refused" {
    set plan [line::schedule {{241 {carry_30 {239 241}}}}]
    expect_error {line::check_carry $plan 30} "*moves up only at update phases {0}*"
    expect_error {line::check_carry $plan 29} "*moves up only at update phases {}*"
}

case "a flip off a whole code is refused" {
    expect_error {line::schedule {{241 {carry_30 {flip}}}}} "*not a whole code*"
}

case "eight samples cover every phase of the carries at units 30 and 61" {
    set seen [dict create]
    for {set seed 1} {$seed <= 8} {incr seed} {
        expect_equal [llength [line::sample_plans $seed]] 1 "decks of sample $seed in sign-off"
        set plans [line::plans sample_carries $seed]
        expect_equal [llength $plans] 1 "carry decks of sample $seed"
        dict for {key phases} [line::turn_phases [lindex $plans 0]] {
            dict lappend seen $key {*}$phases
        }
    }
    foreach unit {30 61} {
        foreach direction {up down} {
            expect_equal [lsort -integer -unique [dict get $seen [list $unit $direction]]] {0 1 2 3 4 5 6 7} "$unit $direction"
        }
    }
}

case "a sample seed must be a whole number from 1" {
    expect_error {line::sample_plans 0} "*not a whole number*"
    expect_error {line::sample_plans seven} "*not a whole number*"
    expect_error {line::plans sample_carries {}} "*not a whole number*"
    expect_error {line::plans nokit {}} "*not bench, long, sample_carries, samples, period or preset*"
}

case "the preset holds the channel for 16 cycles after the jump, then releases at each phase" {
    set plan [line::preset_plan]
    lassign [lindex [dict get $plan events] 1] load code idle_up kind
    expect_equal [list $code $kind] {80 load} "jump"
    set holds [dict get $plan holds]
    expect_equal [llength $holds] 8 "holds"
    expect_near [expr {[lindex $holds 0 1] - $load}] [expr {16 * $::period}] 1e-15 "first hold"
    set phases {}
    foreach hold $holds case [dict get $plan cases] {
        set free [lindex $hold 1]
        lappend phases [expr {round(fmod($free - 0.2e-9, $::period) / $::period * 8) % 8}]
        expect_near [lindex $case 1] [expr {$free - $::period / 4}] 1e-15 "window of [lindex $case 0]"
    }
    expect_equal $phases {0 1 2 3 4 5 6 7} "release phases"
    foreach next [lrange $holds 1 end] case [lrange [dict get $plan cases] 0 end-1] {
        expect_equal [expr {[lindex $case 2] < [lindex $next 0]}] 1 "window of [lindex $case 0] ends before the next hold"
    }
}

case "judge fails once tx2 drives the channel after the first reset" {
    set plan [dict create resets {{0.0 1.875e-9}} cases {{reset_28 5e-9 8e-9}} windows {{5e-9 8e-9}} holds {}]
    set signals [dict create die2_oe [level_signal {0 0.0 6e-9 1.8}]]
    expect_error {line::judge $plan $signals 0.9 1} "*tx2 was enabled on die 2 at 6*"
    # A start-up pulse before the release passes this check and meets the next
    dict set signals die2_oe [measure::signal {0 1e-12 2e-12 20e-9} {1.0 1.0 0.0 0.0}]
    expect_error {line::judge $plan $signals 0.9 1} "*no signal line_out*"
}

case "the channel holds only in the preset's plan" {
    lassign [line::hold_line [line::schedule $line::sample_segments]] node lines
    expect_equal [list $node $lines] {0 {}} "bench"
    lassign [line::hold_line [line::preset_plan]] node lines
    expect_equal $node hold_low "preset node"
    expect_equal [llength $lines] 1 "preset source"
    expect_equal [string match "vhold hold_low 0 pwl(0 {vdd} *" [lindex $lines 0]] 1 "held from the start"
}

case "the channel faces die 2 with turn2 in reset" {
    set lines [line::channel_lines hold_low]
    expect_equal [lindex $lines 0] "xtxdrv line_out 0 vpwr hold_low chan0 chan_rx vpwr 0 txdrv" "driver"
    set segments [lsearch -all -inline $lines xchseg*]
    expect_equal [llength $segments] $loop::segments "segments"
    foreach line $segments {
        expect_equal [lindex [split $line] 3] 0 "dir of $line"
    }
    expect_equal [lindex [split [lsearch -inline $lines xturn2*]] 1] 0 "turn2 reset"
    expect_equal [lindex [line::path_nodes] end] clk_die2 "last node"
}

case "the step check passes a clean table and refuses wrong signs, a void table or a missing line" {
    set path [scratch_file steps.log]
    set handle [open $path w]
    puts $handle "fine_step_min_ps = 13.46\nsteps_wrong_sign = 0\nstep_table_ok = 1"
    close $handle
    expect_equal [string match "*smallest by 13.46 ps*" [line::check_steps $path]] 1 "clean"
    foreach {text pattern} {
        "fine_step_min_ps = 4.10\nsteps_wrong_sign = 24\nstep_table_ok = 1" "*24 code steps of the wrong sign*"
        "fine_step_min_ps = 4.10\nsteps_wrong_sign = 0\nstep_table_ok = 0" "*void*"
        "fine_step_min_ps = 4.10\nstep_table_ok = 1" "*no steps_wrong_sign*"
        "fine_step_min_ps = 4.10\nsteps_wrong_sign = many\nstep_table_ok = 1" "*no steps_wrong_sign*"
    } {
        set handle [open $path w]
        puts $handle $text
        close $handle
        expect_error {line::check_steps $path} $pattern
    }
    expect_error {line::check_steps [scratch_file missing.log]} "*couldn't open*"
}
