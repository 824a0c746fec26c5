# Logic power report reading

source [file join $root scripts logic_power.tcl]

set report {Annotated 7448 pin activities.
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.26e-03   1.26e-05   3.51e-09   1.27e-03  91.2%
Combinational          5.41e-05   6.82e-05   3.34e-09   1.22e-04   8.8%
Clock                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Macro                  0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
Pad                    0.00e+00   0.00e+00   0.00e+00   0.00e+00   0.0%
----------------------------------------------------------------
Total                  1.32e-03   8.08e-05   6.86e-09   1.40e-03 100.0%
                          94.2%       5.8%       0.0%
}

case "reads the total and each group" {
    set groups [logic_power::parse_report $::report]
    expect_near [dict get $groups Total total] 1.40e-3 1e-9 "total"
    expect_near [dict get $groups Sequential internal] 1.26e-3 1e-9 "sequential internal"
    expect_near [dict get $groups Combinational switching] 6.82e-5 1e-11 "combinational switching"
    expect_near [dict get $groups Total leakage] 6.86e-9 1e-13 "leakage"
}

case "reads the annotated pins" {
    expect_equal [logic_power::parse_annotation $::report] 7448 "pins"
}

case "a report cut before its total fails" {
    set cut [string range $::report 0 [expr {[string first "Total " $::report] - 1}]]
    expect_error {logic_power::parse_report $cut} "*'Total' rows*"
}

case "a report cut inside a row fails" {
    set cut [string range $::report 0 [expr {[string first "1.22e-04" $::report] + 3}]]
    expect_error {logic_power::parse_report $cut} "*'Combinational' rows*"
}

case "a garbled number fails" {
    set garbled [string map {"5.41e-05" "5.4l-05"} $::report]
    expect_error {logic_power::parse_report $garbled} "*'Combinational' rows*"
}

case "a row that does not add up fails" {
    set wrong [string map {"1.27e-03  91.2%" "2.54e-03  91.2%"} $::report]
    expect_error {logic_power::parse_report $wrong} "*'Sequential' row*add up*"
}

case "a total that is not the sum of the groups fails" {
    set wrong [string map {"Total                  1.32e-03   8.08e-05   6.86e-09   1.40e-03"
                           "Total                  2.64e-03   1.62e-04   1.37e-08   2.80e-03"} $::report]
    expect_error {logic_power::parse_report $wrong} "*sum to*"
}

case "a repeated row fails" {
    set repeated [string map {"Clock     " "Sequential             1.26e-03   1.26e-05   3.51e-09   1.27e-03  91.2%\nClock     "} $::report]
    expect_error {logic_power::parse_report $repeated} "*2 'Sequential' rows*"
}

case "a report without its table fails" {
    expect_error {logic_power::parse_report "Error: no clocks"} "*no group table*"
    expect_error {logic_power::parse_report ""} "*no group table*"
}

case "a VCD that annotated nothing fails" {
    expect_error {logic_power::parse_annotation "Annotated 0 pin activities."} "*no pin activity*"
    expect_error {logic_power::parse_annotation [string map {Annotated Read} $::report]} "*no pin activity*"
}

# Make a folder of empty Liberty files with these names
proc liberty_folder {name files} {
    set folder [scratch_file $name]
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        close [open [file join $folder sky130_fd_sc_hd__$file.lib] w]
    }
    return $folder
}

case "picks the nearest library of the corner's process" {
    set folder [liberty_folder libs {tt_025C_1v80 tt_100C_1v80 ss_100C_1v40 ss_100C_1v60 ss_n40C_1v76
                                     ss_n40C_1v60_ccsnoise ff_n40C_1v76 ff_n40C_1v95 ff_100C_1v95}]
    expect_equal [file tail [logic_power::pick_liberty $folder tt_025C_1v80]] sky130_fd_sc_hd__tt_025C_1v80.lib "tt"
    expect_equal [file tail [logic_power::pick_liberty $folder ss_125C_1v71]] sky130_fd_sc_hd__ss_100C_1v60.lib "ss"
    expect_equal [file tail [logic_power::pick_liberty $folder ff_n40C_1v89]] sky130_fd_sc_hd__ff_n40C_1v95.lib "ff"
}

case "a tenth of a volt weighs as much as 100 degrees, in both orders" {
    set folder [liberty_folder order_a {ss_125C_1v40 ss_n40C_1v70}]
    expect_equal [file tail [logic_power::pick_liberty $folder ss_125C_1v71]] sky130_fd_sc_hd__ss_n40C_1v70.lib "cold, near supply"
    set folder [liberty_folder order_b {ss_125C_1v50 ss_n40C_1v66}]
    expect_equal [file tail [logic_power::pick_liberty $folder ss_125C_1v71]] sky130_fd_sc_hd__ss_125C_1v50.lib "hot, far supply"
}

case "a corner with no library of its process fails" {
    set folder [liberty_folder only_tt {tt_025C_1v80}]
    expect_error {logic_power::pick_liberty $folder ff_n40C_1v89} "*no sky130_fd_sc_hd Liberty of process ff*"
    expect_error {logic_power::pick_liberty $folder nokit_025C_1v80} "*not a corner name*"
}

case "counts flip-flops and nothing else" {
    set netlist "  sky130_fd_sc_hd__dfrtp_1 _101_ (\n  sky130_fd_sc_hd__dfstp_2 _102_ (\n  sky130_fd_sc_hd__nand2_1 _103_ (\n  sky130_fd_sc_hd__dfrtp_4 _104_ (\n"
    expect_equal [logic_power::count_flops $netlist] 3 "flops"
    expect_error {logic_power::count_flops "  sky130_fd_sc_hd__nand2_1 _103_ (\n"} "*no flip-flop*"
}

case "the script fails without its options or with a wrong corner" {
    expect_error {logic_power::main {}} "*usage*"
    expect_error {logic_power::main {--corner nokit_025C_1v80 --folder x}} "*not one of*"
    expect_error {logic_power::main {--corner tt_025C_1v80}} "*usage*"
}

case "lists the nets on clock pins, gated ones included" {
    set netlist "  sky130_fd_sc_hd__dfrtp_1 _1_ (\n    .CLK(clk8),\n    .D(a)\n  );\n\
  sky130_fd_sc_hd__dlclkp_1 \\control.gate  (\n    .CLK(clk8),\n    .GATE(en),\n    .GCLK(\\control.gclk )\n  );\n\
  sky130_fd_sc_hd__dfrtp_1 _2_ (\n    .CLK(\\control.gclk ),\n    .D(b)\n  );\n"
    expect_equal [logic_power::clock_nets $netlist] {clk8 control.gclk} "clock nets"
    expect_error {logic_power::clock_nets "  sky130_fd_sc_hd__nand2_1 _3_ (.A(a), .B(b), .Y(y));\n"} "*no clock pin*"
}

set vcd {$timescale
	1fs
$end
$scope module tb $end
$scope module dut $end
$var wire 1 ! clk8 $end
$var wire 1 " data $end
$var wire 2 # bus [1:0] $end
$scope module _1_ $end
$var wire 1 ! CLK $end
$var wire 1 " D $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#100
$dumpvars
0!
1"
b01 #
$end
#200
1!
0"
b10 #
#300
0!}

case "keeps the clock net, the clock pins of cells and every time" {
    set text [logic_power::clock_vcd $::vcd {tb dut} {clk8}]
    set lines [split $text \n]
    expect_equal [llength [lsearch -all $lines {$var wire 1 ! clk8 $end}]] 1 "clock net"
    expect_equal [llength [lsearch -all $lines {$var wire 1 ! CLK $end}]] 1 "clock pin"
    expect_equal [llength [lsearch -all -glob $lines {$var*data*}]] 0 "data net"
    expect_equal [llength [lsearch -all -glob $lines {$var* D *}]] 0 "data pin"
    expect_equal [lsearch -all -inline -regexp $lines {^[01xzb]}] {0! 1! 0!} "changes"
    expect_equal [join [lsearch -all -inline -glob $lines {#*}]] "#100 #200 #300" "times"
    expect_equal [llength [lsearch -all $lines {$scope module _1_ $end}]] 1 "cell scope"
}

case "a VCD without a clock net or its definitions fails" {
    expect_error {logic_power::clock_vcd $::vcd {tb dut} {clk8 gclk}} "*lacks the clock nets gclk*"
    expect_error {logic_power::clock_vcd $::vcd {tb other} {clk8}} "*lacks the clock nets clk8*"
    set cut [string range $::vcd 0 [expr {[string first {$enddefinitions} $::vcd] - 1}]]
    expect_error {logic_power::clock_vcd $cut {tb dut} {clk8}} "*no end of its definitions*"
}
