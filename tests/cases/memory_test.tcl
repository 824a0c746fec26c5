# Memory queue

set ::queue [file join $root scripts memory.tcl]

proc read_all {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Start runs in the background and return their start and end stamps
proc run_queued {queue budget runs} {
    set folder [scratch_file queue_[clock microseconds]]
    file mkdir $folder
    set ::env(NAGSKEW_MEMORY_MB) $budget
    set ::env(NAGSKEW_MEMORY_DIR) $folder
    foreach {name megabytes} $runs {
        set out [file join $folder $name.txt]
        exec tclsh $queue $megabytes sh -c \
            "date +%s%N > $out.part; sleep 1; date +%s%N >> $out.part; mv $out.part $out" &
    }
    # Wait for every run to write its end, for 20 s at most
    set deadline [expr {[clock seconds] + 20}]
    foreach {name megabytes} $runs {
        set out [file join $folder $name.txt]
        while {![file exists $out] || [llength [split [string trim [read_all $out]] \n]] < 2} {
            if {[clock seconds] > $deadline} {
                error "run $name did not finish"
            }
            after 100
        }
    }
    unset ::env(NAGSKEW_MEMORY_MB) ::env(NAGSKEW_MEMORY_DIR)
    set stamps {}
    foreach {name megabytes} $runs {
        dict set stamps $name [split [string trim [read_all [file join $folder $name.txt]]] \n]
    }
    return $stamps
}

proc overlap {stamps first second} {
    lassign [dict get $stamps $first] start_a end_a
    lassign [dict get $stamps $second] start_b end_b
    return [expr {$start_a < $end_b && $start_b < $end_a}]
}

case "two runs that fit share the budget" {
    set stamps [run_queued $::queue 1000 {a 400 b 400}]
    expect_equal [overlap $stamps a b] 1 "overlap"
}

case "two runs that do not fit take turns" {
    set stamps [run_queued $::queue 1000 {a 600 b 600}]
    expect_equal [overlap $stamps a b] 0 "overlap"
}

case "a small run passes a large one that waits" {
    set stamps [run_queued $::queue 1000 {a 800 b 900 c 150}]
    expect_equal [overlap $stamps a b] 0 "large runs overlap"
    expect_equal [overlap $stamps a c] 1 "small run waited"
}

case "a run larger than the budget still runs" {
    set stamps [run_queued $::queue 100 {a 600}]
    expect_equal [llength [dict get $stamps a]] 2 "stamps"
}

case "the command's exit status comes back" {
    expect_error {exec tclsh $::queue 10 sh -c {exit 3}} "*exited abnormally*"
    catch {exec tclsh $::queue 10 sh -c {exit 3}} message options
    expect_equal [lindex [dict get $options -errorcode] 2] 3 "status"
}

case "a garbled budget fails" {
    set ::env(NAGSKEW_MEMORY_MB) lots
    set failed [catch {exec tclsh $::queue 10 true} message]
    unset ::env(NAGSKEW_MEMORY_MB)
    expect_equal $failed 1 "failed"
    expect_equal [string match "*not a positive whole number*" $message] 1 "message"
}

case "no more runs than the cores run at once" {
    set ::env(NAGSKEW_CORES) 1
    set stamps [run_queued $::queue 1000 {a 100 b 100}]
    unset ::env(NAGSKEW_CORES)
    expect_equal [overlap $stamps a b] 0 "overlap"
}

case "two cores let two runs share them" {
    set ::env(NAGSKEW_CORES) 2
    set stamps [run_queued $::queue 1000 {a 100 b 100}]
    unset ::env(NAGSKEW_CORES)
    expect_equal [overlap $stamps a b] 1 "overlap"
}

case "a garbled core count fails" {
    set ::env(NAGSKEW_CORES) 0
    set failed [catch {exec tclsh $::queue 10 true} message]
    unset ::env(NAGSKEW_CORES)
    expect_equal $failed 1 "failed"
    expect_equal [string match "*NAGSKEW_CORES*not a positive whole number*" $message] 1 "message"
}

case "a small run leaves the last core to a first waiter that fits" {
    set folder [scratch_file queue_order_[clock microseconds]]
    file mkdir $folder
    set ::env(NAGSKEW_MEMORY_MB) 1000
    set ::env(NAGSKEW_MEMORY_DIR) $folder
    set ::env(NAGSKEW_CORES) 1
    foreach {name megabytes} {a 100 b 800 c 100} {
        set out [file join $folder $name.txt]
        exec tclsh $::queue $megabytes sh -c "date +%s%N > $out.part; sleep 1; date +%s%N >> $out.part; mv $out.part $out" &
        after 300
    }
    set deadline [expr {[clock seconds] + 30}]
    foreach name {a b c} {
        while {![file exists [file join $folder $name.txt]]} {
            if {[clock seconds] > $deadline} {
                error "run $name did not finish"
            }
            after 100
        }
    }
    unset ::env(NAGSKEW_MEMORY_MB) ::env(NAGSKEW_MEMORY_DIR) ::env(NAGSKEW_CORES)
    set starts [lmap name {a b c} {lindex [split [string trim [read_all [file join $folder $name.txt]]] \n] 0}]
    expect_equal [lsort -integer $starts] $starts "start order"
}

case "the core count ignores a bench's OpenMP thread limit" {
    set ::env(OMP_NUM_THREADS) 1
    set count [exec tclsh << "source [list $::queue]\nputs \[memory::cores\]"]
    unset ::env(OMP_NUM_THREADS)
    expect_equal $count [exec env -u OMP_NUM_THREADS nproc] "cores"
}
