# Decks of the loop bench

source [file join $root scripts loop.tcl]

set ::env(SIGNOFF_HEADER) [file join $scratch header.spice]
set ::env(SIGNOFF_NETLIST) [file join $scratch cells.spice]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Words of the deck's single line that starts with a given word
proc deck_line {text first} {
    set found [regexp -all -inline -line "^[string map {. \\.} $first] .*\$" $text]
    if {[llength $found] != 1} {
        error "[llength $found] lines start with $first"
    }
    return [lindex $found 0]
}

case "the settling deck saves the nodes that it writes, and bridges the line and the echo" {
    puts "  loop: settling deck"
    set folder [file join $::scratch settle]
    file mkdir $folder
    set path [file join $folder settle.sp]
    loop::settle_deck $path 81 [dict create insertion_ps 600.0 step_ps 23.0 mirror_ps 2100.0] 40
    set text [read_text $path]
    set adac [regexp -all -inline {\w+} [deck_line $text adac]]
    foreach node {line_out echo mirror_out locked code8} {
        expect_equal [expr {$node in $adac}] 1 "$node bridged"
    }
    expect_equal [lrange [deck_line $text save] 1 end] [loop::settle_nodes] "saved nodes"
    set written [regexp -all -inline {v\((\w+)\)} [deck_line $text wrdata]]
    expect_equal [lmap {match node} $written {set node}] [loop::settle_nodes] "written nodes"
}

case "the transistor deck saves every supply that it measures" {
    puts "  loop: transistor decks, whole and cut"
    set folder [file join $::scratch transistor]
    file mkdir $folder
    foreach kept {64 16} {
        set path [file join $folder transistor$kept.sp]
        loop::transistor_deck $path 81 59 16 $kept
        set text [read_text $path]
        set saved [lrange [deck_line $text save] 1 end]
        set measured [regexp -all -inline -line {^meas tran current_(\w+) } $text]
        expect_equal [expr {[llength $measured] > 10}] 1 "supplies measured"
        foreach {match source} $measured {
            expect_equal [expr {"$source#branch" in $saved}] 1 "$source saved"
        }
        foreach node $loop::recorded {
            expect_equal [expr {$node in $saved}] 1 "$node saved"
        }
        set short [expr {$kept < 64}]
        expect_equal [regexp -line {^xcdl .* cdl_short$} $text] $short "cut cdl with $kept units"
        expect_equal [regexp -line {^xmirror .* mirror_short$} $text] $short "cut mirror with $kept units"
    }
}
