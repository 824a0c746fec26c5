# Logic bench

set root [file normalize [file dirname [file dirname [info script]]]]

namespace eval logic {
    variable root
    variable sources {rtl/codemap.sv rtl/capdec.sv rtl/perdec.sv rtl/watchdog.sv rtl/bbctl.sv rtl/sequencer.sv rtl/regblock.sv
                      rtl/nagskew_logic.sv tb/kit_cells.sv}
    variable parameters tests/cases/analog_typical.txt
    variable flags {-g2012 -Wall -Wno-timescale}
}
set logic::root $root

proc logic::say {text} {
    puts stderr "logic: $text"
    flush stderr
}

proc logic::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        error "$name is not installed"
    }
    return [lindex $path 0]
}

# Compile one testbench from source into the run folder
proc logic::build {folder top} {
    variable root
    variable sources
    variable flags
    set image [file join $folder $top.vvp]
    set files {}
    foreach source [concat $sources tb/$top.sv] {
        lappend files [file join $root $source]
    }
    say "compiling $top"
    if {[catch {exec [tool iverilog] {*}$flags -s $top -o $image {*}$files 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    return $image
}

# Run one image under GNU time and return its output, CPU seconds and peak MB
# A run that ends on failed checks exits non-zero, so the exit status is kept
# and the caller decides from the summary line whether the bench finished.
proc logic::run {folder top image args} {
    set log [file join $folder $top.log]
    set usage [file join $folder $top.time]
    say "running $top"
    set status 0
    if {[catch {exec [tool time] -f "%U %S %M" -o $usage [tool vvp] -n $image {*}$args > $log 2>@1}]} {
        set code [lindex $::errorCode 0]
        if {$code ne "CHILDSTATUS"} {
            error "$top could not be started: $::errorCode"
        }
        set status [lindex $::errorCode 2]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set handle [open $usage]
    set times [lindex [split [string trim [read $handle]] \n] end]
    close $handle
    if {![regexp {^([0-9.]+) ([0-9.]+) ([0-9]+)$} $times -> user system kilobytes]} {
        error "unreadable usage of $top: '$times'"
    }
    return [list $text $status [expr {$user + $system}] [expr {$kilobytes / 1024.0}]]
}

# Read the closing count line, which only a finished bench prints
proc logic::summary {top text} {
    set lines [split [string trimright $text] \n]
    foreach line [lrange $lines end-2 end] {
        if {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> passed failed]} {
            return [list $passed $failed]
        }
    }
    error "$top did not finish: [join [lrange $lines end-4 end] { | }]"
}

proc logic::main {} {
    variable root
    variable parameters
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set; run this bench through signoff"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder

    # Build both testbenches
    set bench [build $folder logic_tb]
    set reset [build $folder logic_reset_tb]

    # Run the bench around the model of the analog path
    lassign [run $folder logic_tb $bench +params=[file join $root $parameters]] text status cpu memory
    lassign [summary logic_tb $text] passed failed
    if {$status != 0 && $failed == 0} {
        error "logic_tb exited with status $status and no failed check"
    }
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            say $line
        }
    }
    puts "failures = $failed"
    puts "checks = [expr {$passed + $failed}]"
    puts "logic_tb_cpu_s = [format %.1f $cpu]"
    puts "logic_tb_memory_mb = [format %.0f $memory]"

    # Run the reset test
    lassign [run $folder logic_reset_tb $reset] text status cpu memory
    lassign [summary logic_reset_tb $text] passed failed
    if {![regexp -line {^unknown_outputs = ([0-9]+)$} $text -> unknown]} {
        error "logic_reset_tb printed no count of unknown outputs"
    }
    if {$status != 0 && $failed == 0} {
        error "logic_reset_tb exited with status $status and no failed check"
    }
    puts "unknown_outputs = $unknown"
    puts "logic_reset_tb_cpu_s = [format %.1f $cpu]"
    puts "logic_reset_tb_memory_mb = [format %.0f $memory]"
}

if {[catch logic::main message]} {
    puts stderr "logic: error: $message"
    exit 1
}
