# Reuse of deck runs
#
#   tclsh scripts/reuse.tcl fill ENTRY FOLDER DECK MEGABYTES
#
# A deck whose own text, start-up file, included files outside its
# subcircuits, and the subcircuits that it instantiates are unchanged gives
# the same run, because every run is single-threaded with a fixed seed. The
# first run of such a deck is kept in build/reuse (or NAGSKEW_REUSE_DIR) under
# the hash of all that, and a later run copies its files instead of running
# again. Paths of the project and of the deck's folder are left out of the
# hash, so that a copy of the project, or another bench's folder, finds the
# same entry. The store is filled under a lock, so that two benches that need
# the same deck at once run it once.

namespace eval reuse {
    variable root [file normalize [file dirname [file dirname [info script]]]]
    variable script [file normalize [info script]]
    variable parsed [dict create]
}

proc reuse::store {} {
    variable root
    if {[info exists ::env(NAGSKEW_REUSE_DIR)] && $::env(NAGSKEW_REUSE_DIR) ne ""} {
        return $::env(NAGSKEW_REUSE_DIR)
    }
    return [file join $root build reuse]
}

proc reuse::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Logical lines of a netlist: continuations joined, blank and comment lines dropped
proc reuse::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "a continuation line opens the file"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Path of an include line, from the including file's folder
# A relative path in the deck itself is refused, because the deck runs in
# another folder.
proc reuse::include_path {line folder} {
    if {![regexp -nocase {^\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)} $line -> kind path]} {
        error "include line '$line' has no path"
    }
    set path [string trim $path {"'}]
    if {[file pathtype $path] ne "absolute"} {
        if {$folder eq ""} {
            error "the deck's include line '$line' has a relative path"
        }
        set path [file join $folder $path]
    }
    if {![file isfile $path]} {
        error "included file $path does not exist"
    }
    return [file normalize $path]
}

# Subcircuit named by an instance line: the last word before its parameters
proc reuse::instance_cell {line} {
    set cell ""
    foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} {
            break
        }
        set cell $word
    }
    if {$cell eq ""} {
        error "instance line '$line' names no subcircuit"
    }
    return [string tolower $cell]
}

# Parse one file into its lines outside subcircuits and its subcircuits
#
# Returns a dict: lines (in order, each "line TEXT" or "include PATH"),
# cells (list of name and text, in order) and used (cells instantiated
# outside subcircuits).
proc reuse::parse {path {top 0}} {
    variable parsed
    set text [read_file $path]
    if {[dict exists $parsed $path $top] && [dict get $parsed $path $top text] eq $text} {
        return [dict get $parsed $path $top result]
    }
    set folder [expr {$top ? "" : [file dirname $path]}]
    set lines {}
    set cells {}
    set used {}
    set cell ""
    set control 0
    foreach line [logical_lines $text] {
        set lower [string tolower $line]
        if {$cell ne ""} {
            append body $line \n
            if {[regexp {^\.ends\y} $lower]} {
                lappend cells $cell $body
                set cell ""
            } elseif {[regexp {^\.subckt\y} $lower]} {
                error "$path nests a subcircuit in $cell"
            } elseif {[regexp {^\.(include|inc|lib)\y} $lower]} {
                error "$path includes a file inside subcircuit $cell"
            }
        } elseif {[regexp {^\.subckt\s+(\S+)} $lower -> name]} {
            set cell $name
            set body "$line\n"
        } elseif {[regexp {^\.control\y} $lower]} {
            set control 1
            lappend lines [list line $line]
        } elseif {[regexp {^\.endc\y} $lower]} {
            set control 0
            lappend lines [list line $line]
        } elseif {[regexp {^\.endl\y} $lower] || [regexp {^\.lib\s+\S+$} $lower]} {
            lappend lines [list line $line]
        } elseif {!$control && [regexp {^\.(include|inc|lib)\y} $lower]} {
            lappend lines [list include [include_path $line $folder]]
        } else {
            if {!$control && [string index $lower 0] eq "x"} {
                lappend used [instance_cell $line]
            }
            lappend lines [list line $line]
        }
    }
    if {$cell ne ""} {
        error "$path ends inside subcircuit $cell"
    }
    set result [dict create lines $lines cells $cells used $used]
    dict set parsed $path $top [dict create text $text result $result]
    return $result
}

# Key text of a deck: its lines and those of every included file in order,
# then every subcircuit that it reaches through its instances
proc reuse::key_text {deck} {
    set text ""
    set cells [dict create]
    set used {}

    # Walk the includes depth first, in the order ngspice reads them
    set stack [list [list [file normalize $deck] 0]]
    while {[llength $stack]} {
        lassign [lindex $stack end] path index
        set stack [lrange $stack 0 end-1]
        set parse [parse $path [expr {[llength $stack] == 0 && $path eq [file normalize $deck]}]]
        if {$index == 0} {
            if {[llength $stack] > 20} {
                error "includes nest more than 20 deep at $path"
            }
            foreach {name body} [dict get $parse cells] {
                dict lappend cells $name $body
            }
            lappend used {*}[dict get $parse used]
            append text "file\n"
        }
        set lines [dict get $parse lines]
        for {} {$index < [llength $lines]} {incr index} {
            lassign [lindex $lines $index] kind line
            if {$kind eq "include"} {
                lappend stack [list $path [expr {$index + 1}]] [list $line 0]
                break
            }
            append text $line \n
        }
        if {$index >= [llength $lines]} {
            append text "end\n"
        }
    }

    # Reach every subcircuit from the instances outside them
    set reached {}
    while {[llength $used]} {
        set name [lindex $used 0]
        set used [lrange $used 1 end]
        if {$name in $reached || ![dict exists $cells $name]} {
            continue
        }
        lappend reached $name
        foreach body [dict get $cells $name] {
            foreach line [split $body \n] {
                if {[string tolower [string index $line 0]] eq "x"} {
                    lappend used [instance_cell $line]
                }
            }
        }
    }
    foreach name [lsort $reached] {
        append text "subckt $name\n" {*}[dict get $cells $name]
    }
    return $text
}

# Whole key text: deck, start-up files, ngspice and every file that a line names
proc reuse::whole_text {deck} {
    variable root
    set folder [file dirname [file normalize $deck]]
    set text "nagskew deck reuse 1\n"
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }
    set ngspice [file normalize [lindex $ngspice 0]]
    append text "ngspice [file size $ngspice] [file mtime $ngspice]\n"
    foreach init [list [file join $folder .spiceinit] \
            [expr {[info exists ::env(SPICE_USERINIT_DIR)] ? [file join $::env(SPICE_USERINIT_DIR) .spiceinit] : ""}]] {
        if {$init ne "" && [file isfile $init]} {
            append text "spiceinit\n" [read_file $init]
        }
    }
    set deck_text [key_text $deck]
    if {[string first $folder $deck_text] >= 0} {
        error "[file tail $deck] names its own folder, which the run does not take place in"
    }
    append text $deck_text

    # Files that a line names outside the includes (a co-simulated image, say)
    foreach path [lsort -unique [regexp -all -inline {/[^\s"'\[\],()=]+} $text]] {
        if {[file isfile $path] && ![string match */.spiceinit $path]} {
            append text "named [exec sha256sum $path]\n"
        }
    }

    # Leave out where the project and the folder lie
    return [string map [list $folder <folder> $root <root>] $text]
}

# Hash of a deck's run
proc reuse::key {deck} {
    set scratch [file join [store] keys]
    file mkdir $scratch
    set path [file join $scratch [pid].[clock microseconds]]
    set handle [open $path w]
    fconfigure $handle -translation binary -encoding utf-8
    puts -nonewline $handle [whole_text $deck]
    close $handle
    set sum [lindex [exec sha256sum $path] 0]
    file delete $path
    return $sum
}

# Run a deck, or copy its kept run, under the entry's lock
#
# The deck runs in a folder of its own inside the store, so that every file
# that it writes there is its output. Prints "ran" or "reused FOLDER", where
# FOLDER is where the kept run was asked for.
proc reuse::fill {entry folder deck megabytes} {
    variable root
    set done [file join $entry done]
    if {![file exists $done]} {
        set part $entry.part[pid]
        file delete -force $part
        file mkdir $part
        file copy [file join $folder $deck] $part
        if {[file exists [file join $folder .spiceinit]]} {
            file copy [file join $folder .spiceinit] $part
        }
        cd $part
        set status [catch {
            exec tclsh [file join $root scripts memory.tcl] $megabytes ngspice -b $deck >& [file rootname $deck].log
        } message]
        if {$status} {
            file copy -force [file rootname $deck].log $folder
            cd $folder
            file delete -force $part
            error "ngspice failed on $deck: $message"
        }
        file delete $deck
        file delete -force .spiceinit
        set handle [open done w]
        puts -nonewline $handle $folder
        close $handle
        cd $folder
        file rename $part $entry
        set said ran
    } else {
        set said "reused [read_file $done]"
    }
    foreach path [glob -nocomplain -types f -directory $entry *] {
        if {[file tail $path] ne "done"} {
            file copy -force $path [file join $folder [file tail $path]]
        }
    }
    puts $said
}

# Command that runs a deck, or copies its kept run, under its entry's lock
# It prints the reply that copied reads.
proc reuse::fill_command {deck megabytes} {
    variable script
    set deck [file normalize $deck]
    set store [store]
    file mkdir $store
    set entry [file join $store [key $deck]]
    return [list flock $entry.lock tclsh $script fill $entry [file dirname $deck] [file tail $deck] $megabytes]
}

# Whether a fill's reply says that the run was copied, and from where
proc reuse::copied {deck reply} {
    if {[regexp {^reused (.*)$} $reply -> origin]} {
        puts stderr "reuse: [file tail $deck] is the deck run in $origin, so its run is copied"
        return 1
    }
    if {$reply ne "ran"} {
        error "reuse: unexpected reply '$reply' for $deck"
    }
    return 0
}

# Run one deck in its folder, or copy the kept run of the same deck
#
# Returns 1 if the run was reused.
proc reuse::run {deck megabytes} {
    return [copied $deck [exec {*}[fill_command $deck $megabytes]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] ne "fill" || [llength $argv] != 5} {
        puts stderr "usage: tclsh scripts/reuse.tcl fill ENTRY FOLDER DECK MEGABYTES"
        exit 2
    }
    if {[catch {reuse::fill {*}[lrange $argv 1 end]} message]} {
        puts stderr "reuse: $message"
        exit 1
    }
}
