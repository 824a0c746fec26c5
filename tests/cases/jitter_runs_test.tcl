# Jitter bench runs and their cost

source [file join $root scripts jitter.tcl]

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Cases with the given names and times, as the bench builds them
proc timed_cases {pairs} {
    return [lmap {name time} $pairs {dict create name $name time $time}]
}

# Run a script with a stand-in ngspice on the path and a queue of its own
# The stand-in fails on a deck whose name starts with bad, and otherwise
# waits a second and leaves a file named after its deck.
proc with_fake_spice {folder script} {
    set bin [file join $folder bin]
    file mkdir $bin
    set fake [file join $bin ngspice]
    write_text $fake [join {
        {#!/bin/sh}
        {case "$2" in bad*) echo "Error: fake failure on $2"; exit 1 ;; esac}
        {sleep 1}
        {echo "deck $2"}
        {echo "Maximum ngspice program size = 12.5 MB."}
        {touch "$2.done"}
    } \n]\n
    file attributes $fake -permissions 0755
    set names {PATH NAGSKEW_MEMORY_DIR NAGSKEW_MEMORY_MB NAGSKEW_REUSE_DIR}
    set saved [lmap name $names {expr {[info exists ::env($name)] ? [list $name $::env($name)] : [continue]}}]
    set ::env(PATH) $bin:$::env(PATH)
    set ::env(NAGSKEW_MEMORY_DIR) [file join $folder queue]
    set ::env(NAGSKEW_MEMORY_MB) 8000
    set ::env(NAGSKEW_REUSE_DIR) [file join $folder store]
    catch {uplevel 1 $script} result options

    # Restore the environment
    foreach name $names {
        unset -nocomplain ::env($name)
    }
    foreach pair $saved {
        set ::env([lindex $pair 0]) [lindex $pair 1]
    }
    return -options $options $result
}

set ci_log {Number of lines in the deck = 194251
Total analysis time (seconds) = 321.427
Maximum ngspice program size =   1119.113 MB.
Note: Simulation executed from .control section 
cpu_seconds 490.88 27.42
}

case "usage adds GNU time's user and system seconds, not ngspice's analysis time" {
    lassign [jitter::usage $::ci_log] seconds megabytes
    expect_near $seconds 518.30 0.005 seconds
    expect_near $megabytes 1119.113 1e-9 megabytes
    lassign [jitter::usage "cpu_seconds 0.50 12.25\nMaximum ngspice program size = 9663.1 MB\n"] seconds megabytes
    expect_near $seconds 12.75 1e-9 "system-heavy seconds"
    expect_near $megabytes 9663.1 1e-9 "large size"
}

case "a missing, repeated or garbled time line fails" {
    set size "Maximum ngspice program size = 12.5 MB.\n"
    expect_error {jitter::usage $size} "*found 0*"
    expect_error {jitter::usage "cpu_seconds 1.0 0.1\ncpu_seconds 2.0 0.1\n$size"} "*found 2*"
    foreach line {{cpu_seconds 490.88} {cpu_seconds 490.88 x} {cpu_seconds 1.0 0.1 7} {cpu_seconds -1.0 0.1}} {
        expect_error {jitter::usage "$line\n$size"} "*garbled time line*"
    }
}

case "a log without a program size fails" {
    expect_error {jitter::usage "cpu_seconds 1.0 0.1\n"} "*no program size*"
    expect_error {jitter::usage "cpu_seconds 1.0 0.1\nMaximum ngspice program size = many MB\n"} "*no program size*"
}

case "cases are cut in time order into runs of nearly equal count" {
    set cases [timed_cases {g 7e-9 b 2e-9 j 10e-9 a 1e-9 e 5e-9 i 9e-9 c 3e-9 h 8e-9 f 6e-9 d 4e-9}]
    set batches [jitter::batches $cases 4]
    set names [lmap batch $batches {lmap case $batch {dict get $case name}}]
    expect_equal $names {{a b} {c d e} {f g} {h i j}} batches
    set names [lmap batch [jitter::batches [lreverse $cases] 3] {lmap case $batch {dict get $case name}}]
    expect_equal $names {{a b c} {d e f} {g h i j}} "three batches"
}

case "one batch keeps every case, and more batches than cases give one each" {
    set cases [timed_cases {b 2e-9 a 1e-9 c 3e-9}]
    set names [lmap batch [jitter::batches $cases 1] {lmap case $batch {dict get $case name}}]
    expect_equal $names {{a b c}} "one batch"
    set names [lmap batch [jitter::batches $cases 5] {lmap case $batch {dict get $case name}}]
    expect_equal $names {a b c} "one each"
}

case "a bad batch count or no case fails" {
    set cases [timed_cases {a 1e-9}]
    expect_error {jitter::batches $cases 0} "*one or more*"
    expect_error {jitter::batches $cases two} "*one or more*"
    expect_error {jitter::batches {} 4} "*no cases*"
}

# Stand-in decks that differ in their text, so that each has its own store entry
proc stand_in_decks {folder names} {
    file mkdir $folder
    set decks {}
    foreach name $names {
        set deck [file join $folder $name.sp]
        write_text $deck "* stand-in\nr$name a 0 1k\n.end\n"
        lappend decks $deck
    }
    return $decks
}

case "decks run side by side through the store and their logs come back in deck order" {
    set folder [scratch_file runs_side]
    set decks [stand_in_decks $folder {first second third}]
    set start [clock milliseconds]
    set runs [with_fake_spice $folder {jitter::reuse_all $decks}]
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach run $runs name {first second third} {
        lassign $run log seconds megabytes
        if {![regexp -line "^deck $name.sp\$" $log]} {
            error "the log of $name is \"$log\""
        }
        expect_near $megabytes 12.5 1e-9 "$name size"
        if {![string is double -strict $seconds] || $seconds < 0 || $seconds > 2} {
            error "the CPU of $name is \"$seconds\""
        }
    }
    if {$elapsed > 2.8} {
        error "three one-second runs took $elapsed s, so they did not overlap"
    }
}

case "a deck run before is copied from the store at no memory" {
    set folder [scratch_file runs_again]
    set decks [stand_in_decks $folder {kept}]
    with_fake_spice $folder {jitter::reuse_all $decks}
    file delete [file join $folder kept.log]
    set start [clock milliseconds]
    lassign [lindex [with_fake_spice $folder {jitter::reuse_all $decks}] 0] log seconds megabytes
    set elapsed [expr {([clock milliseconds] - $start) / 1000.0}]
    if {![regexp -line {^deck kept.sp$} $log]} {
        error "the copied log is \"$log\""
    }
    expect_near $megabytes 0 1e-9 "copied size"
    if {$elapsed > 0.9} {
        error "the copy took $elapsed s, so the deck ran again"
    }
}

case "a failed deck fails the runs only after every run has ended" {
    set folder [scratch_file runs_failed]
    set decks [stand_in_decks $folder {bad good}]
    expect_error {with_fake_spice $folder {jitter::reuse_all $decks}} "*ngspice failed on*bad.sp*"
    if {![file exists [file join $folder good.sp.done]]} {
        error "the good run was still going when the failure was raised"
    }
}
