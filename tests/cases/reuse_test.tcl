# Reuse of deck runs

source [file join $root scripts reuse.tcl]

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Cells file: a divider used by the deck, and a cell that it never uses
proc cells_text {{divider 1k} {spare 5k} {global ""}} {
    return "* cells\n$global.subckt half in out gnd\nxtop in out gnd leg\nr2 out gnd 1k\n.ends half\n.subckt leg a b c\nr1 a b $divider\n.ends leg\n.subckt spare a b\nr1 a b $spare\n.ends spare\n"
}

# A folder with its cells and a deck that divides 1 V and writes the result
proc make_run {name cells {deck_lines {}}} {
    set folder [scratch_file reuse_$name]
    file delete -force $folder
    write_text [file join $folder cells.spice] $cells
    set lines [list "* divider" ".include [file join $folder cells.spice]" "vin in 0 dc 1" "xhalf in out 0 half" \
        {*}$deck_lines ".control" "op" "print v(out)" "wrdata out.txt v(out)" ".endc" ".end"]
    write_text [file join $folder divider.sp] [join $lines \n]\n
    return [file join $folder divider.sp]
}

case "the same deck in another folder has the same key" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_key]
    set first [reuse::key [make_run one [cells_text]]]
    set second [reuse::key [make_run two [cells_text]]]
    expect_equal $second $first "key"
}

case "a change in a cell that the deck never reaches keeps the key" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_key]
    set first [reuse::key [make_run one [cells_text]]]
    set second [reuse::key [make_run two [cells_text 1k 7k]]]
    expect_equal $second $first "key"
}

case "a change in a nested cell, a global line or the deck changes the key" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_key]
    set first [reuse::key [make_run one [cells_text]]]
    set nested [reuse::key [make_run two [cells_text 2k]]]
    set global [reuse::key [make_run three [cells_text 1k 5k ".param unused=1\n"]]]
    set deck [reuse::key [make_run four [cells_text] {"rload out 0 10k"}]]
    expect_equal [llength [lsort -unique [list $first $nested $global $deck]]] 4 "distinct keys"
}

case "a relative include in the deck or a missing file fails" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_key]
    set deck [make_run one [cells_text]]
    write_text $deck "* divider\n.include cells.spice\nvin in 0 dc 1\n.end\n"
    expect_error {reuse::key $deck} "*relative path*"
    write_text $deck "* divider\n.include [file join [file dirname $deck] none.spice]\nvin in 0 dc 1\n.end\n"
    expect_error {reuse::key $deck} "*does not exist*"
}

case "a second run copies the first one's files" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_run]
    file delete -force $::env(NAGSKEW_REUSE_DIR)
    set first [make_run one [cells_text]]
    set second [make_run two [cells_text 1k 7k]]
    expect_equal [reuse::run $first 10] 0 "first run reused"
    expect_equal [reuse::run $second 10] 1 "second run reused"
    set wave [read_text [file join [file dirname $first] out.txt]]
    expect_near [lindex $wave end] 0.5 1e-9 "divided voltage"
    expect_equal [read_text [file join [file dirname $second] out.txt]] $wave "copied wave"
    expect_equal [file exists [file join [file dirname $second] divider.log]] 1 "copied log"
}

case "a failed run fails and keeps nothing" {
    set ::env(NAGSKEW_REUSE_DIR) [scratch_file reuse_store_fail]
    file delete -force $::env(NAGSKEW_REUSE_DIR)
    set deck [make_run bad [cells_text] {"xbad in out 0 missing"}]
    catch {reuse::run $deck 10}
    expect_error {reuse::run $deck 10} "*"
    set kept [glob -nocomplain -types d -directory $::env(NAGSKEW_REUSE_DIR) *]
    expect_equal [lsearch -all -inline -not $kept */keys] {} "kept runs"
}
