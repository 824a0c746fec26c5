# Logic power estimate from synthesised cells

set root [file normalize [file dirname [file dirname [info script]]]]
set sources {rtl/codemap.sv rtl/capdec.sv rtl/watchdog.sv rtl/bbctl.sv rtl/sequencer.sv rtl/regblock.sv rtl/nagskew_logic.sv}
set folder [file join $root [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}] logic_power]
# Controller at 800 MHz divided by 8, ring at the middle of its range
set clk8_ns 10.0
set ring_ns 5.0
# Toggle rate of every data net in maintain, a code step every third cycle
set activity 0.05

proc say {text} {
    puts stderr "logic_power: $text"
}

if {![info exists env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {![file exists $liberty]} {
    error "no typical Liberty at $liberty"
}
file mkdir $folder

# Map the logic onto the kit's cells
say "synthesising nagskew_logic"
set files [lmap source $sources {file join $root $source}]
exec yosys -q -l [file join $folder synth.log] -p "read_slang $files; synth -top nagskew_logic -flatten;\
    dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; tee -o [file join $folder stat.txt] stat -liberty $liberty;\
    write_verilog -noattr [file join $folder logic.v]"

# Report power with OpenSTA
say "reporting power"
set script [file join $folder power.tcl]
set handle [open $script w]
puts $handle [join [list \
    "read_liberty $liberty" \
    "read_verilog [file join $folder logic.v]" \
    "link_design nagskew_logic" \
    "create_clock -name clk8 -period $clk8_ns \[get_ports clk8\]" \
    "create_clock -name ring -period $ring_ns \[get_ports ring_clk\]" \
    "set_power_activity -input -activity $activity" \
    "set_power_activity -global -activity $activity" \
    "report_power"] \n]
close $handle
set report [exec sta -no_splash -exit $script]

# Print the figures
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
    error "no total in the power report:\n$report"
}
if {![regexp -line {^Sequential\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> sequential]} {
    error "no sequential line in the power report"
}
set handle [open [file join $folder stat.txt]]
set stat [read $handle]
close $handle
if {![regexp {Chip area for module '\\nagskew_logic': ([0-9.]+)} $stat -> area]} {
    error "no chip area in the synthesis statistics"
}
set handle [open [file join $folder logic.v]]
set netlist [read $handle]
close $handle
set flops [regexp -all {sky130_fd_sc_hd__df\w+} $netlist]
puts "logic_cells_area_um2 = [format %.0f $area]"
puts "logic_flops = $flops"
puts "logic_sequential_mw = [format %.3f [expr {$sequential * 1e3}]]"
puts "logic_power_mw = [format %.3f [expr {$total * 1e3}]]"
puts "note = an estimate from synthesised cells at tt_025C_1v80, without clock tree or wires, at a toggle rate of $activity"
