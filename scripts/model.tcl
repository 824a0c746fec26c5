# Model bench: block measurements, then the phase-domain model

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root scripts blocks.tcl]

namespace eval model {
    variable root $::root
    # Parameters that come from elsewhere than this run's decks
    variable not_measured {
        decision_cycles "the logic's settle count"
    }
}

proc model::say {text} {
    puts stderr "model: $text"
    flush stderr
}

proc model::main {} {
    variable root
    variable not_measured
    set started [clock milliseconds]
    set folder [blocks::env SIGNOFF_DIR]
    file mkdir $folder

    # Measure the blocks at this corner
    say "measuring the blocks at [blocks::env SIGNOFF_CORNER]"
    lassign [blocks::parameters $folder] values usage
    set path [file join $folder parameters.txt]
    blocks::write_parameters $path $values
    dict for {name value} $values {
        puts [format "%s = %.4g" $name $value]
    }
    dict for {name figures} $usage {
        measure::print_cost $name {*}$figures
    }
    dict for {name source} $not_measured {
        say "$name is taken from $source, not measured"
    }

    # Run the model on them
    say "running the model on $path"
    set ::env(PYTHONPATH) $root
    if {[catch {exec [measure::python] -B -m model figures $path 2>@ stderr} output]} {
        error "the model failed: $output"
    }
    set found 0
    foreach line [split $output \n] {
        if {[regexp {^(spare_short_steps|spare_long_steps|missed_points|lock_ref_cycles) = } $line]} {
            incr found
        }
        puts $line
    }
    if {$found != 4} {
        error "the model printed $found of its 4 figures"
    }

    # Compare the model's capture with the transistor calibration
    set channel [dict get $values calib_channel_ps]
    say "calibrating the model at the loop's channel of [format %.1f $channel] ps"
    set figures [model_calibration $path $channel]
    dict for {name value} $figures {
        puts "$name = $value"
    }
    puts "model_calib_n_error = [expr {abs([dict get $figures model_calib_n] - [dict get $values calib_n])}]"
    puts "model_calib_hold_error = [expr {abs([dict get $figures model_calib_hold] - [dict get $values calib_hold])}]"
    puts "bench_wall_s = [expr {([clock milliseconds] - $started) / 1000}]"
}

# Model's capture at one channel, as a dict of its printed figures
proc model::model_calibration {path channel} {
    variable root
    set ::env(PYTHONPATH) $root
    if {[catch {exec [measure::python] -B -m model calibrate $path --channel $channel 2>@ stderr} output]} {
        error "the model's calibration failed: $output"
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(model_calib_\w+) = (-?[0-9.]+)$} $line -> name value]} {
            error "the model's calibration printed a garbled line: \"$line\""
        }
        dict set figures $name $value
    }
    foreach name {model_calib_n model_calib_hold model_calib_cal_fail} {
        if {![dict exists $figures $name] || ![string is integer -strict [dict get $figures $name]]} {
            error "the model's calibration gave no $name"
        }
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch model::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
