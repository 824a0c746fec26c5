# Line bench runs side by side

source [file join $::root scripts line.tcl]

# Run a script with a stand-in ngspice and a queue of its own
# The stand-in runs each deck as a shell script, so a deck says what its run
# does and prints.
proc with_fake_ngspice {folder script} {
    file mkdir $folder
    set fake [file join $folder ngspice]
    set handle [open $fake w]
    puts $handle "#!/bin/sh\nshift\nexec sh \"\$@\""
    close $handle
    file attributes $fake -permissions 0755

    set saved {}
    foreach name {PATH NAGSKEW_MEMORY_DIR NAGSKEW_MEMORY_MB} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(PATH) $folder:$::env(PATH)
    set ::env(NAGSKEW_MEMORY_DIR) [file join $folder memory]
    set ::env(NAGSKEW_MEMORY_MB) 1000
    set status [catch {uplevel 1 $script} result options]

    # Restore the environment whatever happened
    foreach name {PATH NAGSKEW_MEMORY_DIR NAGSKEW_MEMORY_MB} {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Write a deck for the stand-in and return its run
proc fake_deck {folder name body {megabytes 10}} {
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $body
    close $handle
    return [list $path $megabytes]
}

# Deck body that waits up to 5 s for another deck's run to start
proc wait_for {other} {
    return [join [list \
        "n=0" \
        "while \[ ! -e $other.started \] && \[ \$n -lt 100 \]; do sleep 0.05; n=\$((n + 1)); done" \
        "\[ -e $other.started \] || { echo 'Error: $other never started'; exit 0; }"] \n]
}

case "decks run side by side and their logs return in plan order" {
    set folder [scratch_file runs_side]
    with_fake_ngspice $folder {
        # Give the second deck the shorter run, so it ends first
        set first [fake_deck $folder first "touch first.started\n[wait_for second]\nsleep 0.5\necho 'deck first'"]
        set second [fake_deck $folder second "touch second.started\n[wait_for first]\necho 'deck second'"]
        set logs [line::run_decks [list $first $second]]
    }
    expect_equal [llength $logs] 2 "log count"
    expect_equal [string match "*deck first*" [lindex $logs 0]] 1 "first log"
    expect_equal [string match "*deck second*" [lindex $logs 1]] 1 "second log"
}

case "a failed run fails only after the other run has ended" {
    set folder [scratch_file runs_failed]
    with_fake_ngspice $folder {
        set broken [fake_deck $folder broken "exit 1"]
        set slow [fake_deck $folder slow "sleep 1\ntouch slow.done"]
        expect_error {line::run_decks [list $slow $broken]} "*ngspice failed on *broken.sp*"
    }
    expect_equal [file exists [file join $folder slow.done]] 1 "slow run ended"
}

case "an error line in a log fails a run that exits cleanly" {
    set folder [scratch_file runs_error]
    with_fake_ngspice $folder {
        set clean [fake_deck $folder clean "echo 'deck clean'"]
        set warned [fake_deck $folder warned "echo 'Error: unknown subckt cdl_short'"]
        expect_error {line::run_decks [list $clean $warned]} "*ngspice reported 'Error: unknown subckt*warned.log*"
    }
}

case "a run with a garbled memory size or no deck fails" {
    set folder [scratch_file runs_garbled]
    with_fake_ngspice $folder {
        set garbled [fake_deck $folder garbled "echo 'deck garbled'" many]
        expect_error {line::run_decks [list $garbled]} "*ngspice failed on *garbled.sp*"
        expect_error {line::run_decks [list [list [file join $folder missing.sp] 10]]} "*missing*"
    }
}
