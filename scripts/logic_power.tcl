# Logic power from the synthesised netlist

namespace eval logic_power {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable sources {rtl/codemap.sv rtl/capdec.sv rtl/perdec.sv rtl/watchdog.sv rtl/bbctl.sv rtl/sequencer.sv
                      rtl/regblock.sv rtl/nagskew_logic.sv}
    variable corners {tt_025C_1v80 ss_125C_1v71 ff_n40C_1v89}
    # Controller at 800 MHz divided by 8
    variable clk8_ns 10.0
    # Maintain window dumped for the activity
    variable window_ns 2000
    # Cells the stock flow keeps out of synthesis
    variable dont_use {*lpflow* *probe*}
    variable cpu_s 0.0
    variable peak_mb 0.0
}

proc logic_power::say {text} {
    puts stderr "logic_power: $text"
    flush stderr
}

proc logic_power::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return [lindex $path 0]
}

# Split a corner name such as ss_125C_1v71 into process, degrees and volts
proc logic_power::corner_parts {name} {
    if {![regexp {^([a-z]{2})_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process minus degrees whole fraction]} {
        error "not a corner name: '$name'"
    }
    set degrees [scan $degrees %d]
    if {$minus eq "n"} {
        set degrees [expr {-$degrees}]
    }
    return [list $process $degrees [expr {double("$whole.$fraction")}]]
}

# Pick the kit's Liberty of the same process nearest to the corner
# A tenth of a volt counts as much as 100 degrees: the supply sets the
# switching power, which is nearly all of it, and the temperature only the
# leakage and the slopes.
proc logic_power::pick_liberty {folder corner} {
    lassign [corner_parts $corner] process degrees volts
    set best ""
    set nearest 1e9
    foreach path [lsort [glob -nocomplain -directory $folder sky130_fd_sc_hd__*.lib]] {
        if {![regexp {^sky130_fd_sc_hd__([a-z]{2}_n?[0-9]+C_[0-9]v[0-9]+)\.lib$} [file tail $path] -> name]} {
            continue
        }
        lassign [corner_parts $name] other other_degrees other_volts
        if {$other ne $process} {
            continue
        }
        set distance [expr {abs($other_volts - $volts) / 0.1 + abs($other_degrees - $degrees) / 100.0}]
        if {$distance < $nearest} {
            set nearest $distance
            set best $path
        }
    }
    if {$best eq ""} {
        error "no sky130_fd_sc_hd Liberty of process $process in $folder"
    }
    return $best
}

# Run a tool under GNU time, keeping its log, and add up its cost
proc logic_power::run {folder step args} {
    variable cpu_s
    variable peak_mb
    set log [file join $folder $step.log]
    set usage [file join $folder $step.time]
    say "running $step"
    if {[catch {exec [tool time] -f "%U %S %M" -o $usage {*}$args > $log 2>@1} message]} {
        set tail [exec tail -n 20 $log]
        error "$step failed: $message\n$tail"
    }
    set handle [open $usage]
    set times [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9]+)$} $times -> user system kilobytes]} {
        error "unreadable usage of $step: '$times'"
    }
    set cpu_s [expr {$cpu_s + $user + $system}]
    set peak_mb [expr {max($peak_mb, $kilobytes / 1024.0)}]
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# Read the group table of OpenSTA's report_power, in watts
# Every group row and the total must be there with four numbers, and the
# total must equal the sum of the groups, so a garbled or cut report fails.
proc logic_power::parse_report {text} {
    if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $text]} {
        error "no group table in the power report"
    }
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set result {}
    foreach group {Sequential Combinational Clock Macro Pad Total} {
        set pattern "^${group}\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+\[0-9.\]+%\\s*\$"
        set matches [regexp -all -line -inline $pattern $text]
        if {[llength $matches] != 5} {
            error "the power report has [expr {[llength $matches] / 5}] '$group' rows, not one"
        }
        lassign $matches -> internal switching leakage total
        if {abs($internal + $switching + $leakage - $total) > 0.02 * abs($total) + 1e-12} {
            error "the '$group' row of the power report does not add up"
        }
        dict set result $group [dict create internal $internal switching $switching leakage $leakage total $total]
    }
    set sum 0.0
    foreach group {Sequential Combinational Clock Macro Pad} {
        set sum [expr {$sum + [dict get $result $group total]}]
    }
    set total [dict get $result Total total]
    if {$total <= 0.0 || abs($sum - $total) > 0.02 * $total} {
        error "the groups of the power report sum to $sum W, not the total $total W"
    }
    return $result
}

# Read how many pins the VCD annotated
proc logic_power::parse_annotation {text} {
    if {![regexp -line {^Annotated ([0-9]+) pin activities} $text -> pins] || $pins == 0} {
        error "the VCD annotated no pin activity"
    }
    return $pins
}

# Count the flip-flops of a mapped netlist
proc logic_power::count_flops {netlist} {
    set count [regexp -all -line {^\s*sky130_fd_sc_hd__(?:e?df|sdf)[a-z]*_[0-9]+\s+\S+\s*\(} $netlist]
    if {$count == 0} {
        error "no flip-flop in the netlist"
    }
    return $count
}

# List the nets on the clock pins of a mapped netlist
proc logic_power::clock_nets {netlist} {
    set names {}
    foreach {-> name} [regexp -all -inline {\.G?CLK\(\s*\\?([^\s()]+)\s*\)} $netlist] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "no clock pin in the netlist"
    }
    return [lsort $names]
}

# Keep only the clocks in a VCD: the named nets of one scope and the clock pins of its cells
# The power run with this VCD sees the clocks as simulated, gated ones
# included, and every other net still.
proc logic_power::clock_vcd {text scope names} {
    set result {}
    set kept {}
    set found {}
    set path {}
    set lines [split $text \n]
    set index 0
    set defined 0

    # Copy the header with only the clock variables
    foreach line $lines {
        incr index
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            \$scope {
                lappend path [lindex $words 2]
            }
            \$upscope {
                set path [lrange $path 0 end-1]
            }
            \$var {
                set name [string trimleft [lindex $words 4] \\]
                set cell_pin [expr {[lrange $path 0 end-1] eq $scope && $name in {CLK GCLK}}]
                if {!($path eq $scope && $name in $names) && !$cell_pin} {
                    continue
                }
                if {!$cell_pin} {
                    lappend found $name
                }
                dict set kept [lindex $words 3] 1
            }
        }
        lappend result $line
        if {[lindex $words 0] eq "\$enddefinitions"} {
            set defined 1
            break
        }
    }
    if {!$defined} {
        error "the VCD has no end of its definitions"
    }
    set missing {}
    foreach name $names {
        if {$name ni $found} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "the VCD lacks the clock nets [join $missing {, }] in scope [join $scope .]"
    }

    # Copy the times and the changes of the kept variables
    foreach line [lrange $lines $index end] {
        set first [string index $line 0]
        if {$first eq "#" || [string match {$*} $line]} {
            lappend result $line
        } elseif {$first in {0 1 x z X Z}} {
            if {[dict exists $kept [string range $line 1 end]]} {
                lappend result $line
            }
        } elseif {$first in {b B r R}} {
            if {[dict exists $kept [lindex [split $line " "] end]]} {
                lappend result $line
            }
        }
    }
    return [join $result \n]
}

proc logic_power::write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc logic_power::read_file {path} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc logic_power::main {argv} {
    variable root
    variable sources
    variable corners
    variable clk8_ns
    variable window_ns
    variable dont_use
    variable cpu_s
    variable peak_mb

    # Read the options
    set corner ""
    set folder ""
    set params ""
    foreach {option value} $argv {
        switch -- $option {
            --corner { set corner $value }
            --folder { set folder $value }
            --params { set params $value }
            default { error "unknown option '$option'; use --corner CORNER --folder DIR \[--params FILE\]" }
        }
    }
    if {[llength $argv] % 2 != 0 || $corner eq "" || $folder eq ""} {
        error "usage: logic_power.tcl --corner CORNER --folder DIR \[--params FILE\]"
    }
    if {$corner ni $corners} {
        error "corner '$corner' is not one of $corners"
    }
    if {$params eq ""} {
        set params [file join $root runs model_parameters_$corner.txt]
    }
    set params [file normalize $params]
    if {![file exists $params]} {
        error "no analog parameters at $params"
    }
    set folder [file normalize $folder]
    file mkdir $folder

    # Find the kit
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set liberty [pick_liberty [file join $library lib] $corner]
    set models [list [file join $library verilog primitives.v] [file join $library verilog sky130_fd_sc_hd.v]]
    foreach model $models {
        if {![file exists $model]} {
            error "no cell model at $model"
        }
    }
    set liberty_name [file rootname [file tail $liberty]]
    say "corner $corner, Liberty $liberty_name, parameters $params"

    # Map the logic onto the kit's cells
    set netlist [file join $folder logic.v]
    set files [lmap source $sources {file join $root $source}]
    set excluded [join [lmap pattern $dont_use {string cat "-dont_use " $pattern}]]
    run $folder synth [tool yosys] -q -p "read_liberty -lib $liberty; read_slang $files; synth -top nagskew_logic -flatten;\
        dfflibmap -liberty $liberty $excluded; abc -liberty $liberty $excluded; opt_clean;\
        write_verilog -noattr $netlist"
    set flops [count_flops [read_file $netlist]]

    # Simulate the netlist from reset to lock and dump a maintain window
    set image [file join $folder power.vvp]
    set vcd [file join $folder maintain.vcd]
    file delete $vcd
    run $folder compile [tool iverilog] -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -DGATE_LEVEL -Wno-timescale \
        -I$root -s logic_power_tb -o $image {*}$models $netlist [file join $root tb logic_power_tb.sv]
    set text [run $folder simulate [tool vvp] -n $image +params=$params +vcd=$vcd +window_ns=$window_ns]
    if {![regexp -line {^logic_power_tb: done$} $text] || ![file exists $vcd] || [file size $vcd] == 0} {
        error "the gate-level run made no VCD"
    }
    regexp -line {^logic_power_tb: (locked after .*)$} $text -> locked
    regexp -line {^logic_power_tb: (window .*)$} $text -> window
    say $locked
    say $window
    regexp -line {ring ([0-9.]+) MHz} $text -> ring_mhz
    set ring_ns [expr {1000.0 / $ring_mhz}]

    # Report the power with the simulated activity, then with the clocks alone
    set common [list \
        "read_liberty $liberty" \
        "read_verilog $netlist" \
        "link_design nagskew_logic" \
        "create_clock -name clk8 -period $clk8_ns \[get_ports clk8\]" \
        "create_clock -name ring -period [format %.4f $ring_ns] \[get_ports ring_clk\]"]
    set script [file join $folder activity.tcl]
    write_file $script [join [concat $common [list \
        "read_vcd -scope logic_power_tb/dut $vcd" \
        "report_power"]] \n]
    set report [run $folder power [tool sta] -no_splash -exit $script]
    parse_annotation $report
    set groups [parse_report $report]

    set clock_vcd [file join $folder clocks.vcd]
    set names [clock_nets [read_file $netlist]]
    write_file $clock_vcd [clock_vcd [read_file $vcd] {logic_power_tb dut} $names]
    set script [file join $folder clocks.tcl]
    write_file $script [join [concat $common [list \
        "set_power_activity -input -activity 0.0" \
        "read_vcd -scope logic_power_tb/dut $clock_vcd" \
        "report_power"]] \n]
    set report [run $folder clock_power [tool sta] -no_splash -exit $script]
    parse_annotation $report
    set clocks [parse_report $report]

    # Print the figures
    set total_mw [expr {[dict get $groups Total total] * 1e3}]
    set clock_mw [expr {([dict get $clocks Total total] - [dict get $clocks Total leakage]) * 1e3}]
    puts "logic_power_mw = [format %.3f $total_mw]"
    puts "logic_flops = $flops"
    puts "logic_clock_mw = [format %.3f $clock_mw]"
    puts "logic_power_cpu_s = [format %.1f $cpu_s]"
    puts "logic_power_memory_mb = [format %.0f $peak_mb]"
    puts "note = an estimate from the kit's cell library ($liberty_name) with the activity of a simulated\
        [expr {$window_ns / 1000.0}] us in maintain at 800 MHz (gate-level Icarus run around the analog model),\
        with no clock tree or wires"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    fconfigure stdout -buffering line
    if {[catch {logic_power::main $argv} message]} {
        puts stderr "logic_power: error: $message"
        exit 1
    }
}
