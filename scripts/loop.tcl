# Transistor loop bench

set root [file normalize [file dirname [file dirname [info script]]]]
# Name the namespace first, since calib.tcl and blocks.tcl load this file when run alone
namespace eval loop {}
source [file join $root scripts measure.tcl]
if {![namespace exists ::calib]} {
    source [file join $root scripts calib.tcl]
}
if {![namespace exists ::blocks]} {
    source [file join $root scripts blocks.tcl]
}
if {![namespace exists ::settle]} {
    source [file join $root scripts settle.tcl]
}

namespace eval loop {
    variable root
    variable period 1.25e-9
    # Segments for at least 600 ps of channel at this corner
    variable segments [calib::channel_segments [expr {[info exists ::env(SIGNOFF_PROCESS)] ? $::env(SIGNOFF_PROCESS) : "tt"}]]
    variable units 64
    # Quarter taps from the capture's leading edge to the mirror code
    # The leading edge is the last tap that the pulse passed before the stop, so
    # it truncates the round trip by half a tap on average. Half of that is one
    # quarter tap of the held code. The pre-delay's 2P taps cancel the mirror's
    # own insertion, and the capture flops take both polarities with equal setup.
    variable hold_offset 1
    # Fine steps between the estimated lock code and the preset
    variable preset_error 3
    # Coarse window in fine codes, units 6 to 57
    variable code_low 48
    variable code_high 456
    # Transistor probes of the loop delay before the settling run
    variable probes 3
    variable probe_cycles 8
    # Loop delay outside the two codes, in taps: refbuf, the insertion of cdl
    # and mirror, the mirror's input mux and fbbuf. It only places the first
    # probe, and the probes correct it.
    variable insertion_taps 17.5
    # Time steps a period in the transistor decks
    # At ff_n40C_1v89 a cap of a fiftieth of a period left nearly every time
    # point of the line at the Newton iteration limit. A hundredth took half
    # the CPU there and 12% more at typical, in runs of the cdl alone.
    variable steps 100
    # Reference cycles of the settling run and of its final window
    # The search decides once in 24 reference cycles and declares lock at 8
    # reversals within 16 decisions. Where the lock point lies on a code, the
    # dither can span three codes and reverse at every other decision, so the
    # run covers the preset's steps, one more, 16 decisions for the reversals,
    # one spare decision and the window.
    variable decision_cycles 24
    variable window_cycles 48
    variable cycles [expr {$decision_cycles * ($preset_error + 1 + 2 * 8 + 1) + $window_cycles}]
    # Reference cycles of the transistor run, lead-in included
    variable transistor_cycles 16
    # Nodes that the transistor decks record
    variable recorded {clk_ref clk_die2 ref fb early clk8 line_out mirror_out}
    # Delay of each event-driven gate in the behavioural line
    variable gate 1e-12
    # Peak memory of the calibration and the whole transistor loop, in MB
    variable calib_mb 3200
    variable loop_mb 9800
    # Memory of one unit of both lines with its capture flop, in MB, and the
    # units that a cut line keeps past the furthest turn
    variable unit_mb 100
    variable spare_units 4
    # Seeds of the model's phase step, whose counts are averaged
    variable model_seeds {1 2 3 4 5 6 7 8}
    # Peak memory of the quiet units' deck, in MB
    variable quiet_mb 600
    # Quiet units' run: 30 ms from reset, then the draw over 0.3 ms, with a
    # step cap of 100 us once nothing switches
    variable quiet_hold 30e-3
    variable quiet_window 0.3e-3
    variable quiet_step 100e-6
    # Times at which the quiet deck reads the selects, with their labels
    variable quiet_reads {10us 10e-6 100us 100e-6 10ms 10e-3 30ms 30e-3}
    # Block measurement running beside the transistor decks, for the model
    variable blocks_job ""
    variable blocks_folder ""
    # Script that prints the logic's power at a corner
    variable logic_power_script scripts/logic_power.tcl
}
set loop::root $root

proc loop::env {name {default ""}} {
    if {[info exists ::env($name)]} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "loop: $name is not set; run this bench through signoff"
    }
    return $default
}

proc loop::say {text} {
    puts stderr "loop: $text"
    flush stderr
}

# Run one deck and return its log, failing on any ngspice error
proc loop::spice {deck {megabytes 0}} {
    return [calib::spice $deck [expr {$megabytes ? [queue $megabytes] : {}}]]
}

# Command words that queue a run for its memory
# A whole transistor loop needs about 9.3 GB and the calibration 5.1 GB,
# while sign-off starts one bench run a core.
proc loop::queue {megabytes} {
    variable root
    return [list tclsh [file join $root scripts memory.tcl] $megabytes]
}

interp alias {} loop::print_usage {} measure::print_usage

# Call a logic command-line tool and return its name = value lines
proc loop::logic {tool args} {
    variable root
    set image [file join $root build $tool.vvp]
    if {![file exists $image]} {
        error "$image is missing; run make first"
    }
    set text [exec vvp -n $image {*}$args]
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+) = (\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Expand a hex word into a list of bits, bit 0 first
proc loop::bits {hex count} {
    set bits {}
    set hex [string trimleft $hex 0x]
    set digits [split [string reverse [format %0*s [expr {($count + 3) / 4}] $hex]] ""]
    foreach digit $digits {
        scan $digit %x value
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend bits [expr {($value >> $bit) & 1}]
        }
    }
    return [lrange $bits 0 [expr {$count - 1}]]
}

# Tie nodes holding one code of the line
proc loop::code_ties {code} {
    set map [logic codemap_cli +code=$code +idle_up=1]
    set ties [dict create turn_a [bits [dict get $map turn_a] 64] turn_b [bits [dict get $map turn_b] 64] \
        weight [bits [dict get $map weight] 8]]
    set nodes {}
    foreach name {turn_a turn_b} {
        foreach bit [dict get $ties $name] {
            lappend nodes [expr {$bit ? "vpwr" : "0"}]
        }
    }
    foreach bit [dict get $ties weight] {
        lappend nodes [expr {$bit ? "vpwr" : "0"}]
    }
    return $nodes
}

# Enable nodes of a line's 16 forward groups, as the controller drives them
# The groups are those of every code given, so a walk gets the union of its
# codes. The word capture enables every group, as the sequencer does while
# the mirror captures.
proc loop::enable_ties {codes {high vpwr} {low 0}} {
    if {$codes eq "capture"} {
        return [lrepeat 16 $high]
    }
    if {[llength $codes] == 0} {
        error "enable_ties: no code given"
    }
    set groups [lrepeat 16 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 511} {
            error "enable_ties: \"$code\" is not a line code"
        }
        set map [logic codemap_cli +code=$code +idle_up=1]
        if {![dict exists $map enable]} {
            error "enable_ties: the code map printed no enable for code $code"
        }
        set groups [lmap held $groups bit [bits [dict get $map enable] 16] {expr {$held | $bit}}]
    }
    return [lmap bit $groups {expr {$bit ? $high : $low}}]
}

proc loop::numbered {prefix count} {
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        lappend names $prefix$index
    }
    return $names
}

# Corner's models and netlist, then the parents of the leaf cells
proc loop::include_lines {{cells {line cdl mirror predly}}} {
    variable root
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach cell $cells {
        lappend lines ".include [file join $root cells $cell.spice]"
    }
    return $lines
}

# Die 1, die 2 and the channel's repeaters on supplies of their own
proc loop::supply_lines {} {
    return [list "vsupply vpwr 0 {vdd}" "vsupply2 vpwr2 0 {vdd2}" "vrepeat vrep 0 {vdd}"]
}

proc loop::header_lines {{short ""}} {
    set includes [expr {$short eq "" ? [include_lines] : [concat [include_lines predly] [list ".include $short"]]}]
    return [concat $includes [list ".options method=trap klu"] [supply_lines]]
}

# Reference through a 100 ohm source into refbuf
# The default source has 50 ps edges at the loop's period.
proc loop::reference_lines {{source ""}} {
    variable period
    if {$source eq ""} {
        set half [expr {$period / 2 - 50e-12}]
        set source "vsource source 0 pulse(0 {vdd} 0.2n 50p 50p $half $period)"
    }
    return [list $source "rsource source clk_ref 100" "xrefbuf clk_ref ref vpwr 0 refbuf"]
}

# Mirror held at a code, fed by the cdl output, and fbbuf into the detector
proc loop::mirror_lines {hold {kept 64}} {
    variable units
    set cell [expr {$kept < $units ? "mirror_short" : "mirror"}]
    set outputs [concat [numbered mq $kept] [lrepeat [expr {$units - $kept}] 0]]
    return [list \
        "xmirror line_out 0 chan_rx 0 rst_b [code_ties $hold] [enable_ties $hold] mirror_out $outputs vpwr 0 $cell" \
        {*}[fbbuf_lines]]
}

# fbbuf with copies of refbuf's loads, so the two buffers match
proc loop::fbbuf_lines {} {
    return [list \
        "xfbbuf mirror_out fb vpwr 0 refbuf" \
        "xpd ref fb early vpwr 0 pd" \
        "xfbload_line fb fbload_fout vpwr fbload_ra vpwr fbload_rb 0 0 vpwr fbload_tap vpwr 0 ldu" \
        "xfbload_div fb 0 fbload_clk8 vpwr 0 div8"]
}

# Channel from the driver to die 2, with the return twin and its turn control
proc loop::channel_lines {} {
    variable segments
    set lines [list "xtxdrv line_out pg_pulse vpwr 0 chan0 chan_rx vpwr 0 txdrv"]
    for {set segment 1} {$segment <= $segments} {incr segment} {
        lappend lines "xchseg$segment chan[expr {$segment - 1}] chan$segment dir vrep vpwr 0 chseg"
    }
    set die2 [die2_lines chan$segments rst2_b]
    lappend lines {*}[lrange $die2 0 end-1] "vreset2 rst2_b 0 pwl(0 0 15n 0 15.1n {vdd2})" [lindex $die2 end]
    return $lines
}

# Die 2 on the channel's far end: forward path into its load, return twin and turn control
proc loop::die2_lines {channel reset} {
    return [list \
        "xrx2 $channel die2_rx vpwr2 0 rx2" \
        "xdly2 die2_rx die2_fwd vpwr2 0 dly2" \
        "xobuf die2_fwd clk_die2 vpwr2 0 obuf" \
        "xload clk_die2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85" \
        "xdly2r die2_fwd die2_ret vpwr2 0 dly2r" \
        "xtx2 die2_ret die2_oe $channel vpwr2 0 tx2" \
        "xturn2 $reset die2_rx die2_oe vpwr2 0 turn2"]
}

# Blocks that idle during the loop but draw power
proc loop::idle_lines {} {
    return [list \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "xwdring vpwr ring_clk vpwr 0 wdring" \
        "xpg ref 0 pg_pulse dir vpwr 0 pg" \
        "xpredly 0 predly_out vpwr 0 predly"]
}

# Link a logic image into the run folder under a lower-case name
# ngspice lowers the case of the whole .model line, so d_cosim is given a
# name relative to the run folder.
proc loop::link_image {folder name} {
    variable root
    set image [file join $root build $name.vvp]
    if {![file exists $image]} {
        error "$image is missing; run make first"
    }
    set link [file join $folder $name.vvp]
    file delete $link
    file link -symbolic $link $image
    return $name.vvp
}

# Event-driven delay of a fixed length, as buffers shorter than half a period
proc loop::delay_chain {name from to seconds} {
    set count [expr {max(1, int(ceil($seconds / 300e-12)))}]
    set each [expr {$seconds / $count}]
    set lines [list ".model ${name}_buffer d_buffer(rise_delay=$each fall_delay=$each input_load=0)"]
    set node $from
    for {set index 1} {$index <= $count} {incr index} {
        set next [expr {$index == $count ? $to : "${name}_$index"}]
        lappend lines "a${name}_$index $node $next ${name}_buffer"
        set node $next
    }
    return $lines
}

# Behavioural cdl and mirror: binary-weighted stages selected by the code bits
# Each stage adds one and and one or gate (2 ps) on both paths, which the
# insertion takes back.
proc loop::behavioural_lines {fit} {
    variable gate
    set step [expr {[dict get $fit step_ps] * 1e-12}]
    set lines [list \
        ".model gate_and d_and(rise_delay=$gate fall_delay=$gate input_load=0)" \
        ".model gate_or d_or(rise_delay=$gate fall_delay=$gate input_load=0)" \
        ".model gate_not d_inverter(rise_delay=$gate fall_delay=$gate input_load=0)"]
    set fixed [expr {[dict get $fit insertion_ps] * 1e-12 - 18 * $gate}]
    lappend lines {*}[delay_chain insertion d_ref d_stage0 $fixed]
    for {set bit 0} {$bit < 9} {incr bit} {
        set next [expr {$bit == 8 ? "d_line" : "d_stage[expr {$bit + 1}]"}]
        lappend lines {*}[delay_chain late$bit d_stage$bit d_late$bit [expr {(1 << $bit) * $step}]] \
            "anot$bit d_code$bit d_code${bit}_n gate_not" \
            "aslow$bit \[d_late$bit d_code$bit\] d_slow$bit gate_and" \
            "afast$bit \[d_stage$bit d_code${bit}_n\] d_fast$bit gate_and" \
            "amerge$bit \[d_slow$bit d_fast$bit\] $next gate_or"
    }
    lappend lines {*}[delay_chain mirror d_line d_mirror [expr {[dict get $fit mirror_ps] * 1e-12}]]
    return $lines
}

# Settling run: behavioural cdl and mirror, transistors around the detector
proc loop::settle_deck {path preset fit cycles} {
    variable period
    variable units
    set stop [expr {($cycles + 0.5) * $period}]
    set step [expr {$period / 50}]
    set image [link_image [file dirname $path] bbctl_cosim]
    set outputs [concat locked [lreverse [numbered code 9]] [lreverse [numbered w 8]] \
        [lreverse [numbered tb $units]] [lreverse [numbered ta $units]]]
    set digital [lmap node $outputs {string cat d_ $node}]
    set lines [list "* nagskew settling run from code $preset" {*}[header_lines] {*}[reference_lines]]
    lappend lines \
        "vreset rst_b 0 pwl(0 0 2n 0 2.1n {vdd})" \
        {*}[fbbuf_lines] \
        "xdiv8 ref rst_b clk8 vpwr 0 div8" \
        "xrefload_line ref refload_fout vpwr refload_ra vpwr refload_rb 0 0 vpwr refload_tap vpwr 0 ldu" \
        "aadc \[ref clk8 rst_b early\] \[d_ref d_clk8 d_rst_b d_early\] adc_logic" \
        ".model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)" \
        "acontrol \[d_clk8 d_rst_b d_early\] \[$digital\] controller" \
        ".model controller d_cosim(simulation=\"ivlng\" delay=1p sim_args=\[\"$image\" \"+preset=$preset\"\])" \
        {*}[behavioural_lines $fit] \
        "aecho d_ref d_echo gate_and_echo" \
        ".model gate_and_echo d_buffer(rise_delay=1p fall_delay=1p input_load=0)" \
        "adac \[d_line d_mirror d_echo d_locked [lmap bit [numbered code 9] {string cat d_ $bit}]\] \[line_out mirror_out echo locked [numbered code 9]\] dac_logic" \
        ".model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)" \
        ".tran $step $stop 0 $step uic" \
        ".control" "set xtrtol=$settle::trtol" "save [settle_nodes]" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node [settle_nodes] {string cat v($node)}]" \
        ".endc" ".end"
    write_file $path $lines
}

# Transistor run at a fixed code, every block on transistors
proc loop::transistor_deck {path code hold cycles {kept 64}} {
    variable period
    variable steps
    variable recorded
    variable units
    set stop [expr {($cycles + 0.5) * $period}]
    set step [expr {$period / $steps}]
    set window_start [expr {$stop - 8 * $period}]
    set short ""
    set cdl cdl
    if {$kept < $units} {
        set short [file join [file dirname $path] short_cells.spice]
        blocks::short_cells $short $kept
        set cdl cdl_short
    }
    set lines [list "* nagskew transistor loop at code $code, $kept units" {*}[header_lines $short] {*}[reference_lines]]
    lappend lines \
        "vreset rst_b 0 pwl(0 0 0.1n 0 0.15n {vdd})" \
        "xcdl ref rst_b [code_ties $code] [enable_ties $code] line_out vpwr 0 $cdl" \
        {*}[mirror_lines $hold $kept] {*}[channel_lines] {*}[idle_lines]
    lassign [split_supplies $lines] lines supplies

    # Keep only the recorded nodes and the measured supply currents in memory
    lappend lines \
        ".tran $step $stop 0 $step uic" \
        ".control" "save $recorded [lmap source $supplies {string cat $source#branch}]" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node $recorded {string cat v($node)}]"
    foreach source $supplies {
        lappend lines "meas tran current_$source avg i($source) from=$window_start to=$stop"
    }
    lappend lines ".endc" ".end"
    write_file $path $lines
}

# Give every instance on vpwr or vpwr2 a supply source of its own
# Returns the new lines and the names of the sources. A tie to vpwr inside
# an instance goes to its own supply too, which draws no current.
proc loop::split_supplies {lines} {
    set split {}
    set sources {}
    foreach line $lines {
        set tokens [split $line]
        set instance [lindex $tokens 0]
        if {![string match -nocase x* $instance] || ([lsearch -exact $tokens vpwr] < 0 && [lsearch -exact $tokens vpwr2] < 0)} {
            lappend split $line
            continue
        }
        set name [string range $instance 1 end]
        set die1 [lsearch -exact $tokens vpwr]
        set die2 [lsearch -exact $tokens vpwr2]
        if {$die1 >= 0 && $die2 >= 0} {
            error "instance $instance sits on both dies' supplies"
        }
        if {$die1 >= 0} {
            lappend split "vsup1_$name vpwr_$name 0 {vdd}" [join [lmap token $tokens {expr {$token eq "vpwr" ? "vpwr_$name" : $token}}]]
            lappend sources vsup1_$name
        } else {
            lappend split "vsup2_$name vpwr2_$name 0 {vdd2}" [join [lmap token $tokens {expr {$token eq "vpwr2" ? "vpwr2_$name" : $token}}]]
            lappend sources vsup2_$name
        }
    }
    return [list [lmap line $split {string trimright $line}] $sources]
}

proc loop::write_file {path lines} {
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Code as the controller drives it, from its dac outputs
proc loop::code_at {signals index level} {
    set code 0
    for {set bit 0} {$bit < 9} {incr bit} {
        if {[lindex [dict get $signals code$bit value] $index] > $level} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Phase of fb against ref on transistors, with the cdl held at a code
# The whole loop deck runs, so the cdl drives txdrv and the mirror as in the
# loop, and the mirror sits at its hold code.
proc loop::probe_loop {folder code hold} {
    variable period
    variable probe_cycles
    variable units
    set level [expr {[env SIGNOFF_VDD] / 2.0}]
    set deck [file join $folder probe$code.sp]
    set kept [probe_units [list $code $hold]]
    transistor_deck $deck $code $hold $probe_cycles $kept
    set log [spice $deck [expr {$loop::loop_mb - ($units - $kept) * $loop::unit_mb}]]
    puts "probe_units = $kept"
    set signals [measure::read_wrdata [file rootname $deck].txt $loop::recorded]
    set phases [measure::phase_errors [dict get $signals ref] [dict get $signals fb] $level $period]
    set from [expr {($probe_cycles - 3.5) * $period}]
    if {[llength [measure::window $phases $from]] < 2} {
        error "the probe at code $code gave fewer than two fb edges after [format %.3g $from] s"
    }
    return [list [expr {[measure::mean_phase $phases $period $from] * 1e12}] $log]
}

# Units kept of the cdl and the mirror, cut past the furthest turn of either
proc loop::probe_units {codes} {
    variable units
    set furthest 0
    foreach code $codes {
        set map [logic codemap_cli +code=$code +idle_up=1]
        foreach name {turn_a turn_b} {
            foreach unit [turns [bits [dict get $map $name] $units]] {
                set furthest [expr {max($furthest, $unit)}]
            }
        }
    }
    return [cut_units $furthest]
}

# Units kept of a line cut past its furthest turn, or the whole line
# Beyond the turn only the forward chain switches and the return inputs are
# static, so a few spare units past it keep the output's timing. The count is
# even, as the short cells need, and a cut near the end keeps the whole line.
proc loop::cut_units {furthest {spares ""}} {
    variable units
    variable spare_units
    if {$spares eq ""} {
        set spares $spare_units
    }
    set kept [expr {$furthest + 1 + $spares}]
    incr kept [expr {$kept % 2}]
    return [expr {$kept + $spares >= $units ? $units : $kept}]
}

# Units kept in the transistor run: the probes' cut, extended to the end of
# every forward group that either line enables
# The power figures add the draw of the units past the cut from the quiet
# units' deck, which holds every unit with its forward enable low. A cut
# inside an enabled group would drop units that still switch.
proc loop::transistor_units {codes} {
    variable units
    set kept [probe_units $codes]
    foreach code $codes {
        set map [logic codemap_cli +code=$code +idle_up=1]
        if {![dict exists $map enable]} {
            error "transistor_units: the code map printed no enable for code $code"
        }
        set groups [lsearch -all -exact [bits [dict get $map enable] 16] 1]
        if {[llength $groups] == 0} {
            error "transistor_units: code $code enables no forward group"
        }
        set kept [expr {max($kept, 4 * ([lindex $groups end] + 1))}]
    }
    return [expr {$kept + $loop::spare_units >= $units ? $units : $kept}]
}

# Unit of each set turn bit
proc loop::turns {bits} {
    set found {}
    set index 0
    foreach bit $bits {
        if {$bit} {
            lappend found $index
        }
        incr index
    }
    return $found
}

# Lowest code in the coarse window that makes the loop delay a whole number of
# periods, from the delay in ps at a probe code and the step in ps a code
proc loop::lock_code {probe delay step} {
    variable period
    variable code_low
    variable code_high
    for {set periods -64} {$periods < 64} {incr periods} {
        set code [expr {round($probe + ($periods * $period * 1e12 - $delay) / $step)}]
        if {$code >= $code_low} {
            break
        }
    }
    if {$code < $code_low || $code > $code_high} {
        error "no code from $code_low to $code_high gives a whole number of periods"
    }
    return $code
}

# Mean delay from each edge of one signal to the next edge of another
proc loop::mean_delay {signals from to level start} {
    set pairs [measure::edge_delays [dict get $signals $from] [dict get $signals $to] $level next]
    return [dict get [measure::summary $pairs $start] mean]
}

# Calibrate on transistors and fit the behavioural line to the result
proc loop::calibrate {folder} {
    variable segments
    variable hold_offset
    set calib::launcher [queue $loop::calib_mb]
    set result [calib::run $segments [env SIGNOFF_HEADER] [env SIGNOFF_NETLIST] [file join $folder calib.sp]]
    set decoded [logic capdec_cli +word=[dict get $result word] +offset=$hold_offset]
    puts "calib_segments = $segments"
    puts "calib_channel_ps = [dict get $result channel_ps]"
    return [dict merge $result $decoded]
}

# Run the settling deck and read its waveforms
proc loop::settle {folder name preset fit cycles} {
    set deck [file join $folder $name.sp]
    settle_deck $deck $preset $fit $cycles
    set log [spice $deck]
    if {![regexp "bbctl_cosim: preset $preset\\y" $log]} {
        error "the co-simulated logic of $name did not start with preset $preset"
    }
    return [dict create signals [measure::read_wrdata [file rootname $deck].txt [settle_nodes]] log $log]
}

# Nodes that the settling deck records
proc loop::settle_nodes {} {
    return [concat clk_ref ref fb echo line_out mirror_out locked clk8 rst_b [numbered code 9]]
}

# Code held by the controller in a window, from its monitored outputs
proc loop::codes {signals from level} {
    set times [dict get $signals code0 time]
    set codes {}
    for {set index 0} {$index < [llength $times]} {incr index 25} {
        if {[lindex $times $index] >= $from} {
            lappend codes [code_at $signals $index $level]
        }
    }
    return $codes
}

proc loop::main {} {
    start_blocks [file join [env SIGNOFF_DIR] blocks]
    if {[catch run message options]} {
        variable blocks_job
        if {$blocks_job ne ""} {
            say "waiting for the block measurement to end"
            catch finish_blocks
        }
        if {$settle::job ne ""} {
            say "waiting for the transistor settling run to end"
            catch {close $settle::job}
        }
        return -options $options $message
    }
}

proc loop::run {} {
    variable period
    variable window_cycles
    set started [clock milliseconds]
    set folder [env SIGNOFF_DIR]
    set vdd [env SIGNOFF_VDD]
    set vdd2 [env SIGNOFF_VDD2]
    set level [expr {$vdd / 2.0}]
    set level2 [expr {$vdd2 / 2.0}]
    set cycles [env NAGSKEW_SETTLE_CYCLES $loop::cycles]

    # Calibrate on transistors
    say "calibrating with $loop::segments segments"
    set calibration [calibrate $folder]
    foreach name {n cal_fail hold tap_ps round_trip_ps w_ps d_ps turn_margin_ps die2_residual_ps} {
        puts "calib_$name = [dict get $calibration $name]"
    }
    # A calibration copied from the model bench's run cost this run nothing
    if {[dict get $calibration reused]} {
        measure::print_cost calib 0 0
    } else {
        set handle [open [file join $folder calib.log]]
        print_usage calib [read $handle]
        close $handle
    }
    if {[dict get $calibration cal_fail]} {
        puts "locked = 0"
        error "calibration failed, so the loop was not run"
    }
    set hold [dict get $calibration hold]
    set tap [dict get $calibration tap_ps]
    set step [expr {$tap / 4.0}]

    # Start the behavioural cdl and mirror from the tap, then pin them below
    set fit [dict create insertion_ps [expr {8 * $tap}] step_ps $step mirror_ps [expr {8 * $tap + $hold * $step}]]

    # Measure the bridges and the model's loop delay at a middle code
    say "measuring the loop delay of the settling deck"
    set probe 240
    set run [settle $folder probe $probe $fit 16]
    set signals [dict get $run signals]
    set from [expr {6 * $period}]
    set bridge [expr {[mean_delay $signals ref echo $level $from] * 1e12}]
    set model_delay [expr {[mean_delay $signals ref fb $level $from] * 1e12}]
    puts "settle_bridge_ps = [format %.1f $bridge]"

    # Find the lock code on transistors. The first probe sits where the
    # insertion in taps puts the lock, and a probe whose lock code lies within
    # half a coarse step is the last one.
    set code [lock_code 0 [expr {$loop::insertion_taps * $tap + $hold * $step}] $step]
    for {set count 1} {$count <= $loop::probes} {incr count} {
        say "probing the transistor loop at code $code"
        lassign [probe_loop $folder $code $hold] residual log
        puts "probe${count}_code = $code"
        puts "probe${count}_fb_ps = [format %.1f $residual]"
        print_usage probe$count $log
        set target [lock_code $code $residual $step]
        if {abs($target - $code) <= 4 || $count == $loop::probes} {
            break
        }
        set code $target
    }

    # Pin the model to the last probe: the same loop delay, modulo a period,
    # at the same code
    set model_at_code [expr {$model_delay + ($code - $probe) * $step}]
    set shift [expr {[measure::fold_phase [expr {($residual - $model_at_code) * 1e-12}] $period] * 1e12}]
    set insertion [expr {[dict get $fit insertion_ps] + $shift}]
    while {$insertion < 50} {
        set insertion [expr {$insertion + $period * 1e12}]
    }
    dict set fit insertion_ps $insertion
    set preset [expr {$target - $loop::preset_error}]
    puts "lock_code_estimate = $target"
    puts "preset_code = $preset"

    # Start the transistor settling run beside the behavioural one, where asked
    set stepped ""
    if {[env NAGSKEW_TRANSISTOR_SETTLE 0]} {
        set stepped [settle::start $folder $code $residual $step $target $hold]
    }

    # Settle from a few codes off lock
    say "settling for $cycles reference cycles from code $preset"
    puts "settle_cycles = $cycles"
    set run [settle $folder settle $preset $fit $cycles]
    set signals [dict get $run signals]
    print_usage settle [dict get $run log]
    set stop [expr {($cycles + 0.5) * $period}]
    set window [expr {$stop - $window_cycles * $period}]
    set rises [measure::crossings [dict get $signals locked] $level rise]
    set falls [measure::crossings [dict get $signals locked] $level fall]
    set settled 0
    if {[llength $rises]} {
        set first [lindex $rises 0]
        set later [lmap fall $falls {expr {$fall > $first ? $fall : [continue]}}]
        set settled [expr {[llength $later] == 0 && $first < $window}]
        puts "lock_ref_cycles = [format %.0f [expr {$first / $period}]]"
    }
    puts "settle_locked = $settled"
    set codes [codes $signals $window $level]
    set upper [tcl::mathfunc::max {*}$codes]
    puts "settle_code_low = [tcl::mathfunc::min {*}$codes]"
    puts "settle_code_high = $upper"
    write_trace [file join $folder trace.csv] $signals $level

    # Start the transistor loop at the upper code of the dither
    set kept [transistor_units [list $upper $hold]]
    say "running ten reference cycles on transistors at code $upper with $kept units of each line"
    set deck [file join $folder transistor.sp]
    transistor_deck $deck $upper $hold $loop::transistor_cycles $kept
    set log [spice $deck [expr {$loop::loop_mb - ($loop::units - $kept) * $loop::unit_mb}]]
    puts "transistor_units = $kept"
    print_usage transistor $log

    # Measure the static draw of the units past the cut
    set quiet [dict create]
    if {$kept < $loop::units} {
        say "measuring the static draw of the [expr {$loop::units - $kept}] quiet units of each line past the cut"
        set quiet_path [file join $folder quiet.sp]
        quiet_deck $quiet_path
        set quiet_log [spice $quiet_path $loop::quiet_mb]
        print_usage quiet $quiet_log
        set quiet [quiet_figures $quiet_log $vdd $kept]
    }
    transistor_figures $deck $log $step $settled $vdd $vdd2 $kept $quiet

    # Compare the model's phase step with the settling run
    say "comparing the model's phase step with the settling run (behavioural cdl and mirror fitted to the\
        transistor probes, transistors around the detector, the controller co-simulated)"
    set parameters [finish_blocks]
    print_predictions $parameters $calibration $code $residual
    compare $parameters $signals $level $preset [dict get $calibration channel_ps]
    if {$stepped ne ""} {
        say "waiting for the transistor settling run"
        settle::finish $stepped $parameters [dict get $calibration channel_ps] $level
    }
    puts "bench_wall_s = [expr {([clock milliseconds] - $started) / 1000}]"
}

# Figures of the transistor run: count, sign, static phase error and power
proc loop::transistor_figures {deck log step settled vdd vdd2 kept quiet} {
    variable period
    variable transistor_cycles
    set level [expr {$vdd / 2.0}]
    set signals [measure::read_wrdata [file rootname $deck].txt $loop::recorded]

    # Judge the last ten reference cycles, after fb has come through the mirror
    set from [expr {($transistor_cycles - 9.5) * $period}]

    # Count: div8 toggles every four reference cycles, and fb sits within a
    # few fine steps of ref, so the loop holds the settling run's lock point
    set toggles [lmap toggle [measure::crossings [dict get $signals clk8] $level both] {
        expr {$toggle > 2 * $period ? $toggle : [continue]}
    }]
    set spans [lmap first [lrange $toggles 0 end-1] second [lrange $toggles 1 end] {expr {($second - $first) / $period}}]
    set divider_ok [expr {[llength $spans] >= 2}]
    foreach span $spans {
        if {abs($span - 4) > 0.2} {
            set divider_ok 0
        }
    }
    set residual [expr {[measure::mean_phase [measure::phase_errors [dict get $signals ref] [dict get $signals fb] $level $period] $period $from] * 1e12}]
    set count_ok [expr {$divider_ok && abs($residual) < 4 * $step}]
    puts "transistor_divider_ok = $divider_ok"
    puts "transistor_count_ok = $count_ok"

    # Sign: the detector asks for less delay when fb is late, and more when early
    set phases [measure::phase_errors [dict get $signals ref] [dict get $signals fb] $level $period]
    set agree 0
    set judged 0
    set early [dict get $signals early]
    foreach pair $phases {
        lassign $pair time phase
        if {$time < $from || abs($phase) < 2e-12 || $time + 0.6 * $period > [lindex [dict get $early time] end]} {
            continue
        }
        incr judged
        set sample [measure::value_at $early [expr {$time + 0.6 * $period}]]
        if {($sample > $level) == ($phase < 0)} {
            incr agree
        }
    }
    set sign_ok [expr {$judged >= 5 && $agree == $judged}]
    puts "transistor_sign_ok = $sign_ok"
    puts "detector_residual_ps = [format %.1f $residual]"
    puts "locked = [expr {$settled && $count_ok && $sign_ok}]"

    # Static phase error: die 2 against the reference pin on transistors at the
    # upper dither code, plus one fine step for the lower one
    set errors {}
    foreach pair [measure::edge_delays [dict get $signals clk_ref] [dict get $signals clk_die2] $level nearest] {
        lassign $pair time delay
        if {$time >= $from} {
            lappend errors [list $time [measure::fold_phase $delay $period]]
        }
    }
    set worst [expr {abs([dict get [measure::summary $errors] worst]) * 1e12}]
    puts "die2_error_ps = [format %.1f [expr {[dict get [measure::summary $errors] mean] * 1e12}]]"
    puts "static_phase_error_ps = [format %.1f [expr {$worst + $step}]]"

    # Power by block over the last eight cycles, with the quiet units added
    set cut [expr {$kept < $loop::units}]
    set figures [power_figures $log $vdd $vdd2 $cut]
    if {$cut} {
        set figures [add_quiet $figures $quiet]
    }
    dict for {name value} $figures {
        puts "${name} = [format [power_format $name] $value]"
    }
    set logic [logic_power [file join [file dirname $deck] logic_power]]
    puts "power_logic_mw = [format %.3f $logic]"
    puts "power_mw = [format %.2f [expr {[dict get $figures power_die1_mw] + [dict get $figures power_die2_mw] + $logic}]]"

    # Sampling margins of early at the controller's clock
    set margins [sampling_margins [dict get $signals clk8] [dict get $signals early] [dict get $signals ref] $level $from]
    set setup [dict get $margins setup]
    set hold [dict get $margins hold]
    puts "early_edges = [dict get $margins edges]"
    puts "early_delay_min_ps = [format %.1f [expr {[dict get $margins fastest] * 1e12}]]"
    puts "early_delay_max_ps = [format %.1f [expr {[dict get $margins slowest] * 1e12}]]"
    puts "early_setup_ps = [format %.1f [expr {$setup * 1e12}]]"
    puts "early_hold_ps = [format %.1f [expr {$hold * 1e12}]]"
    puts "early_margin_pct = [format %.1f [expr {100.0 * min($setup, $hold) / $period}]]"
}

# Power of each block and each die in mW, from a transistor log's supply measures
# The channel segments are the bench's, so they stay out of the dies' sums.
# With the lines cut, cdl and mirror lack the static draw of their quiet
# units, so they and die 1 take names that say so.
proc loop::power_figures {log vdd vdd2 cut} {
    set suffix [expr {$cut ? "_cut" : ""}]
    set figures [dict create]
    set sums [dict create die1 0.0 die2 0.0 channel 0.0]
    foreach {match die name current} [regexp -all -inline -nocase -line {^current_vsup([12])_(\w+)\s*=\s*(\S+)} $log] {
        if {![string is double -strict $current]} {
            error "the supply measure of $name reads \"$current\""
        }
        set power [expr {-$current * ($die == 1 ? $vdd : $vdd2) * 1e3}]
        set label [expr {$name in {cdl mirror} ? "$name$suffix" : $name}]
        if {[dict exists $figures power_${label}_mw]} {
            error "the supply measure of $name appears twice"
        }
        dict set figures power_${label}_mw $power
        set sum [expr {[string match chseg* $name] ? "channel" : "die$die"}]
        dict set sums $sum [expr {[dict get $sums $sum] + $power}]
    }
    if {[dict size $figures] == 0} {
        error "the supply measures are missing from the transistor log"
    }
    foreach name {cdl mirror} {
        if {![dict exists $figures power_$name${suffix}_mw]} {
            error "the supply measure of $name is missing from the transistor log"
        }
    }
    dict set figures power_channel_mw [dict get $sums channel]
    dict set figures power_die1${suffix}_mw [dict get $sums die1]
    dict set figures power_die2_mw [dict get $sums die2]
    return $figures
}

# Printed digits of a power figure
# The quiet units draw well under a microwatt at typical, so they keep more digits.
proc loop::power_format {name} {
    if {[string match power_die* $name]} {
        return %.2f
    }
    return [expr {[string match *_quiet_mw $name] ? "%.6f" : "%.3f"}]
}

# Quiet units past the line cut: one pair of each line's units on its own supply
# Every unit past the cut has its forward enable low, fin high, tap and turn
# bits low and its selects reset, and its two return NANDs sit at opposite
# levels that swap from one unit to the next. A pair therefore holds both
# states, and the run count is always even. The mirror's pair adds the capture
# flops with their clock low. A held unit never clocks its select latches after
# reset, so the deck follows the pair for 30 ms from reset and reads the draw
# and the selects once leakage has had that long to act.
proc loop::quiet_deck {path} {
    variable quiet_hold
    variable quiet_window
    variable quiet_step
    variable quiet_reads
    set stop [expr {$quiet_hold + $quiet_window}]
    set lines [list "* nagskew quiet units past the line cut" \
        ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]" ".options method=trap klu" \
        "vreset rst_b 0 pwl(0 0 0.1n 0 0.15n {vdd})"]
    foreach line {line mirror} {
        set supply vpwr_$line
        lappend lines "vsup1_$line $supply 0 {vdd}" \
            "x${line}_u0 $supply ${line}_f1 ${line}_ra1 ${line}_ra0 ${line}_rb1 ${line}_rb0 ${line}_sa0 ${line}_sb0 0 ${line}_tap0 $supply 0 ldu" \
            "x${line}_u1 ${line}_f1 ${line}_f2 0 ${line}_ra1 $supply ${line}_rb1 ${line}_sa1 ${line}_sb1 0 ${line}_tap1 $supply 0 ldu"
        foreach unit {0 1} {
            lappend lines \
                "x${line}_la$unit 0 ${line}_tap$unit rst_b ${line}_sa$unit ${line}_sab$unit $supply 0 latch" \
                "x${line}_lb$unit 0 ${line}_tap$unit rst_b ${line}_sb$unit ${line}_sbb$unit $supply 0 latch"
            if {$line eq "mirror"} {
                lappend lines "x${line}_cap$unit ${line}_tap$unit 0 rst_b ${line}_q$unit $supply 0 capff"
            }
        }
    }
    lappend lines \
        ".tran 1n $stop 0 $quiet_step uic" \
        ".control" "save vsup1_line#branch vsup1_mirror#branch [quiet_selects]" "run" "rusage all" \
        "meas tran current_vsup1_line avg i(vsup1_line) from=$quiet_hold to=$stop" \
        "meas tran current_vsup1_mirror avg i(vsup1_mirror) from=$quiet_hold to=$stop"
    foreach {label time} $quiet_reads {
        foreach select [quiet_selects] {
            lappend lines "meas tran select_${select}_$label find v($select) at=$time"
        }
    }
    lappend lines ".endc" ".end"
    write_file $path $lines
}

# Select nodes of the quiet deck, each line's pair in turn
proc loop::quiet_selects {} {
    set selects {}
    foreach line {line mirror} {
        foreach unit {0 1} {
            lappend selects ${line}_sa$unit ${line}_sb$unit
        }
    }
    return $selects
}

# Draw of the units past the cut of each line in mW, from the quiet deck's log
proc loop::quiet_figures {log vdd kept} {
    variable units
    if {![string is integer -strict $kept] || $kept < 2 || $kept > $units || $kept % 2} {
        error "quiet_figures: \"$kept\" is not a count of kept units"
    }
    set figures [dict create]
    dict for {cell pair} [quiet_pairs $log $vdd] {
        dict set figures power_${cell}_quiet_mw [expr {$pair * ($units - $kept) / 2.0}]
    }
    return $figures
}

# True for a finite number, as ngspice prints one
proc loop::finite {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {$text * 1.0}}]}]
}

# Draw of the quiet deck's pair of each line in mW, cdl and mirror
proc loop::quiet_pairs {log vdd} {
    set pairs [dict create]
    foreach line {line mirror} cell {cdl mirror} {
        set found [regexp -all -inline -nocase -line "^current_vsup1_$line\\s*=\\s*(\\S+)" $log]
        if {[llength $found] != 2} {
            error "the quiet units' supply measure of $cell is missing from the log or appears twice"
        }
        set current [lindex $found 1]
        if {![finite $current]} {
            error "the quiet units' supply measure of $cell reads \"$current\""
        }
        set pair [expr {-$current * $vdd * 1e3}]
        if {$pair < 0} {
            error "the quiet units of $cell return [format %.3g [expr {-$pair}]] mW to their supply"
        }
        dict set pairs $cell $pair
    }
    return $pairs
}

# Figures of cut lines with the quiet units added to cdl, mirror and die 1
proc loop::add_quiet {figures quiet} {
    if {![dict exists $figures power_die1_cut_mw]} {
        error "add_quiet: power_die1_cut_mw is missing"
    }
    set die1 [dict get $figures power_die1_cut_mw]
    foreach cell {cdl mirror} {
        foreach {name source} [list power_${cell}_cut_mw $figures power_${cell}_quiet_mw $quiet] {
            if {![dict exists $source $name]} {
                error "add_quiet: $name is missing"
            }
        }
        set draw [dict get $quiet power_${cell}_quiet_mw]
        dict set figures power_${cell}_quiet_mw $draw
        dict set figures power_${cell}_mw [expr {[dict get $figures power_${cell}_cut_mw] + $draw}]
        set die1 [expr {$die1 + $draw}]
    }
    dict set figures power_die1_mw $die1
    return $figures
}

# Logic power at the bench's corner, in mW
# The logic is not in the transistor deck, so its figure comes from the logic
# power script. A missing or non-positive figure fails the bench.
proc loop::logic_power {folder} {
    variable root
    variable logic_power_script
    set corner [env SIGNOFF_CORNER]
    say "estimating the logic's power at $corner"
    if {[catch {exec tclsh [file join $root $logic_power_script] --corner $corner --folder $folder 2>@ stderr} text]} {
        error "the logic power script failed: $text"
    }
    if {![regexp -line {^logic_power_mw = (\S+)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "the logic power script printed no logic_power_mw"
    }
    if {$value <= 0} {
        error "the logic power script gave $value mW, which is not a power"
    }
    return $value
}

# Setup and hold of a sampled signal at the rising edges of its clock
# The data is launched by the rising edges of another clock, and it can change
# only at those edges plus its own output delay. In a run at a fixed code it
# may change too seldom to show the margins, so every launch edge counts as a
# possible change. The delay is taken from the data's observed changes, the
# longest for setup and the shortest for hold. Setup runs from the last
# possible change to a sampling edge, hold from that edge to the next one.
# Sampling edges before the given time are left out. Returns the smallest of
# each in seconds, the delays seen and the edges judged.
proc loop::sampling_margins {clock data launch level from} {
    set launches [measure::crossings $launch $level rise]
    set delays {}
    foreach change [measure::crossings $data $level both] {
        set index [lsearch -sorted -real -bisect $launches $change]
        if {$index >= 0} {
            lappend delays [expr {$change - [lindex $launches $index]}]
        }
    }
    if {[llength $delays] == 0} {
        error "sampling_margins: the data has no change after a launch edge, so its delay is unknown"
    }
    set slowest [tcl::mathfunc::max {*}$delays]
    set fastest [tcl::mathfunc::min {*}$delays]
    set setups {}
    set holds {}
    set edges 0
    foreach edge [measure::crossings $clock $level rise] {
        if {$edge < $from} {
            continue
        }
        incr edges
        set last {}
        set next {}
        foreach launched $launches {
            if {$launched + $slowest <= $edge} {
                set last [expr {$launched + $slowest}]
            }
            if {$next eq "" && $launched + $fastest > $edge} {
                set next [expr {$launched + $fastest}]
            }
        }
        if {$last eq "" || $next eq ""} {
            error "sampling_margins: the clock edge at [format %.4g $edge] s has no launch edge on one side"
        }
        lappend setups [expr {$edge - $last}]
        lappend holds [expr {$next - $edge}]
    }
    if {$edges == 0} {
        error "sampling_margins: no rising clock edge after [format %.4g $from] s"
    }
    return [dict create setup [tcl::mathfunc::min {*}$setups] hold [tcl::mathfunc::min {*}$holds] \
        slowest $slowest fastest $fastest edges $edges]
}

# Phase of fb against ref and the code held, at every reference edge
proc loop::phase_codes {signals level} {
    variable period
    set times [dict get $signals code0 time]
    set rows {}
    foreach pair [measure::edge_delays [dict get $signals ref] [dict get $signals fb] $level nearest] {
        lassign $pair time delay
        set index [lsearch -sorted -real -bisect $times $time]
        lappend rows [list $time [measure::fold_phase $delay $period] [code_at $signals [expr {max($index, 0)}] $level]]
    }
    return $rows
}

# Write the lock trace: detector phase error and code once a reference cycle
proc loop::write_trace {path signals level} {
    set trace [open $path w]
    puts $trace "time_ns,phase_error_ps,code"
    foreach row [phase_codes $signals $level] {
        lassign $row time phase code
        puts $trace [format "%.3f,%.1f,%d" [expr {$time * 1e9}] [expr {$phase * 1e12}] $code]
    }
    close $trace
}

# Start the model bench's block measurement in the background
# It queues its decks for memory like any other, and runs beside the
# calibration and the probes so that the bench takes no longer.
proc loop::start_blocks {folder} {
    variable root
    variable blocks_job
    variable blocks_folder
    set blocks_folder $folder
    say "measuring the blocks for the model in $folder"
    set blocks_job [open "|[list tclsh [file join $root scripts blocks.tcl] $folder 2>@ stderr]" r]
}

# Wait for the block measurement, print its cost and return its parameter file
proc loop::finish_blocks {} {
    variable blocks_job
    variable blocks_folder
    if {$blocks_job eq ""} {
        error "the block measurement was not started"
    }
    set job $blocks_job
    set blocks_job ""
    set output [read $job]
    if {[catch {close $job} message]} {
        error "the block measurement failed: $message"
    }
    foreach line [split [string trim $output] \n] {
        if {![regexp {^blocks_\w+ = [0-9.]+$} $line]} {
            error "the block measurement printed a garbled line: \"$line\""
        }
        puts $line
    }
    set path [file join $blocks_folder parameters.txt]
    if {![file isfile $path]} {
        error "the block measurement wrote no $path"
    }
    return $path
}

# Value of one name in a parameter file
proc loop::parameter {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no value of $name in $path"
    }
    return $value
}

# Reference cycles from the controller's first active clk8 edge to lock
# Every clk8 rise after rst_b's release is counted, up to and including the
# one that raises locked, at eight reference cycles a controller cycle. The
# model counts its cycles after a step in the same way, from its first cycle
# to the one that declares lock.
proc loop::lock_count {signals level} {
    variable period
    set release [lindex [measure::crossings [dict get $signals rst_b] $level rise] 0]
    if {$release eq ""} {
        error "rst_b never rises in the settling run"
    }
    set lock [lindex [measure::crossings [dict get $signals locked] $level rise] 0]
    if {$lock eq ""} {
        error "locked never rises in the settling run"
    }
    set edges 0
    set last ""
    foreach edge [measure::crossings [dict get $signals clk8] $level rise] {
        if {$edge > $release && $edge < $lock} {
            incr edges
            set last $edge
        }
    }
    if {$last eq "" || $lock - $last > $period} {
        error "locked rises at [format %.4g $lock] s, not just after a clk8 rise"
    }
    return [expr {8 * $edges}]
}

# Code at which the detector's decision turns, from the phases after lock
# Each code held from a time on gets the mean phase of fb, leaving out the
# reference edges within four cycles of a code change, whose fb edges left
# the line before the change. The point lies between the two neighbouring
# codes whose means straddle the detector's offset.
proc loop::lock_point {rows from offset} {
    variable period
    set phases [dict create]
    set held ""
    set changed 0
    foreach row $rows {
        lassign $row time phase code
        if {$code ne $held} {
            set held $code
            set changed $time
        }
        if {$time >= $from && $time - $changed >= 4 * $period} {
            dict lappend phases $code $phase
        }
    }
    set means [dict create]
    dict for {code values} $phases {
        dict set means $code [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    set points {}
    foreach code [lsort -integer [dict keys $means]] {
        set next [expr {$code + 1}]
        if {![dict exists $means $next]} {
            continue
        }
        set low [dict get $means $code]
        set high [dict get $means $next]
        if {$low < $offset && $high >= $offset} {
            lappend points [expr {$code + ($offset - $low) / ($high - $low)}]
        }
    }
    if {[llength $points] == 0} {
        set points [lock_on_code $phases $means $offset]
    }
    if {[llength $points] != 1} {
        error "[llength $points] pairs of neighbouring codes straddle the detector's offset after lock, not one"
    }
    return [lindex $points 0]
}

# Lock point that sits on a visited code, or nothing
# The divider's load moves fb by about a picosecond from cycle to cycle, so
# where the lock point lies within that of a code the mean there can land on
# either side of the offset and no pair straddles it. Such a code's own
# phases span the offset. It gives the point, on the line through its
# neighbour's mean, where it is the one code that spans the offset and its
# phases agree within half the step to that neighbour.
proc loop::lock_on_code {phases means offset} {
    set spanning [lmap code [dict keys $phases] {
        set values [dict get $phases $code]
        expr {[tcl::mathfunc::min {*}$values] <= $offset && $offset <= [tcl::mathfunc::max {*}$values] ? $code : [continue]}
    }]
    if {[llength $spanning] != 1} {
        return {}
    }
    set code [lindex $spanning 0]
    set values [dict get $phases $code]
    set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
    set mean [dict get $means $code]
    foreach neighbour [list [expr {$code + 1}] [expr {$code - 1}]] {
        if {![dict exists $means $neighbour]} {
            continue
        }
        set slope [expr {([dict get $means $neighbour] - $mean) / ($neighbour - $code)}]
        if {$spread < abs($slope) / 2} {
            return [list [expr {$code + ($offset - $mean) / $slope}]]
        }
    }
    return {}
}

# Model's capture, hold and fb against ref at a held code, from its own parameters
proc loop::model_prediction {parameters channel code} {
    variable period
    set ::env(PYTHONPATH) $loop::root
    set command [list [measure::python] -B -m model predict $parameters --channel [format %.1f $channel] \
        --code $code --frequency [format %.6g [expr {1e-6 / $period}]]]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        error "the model's prediction failed: $output"
    }
    return [prediction_figures $output]
}

# Name = value figures of a model printout, refusing a garbled line
proc loop::model_values {text source} {
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$source printed a garbled line: \"$line\""
        }
        dict set figures $name $value
    }
    return $figures
}

# Figures of the model's prediction, refusing a garbled or partial printout
proc loop::prediction_figures {text} {
    set figures [model_values $text "the model's prediction"]
    foreach name {model_n model_hold model_cal_fail} {
        if {![dict exists $figures $name] || ![string is integer -strict [dict get $figures $name]]} {
            error "the model's prediction gave no count $name"
        }
    }
    if {![dict exists $figures model_fb_ps]} {
        error "the model's prediction gave no model_fb_ps"
    }
    return $figures
}

# Lines that print each model figure beside the transistors' and their difference
# The difference is the model's less the transistors', and the phases'
# difference is folded into one period.
proc loop::prediction_lines {figures transistor} {
    variable period
    set lines {}
    foreach {name model_name unit format} {n model_n "" %d hold model_hold "" %d probe_fb model_fb_ps _ps %.1f} {
        set model [dict get $figures $model_name]
        set other [dict get $transistor $name$unit]
        if {![string is double -strict $other]} {
            error "the transistors' $name$unit is \"$other\", not a number"
        }
        set difference [expr {$model - $other}]
        if {$unit eq "_ps"} {
            set difference [expr {[measure::fold_phase [expr {$difference * 1e-12}] $period] * 1e12}]
        }
        lappend lines "model_$name$unit = [format $format $model]" "transistor_$name$unit = [format $format $other]" \
            "model_${name}_difference$unit = [format $format $difference]"
    }
    return $lines
}

# Print the model's prediction beside the calibration and the last probe
proc loop::print_predictions {parameters calibration code residual} {
    set channel [dict get $calibration channel_ps]
    say "predicting the calibration and the probe at code $code from the model's own parameters"
    set figures [model_prediction $parameters $channel $code]
    puts "model_probe_code = $code"
    puts "model_cal_fail = [dict get $figures model_cal_fail]"
    set transistor [dict create n [dict get $calibration n] hold [dict get $calibration hold] probe_fb_ps $residual]
    foreach line [prediction_lines $figures $transistor] {
        puts $line
    }
}

# Figures of the model's step response, refusing a garbled or partial printout
proc loop::model_figures {text} {
    if {[string trim $text] eq ""} {
        error "the model printed nothing"
    }
    set figures [model_values $text "the model"]
    foreach name {step_ps step_start_code step_lock_ref_cycles} {
        if {![dict exists $figures $name]} {
            error "the model printed no $name"
        }
    }
    set cycles [dict get $figures step_lock_ref_cycles]
    if {![string is integer -strict $cycles]} {
        error "the model's step_lock_ref_cycles is not a count: $cycles"
    }
    if {$cycles <= 0} {
        error "the model did not lock after the step"
    }
    return $figures
}

# Model's step response at the loop's frequency, from an error in codes
proc loop::model_step {parameters error channel {seed 1}} {
    variable root
    variable period
    set ::env(PYTHONPATH) $root
    set command [list [measure::python] -B -m model step $parameters --error-codes [format %.4f $error] \
        --frequency [format %.6g [expr {1e-6 / $period}]] --channel [format %.1f $channel] --seed $seed]
    if {[catch {exec {*}$command 2>@ stderr} output]} {
        error "the model failed: $output"
    }
    return [model_figures $output]
}

# Model's count to lock after the step, as the mean over its seeds
# The model draws the detector's noise from its seed, and a lock point that
# sits on a code leaves each decision there to that draw, so one seed can
# give anything from 264 to 408 reference cycles. Returns the mean, the
# smallest and the largest count.
proc loop::model_lock_cycles {counts} {
    if {[llength $counts] == 0} {
        error "model_lock_cycles: no count given"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count <= 0} {
            error "model_lock_cycles: \"$count\" is not a count of reference cycles"
        }
    }
    return [list [expr {double([tcl::mathop::+ {*}$counts]) / [llength $counts]}] \
        [tcl::mathfunc::min {*}$counts] [tcl::mathfunc::max {*}$counts]]
}

# Percentage by which the model's settling differs from the loop's
proc loop::settling_error {loop model} {
    foreach value [list $loop $model] {
        if {![string is double -strict $value] || $value <= 0} {
            error "settling_error: \"$value\" is not a positive cycle count"
        }
    }
    return [expr {100.0 * abs($model - $loop) / $loop}]
}

# Model's phase step against the settling run, at the bench's channel
# The loop's side is the settling run, with the behavioural cdl and mirror
# fitted to the transistor probes. The model starts as far from its lock
# point, in codes, as that run started from its own, on the same side.
proc loop::compare {parameters signals level preset channel} {
    set count [lock_count $signals $level]
    set lock [lindex [measure::crossings [dict get $signals locked] $level rise] 0]
    set offset [expr {[parameter $parameters pd_offset_ps] * 1e-12}]
    set point [lock_point [phase_codes $signals $level] $lock $offset]
    set initial [expr {$preset - $point}]
    puts "settle_lock_point_code = [format %.2f $point]"
    puts "settle_initial_error_codes = [format %.2f $initial]"
    puts "settle_step_lock_ref_cycles = $count"

    say "running the model's phase step from [format %.2f $initial] codes at [format %.1f $channel] ps of channel,\
        seeds $loop::model_seeds"
    set runs [lmap seed $loop::model_seeds {model_step $parameters $initial $channel $seed}]
    lassign [model_lock_cycles [lmap figures $runs {dict get $figures step_lock_ref_cycles}]] model fastest slowest
    puts "model_step_ps = [format %.2f [dict get [lindex $runs 0] step_ps]]"
    puts "model_step_lock_ref_cycles = [format %.1f $model]"
    puts "model_step_lock_ref_cycles_min = $fastest"
    puts "model_step_lock_ref_cycles_max = $slowest"
    puts "settling_error_pct = [format %.1f [settling_error $count $model]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loop::main message]} {
        puts stderr "loop: $message"
        exit 1
    }
}
