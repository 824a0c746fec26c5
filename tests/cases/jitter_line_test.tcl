# Line jitter at the detector

source [file join $root scripts jitter.tcl]

# Variances of every stage that the line jitter adds, all zero but those given
proc stage_variances {pairs} {
    set variances [dict create refbuf_mid 0.0 refbuf_out 0.0]
    foreach stage [jitter::line_stages xcdl line_out] {
        dict set variances [lindex $stage 0] 0.0
    }
    foreach {name value} $pairs {
        dict set variances $name $value
    }
    return $variances
}

case "known stage variances give a known line jitter and split by block" {
    # Turn 62 has 31 odd forward and 30 even return units; turn 16 has 8 and 7
    set variances [stage_variances {refbuf_mid 1e-26 refbuf_out 2e-26 forward_odd 1e-26 return_even 4e-26}]
    set sums [jitter::detector_variance $variances 495 123]
    expect_near [dict get $sums refbuf] 6e-26 1e-32 refbuf
    expect_near [dict get $sums fbbuf] 3e-26 1e-32 fbbuf
    expect_near [dict get $sums cdl] 151e-26 1e-32 cdl
    expect_near [dict get $sums mirror] 36e-26 1e-32 mirror
    expect_near [expr {sqrt([dict get $sums total]) * 1e12}] 1.4 1e-9 "line jitter in ps"
}

case "the loop code counts the cdl and the hold the mirror, not the other way round" {
    set variances [stage_variances {forward_even 1e-26}]
    set sums [jitter::detector_variance $variances 495 123]
    expect_near [dict get $sums cdl] 31e-26 1e-32 "cdl at 495"
    expect_near [dict get $sums mirror] 8e-26 1e-32 "mirror at 123"
    set sums [jitter::detector_variance $variances 123 495]
    expect_near [dict get $sums cdl] 8e-26 1e-32 "cdl at 123"
    expect_near [dict get $sums mirror] 31e-26 1e-32 "mirror at 495"
}

case "refbuf counts on both sides and once more for fbbuf, the interpolator once a line" {
    set sums [jitter::detector_variance [stage_variances {refbuf_out 1e-26}] 96 59]
    expect_near [dict get $sums total] 3e-26 1e-32 "refbuf alone"
    set sums [jitter::detector_variance [stage_variances {interp_sharp 1e-26}] 96 59]
    expect_near [dict get $sums total] 2e-26 1e-32 "interpolator alone"
}

case "a missing, unknown or bad stage variance fails" {
    set variances [stage_variances {}]
    expect_error {jitter::detector_variance [dict remove $variances return_turn] 495 123} "*no variance for stage return_turn*"
    expect_error {jitter::detector_variance [dict remove $variances refbuf_mid] 495 123} "*no variance for stage refbuf_mid*"
    expect_error {jitter::detector_variance [dict set variances txdrv_out 1e-26] 495 123} "*txdrv_out is not a stage*"
    expect_error {jitter::detector_variance [stage_variances {turn -1e-26}] 495 123} "*turn has a variance*"
    expect_error {jitter::detector_variance [stage_variances {turn nan}] 495 123} "*turn has a variance*"
    expect_error {jitter::detector_variance [stage_variances {turn {}}] 495 123} "*turn has a variance*"
}

case "a code turns at its further branch whenever that branch drives" {
    expect_equal [jitter::turn_of_code 495] 62 "code 495"
    expect_equal [jitter::turn_of_code 488] 61 "code 488, no weight on the further branch"
    expect_equal [jitter::turn_of_code 47] 6 "code 47"
    expect_equal [jitter::turn_of_code 0] 0 "code 0"
    expect_equal [jitter::turn_of_code 504] 63 "code 504"
    expect_error {jitter::turn_of_code 505} "*past unit 63*"
    expect_error {jitter::turn_of_code -1} "*not a line code*"
    expect_error {jitter::turn_of_code 12.5} "*not a line code*"
}

case "a turn at unit u passes 2u + 8 stages of a line" {
    foreach turn {0 1 2 16 61 62 63} {
        set count [tcl::mathop::+ {*}[dict values [jitter::unit_counts $turn]]]
        expect_equal $count [expr {2 * $turn + 8}] "turn $turn"
    }
    set counts [jitter::unit_counts 1]
    expect_equal [dict get $counts return_turn] 1 "turn 1 return"
    expect_equal [dict get $counts return_even] 0 "turn 1 even returns"
    expect_equal [dict get [jitter::unit_counts 0] return_turn] 0 "turn 0 return"
    expect_error {jitter::unit_counts 64} "*not a turn unit*"
}

case "the line jitter takes refbuf and the cdl on the rising edge only" {
    set cases {}
    foreach polarity {rise fall} {
        foreach stage [jitter::stages] {
            lappend cases [dict create name [lindex $stage 0]_$polarity stage [lindex $stage 0] group [lindex $stage 1] polarity $polarity]
        }
    }
    set names [lmap case [jitter::line_cases $cases] {dict get $case stage}]
    expect_equal $names [concat refbuf_mid refbuf_out [lmap stage [jitter::line_stages xcdl line_out] {lindex $stage 0}]] stages
    expect_equal [lsort -unique [lmap case [jitter::line_cases $cases] {dict get $case polarity}]] rise polarity
}

case "the default code and hold are the longest that the loop holds" {
    expect_equal $jitter::loop_code 495 code
    expect_equal $jitter::loop_hold [expr {2 * 61 + 1}] hold
}
