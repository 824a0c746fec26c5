# Settling comparison of the loop bench

source [file join $root scripts loop.tcl]

# Steps from 0 to 1.8 V with 20 ps edges, one at each listed time
proc rises {times {stop 1e-6}} {
    set points [list 0.0]
    set values [list 0.0]
    foreach time $times {
        lappend points [expr {$time - 10e-12}] [expr {$time + 10e-12}] [expr {$time + 2e-9}] [expr {$time + 2.02e-9}]
        lappend values 0.0 1.8 1.8 0.0
    }
    lappend points $stop
    lappend values 0.0
    return [measure::signal $points $values]
}

proc step_at {time {stop 1e-6}} {
    return [measure::signal [list 0.0 [expr {$time - 10e-12}] [expr {$time + 10e-12}] $stop] {0.0 0.0 1.8 1.8}]
}

# Reset released at 2 ns, clk8 rising every 10 ns from 5 ns, and locked
# rising 40 ps after the clk8 rise of a given count
proc settling {count {early {}}} {
    set edges $early
    for {set index 0} {$index < 60} {incr index} {
        lappend edges [expr {5e-9 + $index * 10e-9}]
    }
    set lock [expr {5e-9 + ($count - 1) * 10e-9 + 40e-12}]
    return [dict create rst_b [step_at 2e-9] clk8 [rises $edges] locked [step_at $lock]]
}

# Rows of {time phase code}: each code held for 24 reference edges, the
# first four after a change off by far more than the rest
proc dither {codes phases {start 0}} {
    set rows {}
    set time $start
    foreach code $codes phase $phases {
        for {set edge 0} {$edge < 24} {incr edge} {
            set value [expr {$edge < 4 ? $phase + 40e-12 : $phase}]
            lappend rows [list $time $value $code]
            set time [expr {$time + 1.25e-9}]
        }
    }
    return $rows
}

case "lock count takes clk8 rises from the reset release to lock" {
    puts "  loop: counting a known settling run"
    expect_equal [loop::lock_count [settling 33] 0.9] 264 "33 controller cycles"
    expect_equal [loop::lock_count [settling 16] 0.9] 128 "16 controller cycles"
    expect_equal [loop::lock_count [settling 33 {0.5e-9 1.5e-9}] 0.9] 264 "rises before the release"
}

case "lock count fails without a release, a lock or its clk8 edge" {
    set signals [settling 33]
    dict set signals locked [measure::signal {0 1e-6} {0 0}]
    expect_error {loop::lock_count $signals 0.9} "*locked never rises*"
    set signals [settling 33]
    dict set signals rst_b [measure::signal {0 1e-6} {0 0}]
    expect_error {loop::lock_count $signals 0.9} "*rst_b never rises*"
    set signals [settling 33]
    dict set signals locked [step_at [expr {5e-9 + 32 * 10e-9 + 3e-9}]]
    expect_error {loop::lock_count $signals 0.9} "*not just after a clk8 rise*"
}

case "lock point lies where the mean phases cross the offset" {
    puts "  loop: lock point between two dither codes"
    set rows [dither {85 86 85 86} {-6e-12 10e-12 -6e-12 10e-12}]
    expect_near [loop::lock_point $rows 0 0] 85.375 1e-9 "no offset"
    expect_near [loop::lock_point $rows 0 2e-12] 85.5 1e-9 "offset"
    set rows [dither {86 85 86 85} {10e-12 -6e-12 10e-12 -6e-12}]
    expect_near [loop::lock_point $rows 0 0] 85.375 1e-9 "other order"
}

case "lock point leaves out the rows before lock" {
    set rows [concat [dither {85 86} {30e-12 40e-12}] [dither {85 86 85} {-6e-12 10e-12 -6e-12} 60e-9]]
    expect_near [loop::lock_point $rows 60e-9 0] 85.375 1e-9 "after lock"
    expect_error {loop::lock_point $rows 0 0} "*0 pairs*"
}

case "lock point fails with no crossing or two" {
    expect_error {loop::lock_point [dither {85 86} {-6e-12 -1e-12}] 0 0} "*0 pairs*"
    expect_error {loop::lock_point [dither {85 86 87 88} {-6e-12 10e-12 -3e-12 9e-12}] 0 0} "*2 pairs*"
}

# Rows of {time phase code} after lock, each code held for 24 reference
# edges whose phases repeat a pattern around the code's mean
proc patterned {codes means pattern} {
    set rows {}
    set time 0.0
    foreach code $codes mean $means {
        for {set edge 0} {$edge < 24} {incr edge} {
            set value [expr {$edge < 4 ? $mean + 40e-12 : $mean + [lindex $pattern [expr {$edge % [llength $pattern]}]]}]
            lappend rows [list $time $value $code]
            set time [expr {$time + 1.25e-9}]
        }
    }
    return $rows
}

case "lock point on a code whose own phases span the offset" {
    puts "  loop: lock point within the divider's pattern of a code"
    set pattern {-0.4e-12 0.3e-12 0.1e-12 0.5e-12}
    set rows [patterned {84 85 84 85} {0.2e-12 17.7e-12 0.2e-12 17.7e-12} $pattern]
    expect_near [loop::lock_point $rows 0 -0.05e-12] [expr {84 - 0.375 / 17.5}] 1e-6 "just below code 84"
    set rows [patterned {85 84 85 84} {-0.3e-12 -17.8e-12 -0.3e-12 -17.8e-12} $pattern]
    expect_near [loop::lock_point $rows 0 0.0] [expr {85 + 0.175 / 17.5}] 1e-6 "just above code 85, other order"
}

case "lock point on a code fails where the code's phases spread too far or none spans the offset" {
    expect_error {loop::lock_point [patterned {84 85} {0.2e-12 4e-12} {-9e-12 9e-12}] 0 0} "*0 pairs*"
    expect_error {loop::lock_point [patterned {84 85} {0.6e-12 17.7e-12} {-0.4e-12 0.3e-12}] 0 0} "*0 pairs*"
}

case "the model's count is the mean over its seeds, with the extremes in either order" {
    puts "  loop: model counts over seeds"
    expect_equal [loop::model_lock_cycles {360 288 264 408}] {330.0 264 408} "mean, smallest, largest"
    expect_equal [loop::model_lock_cycles {408 264 288 360}] {330.0 264 408} "other order"
    expect_equal [loop::model_lock_cycles {288}] {288.0 288 288} "one seed"
    expect_error {loop::model_lock_cycles {}} "*no count*"
    expect_error {loop::model_lock_cycles {288 -1}} "*not a count*"
    expect_error {loop::model_lock_cycles {288 2x8}} "*not a count*"
}

case "model figures are read and a garbled printout fails" {
    set text "step_ps = -35.94\nstep_start_code = 91\nstep_lock_ref_cycles = 264\nstep_fine_ps = 17.26\n"
    set figures [loop::model_figures $text]
    expect_equal [dict get $figures step_lock_ref_cycles] 264 "cycles"
    expect_near [dict get $figures step_ps] -35.94 1e-9 "step"
    expect_error {loop::model_figures [string map {"= 264" "= 26x4"} $text]} "*garbled*"
    expect_error {loop::model_figures [string map {"= 264" "264"} $text]} "*garbled*"
    expect_error {loop::model_figures [string map {"= 264" "= 264.5"} $text]} "*not a count*"
    expect_error {loop::model_figures [string map {"step_lock_ref_cycles = 264\n" ""} $text]} "*no step_lock_ref_cycles*"
    expect_error {loop::model_figures [string map {"= 264" "= -1"} $text]} "*did not lock*"
    expect_error {loop::model_figures ""} "*printed nothing*"
}

case "settling error is the model's distance from the loop, over the loop" {
    expect_near [loop::settling_error 264 240] 9.0909 1e-4 "model faster"
    expect_near [loop::settling_error 240 264] 10.0 1e-9 "model slower"
    expect_near [loop::settling_error 264 528] 100.0 1e-9 "twice as slow"
    expect_error {loop::settling_error 0 264} "*not a positive cycle count*"
    expect_error {loop::settling_error 264 x} "*not a positive cycle count*"
}

case "a known step response gives a known percentage" {
    puts "  loop: model step against a loop count of 240"
    set handle [open [case_file model_typical.txt]]
    set text [read $handle]
    close $handle
    set quiet [scratch_file model_quiet.txt]
    set handle [open $quiet w]
    puts -nonewline $handle [string map {"line_jitter_ps = 3.5" "line_jitter_ps = 0" "pd_aperture_ps = 0.2" "pd_aperture_ps = 0"} $text]
    close $handle
    expect_equal [loop::parameter $quiet pd_aperture_ps] 0 "quiet aperture"

    # Three steps up and eight reversals, three controller cycles each
    set figures [loop::model_step $quiet -2.5 300]
    expect_equal [dict get $figures step_lock_ref_cycles] 264 "model"
    expect_near [loop::settling_error 240 [dict get $figures step_lock_ref_cycles]] 10.0 1e-9 "percentage"
}

case "a model failure fails the comparison" {
    set garbled [scratch_file model_garbled.txt]
    set handle [open $garbled w]
    puts $handle "tap_ps = 69..7"
    close $handle
    expect_error {loop::model_step $garbled -2.5 300} "*the model failed*"
}

case "the block measurement's output is checked" {
    set folder [file dirname [scratch_file blocks/parameters.txt]]
    file mkdir $folder
    set loop::blocks_folder $folder
    set loop::blocks_job [open "|printf {blocks_line_cpu_s = 75\n}" r]
    expect_error {loop::finish_blocks} "*wrote no*"
    set handle [open [file join $folder parameters.txt] w]
    puts $handle "tap_ps = 69.7"
    close $handle
    set loop::blocks_job [open "|printf {blocks_line_cpu_s = 75\nblocks_line_memory_mb = 1500\n}" r]
    expect_equal [loop::finish_blocks] [file join $folder parameters.txt] "parameters"
    set loop::blocks_job [open "|printf {blocks_line_cpu_s = 7x5\n}" r]
    expect_error {loop::finish_blocks} "*garbled*"
    set loop::blocks_job [open "|false" r]
    expect_error {loop::finish_blocks} "*failed*"
    expect_error {loop::finish_blocks} "*not started*"
}

case "usage figures come from the log and refuse a bad value" {
    set log "Total analysis time (seconds) = 12.5\nMaximum ngspice program size =  812.250 MB\n"
    expect_error {measure::print_cost deck -1 800} "*not a usage*"
    expect_error {measure::print_cost deck 12 x} "*not a usage*"
    expect_error {loop::print_usage deck "Total analysis time (seconds) = 1"} "*no program size*"
}
