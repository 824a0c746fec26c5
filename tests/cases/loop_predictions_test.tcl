# Model predictions printed by the loop bench

source [file join $root scripts loop.tcl]

proc printout {{fb -466.4} {n 29}} {
    return "model_n = $n\nmodel_hold = 59\nmodel_cal_fail = 0\nmodel_fb_ps = $fb\n"
}

case "prediction_figures reads every figure" {
    set figures [loop::prediction_figures [printout]]
    expect_equal [dict get $figures model_n] 29 "n"
    expect_equal [dict get $figures model_hold] 59 "hold"
    expect_equal [dict get $figures model_cal_fail] 0 "cal_fail"
    expect_near [dict get $figures model_fb_ps] -466.4 1e-9 "fb"
}

case "prediction_figures fails on a garbled, partial or empty printout" {
    expect_error {loop::prediction_figures "model_n = 29\nmodel_hold = fifty\nmodel_cal_fail = 0\nmodel_fb_ps = 1\n"} "*garbled*"
    expect_error {loop::prediction_figures "model_n = 29\nmodel_hold 59\n"} "*garbled*"
    expect_error {loop::prediction_figures [printout -466.4 28.5]} "*no count model_n*"
    expect_error {loop::prediction_figures "model_n = 29\nmodel_hold = 59\nmodel_cal_fail = 0\n"} "*no model_fb_ps*"
    expect_error {loop::prediction_figures ""} "*no count model_n*"
}

case "prediction_lines puts each model figure beside the transistors' with the difference" {
    set lines [loop::prediction_lines [loop::prediction_figures [printout -466.4 28]] \
        [dict create n 29 hold 57 probe_fb_ps -470.0]]
    expect_equal $lines [list "model_n = 28" "transistor_n = 29" "model_n_difference = -1" \
        "model_hold = 59" "transistor_hold = 57" "model_hold_difference = 2" \
        "model_probe_fb_ps = -466.4" "transistor_probe_fb_ps = -470.0" "model_probe_fb_difference_ps = 3.6"]
}

case "prediction_lines gives the sign of the difference both ways" {
    set model_low [loop::prediction_lines [loop::prediction_figures [printout -20.0 27]] \
        [dict create n 29 hold 59 probe_fb_ps 30.0]]
    expect_equal [lindex $model_low 2] "model_n_difference = -2" "n below"
    expect_equal [lindex $model_low 8] "model_probe_fb_difference_ps = -50.0" "fb below"
    set model_high [loop::prediction_lines [loop::prediction_figures [printout 30.0 31]] \
        [dict create n 29 hold 59 probe_fb_ps -20.0]]
    expect_equal [lindex $model_high 2] "model_n_difference = 2" "n above"
    expect_equal [lindex $model_high 8] "model_probe_fb_difference_ps = 50.0" "fb above"
}

case "prediction_lines folds the phase difference into one period" {
    set lines [loop::prediction_lines [loop::prediction_figures [printout 600.0]] \
        [dict create n 29 hold 59 probe_fb_ps -600.0]]
    expect_equal [lindex $lines 8] "model_probe_fb_difference_ps = -50.0" "across the fold"
}

case "prediction_lines fails on a missing or garbled transistor figure" {
    set figures [loop::prediction_figures [printout]]
    expect_error {loop::prediction_lines $figures [dict create n 29 hold 59]} "*probe_fb_ps*"
    expect_error {loop::prediction_lines $figures [dict create n 29 hold x probe_fb_ps 1.0]} "*not a number*"
}
