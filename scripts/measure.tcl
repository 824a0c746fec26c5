# Waveform measurements

namespace eval measure {
    variable root [file normalize [file dirname [file dirname [info script]]]]
}

# Build a signal from matching lists of times and values
proc measure::signal {times values} {
    if {[llength $times] != [llength $values]} {
        error "signal has [llength $times] times but [llength $values] values"
    }
    return [dict create time $times value $values]
}

# Read a wrdata file into one signal per name
#
# ngspice writes each vector as its own pair of columns (time value), so a
# file with N names must have exactly 2N columns on every row. A file whose
# last byte is not a newline was cut short by a failed or killed run and is
# refused even when its last row happens to parse.
proc measure::read_wrdata {path names} {
    if {[llength $names] == 0} {
        error "read_wrdata $path: no signal names given"
    }
    if {![file isfile $path]} {
        error "read_wrdata $path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Check for an empty or cut file
    if {[string trim $text] eq ""} {
        error "read_wrdata $path: file is empty"
    }
    set lines [split $text "\n"]
    if {[lindex $lines end] ne ""} {
        error "read_wrdata $path line [llength $lines]: truncated last line (no newline at end of file)"
    }
    set lines [lrange $lines 0 end-1]

    # Parse rows
    set columns [expr {2 * [llength $names]}]
    set row_format [string repeat "%e " $columns]
    foreach name $names {
        set times($name) {}
        set values($name) {}
        set previous($name) {}
    }
    set line_number 0
    foreach line $lines {
        incr line_number

        # Split safely, since a stray brace or quote would break list parsing
        set clean [expr {![regexp {[^-+.0-9eE \t\r]} $line]}]
        if {$clean} {
            set fields $line
        } else {
            set fields [regexp -all -inline {\S+} $line]
        }

        # Check the column count and every field
        if {[llength $fields] == 0} {
            error "read_wrdata $path line $line_number: blank line"
        }
        if {[llength $fields] != $columns} {
            error "read_wrdata $path line $line_number: expected $columns columns for [llength $names] signals, found [llength $fields]"
        }
        set column 0
        foreach field $fields {
            incr column
            if {![string is double -strict $field] || (!$clean && [regexp {[^-+.0-9eE]} $field])} {
                error "read_wrdata $path line $line_number column $column: not a number \"$field\""
            }
        }

        # Convert with scan because expr reads a leading zero as octal
        set numbers [scan $line $row_format]

        # Store each pair and check that its time never goes back
        # ngspice writes a breakpoint twice, so a repeated time keeps the later value.
        foreach {time value} $numbers name $names {
            if {$previous($name) ne "" && $time < $previous($name)} {
                error "read_wrdata $path line $line_number: time of $name goes back ($time after $previous($name))"
            }
            if {$previous($name) ne "" && $time == $previous($name)} {
                lset values($name) end $value
                continue
            }
            set previous($name) $time
            lappend times($name) $time
            lappend values($name) $value
        }
    }

    set signals [dict create]
    foreach name $names {
        dict set signals $name [signal $times($name) $values($name)]
    }
    return $signals
}

# List level crossings as {time rise|fall} pairs in time order
#
# A sample exactly at the level counts as high, so rises and falls always
# alternate and a signal that only touches the level gives a rise and a fall
# at the same time.
proc measure::transitions {signal level} {
    set times [dict get $signal time]
    set values [dict get $signal value]
    set result {}
    set count [llength $times]
    if {$count < 2} {
        return $result
    }

    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    set high [expr {$previous_value >= $level}]
    for {set i 1} {$i < $count} {incr i} {
        set time [lindex $times $i]
        set value [lindex $values $i]
        set now_high [expr {$value >= $level}]
        if {$now_high != $high} {
            set fraction [expr {($level - $previous_value) / ($value - $previous_value)}]
            set crossing [expr {$previous_time + $fraction * ($time - $previous_time)}]
            lappend result [list $crossing [expr {$now_high ? "rise" : "fall"}]]
            set high $now_high
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# List crossing times for rise, fall or both
proc measure::crossings {signal level {edge both}} {
    if {$edge ni {rise fall both}} {
        error "crossings: edge must be rise, fall or both, not \"$edge\""
    }
    set result {}
    foreach transition [transitions $signal $level] {
        lassign $transition time direction
        if {$edge eq "both" || $edge eq $direction} {
            lappend result $time
        }
    }
    return $result
}

# List complete phases as {high|low start width}
proc measure::phases {signal level} {
    set result {}
    set previous {}
    foreach transition [transitions $signal $level] {
        lassign $transition time direction
        if {$previous ne ""} {
            lassign $previous start start_direction
            set kind [expr {$start_direction eq "rise" ? "high" : "low"}]
            lappend result [list $kind $start [expr {$time - $start}]]
        }
        set previous $transition
    }
    return $result
}

# List the widths of high or low phases
proc measure::pulse_widths {signal level kind} {
    if {$kind ni {high low}} {
        error "pulse_widths: kind must be high or low, not \"$kind\""
    }
    set result {}
    foreach phase [phases $signal $level] {
        lassign $phase phase_kind start width
        if {$phase_kind eq $kind} {
            lappend result $width
        }
    }
    return $result
}

# Measure rising-edge delays from a reference to another signal
#
# Each result is {reference_edge delay}, positive when the other edge is
# later. Match nearest takes the closest edge on either side (a tie goes to
# the later edge); match next takes the first edge at or after the reference
# edge and skips reference edges that have none.
proc measure::edge_delays {reference other level {match nearest}} {
    if {$match ni {nearest next}} {
        error "edge_delays: match must be nearest or next, not \"$match\""
    }
    set reference_edges [crossings $reference $level rise]
    set other_edges [crossings $other $level rise]
    set other_count [llength $other_edges]
    if {[llength $reference_edges] > 0 && $other_count == 0} {
        error "edge_delays: other signal has no rising edge through $level"
    }

    set result {}
    set index 0
    foreach edge $reference_edges {
        # Find the first other edge at or after this one
        while {$index < $other_count && [lindex $other_edges $index] < $edge} {
            incr index
        }

        set candidates {}
        if {$index < $other_count} {
            lappend candidates [expr {[lindex $other_edges $index] - $edge}]
        }
        if {$match eq "nearest" && $index > 0} {
            lappend candidates [expr {[lindex $other_edges [expr {$index - 1}]] - $edge}]
        }
        if {[llength $candidates] == 0} {
            continue
        }
        set delay [lindex $candidates 0]
        if {[llength $candidates] == 2 && abs([lindex $candidates 1]) < abs($delay)} {
            set delay [lindex $candidates 1]
        }
        lappend result [list $edge $delay]
    }
    return $result
}

# Fold a delay into (-period/2, period/2]
proc measure::fold_phase {delay period} {
    if {$period <= 0} {
        error "fold_phase: period must be positive, not $period"
    }
    set folded [expr {fmod($delay, $period)}]
    if {$folded > $period / 2.0} {
        set folded [expr {$folded - $period}]
    } elseif {$folded <= -$period / 2.0} {
        set folded [expr {$folded + $period}]
    }
    return $folded
}

# Measure the phase error of another clock against a reference clock
proc measure::phase_errors {reference other level period} {
    set result {}
    foreach pair [edge_delays $reference $other $level nearest] {
        lassign $pair edge delay
        lappend result [list $edge [fold_phase $delay $period]]
    }
    return $result
}

# Mean of phase errors folded about the first one, then folded again
# Phases near half a period may fold to either sign, and a plain mean of
# +620 and -620 ps would read zero.
proc measure::mean_phase {pairs period {from {}}} {
    set values {}
    foreach pair [window $pairs $from] {
        lappend values [lindex $pair 1]
    }
    if {[llength $values] == 0} {
        error "mean_phase: no phase after [expr {$from eq "" ? "start" : $from}]"
    }
    set first [lindex $values 0]
    set total 0.0
    foreach value $values {
        set total [expr {$total + $first + [fold_phase [expr {$value - $first}] $period]}]
    }
    return [fold_phase [expr {$total / [llength $values]}] $period]
}

# Pick the value of largest magnitude, keeping its sign
#
# Equal magnitudes of opposite sign resolve to the positive value, so the
# result never depends on the order of the list.
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "worst: no values"
    }
    set result [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {abs($value) > abs($result) || (abs($value) == abs($result) && $value > $result)} {
            set result $value
        }
    }
    return $result
}

# Keep {time value} pairs whose time lies in a window
proc measure::window {pairs {from {}} {to {}}} {
    set result {}
    foreach pair $pairs {
        set time [lindex $pair 0]
        if {($from eq "" || $time >= $from) && ($to eq "" || $time <= $to)} {
            lappend result $pair
        }
    }
    return $result
}

# Summarize {time value} pairs over a window
proc measure::summary {pairs {from {}} {to {}}} {
    set values {}
    foreach pair [window $pairs $from $to] {
        lappend values [lindex $pair 1]
    }
    if {[llength $values] == 0} {
        error "summary: no values between [expr {$from eq "" ? "start" : $from}] and [expr {$to eq "" ? "end" : $to}]"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [dict create \
        count [llength $values] \
        mean [expr {$total / [llength $values]}] \
        last [lindex $values end] \
        worst [worst $values]]
}

# Find the shortest high or low phase wholly inside a window
#
# The result holds the phase's kind, start and width, and its width as a
# percentage of the given period (the min_phase figure).
proc measure::shortest_phase {signal level period {from {}} {to {}}} {
    if {$period <= 0} {
        error "shortest_phase: period must be positive, not $period"
    }
    set shortest {}
    foreach phase [phases $signal $level] {
        lassign $phase kind start width
        set end [expr {$start + $width}]
        if {($from ne "" && $start < $from) || ($to ne "" && $end > $to)} {
            continue
        }
        if {$shortest eq "" || $width < [lindex $shortest 2]} {
            set shortest $phase
        }
    }
    if {$shortest eq ""} {
        error "shortest_phase: no complete phase between [expr {$from eq "" ? "start" : $from}] and [expr {$to eq "" ? "end" : $to}]"
    }
    lassign $shortest kind start width
    return [dict create kind $kind start $start width $width \
        percent [expr {100.0 * $width / $period}]]
}

# Value of a signal at a time, by linear interpolation
proc measure::value_at {signal time} {
    set times [dict get $signal time]
    set values [dict get $signal value]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        error "time $time is outside the waveform"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# CPU seconds and peak memory in MB of one ngspice run, from its log
# The netlist's loading, expansion and parsing come before the analysis and
# take up to a fifth of a large deck's time, so they are added where printed.
# A control section's earlier analyses are still left out.
proc measure::ngspice_usage {log} {
    if {![regexp {Total analysis time \(seconds\) =\s*([0-9.eE+-]+)} $log -> seconds]} {
        error "no analysis time in the ngspice log"
    }
    foreach stage {{Netlist loading time} {Subckt and Param expansion time} {Netlist parsing time}} {
        if {[regexp "(?n)^$stage =\\s*(\\S+)" $log -> value]} {
            if {![string is double -strict $value]} {
                error "bad [string tolower $stage] \"$value\" in the ngspice log"
            }
            set seconds [expr {$seconds + $value}]
        }
    }
    if {![regexp {Maximum ngspice program size =\s*([0-9.eE+-]+) MB} $log -> size]} {
        error "no program size in the ngspice log"
    }
    return [list $seconds $size]
}


# Print the CPU seconds and peak memory of one run as figures
proc measure::print_cost {name seconds megabytes} {
    foreach value [list $seconds $megabytes] {
        if {![string is double -strict $value] || $value < 0} {
            error "print_cost $name: \"$value\" is not a usage"
        }
    }
    puts "${name}_cpu_s = [format %.0f $seconds]"
    puts "${name}_memory_mb = [format %.0f $megabytes]"
}

# Print the usage of one ngspice run from its log
proc measure::print_usage {name log} {
    print_cost $name {*}[ngspice_usage $log]
}

# Python of the model's virtual environment
# NAGSKEW_PYTHON overrides it; otherwise build/venv must exist (make venv).
proc measure::python {} {
    variable root
    if {[info exists ::env(NAGSKEW_PYTHON)] && $::env(NAGSKEW_PYTHON) ne ""} {
        return $::env(NAGSKEW_PYTHON)
    }
    set path [file join $root build venv bin python3]
    if {![file executable $path]} {
        error "the model's Python $path is missing; run make venv"
    }
    return $path
}
