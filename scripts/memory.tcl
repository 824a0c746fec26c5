# Memory queue for ngspice runs
#
#   tclsh scripts/memory.tcl MEGABYTES command args...
#
# runs the command once the runs already admitted leave MEGABYTES free, in
# the order of arrival, and exits with the command's status. sign-off starts
# one bench run a core, and a 10,000-MOSFET deck needs about 9 GB, so every
# bench queues its larger decks here. NAGSKEW_MEMORY_MB sets the budget;
# otherwise it is the machine's memory less 3 GB. The queue lives in
# build/memory, or in NAGSKEW_MEMORY_DIR. A run larger than the
# budget starts alone, and a run of 2 GB or less (NAGSKEW_MEMORY_SMALL_MB)
# starts out of order whenever it fits. No more runs than the machine's
# cores (NAGSKEW_CORES) run at once, because a bench may start its decks side
# by side while sign-off counts it as one core.

namespace eval memory {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable folder [file join $root build memory]
    if {[info exists ::env(NAGSKEW_MEMORY_DIR)]} {
        set folder $::env(NAGSKEW_MEMORY_DIR)
    }
    variable poll_ms 2000
    variable script [file normalize [info script]]
}

# Whole number from the environment, or "" where it is not set
proc memory::setting {name least} {
    if {![info exists ::env($name)]} {
        return ""
    }
    set value $::env($name)
    if {![string is integer -strict $value] || $value < $least} {
        error "$name is '$value', not a [expr {$least > 0 ? "positive " : ""}]whole number"
    }
    return $value
}

proc memory::budget {} {
    if {[set value [setting NAGSKEW_MEMORY_MB 1]] ne ""} {
        return $value
    }
    set handle [open /proc/meminfo]
    set text [read $handle]
    close $handle
    if {![regexp -line {^MemTotal:\s+([0-9]+) kB} $text -> kilobytes]} {
        error "no MemTotal in /proc/meminfo"
    }
    return [expr {max(1024, $kilobytes / 1024 - 3072)}]
}

# Largest run that may pass the queue's order when it fits
# Sign-off's job slots wait here too, so without it a short run of a few
# hundred MB waits behind a 9 GB deck while cores stand idle.
proc memory::small {} {
    if {[set value [setting NAGSKEW_MEMORY_SMALL_MB 0]] ne ""} {
        return $value
    }
    return 2000
}

# Runs that may run at once
proc memory::cores {} {
    if {[set value [setting NAGSKEW_CORES 1]] ne ""} {
        return $value
    }
    # Sign-off sets OMP_NUM_THREADS to 1 for every bench, and nproc obeys it
    return [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
}

# Read the ledger as a list of {sequence pid megabytes state}
proc memory::read_ledger {path} {
    set entries {}
    if {![file exists $path]} {
        return $entries
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "memory ledger $path has a garbled line '$line'"
        }
        lassign $line sequence pid megabytes state
        if {![string is integer -strict $sequence] || ![string is integer -strict $pid]
                || ![string is integer -strict $megabytes] || $state ni {wait run}} {
            error "memory ledger $path has a garbled line '$line'"
        }
        lappend entries $line
    }
    return $entries
}

proc memory::write_ledger {path entries} {
    set handle [open $path.new w]
    foreach entry $entries {
        puts $handle $entry
    }
    close $handle
    file rename -force $path.new $path
}

proc memory::alive {pid} {
    return [file exists /proc/$pid]
}

# One step on the ledger, called under flock
#   join PID MB    append a waiting entry
#   admit PID      mark it running if it is the first waiter and fits, or
#                  small and fits
#   leave PID      remove it
# prints 1 or 0 for admit
proc memory::step {path operation pid {megabytes 0}} {
    set entries [lmap entry [read_ledger $path] {
        if {![alive [lindex $entry 1]]} continue
        set entry
    }]
    switch -- $operation {
        join {
            set last [expr {[llength $entries] ? [lindex $entries end 0] : 0}]
            lappend entries [list [expr {$last + 1}] $pid $megabytes wait]
        }
        admit {
            set used 0
            set running 0
            foreach entry $entries {
                if {[lindex $entry 3] eq "run"} {
                    incr used [lindex $entry 2]
                    incr running
                }
            }
            set first [lsearch -index 3 -inline $entries wait]
            set index [lsearch -index 1 $entries $pid]
            set need [lindex $entries $index 2]
            set free [expr {[cores] - $running}]
            set first_need [expr {$first eq "" ? 0 : [lindex $first 2]}]
            set first_fits [expr {$running == 0 || $used + $first_need <= [budget]}]
            set ok 0
            if {$free <= 0} {
                set ok 0
            } elseif {[lindex $first 1] == $pid} {
                set ok $first_fits
            } elseif {$need <= [small] && $used + $need <= [budget]} {
                # Pass a first waiter that fits only where it keeps a core and its memory
                set ok [expr {!$first_fits || ($free >= 2 && $used + $need + $first_need <= [budget])}]
            }
            if {$ok} {
                lset entries $index 3 run
            }
            puts $ok
        }
        leave {
            set entries [lmap entry $entries {
                if {[lindex $entry 1] == $pid} continue
                set entry
            }]
        }
        default {
            error "unknown ledger operation '$operation'"
        }
    }
    write_ledger $path $entries
}

# Call one ledger step under the folder's lock
proc memory::locked {operation args} {
    variable folder
    variable script
    file mkdir $folder
    set ledger [file join $folder ledger]
    return [exec flock [file join $folder ledger.lock] \
        tclsh $script --step $ledger $operation {*}$args]
}

proc memory::main {arguments} {
    variable poll_ms
    if {[lindex $arguments 0] eq "--step"} {
        step {*}[lrange $arguments 1 end]
        return 0
    }
    set megabytes [lindex $arguments 0]
    set command [lrange $arguments 1 end]
    if {![string is integer -strict $megabytes] || $megabytes <= 0 || ![llength $command]} {
        error "usage: tclsh scripts/memory.tcl MEGABYTES command args..."
    }

    # Wait for a place in the queue
    budget
    cores
    set me [pid]
    locked join $me $megabytes
    while {[locked admit $me] != 1} {
        after $poll_ms
    }

    # Run, then leave the queue whatever happened
    set status [catch {exec {*}$command <@stdin >@stdout 2>@stderr} message options]
    locked leave $me
    if {$status} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            return [lindex [dict get $options -errorcode] 2]
        }
        puts stderr "memory: $message"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {memory::main $argv} result]} {
        puts stderr "memory: $result"
        exit 1
    }
    exit $result
}
