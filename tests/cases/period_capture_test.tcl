# Period capture decode and preset

source [file join $root scripts mirror.tcl]

# Capture word of a running reference: high from each falling edge's tap to
# its rising edge's tap, odd taps inverted as the flops hold them
proc running_word {edges width {flipped {}}} {
    set value 0
    for {set tap 0} {$tap < 64} {incr tap} {
        set high 0
        foreach edge $edges {
            if {$tap <= $edge && $tap > $edge - $width} {
                set high 1
            }
        }
        if {$tap in $flipped} {
            set high [expr {!$high}]
        }
        set bit [expr {$high ^ ($tap % 2)}]
        set value [expr {$value | ($bit << $tap)}]
    }
    return [format %016llx $value]
}

case "edges of a running reference are the tops of its bands" {
    puts "period: edges of three bands and a fourth past the top"
    set word [running_word {4 22 40 58 70} 9]
    expect_equal [calib::period_edges $word] {4 22 40 58}
    expect_equal [llength [calib::band_runs $word]] 5
}

case "spacing gives the period in taps, not half of it or twice" {
    puts "period: 18 taps from four edges, 13 from three, 31 from two"
    expect_equal [calib::period_spacing [running_word {4 22 40 58} 9]] 18
    expect_equal [calib::period_spacing [running_word {2 15 28 41 54} 7]] 13
    expect_equal [calib::period_spacing [running_word {10 41 72} 15]] 31
}

case "spacing rounds the mean of unequal gaps to the nearest tap" {
    puts "period: gaps of 17 and 18 in both orders"
    expect_equal [calib::period_spacing [running_word {3 20 38 55} 9]] 17
    expect_equal [calib::period_spacing [running_word {3 21 38 56} 9]] 18
}

case "quarters give the period from the span of the edges" {
    puts "period: 54 quarter taps over four periods, 72 over three, 122 over two, 120 over one"
    expect_equal [calib::period_quarters [running_word {1 15 29 41 55} 7]] 54
    expect_equal [calib::period_quarters [running_word {1 19 37 55} 9]] 72
    expect_equal [calib::period_quarters [running_word {1 31 62} 15]] 122
    expect_equal [calib::period_quarters [running_word {10 40 71} 15]] 120
    expect_error {calib::period_quarters [running_word {30} 9]} "*1 leading edges*"
}

case "preset in quarter taps adds the period as it is" {
    puts "period: hold 59 with 54 and 72 quarter taps"
    # -129 + 4 x 54 = 87, -129 + 3 x 72 = 87
    expect_equal [calib::preset 59 54 1] {fail 0 code 87 added 4}
    expect_equal [calib::preset 59 72 1] {fail 0 code 87 added 3}
    expect_equal [dict get [calib::preset 59 15 1] fail] 1
    expect_equal [dict get [calib::preset 59 248 1] fail] 1
}

case "a one-tap bubble is filtered as the logic filters it" {
    puts "period: a bubble inside a band and one between bands"
    set word [running_word {4 22 40 58} 9 {17 30}]
    expect_equal [calib::period_edges $word] {4 22 40 58}
    set decoded [loop::logic capdec_cli +word=[running_word {20} 9 {15}] +offset=1]
    expect_equal [calib::period_edges [running_word {20} 9 {15}]] [dict get $decoded n]
}

case "a word with one edge or none cannot give a period" {
    puts "period: one band, a band past the top, an idle word"
    expect_error {calib::period_spacing [running_word {20} 9]} "*1 leading edges*"
    expect_error {calib::period_spacing [running_word {70} 12]} "*0 leading edges*"
    expect_error {calib::period_spacing aaaaaaaaaaaaaaaa} "*0 leading edges*"
}

case "a garbled word fails" {
    puts "period: short, long and non-hex words"
    expect_error {calib::period_edges aaaa} "*16 hex digits*"
    expect_error {calib::period_edges aaaaaaaaaaaaaaaaa} "*16 hex digits*"
    expect_error {calib::period_edges aaaaaaaaaaaaaaag} "*16 hex digits*"
    expect_error {calib::period_edges {}} "*16 hex digits*"
}

case "preset adds whole periods from minus the insertion and hold" {
    puts "period: hold 59 with 17, 13 and 23 taps, hold 71 with 23"
    # -129 + 3 x 68 = 75, -129 + 4 x 52 = 79, -129 + 2 x 92 = 55, -141 + 3 x 92 = 135
    expect_equal [calib::preset 59 17] {fail 0 code 75 added 3}
    expect_equal [calib::preset 59 13] {fail 0 code 79 added 4}
    expect_equal [calib::preset 59 23] {fail 0 code 55 added 2}
    expect_equal [calib::preset 71 23] {fail 0 code 135 added 3}
}

case "preset stops at the window's low end and not one period later" {
    puts "period: a sum that lands on 48 exactly"
    # -70 - 10 = -80, + 2 x 64 = 48
    expect_equal [calib::preset 10 16] {fail 0 code 48 added 2}
}

case "preset fails outside the period range and past the window" {
    puts "period: periods of 3 and 62, and a sum past 456"
    expect_equal [dict get [calib::preset 59 3] fail] 1
    expect_equal [dict get [calib::preset 59 62] fail] 1
    expect_equal [dict get [calib::preset 59 61] fail] 0
    # With an insertion of 70 and a hold of 8 or more no sum can pass 456, so
    # the top is reached through a negative insertion: 500 - 8 = 492
    set calib::preset_insertion -500
    set result [calib::preset 8 61]
    set calib::preset_insertion 70
    expect_equal [dict get $result fail] 1
    expect_equal [string match "*passes the window*" [dict get $result reason]] 1
}

case "preset rejects a missing or garbled hold and period" {
    puts "period: empty, negative and fractional inputs"
    expect_error {calib::preset {} 17} "*hold must be a whole number*"
    expect_error {calib::preset 59 -17} "*period must be a whole number*"
    expect_error {calib::preset 59 17.5} "*period must be a whole number*"
}

case "the logic's period decoder gives quarter taps and the preset" {
    puts "period: perdec on the transistor words of tt, ss and ff at 800 MHz"
    # -129 + 3 x 72 = 87, -129 + 4 x 54 = 87, -141 + 3 x 94 = 141
    expect_equal [loop::logic perdec_cli +word=aa552a954aa552a9 +hold=59] {period 72 cal_fail 0 preset 87}
    expect_equal [loop::logic perdec_cli +word=2a54a952952a54a9 +hold=59] {period 54 cal_fail 0 preset 87}
    expect_equal [loop::logic perdec_cli +word=4aa9554aa9556aad +hold=71] {period 94 cal_fail 0 preset 141}
    set result [mirror::period_decode [running_word {4 22 40 58} 9] 59]
    expect_equal [dict get $result logic_period] 72
    expect_equal [dict get $result logic_preset] 87
    expect_equal [dict get $result logic_cal_fail] 0
    expect_equal [dict get $result quarters_period] 72
}

case "the period decoder rounds half up and not down" {
    puts "period: whole, a third up and down, and a half, from two to nine edges"
    # 4 x 61 / 2 = 122, 4 x 60 / 4 = 60, 4 x 59 / 3 = 78.67, 4 x 58 / 3 = 77.33
    expect_equal [dict get [mirror::logic_period [running_word {1 31 62} 9] 59] period] 122
    expect_equal [dict get [mirror::logic_period [running_word {2 17 33 48 62} 7] 59] period] 60
    expect_equal [dict get [mirror::logic_period [running_word {2 21 41 61} 9] 59] period] 79
    expect_equal [dict get [mirror::logic_period [running_word {2 21 41 60} 9] 59] period] 77
    # 4 x 33 / 4 = 33, 4 x 35 / 8 = 17.5 rounds to 18
    expect_equal [dict get [mirror::logic_period [running_word {10 19 27 35 43} 4] 59] period] 33
    expect_equal [dict get [mirror::logic_period [running_word {3 8 12 16 21 25 29 34 38} 2] 59] period] 18
}

case "the period decoder fails on one edge, a garbled word and a period out of range" {
    puts "period: one band, a lone tap at 0, every flop low, bands three and four taps apart"
    expect_equal [dict get [loop::logic perdec_cli +word=[running_word {20} 9] +hold=59] cal_fail] 1
    expect_equal [dict get [loop::logic perdec_cli +word=[running_word {20} 9] +hold=59] preset] fail
    expect_equal [dict get [loop::logic perdec_cli +word=0000000000000000 +hold=59] cal_fail] 1
    expect_equal [dict get [loop::logic perdec_cli +word=[running_word {2 5 8 11 14 17 20 23} 2] +hold=59] cal_fail] 1
    expect_equal [dict get [loop::logic perdec_cli +word=[running_word {0 62} 9] +hold=59] cal_fail] 1
    expect_equal [loop::logic perdec_cli +word=[running_word {2 6 10 14 18 22 26 30} 2] +hold=59] {period 16 cal_fail 0 preset 63}
    # Two edges lie at most 61 taps apart, since a run at tap 0 alone is filtered
    expect_equal [loop::logic perdec_cli +word=[running_word {1 62} 9] +hold=59] {period 244 cal_fail 0 preset 115}
}

case "the period decoder rejects a missing or garbled input" {
    puts "period: no word, a short, long or non-hex word, no hold, a garbled hold"
    expect_error {loop::logic perdec_cli +hold=59} "*missing +word*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552a +hold=59} "*16 hex digits*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552a90 +hold=59} "*16 hex digits*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552ag +hold=59} "*not hex*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552a9} "*missing +hold*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552a9 +hold=5x} "*not a whole number*"
    expect_error {loop::logic perdec_cli +word=aa552a954aa552a9 +hold=} "*not a whole number*"
    expect_error {mirror::logic_period aa552a954aa552 59} "*16 hex digits*"
}

case "a period decoder that disagrees with the edges fails" {
    puts "period: the Tcl decode moved by one quarter tap"
    rename calib::period_quarters calib::saved_period_quarters
    proc calib::period_quarters {word} {
        return [expr {[saved_period_quarters $word] + 1}]
    }
    set status [catch {mirror::logic_period aa552a954aa552a9 59} message]
    rename calib::period_quarters {}
    rename calib::saved_period_quarters calib::period_quarters
    expect_equal $status 1
    expect_equal [string match "*gives 72 quarter taps*its edges give 73*" $message] 1
}

case "the period bench fails at a corner with no recorded hold, or outside signoff" {
    puts "period: an unknown corner and no corner at all"
    set saved [array get ::env SIGNOFF_CORNER]
    set ::env(SIGNOFF_CORNER) nokit_025C_1v80
    set unknown [catch mirror::period_bench unknown_message]
    unset ::env(SIGNOFF_CORNER)
    set unset [catch mirror::period_bench unset_message]
    array set ::env $saved
    expect_equal $unknown 1
    expect_equal [string match "*no recorded hold*" $unknown_message] 1
    expect_equal $unset 1
    expect_equal [string match "*SIGNOFF_CORNER is not set*" $unset_message] 1
}

case "schedule fills the line before the last two whole captures" {
    puts "period: select window at tt and ss, 800 and 600 MHz"
    foreach process {tt ss ff} period {1.25e-9 1.25e-9 1.6667e-9} {
        set schedule [calib::period_schedule $process $period]
        set tap [dict get $calib::period_tap_estimate $process]
        set filled [expr {[dict get $schedule select_on] + 64 * $tap + 0.5e-9}]
        if {[dict get $schedule previous] - $period < $filled} {
            error "$process: the capture read first starts at [dict get $schedule previous], before the line fills at $filled"
        }
        expect_near [expr {[dict get $schedule whole] - [dict get $schedule previous]}] $period 1e-15 "$process read spacing"
    }
    expect_error {calib::period_schedule nokit 1.25e-9} "*no tap estimate*"
    expect_error {calib::period_schedule tt 1.25} "*1 to 2.5 ns*"
}
