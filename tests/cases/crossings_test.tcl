# Range crossings: corner names, headers and checks

source [file join $root scripts crossings.tcl]

# Interpolator figures with sixteen steps of 16 ps, and one or two changed
proc interp_figures {changes} {
    set figures [dict create ideal_step_ps 16.0 high_pct 52.0 high_odd_pct 53.0]
    foreach prefix {step odd_step} {
        for {set index 1} {$index <= 8} {incr index} {
            dict set figures ${prefix}${index}_ps 16.0
        }
    }
    return [dict merge $figures $changes]
}

# Line figures for a tap, with the long code's fall later by a delay
proc line_figures {tap {fall_later_ps 0}} {
    set figures [dict create t_tap_ps $tap]
    foreach name {a_short_rise a_short_fall b_short_rise b_short_fall a_long_rise b_long_rise b_long_fall} {
        dict set figures $name 1e-10
    }
    dict set figures a_long_fall [expr {1e-10 + $fall_later_ps * 1e-12}]
    return $figures
}

proc misses {part figures} {
    return [lindex [crossings::judge $part $figures] 1]
}

proc notes {part figures} {
    return [lindex [crossings::judge $part $figures] 2]
}

proc derived {part figures name} {
    return [dict get [lindex [crossings::judge $part $figures] 0] $name]
}

case "the three corners keep their names and passives" {
    expect_equal [dict get [bench::corner ss] name] ss_125C_1v71 "short name"
    expect_equal [dict get [bench::corner ss] passives] high "slow passives"
    expect_equal [dict get [bench::corner ff_n40C_1v89] passives] low "fast passives"
    expect_equal [dict get [bench::corner tt_025C_1v80] passives] nom "typical passives"
}

case "a crossing name gives its temperature, supply and passives" {
    set corner [bench::corner ss_n40C_1v71]
    expect_equal [dict get $corner process] ss process
    expect_equal [dict get $corner temperature] -40 temperature
    expect_equal [dict get $corner vdd] 1.71 supply
    expect_equal [dict get $corner passives] high "slow passives by default"
    expect_equal [dict get [bench::corner ff_125C_1v71] temperature] 125 "hot"
    expect_equal [dict get [bench::corner ss_125C_1v71_rclow] passives] low "low passives on slow devices"
    expect_equal [dict get [bench::corner ff_n40C_1v89_rchigh] passives] high "high passives on fast devices"
}

case "corners outside the ranges or badly spelled fail" {
    expect_error {bench::corner ss_n40C_1v95} "*outside 1.71 to 1.89 V*"
    expect_error {bench::corner ff_n45C_1v71} "*outside -40 to 125 C*"
    expect_error {bench::corner nokit_025C_1v80} "*unknown corner*"
    expect_error {bench::corner ss_125C_1v71_rcbig} "*unknown corner*"
    expect_error {bench::corner ""} "*unknown corner*"
}

case "the header of each named corner is calibration's own" {
    foreach corner {tt ss ff} {
        set ours [scratch_file bench_$corner.sp]
        set theirs [scratch_file calib_$corner.sp]
        bench::header $corner $ours
        calib::header $corner $theirs
        expect_equal [bench::read_file $ours] [bench::read_file $theirs] "header at $corner"
    }
}

case "a passive crossing swaps the passives and keeps the transistors" {
    set path [scratch_file crossing.sp]
    expect_equal [bench::header ss_125C_1v71_rclow $path] ss_125C_1v71_rclow name
    set text [bench::read_file $path]
    foreach wanted {parameters_fet_ss.spice parameters_res_low.spice parameters_cap_low.spice
        res_low__cap_low.spice corners/ss.spice} {
        if {[string first $wanted $text] < 0} {
            error "no $wanted in the header"
        }
    }
    if {[regexp {high|nom|typical} $text]} {
        error "the header still loads another passive corner"
    }
    if {![regexp -line {^\.temp 125$} $text] || ![regexp -line {^\.param vdd=1.71 vdd2=1.71$} $text]} {
        error "temperature or supply wrong in the header"
    }
}

case "even interpolator steps pass and give their extremes" {
    expect_equal [misses interp_steps [interp_figures {}]] {} misses
    set figures [interp_figures {step3_ps 12.0 odd_step6_ps 22.0}]
    expect_near [derived interp_steps $figures smallest_step_ps] 12.0 1e-9 smallest
    expect_near [derived interp_steps $figures largest_step_ps] 22.0 1e-9 largest
    expect_near [derived interp_steps $figures largest_step_ratio] 1.375 1e-3 ratio
}

case "a backward interpolator step is caught first or last" {
    foreach name {step1_ps odd_step8_ps} {
        set found [misses interp_steps [interp_figures [list $name -2.0]]]
        if {![string match "*not monotonic*" $found]} {
            error "$name backward: $found"
        }
    }
}

case "an interpolator step over its budget line is noted first or last" {
    foreach name {step1_ps odd_step8_ps} {
        set found [notes interp_steps [interp_figures [list $name 38.0]]]
        if {![string match "*37.0 ps line*" $found]} {
            error "$name long: $found"
        }
    }
    expect_equal [notes interp_steps [interp_figures {step1_ps 25.0 ideal_step_ps 16.0}]] {} "1.56 times the ideal"
    set found [notes interp_steps [interp_figures {step1_ps 26.0 ideal_step_ps 16.0}]]
    if {![string match "*times the ideal*" $found]} {
        error "1.63 times the ideal passed: $found"
    }
}

case "the static error estimate adds 3/8 tap and the largest step to the budget's other lines" {
    expect_near [crossings::static_error 93.0 37.0] 131.875 1e-6 "budget at ss"
    expect_near [crossings::static_error 40.0 20.0] 95.0 1e-6 "short tap"
    expect_near [crossings::static_error 20.0 40.0] 107.5 1e-6 "swapped"
}

case "a short interpolator phase is caught on either code" {
    foreach name {high_pct high_odd_pct} value {39.0 61.0} {
        if {![string match "*$name*" [misses interp_steps [interp_figures [list $name $value]]]]} {
            error "$name at $value passed"
        }
    }
}

case "a missing or garbled figure fails the judge" {
    set figures [interp_figures {}]
    dict unset figures odd_step4_ps
    expect_error {crossings::judge interp_steps $figures} "*no figure odd_step4_ps*"
    expect_error {crossings::judge interp_steps [interp_figures {step2_ps nan}]} "*not a number*"
    expect_error {crossings::judge line_steps [dict remove [line_figures 30] a_long_fall]} "*no figure a_long_fall*"
    expect_error {crossings::judge nopart {}} "*no checks*"
}

case "the line's tap must let 62 taps hold a period at 600 MHz" {
    expect_equal [misses line_steps [line_figures 27.0]] {} "27 ps"
    expect_near [derived line_steps [line_figures 27.0] capture_ps] 1674.0 0.1 capture
    if {![string match "*short of the*" [misses line_steps [line_figures 26.5]]]} {
        error "26.5 ps passed"
    }
    if {![string match "*short of the*" [misses line_steps [line_figures 13.5]]]} {
        error "half the tap passed"
    }
}

case "the line's tap must keep 3/8 tap within the quantization budget" {
    expect_near [derived line_steps [line_figures 93.0] quantization_ps] 34.875 0.01 "3/8 tap"
    expect_equal [misses line_steps [line_figures 93.0]] {} "93 ps"
    if {![string match "*35.0 ps line*" [notes line_steps [line_figures 94.0]]]} {
        error "94 ps passed"
    }
    expect_equal [misses line_steps [line_figures 94.0]] {} "a budget line is not a miss"
}

case "the line's duty moves with the falling edge's delay, both ways" {
    expect_near [derived line_steps [line_figures 30 125] long_duty_pct] 60.0 1e-6 "fall later"
    expect_near [derived line_steps [line_figures 30 -125] long_duty_pct] 40.0 1e-6 "fall earlier"
    foreach delay {150 -150} {
        if {![string match "*duty*" [misses line_steps [line_figures 30 $delay]]]} {
            error "a fall $delay ps later passed"
        }
    }
}

case "the buffer's duty follows its falling delay" {
    set figures [dict create rise_ps 100.0 fall_ps 125.0 fb_rise_ps 100.0 fb_fall_ps 125.0]
    expect_near [derived refbuf $figures duty_pct] 52.0 1e-6 "fall slower"
    dict set figures fall_ps 75.0
    expect_near [derived refbuf $figures duty_pct] 48.0 1e-6 "fall faster"
    dict set figures fall_ps 200.0
    dict set figures rise_ps 60.0
    if {![string match "*duty*" [misses refbuf $figures]]} {
        error "an 11% shift passed"
    }
}

case "the deck's own checks decide div8, pd and wdring" {
    expect_equal [misses div8 {works 1 ratio 8 duty_pct 50.6 stop_toggles 0}] {} "div8 works"
    if {[llength [misses div8 {works 0 ratio 4 duty_pct 50.6 stop_toggles 0}]] != 1} {
        error "div8 failing passed"
    }
    expect_equal [misses pd {works 1 offset_mag_ps 0.03 aperture_ps 0.02}] {} "pd works"
    if {![string match "*budget*" [notes pd {works 1 offset_mag_ps 10.0 aperture_ps 6.0}]]} {
        error "16 ps of detector error passed"
    }
    if {[llength [misses pd {works 0 offset_mag_ps 0.03 aperture_ps 0.02}]] != 1} {
        error "pd failing passed"
    }
    expect_equal [misses wdring {works 1 freq_mhz 140.0}] {} "ring at 140 MHz"
    expect_near [derived wdring {works 1 freq_mhz 140.0} ring_over_clk8] 1.4 1e-6 ratio
    if {![string match "*not above*" [misses wdring {works 1 freq_mhz 100.0}]]} {
        error "a ring at clk8's rate passed"
    }
    if {[llength [misses wdring {works 0 freq_mhz 320.0}]] != 1} {
        error "wdring failing passed"
    }
}

case "capff's polarity skew is held to a quarter tap either way" {
    expect_equal [misses setup {setup_d_rise_ps 90.0 setup_d_fall_ps 110.0 t_tap_ps 100.0}] {} "20 ps"
    foreach rise {90.0 120.0} fall {120.0 90.0} {
        if {![string match "*quarter tap*" [misses setup [list setup_d_rise_ps $rise setup_d_fall_ps $fall t_tap_ps 100.0]]]} {
            error "a skew of 30 ps passed with rise $rise"
        }
    }
    expect_near [derived setup {setup_d_rise_ps 120.0 setup_d_fall_ps 90.0 t_tap_ps 100.0} setup_skew_taps] 0.3 1e-6 "in taps"
}

case "a failed or late calibration is caught" {
    set good {cal_fail 0 word 00000000ffff0000 turn_margin_ps 70.0 dir_after_fwd_ps 300.0 dir_before_ret_ps 200.0}
    expect_equal [misses calib $good] {} "clean capture"
    if {![string match "*cal_fail*" [misses calib [dict replace $good cal_fail 1]]]} {
        error "cal_fail passed"
    }
    if {![string match "*turn_margin_ps*" [misses calib [dict replace $good turn_margin_ps -5.0]]]} {
        error "a negative turn margin passed"
    }
    if {![string match "*no rise edge*" [misses calib [dict replace $good timing_error "no rise edge number 1 after 1e-09 s"]]]} {
        error "a missing edge passed"
    }
    expect_error {crossings::judge calib [dict remove $good cal_fail]} "*no figure cal_fail*"
    if {![string match "*short of the 600.0 ps*" [notes calib [dict replace $good channel_ps 540.0]]]} {
        error "a short channel was not noted"
    }
    expect_equal [notes calib [dict replace $good channel_ps 660.0]] {} "a long enough channel"
}
