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
    expect_equal [element_names $lines] {xnck xpck xpm2 xnm2 xps2 xns1 xnk1} "devices"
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
    expect_equal [calib::mosfets $deck [list $netlist [file rootname $deck]_cells.sp [file join $::mirror::root cells predly.spice]]] 5594 "transistors"
}

# Kit devices of a cell in the order of the expanded netlist, with their sizes
proc flat_devices {files cell} {
    foreach file $files {
        set handle [open $file]
        set text [read $handle]
        close $handle
        set current {}
        foreach line [split [regsub -all {\n\+} $text " "] \n] {
            set line [string trim [regsub {\s\$.*$} $line ""]]
            if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> current]} {
                set body($current) {}
            } elseif {[regexp -nocase {^\.ends} $line]} {
                set current {}
            } elseif {$current ne "" && [string match -nocase x* $line]} {
                lappend body($current) $line
            }
        }
    }
    return [expand_devices body $cell ""]
}

proc expand_devices {body_name cell prefix} {
    upvar 1 $body_name body
    set devices {}
    foreach line $body($cell) {
        set words [regexp -all -inline {\S+} $line]
        set count [llength [calib::element_nodes $line]]
        set model [lindex $words [expr {$count + 1}]]
        if {[string match -nocase sky130_fd_pr__* $model]} {
            lappend devices "$prefix[lindex $words 0] $model [lrange $words [expr {$count + 2}] end]"
        } elseif {[info exists body($model)]} {
            lappend devices {*}[expand_devices body $model $prefix[lindex $words 0].]
        }
    }
    return $devices
}

case "every held device that the capture also holds comes first, in the capture's order" {
    set netlist [scratch_file split_netlist.sp]
    calib::netlist $netlist
    set capture [scratch_file split_capture.sp]
    expect_equal [calib::capture_cells $netlist $capture 2 40] [list $capture mirror_capture] "capture cell"
    set whole [flat_devices [list $netlist $capture] mirror_capture]
    set names [lmap device $whole {lindex $device 0}]
    foreach last {3 12 16 20} {
        set held [scratch_file split_held_$last.sp]
        mirror::held_cells $netlist $held $last
        set devices [flat_devices [list $netlist $held] mirror_held]
        set shared [lmap device $devices {expr {[lindex $device 0] in $names ? $device : [continue]}}]
        expect_equal [lrange $devices 0 [expr {[llength $shared] - 1}]] [lrange $whole 0 [expr {[llength $shared] - 1}]] \
            "prefix with units 0 to $last"
        set forward [lsearch -all -inline -regexp $devices {^Xline\.xu\d+\.xnfa }]
        expect_equal [llength $forward] [expr {$last + 1}] "forward NANDs with units 0 to $last"
        expect_equal [llength [lsearch -all -regexp $shared {^Xline\.xu\d+\.xnfa }]] [expr {$last + 1}] "shared forward NANDs"
        set returns [lsearch -all -regexp $devices {^Xline\.xu\d+r?\.xnraa }]
        expect_equal [llength $returns] [expr {min($last + 1, 17)}] "return NANDs with units 0 to $last"
        expect_equal [llength [lsearch -all -inline -glob $devices Xcapin*]] [expr {2 * ($last + 1)}] "flop inputs with units 0 to $last"
    }
    expect_equal [llength [lsearch -all -regexp $whole {^Xline\.xu\d+\.xnfa }]] 41 "capture units"
    expect_equal [llength [lsearch -all -regexp $whole {^Xcap\d+\.Xn1d }]] 40 "capture flops"
    expect_equal [llength [lsearch -all -regexp $whole {^Xcap\d+\.Xp1c }]] 64 "flop clock loads"
    expect_equal [lsearch -regexp $whole {^Xmix\.}] -1 "no interpolator"
}

case "held mirror splits the units that the capture holds lean, and no other" {
    set netlist [scratch_file split_netlist.sp]
    calib::netlist $netlist
    set held [scratch_file split_held_cells.sp]
    mirror::held_cells $netlist $held 12
    set handle [open $held]
    set lines [split [read $handle] \n]
    close $handle
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu1\s}] end] ldu "unit 1"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu2\s}] end] ldu_front "unit 2"
    expect_equal [lrange [lsearch -inline -regexp $lines {^xu2\s}] end-2 end-1] {xu2_ta xu2_tb} "unit 2 shared nodes"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu2r\s}] end] ldu_back "unit 2 returns"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xla12r\s}] end] latch_back "latch a of unit 12"
    set first [lsearch -regexp $lines {^xu\d+r\s}]
    expect_equal [lsearch -regexp [lrange $lines $first end] {^xu\d+\s}] -1 "returns after every forward part"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu12r\s}] 3] vpwr "unit 12 tied ra_in"
}

case "split cell keeps the named devices in order and passes the shared nodes" {
    set text [leaf_text]
    set names [lmap line [lrange [calib::forward_unit $text] 1 end-1] {lindex $line 0}]
    lassign [calib::split_cell $text ldu $names ldu_front ldu_back] shared lines
    expect_equal $shared {ta tb} "shared nodes"
    expect_equal [lindex $lines 0] ".subckt ldu_front fin fout ra_in ra_out rb_in rb_out sel_a sel_b fen tap vdd vss ta tb" "front ports"
    set back [lsearch $lines ".subckt ldu_back *"]
    expect_equal [lrange [lmap line [lrange $lines 1 [expr {$back - 2}]] {lindex $line 0}] 0 end] $names "front devices"
    expect_equal [expr {[llength $lines] - 4}] [llength [lindex [calib::subckt $text ldu] 1]] "every device once"
    expect_error {calib::split_cell $text ldu [linsert $names 1 xnothere] a b} "*of the devices*"
}

case "flop clock load keeps the clocked devices with no path between rails" {
    set lines [calib::flop_clock [leaf_text]]
    expect_equal [element_names $lines] {Xp1c Xp2 Xn2b Xdl1p Xdl1n Xn3c} "devices"
    foreach line [lrange $lines 1 end-1] {
        lassign [calib::element_nodes $line] drain gate source
        expect_equal $gate clk "gate of [lindex $line 0]"
        if {[lsort [list $drain $source]] eq {vdd vss}} {
            error "[lindex $line 0] conducts between the rails"
        }
    }
    set text [string map {"Xn2b s2 clk vss" "Xn2b s9 clk vss"} [leaf_text]]
    expect_error {calib::flop_clock $text} "*node s9*"
}

case "capture pre-delay turns its reset latches into clock loads" {
    set lines [calib::predly_capture]
    expect_equal [lindex $lines 0] ".subckt predly_capture in y vdd vss" "ports"
    expect_equal [llength [lsearch -all -regexp $lines {latch_clock$}]] 18 "clock loads"
    expect_equal [lsearch -regexp $lines {\slatch$}] -1 "no whole latch"
    expect_equal [lsearch -inline -regexp $lines {^xla3\s}] "xla3 tap3 vdd vss latch_clock" "latch a of unit 3"
}

case "capture line ends one unit past the last tap, or keeps the spare on the whole line" {
    set lines [calib::capture_line line_capture 2 40]
    expect_equal [llength [lsearch -all -regexp $lines {^xu\d+\s}]] 41 "units"
    expect_equal [lsearch -regexp $lines {^xspare\s}] -1 "no spare"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu40\s}] end] ldu_forward "unit 40"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu1\s}] end] ldu "unit 1"
    set lines [calib::capture_line line_capture 2]
    expect_equal [llength [lsearch -all -regexp $lines {^xu\d+\s}]] 64 "whole line"
    expect_equal [llength [lsearch -all -regexp $lines {^xspare\s}]] 1 "spare"
    expect_error {calib::capture_line line_capture 2 1} "*must be 2 to 63*"
    expect_error {calib::capture_line line_capture 2 64} "*must be 2 to 63*"
}

case "held line ties the last unit's returns below the lean cut, and keeps forward units past it" {
    set lines [mirror::held_line line_held 12]
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu12\s}] 3] vpwr "unit 12 ra_in"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu11\s}] 3] ra12 "unit 11 ra_in"
    expect_equal [llength [lsearch -all -regexp $lines {^xu\d+\s}]] 13 "units"
    expect_equal [lsearch -regexp $lines {^xu13\s}] -1 "no unit 13"
    set lines [mirror::held_line line_held 20]
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu20\s}] end] ldu_forward "unit 20"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xla20\s}] end] latch_clock "latch of unit 20"
    expect_equal [lindex [lsearch -inline -regexp $lines {^xu16\s}] end] ldu "unit 16"
    expect_error {mirror::held_line line_held 0} "*must be 1 to 63*"
    expect_error {mirror::held_line line_held 64} "*must be 1 to 63*"
}

case "capture flop input keeps its first stage as an inverter" {
    set lines [mirror::capff_input [leaf_text]]
    expect_equal [element_names $lines] {Xp1d Xn1d} "devices"
    expect_equal [lrange [lindex $lines 1] 1 4] {n1 d vdd vdd} "pull-up to the supply"
    expect_equal [lrange [lindex $lines 2] 1 4] {n1 d vss vss} "pull-down to ground"
    set text [string map {"Xn1d n1 d r1 vss" "Xn1d n1 d r9 vss"} [leaf_text]]
    expect_error {mirror::capff_input $text} "*reaches node r9*"
}

case "short capture deck puts the mirror first and stops after the estimated return" {
    set folder [scratch_file split_deck]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    calib::header tt $header
    calib::netlist $netlist
    set deck [file join $folder calib.sp]
    set extra [dict create cells [calib::capture_cells $netlist [file join $folder cells.sp] 2 40] mirror_first 1 \
        process tt vdd2 1.71 taps 40]
    calib::deck 4 $header $netlist $deck $extra
    set handle [open $deck]
    set text [read $handle]
    close $handle
    set instances [regexp -all -inline -line {^x\S+} $text]
    expect_equal [lindex $instances 0] xmirror "first instance"
    set mirror [lsearch -inline -regexp [split $text \n] {^xmirror }]
    expect_equal [lindex $mirror end] mirror_capture "mirror cell"
    expect_equal [lindex $mirror end-3] q39 "last flop"
    expect_equal [lindex [lsearch -inline -regexp [split $text \n] {^xpredly }] end] predly_capture "pre-delay"
    expect_equal [lindex [regexp -inline -line {^\.tran .*$} $text] 0] ".tran 1p 5.6e-09 0 12.5e-12" "stop"
    expect_equal [lindex [regexp -inline -line {^vclock .*$} $text] 0] "vclock clock_source 0 pulse(0 {vdd} 4.5e-10 50p 50p 5.75e-10 1.25e-9)" "clock"
    expect_equal [lindex [regexp -inline -line {^varm .*$} $text] 0] "varm arm_source 0 pwl(0 0 3e-10 0 3.5e-10 {vdd})" "arm"
    set reads [regexp -all -inline -line {^meas tran q\S+} $text]
    expect_equal [llength $reads] 80 "two reads of 40 flops"
    expect_equal [lindex $reads 0] "meas tran q0_early" "early reads first"
    expect_equal [lindex [regexp -inline -line {^meas tran q39 .*$} $text] 0] "meas tran q39 find v(q39) at=5.5875e-09" "last read"
    expect_equal [lindex [regexp -inline -line {^meas tran q39_early .*$} $text] 0] "meas tran q39_early find v(q39) at=5.5375e-09" "early read"
}

case "short capture plan from the extra parts, and none for a hand run" {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    expect_equal [calib::short_plan 4 {}] {} "hand run"
    expect_equal [calib::short_plan 4 {process {}}] {} "whole line asked"
    set plan [calib::short_plan 4 {process ff vdd2 1.89}]
    expect_equal [dict get $plan taps] 48 "ff taps"
    expect_near [dict get $plan stop] [calib::capture_stop ff 4 1.89] 1e-18 "ff stop"
    expect_equal [dict get [calib::short_plan 6 {process tt vdd2 1.8 taps 64}] taps] 64 "taps given"
    set ::env(SIGNOFF_PROCESS) ss
    set ::env(SIGNOFF_VDD2) 1.71
    expect_equal [dict get [calib::short_plan 4 {}] taps] 40 "from signoff"
    expect_equal [calib::short_plan 4 {process {}}] {} "whole line under signoff"
    unset ::env(SIGNOFF_VDD2)
    expect_error {calib::short_plan 4 {}} "*needs vdd2*"
    unset ::env(SIGNOFF_PROCESS)
    expect_error {calib::short_plan 4 {process nokit vdd2 1.8}} "*no capture length*"
    expect_error {calib::short_plan 4 {process tt vdd2 1.8 taps 65}} "*8 to 64 taps*"
    expect_error {calib::short_plan 4 {process tt vdd2 1.8 taps 4}} "*8 to 64 taps*"
    array set ::env $saved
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

case "capture memory grows with the channel only for the whole line" {
    expect_equal [mirror::capture_mb $calib::units 1] 3200 "one segment"
    expect_equal [mirror::capture_mb $calib::units 12] 3475 "twelve segments"
    expect_equal [mirror::capture_mb 40 12] 3200 "short capture"
    expect_error {mirror::capture_mb $calib::units 0} "*positive count*"
    expect_error {mirror::capture_mb $calib::units x} "*positive count*"
}

case "options take known names in any order and refuse others" {
    set defaults [dict create --corner tt --dir build]
    expect_equal [calib::options usage $defaults {--dir x --corner ff}] {--corner ff --dir x} "parsed"
    expect_error {calib::options "mirror.tcl sweep" $defaults {--corners ff}} "usage: mirror.tcl sweep"
    expect_error {calib::options "mirror.tcl sweep" $defaults {--corner}} "usage: mirror.tcl sweep"
}

case "held deck's mirror instance fills every port of the held cell" {
    set folder [scratch_file held_deck]
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder netlist.sp]
    set cells [file join $folder cells.sp]
    calib::header tt $header
    calib::netlist $netlist
    mirror::held_cells $netlist $cells 12
    set deck [file join $folder held.sp]
    mirror::held_deck $header $netlist $cells $deck 59 1.8 1e-9
    set handle [open $cells]
    set text [read $handle]
    close $handle
    regexp -line {^\.subckt mirror_held (.*)$} $text -> ports
    set handle [open $deck]
    set text [read $handle]
    close $handle
    regexp -line {^xmirror (.*) mirror_held$} $text -> nodes
    expect_equal [llength $nodes] [llength $ports] "nodes against ports"
    set first [lsearch $ports fen0]
    expect_equal [lrange $nodes $first [expr {$first + 15}]] [loop::enable_ties 59] "forward enables of the hold"
}

case "calibration bench refuses to run outside signoff" {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    expect_error {calib::bench} "*SIGNOFF_DIR is not set*"
    array set ::env $saved
}

case "calibration deck goes straight to source stepping below 0 C only" {
    set folder [scratch_file cold_deck]
    file mkdir $folder
    set netlist [file join $folder netlist.sp]
    calib::netlist $netlist
    foreach corner {ff tt} expected {".options method=trap klu gminsteps=0" ".options method=trap klu"} {
        set header [file join $folder header_$corner.sp]
        calib::header $corner $header
        set deck [file join $folder calib_$corner.sp]
        calib::deck 6 $header $netlist $deck {process ff vdd2 1.89}
        set handle [open $deck]
        set text [read $handle]
        close $handle
        expect_equal [lindex [regexp -inline -line {^\.options .*$} $text] 0] $expected "options at $corner"
    }
    set header [file join $folder header_bad.sp]
    calib::write_file $header [list ".temp cold"]
    expect_error {calib::header_temperature $header} "*sets the temperature \"cold\"*"
    calib::write_file $header [list ".param vdd=1.8"]
    expect_equal [calib::header_temperature $header] "" "no temperature"
}
