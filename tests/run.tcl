# Tcl test runner

fconfigure stdout -buffering line

set root [file dirname [file dirname [file normalize [info script]]]]
set case_dir [file join $root tests cases]
set temporary [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $temporary nagskew_tests_[pid]]
set passed 0
set failed 0

# Count and print one result
proc report {file name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
        puts "  ok    $file: $name"
    } else {
        incr failed
        puts "  FAIL  $file: $name"
        foreach line [split [string trimright $detail] "\n"] {
            puts "        $line"
        }
    }
}

# Helpers loaded into each test file's own interpreter
#
# Each case body runs as a lambda, so its variables stay local and one case
# cannot feed a stale value to the next.
set helpers {
    set case_count 0

    proc case {name body} {
        global case_count
        incr case_count
        if {[catch {apply [list {} $body ::]} message]} {
            report $name 0 $message
        } else {
            report $name 1 ""
        }
    }

    proc expect_near {actual expected tolerance {label value}} {
        if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
            error "$label: got $actual, expected $expected within $tolerance"
        }
    }

    proc expect_equal {actual expected {label value}} {
        if {$actual ne $expected} {
            error "$label: got \"$actual\", expected \"$expected\""
        }
    }

    proc expect_error {script pattern} {
        if {![catch {uplevel 1 $script} message]} {
            error "no error raised by: $script"
        }
        if {![string match -nocase $pattern $message]} {
            error "wrong error: $message (expected $pattern)"
        }
    }

    proc case_file {name} {
        return [file join $::case_dir $name]
    }

    proc scratch_file {name} {
        file mkdir $::scratch
        return [file join $::scratch $name]
    }
}

# Collect test files
set files [lsort -unique [concat \
    [glob -nocomplain -directory $case_dir measure_*.tcl] \
    [glob -nocomplain -directory $case_dir *_test.tcl]]]

# Run each file in a fresh interpreter
foreach file $files {
    set name [file tail $file]
    puts "== $name"
    set child [interp create]
    $child alias report report $name
    $child alias exit error "exit called inside a test file"
    foreach variable {root case_dir scratch} {
        $child eval [list set ::$variable [set $variable]]
    }
    $child eval $helpers

    if {[catch {$child eval [list source $file]} message]} {
        report $name "load" 0 $message
    } elseif {[$child eval {set case_count}] == 0} {
        report $name "load" 0 "no case in file"
    }
    interp delete $child
}

file delete -force $scratch

# Print the totals and fail on any failure or on an empty run
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed + $failed == 0} {
    exit 1
}
exit 0
