# Lean capture cells and the calibration deck around them

source [file join $root scripts mirror.tcl]

proc leaf_text {} {
    set path [scratch_file lean_netlist.sp]
    calib::netlist $path
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc element_names {lines} {
    return [lmap line [lrange $lines 1 end-1] {lindex $line 0}]
}

case "forward unit keeps the forward, turn and tap devices and no return node" {
    set lines [calib::forward_unit [leaf_text]]
    expect_equal [lindex $lines 0] ".subckt ldu_forward fin fout sel_a sel_b fen tap vdd vss" "ports"
    expect_equal [element_names $lines] {xnfa xnfb xpfa xpfb xntaa xntab xptaa xptab xntba xntbb xptba xptbb xntap xptap cw_fout} "devices"
}

case "latch clock load keeps the devices on clk and clkb at held levels" {
    set lines [calib::latch_clock [leaf_text]]
    expect_equal [element_names $lines] {xnck xpck xpm2 xnm2 xps2 xns1} "devices"
    foreach line [lrange $lines 1 end-1] {
        foreach node [calib::element_nodes $line] {
            if {$node ni {clk clkb vdd vss}} {
                error "$line reaches $node"
            }
        }
    }
}

case "latch clock load fails when a clock device reaches a node with no held level" {
    set text [string map {"xpm2 pm clk mb vdd" "xpm2 pm clk stray vdd"} [leaf_text]]
    set text [string map {"xpm2 mb clk pm vdd" "xpm2 stray clk pm vdd"} $text]
    expect_error {calib::latch_clock $text} "*node stray*"
}

case "forward unit fails on a unit with other ports" {
    set text [string map {".subckt ldu fin fout" ".subckt ldu fout fin"} [leaf_text]]
    expect_error {calib::forward_unit $text} "*not the*"
}

case "lean line ties the cut to the static return levels, in both parities" {
    foreach units {17 2} ra {vpwr vss} rb {vss vpwr} {
        set lines [calib::lean_line $units]
        set cut [expr {$units - 1}]
        set unit [lsearch -inline -regexp $lines "^xu$cut\\s"]
        expect_equal [lrange [calib::element_nodes $unit] 2 5] [list $ra ra$cut $rb rb$cut] "unit $cut returns"
        expect_equal [lindex $unit end] ldu "unit $cut cell"
        set next [lsearch -inline -regexp $lines "^xu$units\\s"]
        expect_equal $next "xu$units f$units f[expr {$units + 1}] vss vss fen[expr {$units / 4}] tap$units vpwr vss ldu_forward" "unit $units"
        expect_equal [lsearch -inline -regexp $lines "^xla$units\\s"] "xla$units tap$units vpwr vss latch_clock" "latch $units"
        expect_equal [lindex [lsearch -inline -regexp $lines "^xla$cut\\s"] end] latch "latch $cut"
    }
}

case "lean line fails on a cut outside the line" {
    expect_error {calib::lean_line 0} "*must be 1 to 63*"
    expect_error {calib::lean_line 64} "*must be 1 to 63*"
}

case "transistor count through the hierarchy of a small deck" {
    set cells [scratch_file count_cells.sp]
    calib::write_file $cells [list ".subckt pair a b" \
        "xn a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" "xp a b 1 1 sky130_fd_pr__pfet_01v8 w=1 l=0.15" \
        "cw a 0 1f" ".ends pair" ".subckt four a b" "x1 a b pair" "x2 b a pair" ".ends four"]
    set deck [scratch_file count_deck.sp]
    calib::write_file $deck [list "* count" "x1 n1 n2 four" "x2 n1 n2 pair" "xc n1 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1" ".end"]
    expect_equal [calib::mosfets $deck [list $cells]] 6 "transistors"
}

case "mirror deck holds one lean mirror with its code sources and both transients" {
    set folder [scratch_file lean_deck]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    calib::header tt $header
    calib::netlist $netlist
    set deck [file join $folder calib.sp]
    calib::deck 4 $header $netlist $deck [mirror::held_phase $header $deck]
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set mirror [lsearch -inline -regexp [split $text \n] {^xmirror }]
    expect_equal [llength $mirror] 226 "mirror words"
    expect_equal [lindex $mirror end] mirror_lean "mirror cell"
    expect_equal [lrange $mirror 1 6] {line_out start rx mode rst_b code_a0} "first pins"
    expect_equal [llength [regexp -all -inline -line {^vcode_} $text]] 42 "code sources"
    expect_equal [llength [regexp -all -inline -line {^tran } $text]] 1 "held transient"
    expect_equal [calib::mosfets $deck [list $netlist [file rootname $deck]_cells.sp [file join $::mirror::root cells predly.spice]]] 5299 "transistors"
}

case "short segment keeps the first sections and ends on the end cap" {
    set text [leaf_text]
    foreach sections {1 2 4} {
        set lines [calib::short_segment $text $sections]
        set resistors [lsearch -all -inline -regexp $lines {^XR}]
        expect_equal [llength $resistors] [expr {2 * $sections}] "resistors of $sections"
        expect_equal [lrange [calib::element_nodes [lindex $resistors end]] 1 1] m "last resistor of $sections"
        set caps [lmap line [lsearch -all -inline -regexp $lines {^XC}] {lindex $line 0}]
        expect_equal [lindex $caps end] XCm "end cap of $sections"
        expect_equal [llength $caps] [expr {$sections + 1}] "caps of $sections"
        expect_equal [llength [lsearch -all -regexp $lines {sky130_fd_pr__[np]fet}]] 24 "repeater of $sections"
    }
}

case "short segment fails outside its sections and on a broken line" {
    set text [leaf_text]
    expect_error {calib::short_segment $text 0} "*must be 1 to 5*"
    expect_error {calib::short_segment $text 6} "*must be 1 to 5*"
    expect_error {calib::short_segment [string map {"XR5a l4 m" "XR5a l4 n" "XR5b l4 m" "XR5b l4 n"} $text] 2} "*from a to m*"
}

case "sweep plan covers 150 to 600 ps and ends past the window" {
    expect_equal [mirror::sweep_plan ff] {1 2:3 2 3:1 3 4:1 4:4 4 5:3 5 12 16} "ff"
    expect_equal [lrange [mirror::sweep_plan tt] end-1 end] {10 14} "tt long"
    expect_error {mirror::sweep_plan nokit} "*nokit*"
}

case "options take known names in any order and refuse others" {
    set defaults [dict create --corner tt --dir build]
    expect_equal [calib::options usage $defaults {--dir x --corner ff}] {--corner ff --dir x} "parsed"
    expect_error {calib::options "mirror.tcl sweep" $defaults {--corners ff}} "usage: mirror.tcl sweep"
    expect_error {calib::options "mirror.tcl sweep" $defaults {--corner}} "usage: mirror.tcl sweep"
}
