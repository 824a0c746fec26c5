# Block testbench runner

set bench_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::calib]} {
    source [file join $bench_root scripts calib.tcl]
}

namespace eval bench {
    variable root $::bench_root
    # Peak memory of each deck in MB, with margin, for the memory queue
    variable megabytes {
        div8 400
        interp_steps 4500
        latch 400
        line_steps 7500
        pd 400
        refbuf 400
        wdring 400
    }
    # Passives that each process takes unless the corner names its own
    variable passives {tt nom ss high ff low sf nom fs nom}
}

proc bench::say {text} {
    puts stderr "bench: $text"
    flush stderr
}

proc bench::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read a corner name as process, temperature, supply and passives
#
# The three named corners and their short forms (tt, ss, ff) keep the
# passives that sign-off gives them. Any other corner is spelled as
# PROCESS_TEMPC_VvMV (ss_n40C_1v71), with _rclow, _rcnom or _rchigh added to
# move the kit's resistors and capacitors away from the transistors' own
# pairing, such as ss_125C_1v71_rclow.
proc bench::corner {name} {
    variable passives
    set key [lsearch -inline -glob [dict keys $::calib::corners] ${name}*]
    if {$name ne "" && $key ne ""} {
        lassign [dict get $::calib::corners $key] process temperature vdd
        return [dict create name $key process $process temperature $temperature vdd $vdd \
            passives [dict get $passives $process]]
    }
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]{2})(_rc(low|nom|high))?$} $name \
            -> process minus degrees volts hundredths -> level]} {
        error "unknown corner \"$name\"; use one of [dict keys $::calib::corners], or a name such as ss_n40C_1v71 or ss_125C_1v71_rclow"
    }
    set temperature [expr {$minus eq "n" ? -[scan $degrees %d] : [scan $degrees %d]}]
    set vdd [format %.2f [expr {[scan $volts %d] + [scan $hundredths %d] / 100.0}]]
    if {$temperature < -40 || $temperature > 125} {
        error "corner $name: $temperature C is outside -40 to 125 C"
    }
    if {$vdd < 1.71 || $vdd > 1.89} {
        error "corner $name: $vdd V is outside 1.71 to 1.89 V"
    }
    if {$level eq ""} {
        set level [dict get $passives $process]
    }
    return [dict create name $name process $process temperature $temperature vdd $vdd passives $level]
}

# Write the model header of a corner, die 2 at the same supply
proc bench::header {corner_name path} {
    set corner [corner $corner_name]
    dict with corner {}
    calib::write_file $path [calib::model_lines $process $passives $temperature $vdd $vdd]
    return [dict get $corner name]
}

# Write a runnable deck: the bench's title, the corner's header, the leaf
# cells, then the bench body
#
# A bench deck names no models, so that signoff or this runner can supply
# them. Its own includes of cells are made absolute, and the kit's standard
# cells are added where the deck uses them.
proc bench::wrap {deck header netlist path} {
    variable root
    if {![file isfile $deck]} {
        error "no bench deck $deck"
    }
    set lines [split [string trimright [read_file $deck]] \n]
    set title [lindex $lines 0]
    if {$title eq "" || [regexp {^\s*\.} $title]} {
        error "$deck has no title line"
    }
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> file]} {
            set line ".include [file normalize [file join [file dirname $deck] $file]]"
        }
        lappend body $line
    }
    set includes [list ".include $header" ".include $netlist"]
    if {[regexp -nocase {sky130_fd_sc_hd__} [join $body \n]]} {
        lappend includes ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    }
    set handle [open $path w]
    puts $handle [join [concat [list $title] $includes $body] \n]
    close $handle
}

# Read the figures a deck prints as name = number, in order, the last value
# of a name winning
#
# A measure line may carry its trig and targ times behind the value. A name
# that prints anything but a number (a failed measure) fails the run.
proc bench::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(targ|trig|from|to|at)\s*=.*)?\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$name printed \"$value\", not a number"
        }
        dict set figures [string tolower $name] $value
    }
    if {[dict size $figures] == 0} {
        error "the deck printed no figures"
    }
    return $figures
}

# CPU seconds and peak resident memory in MB from GNU time's last line
proc bench::usage {log} {
    if {![regexp {cpu_usage ([0-9.]+) ([0-9.]+) ([0-9]+)\s*$} $log -> user system kilobytes]} {
        error "no CPU time in the log"
    }
    return [list [expr {$user + $system}] [expr {$kilobytes / 1024.0}]]
}

# Run one bench deck at a corner and return its log
proc bench::run {name corner folder} {
    variable root
    variable megabytes
    if {![dict exists $megabytes $name]} {
        error "unknown bench \"$name\"; use one of [dict keys $megabytes]"
    }
    file mkdir $folder
    set header [file join $folder header.sp]
    set netlist [file join $folder cells.sp]
    set corner [header $corner $header]
    calib::netlist $netlist
    calib::write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"]
    set deck [file join $folder $name.sp]
    wrap [file join $root bench $name.sp] $header $netlist $deck
    say "running $name at $corner in $folder"
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    set failed [catch {exec tclsh [file join $root scripts memory.tcl] [dict get $megabytes $name] \
        /usr/bin/time -f "cpu_usage %U %S %M" ngspice -b [file tail $deck] >& $log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: $message (see $log)"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|unable to open input file|measurement .* failed|no such vector} $line]} {
            error "ngspice reported '$line' in $log"
        }
    }
    return [list $corner $text]
}

proc bench::main {arguments} {
    variable root
    set usage "usage: bench/run.tcl DECK ?--corner C? ?--dir D?"
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set name [lindex $arguments 0]
    set options [dict create --corner tt --dir {}]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    set folder [dict get $options --dir]
    if {$folder eq ""} {
        set folder [file join $root build bench ${name}_[dict get $options --corner]]
    }
    lassign [run $name [dict get $options --corner] $folder] corner log
    puts "# $name at $corner, schematic, bench/$name.sp"
    dict for {figure value} [figures $log] {
        puts "$figure = $value"
    }
    lassign [usage $log] seconds size
    puts "${name}_cpu_s = [format %.1f $seconds]"
    puts "${name}_memory_mb = [format %.0f $size]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr "bench: $message"
        exit 1
    }
}
