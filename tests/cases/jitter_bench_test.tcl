# Block testbench runner

source [file join $root bench run.tcl]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

case "a deck keeps its title, takes the header and cells, and its includes become absolute" {
    set folder [file dirname [scratch_file bench/x]]
    file mkdir [file join $folder bench]
    set deck [file join $folder bench deck.sp]
    write_text $deck "Example testbench\n.include ../cells/line.spice\nvdd vdd 0 {vdd}\n.end\n"
    set wrapped [scratch_file wrapped.sp]
    bench::wrap $deck /h/header.sp /h/cells.sp $wrapped
    set lines [split [string trimright [bench::read_file $wrapped]] \n]
    expect_equal [lindex $lines 0] "Example testbench" title
    expect_equal [lindex $lines 1] ".include /h/header.sp" header
    expect_equal [lindex $lines 2] ".include /h/cells.sp" cells
    expect_equal [lindex $lines 3] ".include [file join $folder cells line.spice]" include
    expect_equal [lindex $lines end] ".end" end
}

case "the kit's standard cells are added only where the deck uses them" {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /kit
    set deck [scratch_file std.sp]
    write_text $deck "Standard cells\nx1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2\n.end\n"
    set wrapped [scratch_file std_wrapped.sp]
    bench::wrap $deck h.sp c.sp $wrapped
    expect_equal [llength [regexp -all -inline {sky130_fd_sc_hd\.spice} [bench::read_file $wrapped]]] 1 "with cells"
    write_text $deck "No standard cells\nvdd vdd 0 1.8\n.end\n"
    bench::wrap $deck h.sp c.sp $wrapped
    expect_equal [llength [regexp -all -inline {sky130_fd_sc_hd\.spice} [bench::read_file $wrapped]]] 0 "without cells"
    set ::env(PDK_ROOT) $saved
}

case "a missing deck or one without a title line fails" {
    expect_error {bench::wrap [scratch_file absent.sp] h.sp c.sp [scratch_file out.sp]} "*no bench deck*"
    set deck [scratch_file untitled.sp]
    write_text $deck ".include x.sp\n.end\n"
    expect_error {bench::wrap $deck h.sp c.sp [scratch_file out.sp]} "*no title line*"
}

case "figures come from print, echo and measure lines, the last value winning" {
    set log "Circuit: x\nworks = 1.000000e+00\ndelay_ps = 113.6\na_rise               =  3.148000e-11 targ=  1.5e-09 trig=  1.4e-09\nNo. of Data Rows : 47\nMaximum ngspice program size =   28.9 MB.\ndelay_ps = 120.5\n"
    set figures [bench::figures $log]
    expect_equal [dict keys $figures] {works delay_ps a_rise} names
    expect_near [dict get $figures delay_ps] 120.5 1e-9 delay
    expect_near [dict get $figures a_rise] 3.148e-11 1e-15 measure
}

case "a figure that is not a number, or no figure at all, fails" {
    expect_error {bench::figures "works = 1\ndelay_ps = failed\n"} "*delay_ps printed \"failed\"*"
    expect_error {bench::figures "Circuit: x\nNo. of Data Rows : 47\n"} "*no figures*"
}

case "CPU time and peak memory come from GNU time's line" {
    lassign [bench::usage "works = 1\ncpu_usage 12.50 0.50 2097152\n"] seconds megabytes
    expect_near $seconds 13.0 1e-9 seconds
    expect_near $megabytes 2048.0 1e-9 megabytes
    expect_error {bench::usage "works = 1\n"} "*no CPU time*"
}

case "an unknown bench is refused before anything runs" {
    expect_error {bench::run nobench tt [scratch_file nobench]} "*unknown bench*"
}
