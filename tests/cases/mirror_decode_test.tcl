# Capture decode in the deck against the logic

source [file join $root scripts mirror.tcl]

# Capture word as hex from the taps that the band covers, with odd taps inverted
proc band_word {taps} {
    set value 0
    for {set tap 0} {$tap < 64} {incr tap} {
        set bit [expr {(($tap in $taps) ^ ($tap % 2))}]
        set value [expr {$value | ($bit << $tap)}]
    }
    return [format %016llx $value]
}

proc span {first last} {
    set taps {}
    for {set tap $first} {$tap <= $last} {incr tap} {
        lappend taps $tap
    }
    return $taps
}

# Run the decode and the code sources on a deck of flop outputs held at the word
proc decode_run {word name} {
    set folder [scratch_file decode_$name]
    file mkdir $folder
    calib::spice_init $folder
    set bits [loop::bits $word 64]
    set lines [list "* decode $name"]
    for {set tap 0} {$tap < 64} {incr tap} {
        lappend lines "vq$tap q$tap 0 dc [expr {[lindex $bits $tap] ? 1.8 : 0}]" "rq$tap q$tap 0 1k"
    }
    foreach branch {a b} {
        for {set unit 0} {$unit < $::calib::held_turn_units} {incr unit} {
            lappend lines "vcode_$branch$unit code_$branch$unit 0 dc 0" "rcode_$branch$unit code_$branch$unit 0 1k"
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "vcode_w$bit code_w$bit 0 dc 0" "rcode_w$bit code_w$bit 0 1k"
    }
    lappend lines ".tran 1p 10p" ".control" "run"
    for {set tap 0} {$tap < 64} {incr tap} {
        lappend lines "meas tran q$tap find v(q$tap) at=10p"
    }
    lappend lines {*}[mirror::decode_lines 64 $::loop::hold_offset 1.8] \
        "if dec_fail < 0.5" {*}[mirror::code_lines $::calib::held_turn_units 1.8] "tran 1p 10p"
    foreach branch {a b} {
        for {set unit 0} {$unit < $::calib::held_turn_units} {incr unit} {
            lappend lines "meas tran level_$branch$unit find v(code_$branch$unit) at=10p"
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend lines "meas tran level_w$bit find v(code_w$bit) at=10p"
    }
    lappend lines "end" ".endc" ".end"
    set deck [file join $folder decode.sp]
    calib::write_file $deck $lines
    return [calib::spice $deck]
}

# Units and weights that the second transient saw
proc applied {log} {
    set result {}
    foreach name {a b w} {
        set high {}
        foreach {- index value} [regexp -all -line -inline "^level_$name\(\\d+\)\\s*=\\s*(\\S+)" $log] {
            if {$value > 0.9} {
                lappend high $index
            }
        }
        lappend result $high
    }
    return $result
}

case "decode of a clean band matches the logic and sets its code" {
    set word [band_word [span 0 29]]
    set log [decode_run $word clean]
    set logic [mirror::check_decode $log [dict create word $word]]
    expect_equal [dict get $logic n] 29 "N"
    expect_equal [dict get $logic hold] 59 "hold"
    expect_equal [applied $log] {8 7 {0 1 2 3 4}} "turns and weights"
}

case "decode of a band on an odd coarse unit and one bubble matches the logic" {
    set taps [span 0 39]
    set taps [lsearch -all -inline -not $taps 12]
    set word [band_word $taps]
    set log [decode_run $word bubble]
    set logic [mirror::check_decode $log [dict create word $word]]
    expect_equal [dict get $logic n] 39 "N"
    expect_equal [dict get $logic hold] 79 "hold"
    expect_equal [applied $log] {10 9 0} "turns and weights"
}

case "decode of two bands, an overrun and an empty word gives cal_fail with no code" {
    foreach {name taps} [list split [concat [span 0 10] [span 20 30]] overrun [span 0 62] empty {}] {
        set word [band_word $taps]
        set log [decode_run $word $name]
        set logic [mirror::check_decode $log [dict create word $word]]
        expect_equal [dict get $logic cal_fail] 1 "$name cal_fail"
        expect_equal [applied $log] {{} {} {}} "$name code"
    }
}

case "decode fails against a word that the deck did not capture" {
    set log [decode_run [band_word [span 0 29]] other]
    expect_error {mirror::check_decode $log [dict create word [band_word [span 0 31]]]} "*the logic N 31*"
}

case "decode fails on a log without the decoded figures" {
    set log [decode_run [band_word [span 0 29]] missing]
    expect_error {mirror::check_decode [regsub -all -line {^dec_hold.*$} $log ""] [dict create word 0]} "*no decoded hold*"
}
