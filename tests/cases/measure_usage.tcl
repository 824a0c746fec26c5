# Interpolation and ngspice usage

source [file join $root scripts measure.tcl]

case "value between two samples is interpolated" {
    set signal [measure::signal {0 1e-9 2e-9} {0 1.8 0.9}]
    expect_near [measure::value_at $signal 0.25e-9] 0.45 1e-12 "rising"
    expect_near [measure::value_at $signal 1.5e-9] 1.35 1e-12 "falling"
}

case "value outside the waveform fails" {
    set signal [measure::signal {0 1e-9} {0 1.8}]
    expect_error {measure::value_at $signal 2e-9} "*outside the waveform*"
    expect_error {measure::value_at $signal -1e-9} "*outside the waveform*"
}

case "usage reads CPU time and peak size, one or two spaces" {
    set log "Total analysis time (seconds) = 12.5\nMaximum ngspice program size =  812.250 MB\n"
    expect_equal [measure::ngspice_usage $log] {12.5 812.250} "usage"
    set log "Total analysis time (seconds) = 3\nMaximum ngspice program size = 9663.1 MB\n"
    expect_equal [measure::ngspice_usage $log] {3 9663.1} "usage"
}

case "usage adds the netlist's setup to the analysis" {
    set log "Netlist loading time = 0.5\nSubckt and Param expansion time = 134.0\nNetlist parsing time = 51.5\n"
    append log "Total analysis time (seconds) = 738.0\nMaximum ngspice program size = 9627.0 MB\n"
    lassign [measure::ngspice_usage $log] seconds size
    expect_near $seconds 924.0 1e-9 "setup and analysis"
    expect_equal $size 9627.0 "size"
    expect_error {measure::ngspice_usage "Netlist parsing time = x\nTotal analysis time (seconds) = 1\nMaximum ngspice program size = 1 MB"} "*netlist parsing time*"
}

case "usage without its lines fails" {
    expect_error {measure::ngspice_usage "Maximum ngspice program size = 1 MB"} "*no analysis time*"
    expect_error {measure::ngspice_usage "Total analysis time (seconds) = 1"} "*no program size*"
}
