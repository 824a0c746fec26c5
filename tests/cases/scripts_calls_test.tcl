# Commands that the bench scripts call

# Check every command that a script's procedures call with arguments
# A bench's own procedure removed while a caller remains fails only when that
# bench runs in sign-off, so the scripts are loaded here and every call of the
# form [name $x ...] or catch {name $x ...} in a procedure must resolve. logic.tcl
# runs its bench when loaded and has no procedures of its own, so it is left out.
set call_patterns {
    {\[\s*([A-Za-z_][A-Za-z0-9_:]*[A-Za-z0-9_])(?=\s+[\$\[\{])}
    {catch \{\s*([A-Za-z_][A-Za-z0-9_:]*[A-Za-z0-9_])(?=\s+[\$\[\{])}
}

proc unresolved_calls {script} {
    set child [interp create]
    $child eval [list set ::argv0 none]
    $child eval [list set ::argv {}]
    $child eval [list source $script]
    set missing {}
    foreach namespace [$child eval {namespace children ::}] {
        foreach procedure [$child eval [list info procs ${namespace}::*]] {
            set body [$child eval [list info body $procedure]]
            foreach pattern $::call_patterns {
                foreach {- word} [regexp -all -inline $pattern $body] {
                    set found [$child eval [list namespace eval $namespace [list namespace which -command $word]]]
                    if {$found eq ""} {
                        lappend missing "$procedure calls $word"
                    }
                }
            }
        }
    }
    interp delete $child
    return [lsort -unique $missing]
}

foreach script [lsort [glob -directory [file join $root scripts] *.tcl]] {
    if {[file tail $script] eq "logic.tcl"} {
        continue
    }
    case "every call in [file tail $script] resolves" [list apply {{script} {
        set missing [unresolved_calls $script]
        if {[llength $missing]} {
            error [join $missing "\n"]
        }
    }} $script]
}

case "a call of a removed procedure is found" {
    set script [scratch_file removed_call.tcl]
    set handle [open $script w]
    puts $handle "namespace eval bench {}\nproc bench::main {deck} {\n    if {\[catch {start \$deck} run\]} {return}\n    return \[finish \$run\]\n}\nproc bench::finish {run} {return \$run}"
    close $handle
    expect_equal [unresolved_calls $script] [list "::bench::main calls start"] missing
}
