# Duty bench procs

source [file join $::root bench duty.tcl]
source [file join $::root scripts loop.tcl]

set period 1.25e-9

# Clock with 20 ps edges, starting low, high for a share of each period
# Each pair is {cycles high_fraction}, so the duty can change along the way.
proc clock_wave {start pieces {invert 0}} {
    set low [expr {$invert ? 1.8 : 0.0}]
    set high [expr {$invert ? 0.0 : 1.8}]
    set times {0.0}
    set values [list $low]
    set edge $start
    foreach {cycles fraction} $pieces {
        for {set k 0} {$k < $cycles} {incr k} {
            set fall [expr {$edge + $fraction * $::period}]
            lappend times [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] \
                [expr {$fall - 10e-12}] [expr {$fall + 10e-12}]
            lappend values $low $high $high $low
            set edge [expr {$edge + $::period}]
        }
    }
    lappend times [expr {$edge + $::period}]
    lappend values $low
    return [measure::signal $times $values]
}

case "a 60% clock reads 60%" {
    set signal [clock_wave 0.3e-9 {10 0.6}]
    expect_near [duty::high_percent $signal 0.9 $::period 1e-9 12e-9] 60.0 0.05 "high"
}

case "an inverted 60% clock reads 40%" {
    set signal [clock_wave 0.3e-9 {10 0.6} 1]
    expect_near [duty::high_percent $signal 0.9 $::period 1e-9 12e-9] 40.0 0.05 "high"
}

case "only the window counts, in either order of duties" {
    set rising [clock_wave 0.3e-9 {6 0.5 6 0.56}]
    expect_near [duty::high_percent $rising 0.9 $::period 0.2e-9 7.8e-9] 50.0 0.05 "first half"
    expect_near [duty::high_percent $rising 0.9 $::period 7.8e-9 15.3e-9] 56.0 0.05 "second half"
    set falling [clock_wave 0.3e-9 {6 0.56 6 0.5}]
    expect_near [duty::high_percent $falling 0.9 $::period 0.2e-9 7.8e-9] 56.0 0.05 "first half"
    expect_near [duty::high_percent $falling 0.9 $::period 7.8e-9 15.3e-9] 50.0 0.05 "second half"
}

case "a flat signal fails" {
    set signal [measure::signal {0 1e-9 20e-9} {0 0 0}]
    expect_error {duty::high_percent $signal 0.9 $::period 1e-9 12e-9} "*only 0 high*"
}

case "a clock at twice the period fails" {
    set signal [clock_wave 0.3e-9 {10 0.5}]
    expect_error {duty::high_percent $signal 0.9 [expr {$::period / 2}] 1e-9 12e-9} "*mean period*"
}

case "a garbled level or an empty window fails" {
    set signal [clock_wave 0.3e-9 {10 0.5}]
    expect_error {duty::high_percent $signal half $::period 1e-9 12e-9} "*not a number*"
    expect_error {duty::high_percent $signal 0.9 $::period 12e-9 1e-9} "*window*"
}

case "a cut wave file fails" {
    set path [scratch_file duty_cut.txt]
    set handle [open $path w]
    puts -nonewline $handle " 0.0 0.0\n 1e-10 1.8"
    close $handle
    expect_error {measure::read_wrdata $path {v(clk_die2)}} "*truncated*"
}

case "code 4 turns a at unit 0 and b at unit 1 with four drivers on b" {
    set words [regexp -all -inline {\S+} [duty::cdl_line 4]]
    expect_equal [lindex $words 3] vpwr "turn_a0"
    expect_equal [lindex $words [expr {3 + 64 + 1}]] vpwr "turn_b1"
    expect_equal [lsearch -all [lrange $words 3 130] vpwr] {0 65} "turns"
    expect_equal [lrange $words 131 138] {vpwr vpwr vpwr vpwr 0 0 0 0} "weights"
    expect_equal [lrange $words 139 154] [concat {vpwr vpwr} [lrepeat 14 0]] "forward enables"
    expect_equal [lrange $words 155 end] {line_out vpwr 0 cdl_short} "output, supplies and cell"
}

case "a code past the short line fails" {
    expect_error {duty::cdl_line 40} "*past the*"
}

case "the path deck ends the channel at die 2 and names every stage" {
    set stages [duty::stages 6 1]
    set names [lmap {node supply inverted} $stages {duty::figure_name $node}]
    expect_equal [lrange $names end-10 end] {txdrv chseg1 chseg2 chseg3 chseg4 chseg5 chseg6 rx2 dly2 clk_die2 dly2r} "stages"
}

case "a draw of 1 mA at 1.8 V reads 1800 uW, and a ramp reads its mean over the window" {
    set signal [measure::signal {0 5e-9 10e-9} {-1e-3 -1e-3 -1e-3}]
    expect_near [duty::power_uw $signal 1.8 1e-9 9e-9] 1800.0 0.1 "power"
    set ramp [measure::signal {0 10e-9} {0 -2e-3}]
    expect_near [duty::power_uw $ramp 1.8 0 10e-9] 1800.0 0.1 "ramp"
    expect_near [duty::power_uw $ramp 1.8 5e-9 10e-9] 2700.0 0.1 "second half"
}

case "a current that stops short of the window fails" {
    set signal [measure::signal {0 5e-9} {-1e-3 -1e-3}]
    expect_error {duty::power_uw $signal 1.8 1e-9 9e-9} "*covers*"
}
