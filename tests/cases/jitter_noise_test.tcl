# Jitter estimate procs

source [file join $root scripts jitter.tcl]

# Build a signal from {time value} corners, sampled every step
proc ramp_signal {corners step} {
    set times {}
    set values {}
    foreach {start v0} [lrange $corners 0 end-2] {end v1} [lrange $corners 2 end] {
        if {$end eq ""} {
            break
        }
        for {set time $start} {$time < $end - $step / 2} {set time [expr {$time + $step}]} {
            lappend times $time
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $start) / ($end - $start)}]
        }
    }
    lappend times [lindex $corners end-1]
    lappend values [lindex $corners end]
    return [measure::signal $times $values]
}

proc log_grid {low high per_decade} {
    set grid {}
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [expr {$low * pow(10, double($index) / $per_decade)}]
    }
    return $grid
}

# Write a noise file as ngspice's wrdata does, a frequency column before each vector
proc write_noise {path frequencies columns} {
    set handle [open $path w]
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        set row {}
        foreach column $columns {
            append row [format " %.10e %.10e" [lindex $frequencies $index] [lindex $column $index]]
        }
        puts $handle $row
    }
    close $handle
}

case "white noise through the edge window gives S T / (2 I^2)" {
    set grid [log_grid 1e4 1e10 6]
    set densities [lrepeat [llength $grid] 1.6e-23]
    set expected [expr {1.6e-23 * 50e-12 / (2 * 300e-6 * 300e-6)}]
    expect_near [jitter::variance $grid $densities 50e-12 300e-6] $expected [expr {0.03 * $expected}] variance
}

case "a window twice as long doubles the white-noise variance" {
    set grid [log_grid 1e4 1e10 6]
    set densities [lrepeat [llength $grid] 1.6e-23]
    set short [jitter::variance $grid $densities 25e-12 300e-6]
    set long [jitter::variance $grid $densities 50e-12 300e-6]
    expect_near [expr {$long / $short}] 2.0 0.06 ratio
}

case "twice the current quarters the variance, whatever its sign" {
    set grid [log_grid 1e4 1e10 6]
    set densities [lrepeat [llength $grid] 1.6e-23]
    set small [jitter::variance $grid $densities 50e-12 150e-6]
    set large [jitter::variance $grid $densities 50e-12 -300e-6]
    expect_near [expr {$small / $large}] 4.0 0.01 ratio
}

case "flicker noise counts from the band's lower end" {
    set grid [log_grid 1e3 1e12 6]
    set window 20e-12
    set densities [lmap frequency $grid {expr {1e-15 / $frequency}}]
    set a [expr {acos(-1) * $window}]
    foreach low {1e4 1e5} {
        set expected [expr {1e-15 * $window * $window * 0.5 * log(1 + 1 / pow($a * $low, 2))}]
        expect_near [jitter::variance $grid $densities $window 1.0 $low] $expected [expr {0.03 * $expected}] "variance from $low Hz"
    }
}

case "a bad density, falling frequencies or a late sweep start fail" {
    set grid [log_grid 1e4 1e10 6]
    set densities [lrepeat [llength $grid] 1e-23]
    expect_error {jitter::variance $grid [lreplace $densities 3 3 -1e-23] 50e-12 1e-4} "*bad noise density*"
    expect_error {jitter::variance $grid [lreplace $densities 3 3 nan] 50e-12 1e-4} "*bad noise density*"
    set swapped [lreplace $grid 4 5 [lindex $grid 5] [lindex $grid 4]]
    expect_error {jitter::variance $swapped $densities 50e-12 1e-4} "*must rise*"
    expect_error {jitter::variance [lrange $grid 1 end] [lrange $densities 1 end] 50e-12 1e-4 1e4} "*starts above*"
    expect_error {jitter::variance $grid [lrange $densities 1 end] 50e-12 1e-4} "*matching*"
}

case "stages add in quadrature with their counts, by group" {
    set results [list \
        [dict create group forward count 31 variance 1e-26] \
        [dict create group dly2 count 1 variance 4e-26]]
    expect_near [jitter::total $results] 3.5e-25 1e-30 all
    expect_near [jitter::total $results dly2] 4e-26 1e-31 dly2
    expect_near [jitter::total [lreverse $results] forward] 3.1e-25 1e-30 forward
}

case "an edge is followed node by node, each after the one before" {
    set step 1e-12
    set signals [dict create \
        a [ramp_signal {0 0 1.0e-9 0 1.02e-9 1.8 3e-9 1.8} $step] \
        b [ramp_signal {0 0 0.5e-9 0 0.52e-9 1.8 1.1e-9 1.8 1.12e-9 0 3e-9 0} $step] \
        c [ramp_signal {0 0 1.2e-9 0 1.22e-9 1.8 3e-9 1.8} $step]]
    set levels [dict create a 0.9 b 0.9 c 0.9]
    set result [jitter::follow $signals {a b c} $levels 0.8e-9]
    expect_near [lindex [dict get $result a] 0] 1.01e-9 1e-13 a
    expect_equal [lindex [dict get $result b] 1] fall "b direction"
    expect_near [lindex [dict get $result b] 0] 1.11e-9 1e-13 b
    expect_equal [lindex [dict get $result c] 1] rise "c direction"

    # b's rise at 0.51 ns comes before a's edge and must be skipped
    expect_error {jitter::follow $signals {a c b} $levels 0.8e-9} "*no crossing of b*"
}

case "the slope is taken at the crossing, rising or falling" {
    set step 1e-12
    set rising [ramp_signal {0 0 1e-9 0 1.1e-9 1.8 2e-9 1.8} $step]
    set falling [ramp_signal {0 1.8 1e-9 1.8 1.05e-9 0 2e-9 0} $step]
    expect_near [jitter::slope $rising 0.9 1.8 1.05e-9] 18e9 0.2e9 rising
    expect_near [jitter::slope $falling 0.9 1.8 1.025e-9] 36e9 0.4e9 falling
    expect_error {jitter::slope $rising 0.9 1.8 5e-9} "*no crossing*"
}

case "a stage's device noise is referred to a current at its node" {
    set path [scratch_file noise_stage.txt]
    set grid {1e4 1e5 1e6}
    write_noise $path $grid [list {2e-7 2e-7 2e-7} {2e-9 2e-9 2e-9} {1e-9 1e-9 1e-9} {2e-9 2e-9 2e-9}]
    lassign [jitter::stage_density $path {one two}] frequencies densities
    expect_equal [llength $frequencies] 3 points
    expect_near [lindex $densities 1] 5e-22 1e-25 density
}

case "a missing, garbled or cut noise file fails" {
    expect_error {jitter::stage_density [scratch_file absent.txt] {one}} "*no such file*"
    set path [scratch_file noise_garbled.txt]
    set handle [open $path w]
    puts $handle " 1e4 2e-7 1e4 2e-9 1e4 oops"
    close $handle
    expect_error {jitter::stage_density $path {one}} "*not a number*"
    set handle [open $path w]
    puts -nonewline $handle " 1e4 2e-7 1e4 2e-9 1e4 1e-9"
    close $handle
    expect_error {jitter::stage_density $path {one}} "*truncated*"
}

case "device models are read by cell, and a foreign device is refused" {
    set path [scratch_file cells.spice]
    set handle [open $path w]
    puts $handle ".subckt ldu fin fout vdd vss\nxnfa fout fin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXpfa fout fin vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n.ends ldu"
    close $handle
    set models [jitter::models [list $path]]
    expect_equal [jitter::noise_vector $models xcdl.xline.xu2.xpfa] onoise.m.xcdl.xline.xu2.xpfa.msky130_fd_pr__pfet_01v8 pfet
    expect_equal [jitter::noise_vector $models xcdl.xline.xu2.xnfa] onoise.m.xcdl.xline.xu2.xnfa.msky130_fd_pr__nfet_01v8 nfet
    expect_error {jitter::noise_vector $models xcdl.xline.xu2.xnfb} "*not a MOSFET*"
    expect_error {jitter::noise_vector $models xfoo.xn1} "*no cell*"
}

case "the stage table counts the longest code's path" {
    set count 0
    foreach stage [jitter::stages] {
        incr count [lindex $stage 4]
    }
    # 2 in refbuf, 2 in the mux, 126 NAND2 at a turn at unit 62, 4 in the
    # interpolator, 3 in txdrv, 2 in rx2, 20 in dly2 and 2 in obuf
    expect_equal $count 161 stages
}
