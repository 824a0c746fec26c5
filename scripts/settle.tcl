# Transistor settling run

set root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::loop]} {
    source [file join $root scripts loop.tcl]
}

namespace eval settle {
    variable root
    # Fine steps from the transistor lock estimate down to the preset
    # The preset sits a quarter code further than two steps, so the walk
    # covers at least two fine steps when the estimate is a little high.
    variable step_codes 2.25
    # Reference cycles after the release whose fb edges come from the lines' start-up
    variable startup_cycles 8
    # Reference cycles after the decision that should turn the walk back
    variable tail_cycles 16
    # Time steps a period, as in the other transistor decks
    variable steps 100
    # Truncation tolerance of the run
    # ngspice sets trtol to 1 for the whole circuit once the deck holds an
    # XSPICE device, which doubles the time points of the lines. The control
    # variable xtrtol puts back the value that the probe decks run with.
    variable trtol 7
    # Units kept past each line's furthest turn
    # The probes keep four, but at typical fb moved by less than 0.01 ps
    # with one, so the run keeps one, as the line bench does.
    variable spare_units 1
    # Rise and fall of the controller's outputs into the select latches
    variable bridge_edge 80e-12
    # Peak memory of the lean deck, in MB a MOSFET, and the ngspice base
    variable mosfet_mb 0.8
    variable base_mb 400
    # Nodes that the run records
    variable recorded {ref fb early clk8 rst_b locked line_out mirror_out}
    # ngspice running the deck in the background
    variable job ""
}
set settle::root $root

proc settle::say {text} {
    puts stderr "settle: $text"
    flush stderr
}

# Body lines of one subcircuit in a file of subcircuits, with its header and end
proc settle::subckt_lines {text name} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name " $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[regexp "^\\.ends $name" $line]} {
                return $lines
            }
        }
    }
    error "no subcircuit $name in the short cells"
}

# Lean cdl and mirror for one walk and one hold, written as cdl_lean and mirror_lean
# A select latch whose select stays low through the run never changes
# state, so only the gate load on its forward tap matters, and it is
# replaced by that load with its output tied low. The cdl keeps the latches
# of the units that the walk can turn at and every weight latch. The mirror
# keeps the latches at its two turns and the weights that are set, and its
# capture flops, whose clock never runs, keep only their input stage.
proc settle::lean_cells {path cdl_short mirror_short hold active netlist} {
    set text [blocks::read_file $netlist]
    set lines [concat [calib::latch_clock $text] [flop_input $text]]

    # Selects held low in the mirror
    set ties [loop::code_ties $hold]
    set low [dict create]
    foreach name {a b} offset {0 64} {
        for {set unit 0} {$unit < 64} {incr unit} {
            if {[lindex $ties [expr {$offset + $unit}]] eq "0"} {
                dict set low $name$unit 1
            }
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        if {[lindex $ties [expr {128 + $bit}]] eq "0"} {
            dict set low w$bit 1
        }
    }

    # cdl on a line with the latches outside the walk reduced
    set held [dict create]
    for {set unit 0} {$unit < 64} {incr unit} {
        if {$unit ni $active} {
            dict set held a$unit 1
            dict set held b$unit 1
        }
    }
    set source [blocks::read_file $cdl_short]
    lappend lines {*}[lean_line [subckt_lines $source line_short] cdl_line $held]
    lappend lines {*}[lean_parent [subckt_lines $source cdl_short] cdl cdl_line [dict create] 0]

    # Mirror on a line with its low latches reduced
    set source [blocks::read_file $mirror_short]
    lappend lines {*}[lean_line [subckt_lines $source line_short] mirror_line $low]
    lappend lines {*}[lean_parent [subckt_lines $source mirror_short] mirror mirror_line $low 1]
    loop::write_file $path $lines
}

# A short line renamed, with the select latches of the given branch and unit reduced
proc settle::lean_line {lines name held} {
    set tied {}
    set body {}
    foreach line $lines {
        if {[regexp {^\.subckt line_short } $line]} {
            set line [regsub {^\.subckt line_short } $line ".subckt $name "]
        } elseif {[regexp {^\.ends line_short} $line]} {
            set line ".ends $name"
        } elseif {[regexp {^xl([ab])(\d+) \S+ (\S+) \S+ (\S+) \S+ (\S+) (\S+) latch$} $line -> branch unit clock q supply ground]
                && [dict exists $held $branch$unit]} {
            lappend tied $q
            set line "xl$branch$unit $clock $supply $ground latch_clock"
        }
        lappend body $line
    }
    return [lmap line $body {tie_nodes $line $tied}]
}

# A short cdl or mirror renamed on its lean line, with its low weight latches
# reduced, and its capture flops cut to their input stage where asked
proc settle::lean_parent {lines cell line_name low flops} {
    set tied {}
    set body {}
    foreach line $lines {
        if {[regexp "^\\.subckt ${cell}_short " $line]} {
            set line [regsub "^\\.subckt ${cell}_short " $line ".subckt ${cell}_lean "]
        } elseif {[regexp "^\\.ends ${cell}_short" $line]} {
            set line ".ends ${cell}_lean"
        } elseif {[regexp -nocase {^xline } $line]} {
            set line [regsub {line_short$} $line $line_name]
        } elseif {[regexp -nocase {^xw(\d+) \S+ (\S+) \S+ (\S+) \S+ (\S+) (\S+) latch$} $line -> bit clock q supply ground]
                && [dict exists $low w$bit]} {
            lappend tied $q
            set line "Xw$bit $clock $supply $ground latch_clock"
        } elseif {$flops && [regexp -nocase {^(xcap\d+) (\S+) \S+ (\S+) \S+ (\S+) (\S+) capff$} $line -> name data reset supply ground]} {
            set line "$name $data $reset $supply $ground capff_input"
        }
        lappend body $line
    }
    return [lmap line $body {tie_nodes $line $tied}]
}

# Input stage of a capture flop whose clock stays low
# The devices on d and their series devices stay, with the clock low and the
# sampled node free, so the tap sees the flop's own gate load.
proc settle::flop_input {text} {
    lassign [calib::subckt $text capff] ports body
    calib::expect_ports capff $ports {d clk rst_b q vdd vss}
    set lines [list ".subckt capff_input d rst_b vdd vss"]
    foreach line $body {
        set nodes [calib::element_nodes $line]
        if {[lsearch -exact $nodes d] < 0 && [lsearch -exact $nodes s1] < 0 && [lsearch -exact $nodes r1] < 0} {
            continue
        }
        lappend lines [calib::map_nodes $line {clk vss}]
    }
    lappend lines ".ends capff_input"
    return $lines
}

# Replace each listed node of an element or instance line by vss
proc settle::tie_nodes {line nodes} {
    if {[llength $nodes] == 0 || ![regexp -nocase {^[xm]} $line]} {
        return $line
    }
    return [join [lmap token [split $line] {expr {$token in $nodes ? "vss" : $token}}]]
}

# Settling deck: transistor cdl, mirror and detector path, the controller co-simulated
# The cdl is cut past the furthest turn of the walk and the mirror past its
# own, each by its own short cells.
proc settle::deck {path preset hold cycles} {
    variable steps
    variable trtol
    variable bridge_edge
    variable recorded
    set period $loop::period
    set folder [file dirname $path]
    set stop [expr {($cycles + 0.5) * $period}]
    set step [expr {$period / $steps}]

    # Units that the walk can turn at, and each line's cut
    lassign [walk_codes $preset] low high
    set active {}
    for {set unit [expr {$low / 8 - 1}]} {$unit <= $high / 8 + 1} {incr unit} {
        lappend active $unit
    }
    set kept [units $high]
    set mirror_kept [units $hold]
    set cdl_short [file join $folder cdl_short.spice]
    blocks::short_cells $cdl_short $kept
    set mirror_short [file join $folder mirror_short.spice]
    blocks::short_cells $mirror_short $mirror_kept
    set lean [file join $folder lean_cells.spice]
    lean_cells $lean $cdl_short $mirror_short $hold $active [loop::env SIGNOFF_NETLIST]

    # Controller outputs, most significant first as bbctl_cosim sends them
    set outputs [concat locked [lreverse [loop::numbered code 9]] [lreverse [loop::numbered w 8]] \
        [lreverse [loop::numbered tb 64]] [lreverse [loop::numbered ta 64]]]
    set digital [lmap node $outputs {string cat d_ $node}]
    set bridged [concat locked [loop::numbered code 9] [loop::numbered w 8]]
    set selects {}
    foreach prefix {ta tb} {
        for {set unit 0} {$unit < 64} {incr unit} {
            if {$unit in $active && $unit < $kept} {
                lappend selects $prefix$unit
                lappend bridged $prefix$unit
            } else {
                lappend selects 0
            }
        }
    }
    lappend selects {*}[loop::numbered w 8]
    set image [loop::link_image $folder bbctl_cosim]

    set lines [list "* nagskew transistor settling run from code $preset, $kept units" \
        {*}[loop::include_lines {}] ".include $lean" \
        ".options method=trap klu" {*}[loop::supply_lines] {*}[loop::reference_lines]]

    # Cut cdl on the controller's selects, and its loads
    lappend lines \
        "vreset rst_b 0 pwl(0 0 2n 0 2.1n {vdd})" \
        "xcdl ref rst_b $selects [loop::enable_ties $high] line_out vpwr 0 cdl_lean" \
        "xtxdrv line_out 0 vpwr 0 chan0 chan_rx vpwr 0 txdrv" \
        "xchseg1 chan0 chan1 0 vrep vpwr 0 chseg"

    # Held mirror, fbbuf, detector and divider
    lappend lines \
        "xmirror line_out 0 0 0 rst_b [loop::code_ties $hold] [loop::enable_ties $hold] mirror_out\
            [concat [loop::numbered mq $mirror_kept] [lrepeat [expr {64 - $mirror_kept}] 0]] vpwr 0 mirror_lean" \
        {*}[loop::fbbuf_lines] \
        "xdiv8 ref rst_b clk8 vpwr 0 div8"

    # Controller
    lappend lines \
        "aadc \[clk8 rst_b early\] \[d_clk8 d_rst_b d_early\] adc_logic" \
        ".model adc_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)" \
        "acontrol \[d_clk8 d_rst_b d_early\] \[$digital\] controller" \
        ".model controller d_cosim(simulation=\"ivlng\" delay=1p sim_args=\[\"$image\" \"+preset=$preset\"\])" \
        "adac \[[lmap node $bridged {string cat d_ $node}]\] \[$bridged\] dac_logic" \
        ".model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=$bridge_edge t_fall=$bridge_edge)"

    # Run with the probe decks' truncation tolerance
    set saved [concat $recorded [loop::numbered code 9]]
    lappend lines \
        ".tran $step $stop 0 $step uic" \
        ".control" "set xtrtol=$trtol" "save $saved" "run" "rusage all" \
        "wrdata [file rootname [file tail $path]].txt [lmap node $saved {string cat v($node)}]" \
        ".endc" ".end"
    loop::write_file $path $lines
    return [dict create cells $lean units $kept mirror_units $mirror_kept]
}

# Units kept of a line cut one spare past the furthest turn at a code
proc settle::units {code} {
    set map [loop::logic codemap_cli +code=$code +idle_up=1]
    set furthest 0
    foreach name {turn_a turn_b} {
        foreach unit [loop::turns [loop::bits [dict get $map $name] 64]] {
            set furthest [expr {max($furthest, $unit)}]
        }
    }
    return [loop::cut_units $furthest $settle::spare_units]
}

# Lowest and highest code that the walk from a preset may reach
# The walk goes up from the preset, and the lock may lie a code above its
# estimate, with the dither a code past it.
proc settle::walk_codes {preset} {
    return [list [expr {max(0, $preset - 2)}] [expr {$preset + int(ceil($settle::step_codes)) + 3}]]
}

# Code held after each clk8 rise from the release, one row a controller cycle
# Each row gives the reference cycles since the release, eight a clk8 rise,
# and the code read half a controller cycle after that rise.
proc settle::walk {signals level} {
    set period $loop::period
    set release [lindex [measure::crossings [dict get $signals rst_b] $level rise] 0]
    if {$release eq ""} {
        error "rst_b never rises in the settling run"
    }
    set end [lindex [dict get $signals clk8 time] end]
    set times [dict get $signals code0 time]
    set rows {}
    set count 0
    foreach edge [measure::crossings [dict get $signals clk8] $level rise] {
        if {$edge <= $release} {
            continue
        }
        set sample [expr {$edge + 4 * $period}]
        if {$sample > $end} {
            break
        }
        incr count
        set index [lsearch -sorted -real -bisect $times $sample]
        lappend rows [list [expr {8 * $count}] [loop::code_at $signals [expr {max($index, 0)}] $level]]
    }
    if {[llength $rows] < 2} {
        error "the settling run holds [llength $rows] controller cycles after the release"
    }
    return $rows
}

# Mean phase in ps of the path from one node to another at each code held
# Edges within four reference cycles of a code change are left out, as in
# the lock point.
proc settle::path_phases {signals from to level start} {
    set period $loop::period
    set times [dict get $signals code0 time]
    set held ""
    set changed 0
    set phases [dict create]
    foreach pair [measure::edge_delays [dict get $signals $from] [dict get $signals $to] $level next] {
        lassign $pair time delay
        set index [lsearch -sorted -real -bisect $times $time]
        set code [loop::code_at $signals [expr {max($index, 0)}] $level]
        if {$code ne $held} {
            set held $code
            set changed $time
        }
        if {$time >= $start && $time - $changed >= 4 * $period} {
            dict lappend phases $code [measure::fold_phase $delay $period]
        }
    }
    set means [dict create]
    foreach code [lsort -integer [dict keys $phases]] {
        set values [dict get $phases $code]
        dict set means $code [expr {[tcl::mathop::+ {*}$values] / [llength $values] * 1e12}]
    }
    return $means
}

# Write a walk as the model's trace file
proc settle::write_walk {path rows} {
    set lines [list "reference_cycle,code"]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    loop::write_file $path $lines
}

# Run a model command and return its name = value figures
proc settle::model {arguments names} {
    set ::env(PYTHONPATH) $settle::root
    if {[catch {exec [measure::python] -B -m model {*}$arguments 2>@ stderr} output]} {
        error "the model failed: $output"
    }
    set figures [loop::model_values $output "the model"]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the model printed no $name"
        }
    }
    return $figures
}

# Fractional code of the lock nearest the target, from a probe's fb against ref
proc settle::lock_estimate {probe residual step target} {
    set period [expr {$loop::period * 1e12}]
    set periods [expr {round((($target - $probe) * $step + $residual) / $period)}]
    return [expr {$probe + ($periods * $period - $residual) / $step}]
}

# Reference cycles of the run: the walk over the step, the turn back and a tail
proc settle::cycles {step_codes} {
    variable tail_cycles
    set decisions [expr {int(ceil($step_codes + 0.3)) + 1}]
    return [expr {8 * 3 * $decisions + $tail_cycles}]
}

# Write the settling deck from the probes' lock estimate and start it in the background
proc settle::start {folder code residual step target hold} {
    variable step_codes
    set estimate [lock_estimate $code $residual $step $target]
    set preset [expr {int(floor($estimate - $step_codes))}]
    set cycles [cycles [expr {$estimate - $preset}]]
    puts "transistor_settle_lock_estimate_code = [format %.2f $estimate]"
    puts "transistor_settle_preset_code = $preset"

    set deck [file join $folder settle_transistor.sp]
    set built [deck $deck $preset $hold $cycles]
    set mosfets [calib::mosfets $deck [list [loop::env SIGNOFF_NETLIST] [dict get $built cells]]]
    puts "transistor_settle_cdl_units = [dict get $built units]"
    puts "transistor_settle_mirror_units = [dict get $built mirror_units]"
    puts "transistor_settle_mosfets = $mosfets"
    puts "transistor_settle_cycles = $cycles"
    say "settling $cycles reference cycles on transistors from code $preset ($mosfets MOSFETs), in the background"

    # Start ngspice in the deck's folder through the memory queue
    set megabytes [expr {int($settle::base_mb + $settle::mosfet_mb * $mosfets)}]
    set here [pwd]
    cd $folder
    # The pipe is opened for writing, because its output goes to the log
    set settle::job [open "|[list {*}[loop::queue $megabytes] ngspice -b [file tail $deck] >& [file rootname [file tail $deck]].log]" w]
    cd $here
    return [dict create deck $deck preset $preset cycles $cycles]
}

# Wait for the settling run, count its walk to the lock point and compare the
# model's prediction from its own parameters and the same preset
proc settle::finish {run parameters channel level} {
    set period $loop::period
    set deck [dict get $run deck]
    set preset [dict get $run preset]
    set cycles [dict get $run cycles]
    set job $settle::job
    set settle::job ""
    if {[catch {close $job} message]} {
        error "ngspice failed on $deck: $message (see [file rootname $deck].log)"
    }
    set log [calib::checked_log [file rootname $deck].log]
    if {![regexp "bbctl_cosim: preset $preset\\y" $log]} {
        error "the co-simulated controller did not start with preset $preset"
    }
    loop::print_usage transistor_settle $log
    if {![regexp {Transient timepoints\s*=\s*(\d+)} $log -> points] || ![regexp {Transient iterations\s*=\s*(\d+)} $log -> iterations]} {
        error "the settling run's log gives no time points or iterations"
    }
    puts "transistor_settle_time_points_per_cycle = [format %.1f [expr {double($points) / $cycles}]]"
    puts "transistor_settle_iterations = $iterations"
    set signals [measure::read_wrdata [file rootname $deck].txt [concat $settle::recorded [loop::numbered code 9]]]

    # Lock point and walk of the transistor run
    set offset [expr {[loop::parameter $parameters pd_offset_ps] * 1e-12}]
    set rows [walk $signals $level]
    # Leave out the edges that fb brings from the line's start-up after the release
    set release [lindex [measure::crossings [dict get $signals rst_b] $level rise] 0]
    set settled [expr {$release + $settle::startup_cycles * $period}]
    set point [loop::lock_point [loop::phase_codes $signals $level] $settled $offset]
    set trace [file join [file dirname $deck] walk.csv]
    write_walk $trace $rows
    puts "transistor_settle_codes = [join [lsort -unique -integer [lmap row $rows {lindex $row 1}]] ,]"
    puts "transistor_settle_lock_point_code = [format %.2f $point]"
    puts "transistor_settle_step_codes = [format %.2f [expr {$point - $preset}]]"

    # Print each stage's phase at every code held
    foreach {name from to} {cdl ref line_out mirror line_out mirror_out fbbuf mirror_out fb loop ref fb} {
        dict for {code phase} [path_phases $signals $from $to $level $settled] {
            puts "transistor_settle_${name}_at_${code}_ps = [format %.1f $phase]"
        }
    }
    set counted [model [list count $trace --lock-point [format %.4f $point]] settle_ref_cycles]
    set measured [dict get $counted settle_ref_cycles]
    puts "transistor_settle_ref_cycles = $measured"

    # Refuse a run whose step or walk does not show the settling
    set step_codes [expr {$point - $preset}]
    if {$step_codes < 2} {
        error "the phase step is [format %.2f $step_codes] codes, less than two fine steps"
    }
    check_walk $rows $preset

    # Model's prediction from its own parameters, from the same preset
    say "predicting the settling from the model's own parameters"
    set predicted [model [list settle $parameters --preset $preset --channel [format %.1f $channel] \
        --frequency [format %.6g [expr {1e-6 / $period}]] --cycles [expr {$cycles / 8 + 8}]] \
        {model_hold model_lock_point_code model_settle_ref_cycles}]
    foreach name {model_lock_point_code model_settle_ref_cycles} {
        puts "$name = [dict get $predicted $name]"
    }
    puts "transistor_settling_error_pct = [format %.1f [loop::settling_error $measured [dict get $predicted model_settle_ref_cycles]]]"
}

# Fail a walk that leaves the codes whose latches the deck keeps, or that
# ends before it turns back
proc settle::check_walk {rows preset} {
    lassign [walk_codes $preset] low high
    set codes [lmap row $rows {lindex $row 1}]
    foreach code $codes {
        if {$code < $low || $code > $high} {
            error "the walk reached code $code, outside $low to $high where the deck keeps the cdl's latches"
        }
    }
    set top [lsearch -exact $codes [tcl::mathfunc::max {*}$codes]]
    if {[tcl::mathfunc::min {*}[lrange $codes $top end]] >= [lindex $codes $top]} {
        error "the run ended before the walk turned back, so the dither does not show"
    }
}
