# Block benches at the range crossings

set crossings_root [file normalize [file dirname [file dirname [info script]]]]
if {![namespace exists ::mirror]} {
    source [file join $crossings_root scripts mirror.tcl]
}
if {![namespace exists ::bench]} {
    source [file join $crossings_root bench run.tcl]
}

namespace eval crossings {
    variable root $::crossings_root
    # Block decks, capff's setup and the calibration, smallest first
    variable parts {refbuf div8 pd wdring interp_steps line_steps setup calib}
    # Periods at 800 and 600 MHz in ps
    variable period_ps 1250.0
    variable long_period_ps 1666.7
    # Lines of the static phase error budget at the slow corner, and its limit
    # The crossing's estimate takes the largest fine step and 3/8 tap from its
    # own benches and the other lines as budgeted, since unmatched paths, tap
    # non-linearity and the detector's mismatch need the mirror bench's samples.
    variable dither_ps 37.0
    variable step_ratio 1.6
    variable quantization_ps 35.0
    variable detector_ps 15.0
    variable unmatched_ps 30.0
    variable nonlinearity_ps 15.0
    variable static_limit_ps 150.0
    # Channel of the long end
    variable channel_ps 600.0
    # Shortest phase as a share of the period
    variable min_phase_pct 40.0
    # Taps of the period capture and coarse steps of the preset window (6 to 57)
    variable capture_taps 62
    variable window_steps 51
    # clk8 at 600 to 800 MHz, and the ring's range
    variable clk8_mhz {75.0 100.0}
    variable ring_mhz {100.0 300.0}
}

proc crossings::say {text} {
    puts stderr "crossings: $text"
    flush stderr
}

# Return a figure as a number, failing when it is missing or garbled
proc crossings::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "figure $name is \"$value\", not a number"
    }
    return $value
}

# Judge a block's figures against its checks
#
# Each judge returns the figures it derives and the misses it finds, as a
# dict of name-value pairs and a list of sentences.
proc crossings::judge {part figures} {
    variable period_ps
    variable long_period_ps
    variable dither_ps
    variable step_ratio
    variable quantization_ps
    variable detector_ps
    variable min_phase_pct
    variable capture_taps
    variable window_steps
    variable clk8_mhz
    variable ring_mhz
    variable channel_ps
    set derived [dict create]
    set misses {}
    set notes {}
    switch -- $part {
        refbuf {
            # Duty from the difference of the rising and falling delays
            set rise [figure $figures rise_ps]
            set fall [figure $figures fall_ps]
            figure $figures fb_rise_ps
            figure $figures fb_fall_ps
            set duty [expr {50.0 + 100.0 * ($fall - $rise) / $period_ps}]
            dict set derived duty_pct [format %.2f $duty]
            if {$rise <= 0 || $fall <= 0} {
                lappend misses "refbuf: no output edge after the input edge (rise $rise ps, fall $fall ps)"
            }
            if {$duty < $min_phase_pct || $duty > 100 - $min_phase_pct} {
                lappend misses "refbuf: duty [format %.1f $duty]% at 800 MHz, outside $min_phase_pct to [expr {100 - $min_phase_pct}]%"
            }
        }
        div8 {
            # The deck checks ratio, even spacing, duty and a still stopped divider
            if {[figure $figures works] != 1} {
                lappend misses "div8: the deck's checks failed (ratio [figure $figures ratio], duty [figure $figures duty_pct]%, [figure $figures stop_toggles] toggles while stopped)"
            }
        }
        pd {
            # The deck checks the sign from both start states and the held output
            set offset [figure $figures offset_mag_ps]
            set aperture [figure $figures aperture_ps]
            set detector [expr {$offset + $aperture}]
            dict set derived detector_error_ps [format %.3f $detector]
            if {[figure $figures works] != 1} {
                lappend misses "pd: the deck's sign or hold checks failed"
            }
            if {$detector > $detector_ps} {
                lappend notes "pd: offset and aperture [format %.1f $detector] ps, over their $detector_ps ps line of the budget"
            }
        }
        wdring {
            # The ring must outrun the fastest clk8 so that it sees every Gray count
            set frequency [figure $figures freq_mhz]
            dict set derived ring_over_clk8 [format %.3f [expr {$frequency / [lindex $clk8_mhz 1]}]]
            if {[figure $figures works] != 1} {
                lappend misses "wdring: the deck's checks failed at [format %.1f $frequency] MHz (range [join $ring_mhz { to }] MHz, stopped ring low)"
            } elseif {$frequency <= [lindex $clk8_mhz 1]} {
                lappend misses "wdring: [format %.1f $frequency] MHz is not above clk8's [lindex $clk8_mhz 1] MHz"
            }
        }
        interp_steps {
            # Every step positive, the largest within the dither budget
            set steps {}
            foreach prefix {step odd_step} {
                for {set index 1} {$index <= 8} {incr index} {
                    lappend steps [figure $figures ${prefix}${index}_ps]
                }
            }
            set smallest [tcl::mathfunc::min {*}$steps]
            set largest [tcl::mathfunc::max {*}$steps]
            set ideal [figure $figures ideal_step_ps]
            dict set derived smallest_step_ps [format %.3f $smallest]
            dict set derived largest_step_ps [format %.3f $largest]
            dict set derived largest_step_ratio [format %.3f [expr {$largest / $ideal}]]
            if {$smallest <= 0} {
                lappend misses "interp_steps: the steps are not monotonic (smallest [format %.1f $smallest] ps)"
            }
            if {$largest > $dither_ps} {
                lappend notes "interp_steps: largest fine step [format %.1f $largest] ps, over its $dither_ps ps line of the budget"
            }
            if {$largest > $step_ratio * $ideal} {
                lappend notes "interp_steps: largest fine step [format %.2f [expr {$largest / $ideal}]] times the ideal, over the budgeted $step_ratio"
            }
            foreach name {high_pct high_odd_pct} {
                set high [figure $figures $name]
                if {$high < $min_phase_pct || $high > 100 - $min_phase_pct} {
                    lappend misses "interp_steps: $name [format %.1f $high]% at 800 MHz, outside $min_phase_pct to [expr {100 - $min_phase_pct}]%"
                }
            }
        }
        line_steps {
            # Tap against the period capture, window and quantization budget
            foreach name {a_short_rise a_short_fall b_short_rise b_short_fall a_long_rise a_long_fall b_long_rise b_long_fall} {
                if {[figure $figures $name] <= 0} {
                    lappend misses "line_steps: $name is not after its input edge"
                }
            }
            set tap [figure $figures t_tap_ps]
            set capture [expr {$capture_taps * $tap}]
            set window [expr {2 * $window_steps * $tap}]
            set quantization [expr {0.375 * $tap}]
            set duty [expr {50.0 + 100.0 * ([figure $figures a_long_fall] - [figure $figures a_long_rise]) * 1e12 / $period_ps}]
            dict set derived capture_ps [format %.1f $capture]
            dict set derived window_ps [format %.1f $window]
            dict set derived quantization_ps [format %.2f $quantization]
            dict set derived long_duty_pct [format %.2f $duty]
            if {$capture < $long_period_ps} {
                lappend misses "line_steps: $capture_taps taps are [format %.0f $capture] ps, short of the $long_period_ps ps period at 600 MHz"
            }
            if {$window < $long_period_ps} {
                lappend misses "line_steps: the preset window spans [format %.0f $window] ps, short of a period at 600 MHz"
            }
            if {$quantization > $quantization_ps} {
                lappend notes "line_steps: 3/8 tap is [format %.1f $quantization] ps, over its $quantization_ps ps line of the budget"
            }
            if {$duty < $min_phase_pct || $duty > 100 - $min_phase_pct} {
                lappend misses "line_steps: duty [format %.1f $duty]% through the longest code, outside $min_phase_pct to [expr {100 - $min_phase_pct}]%"
            }
        }
        setup {
            # Polarity skew against a quarter tap, the capture's rounding
            set rise [figure $figures setup_d_rise_ps]
            set fall [figure $figures setup_d_fall_ps]
            set skew [expr {abs($fall - $rise)}]
            if {[dict exists $figures t_tap_ps]} {
                set tap [figure $figures t_tap_ps]
                dict set derived setup_skew_taps [format %.3f [expr {$skew / $tap}]]
                if {$skew > $tap / 4.0} {
                    lappend misses "setup: the polarity skew of capff, [format %.1f $skew] ps, passes a quarter tap ([format %.1f [expr {$tap / 4.0}]] ps)"
                }
            }
        }
        calib {
            # A clean band, the turn after W + D, and dir between the edges
            if {[dict exists $figures timing_error]} {
                lappend misses "calib: [dict get $figures timing_error]"
            }
            if {[figure $figures cal_fail] != 0} {
                lappend misses "calib: cal_fail raised on word [dict get $figures word]"
            }
            if {[dict exists $figures channel_ps] && [figure $figures channel_ps] < $channel_ps} {
                lappend notes "calib: the channel is [figure $figures channel_ps] ps, short of the $channel_ps ps long end"
            }
            foreach name {turn_margin_ps dir_after_fwd_ps dir_before_ret_ps} {
                if {[dict exists $figures $name] && [figure $figures $name] <= 0} {
                    lappend misses "calib: $name is [figure $figures $name]"
                }
            }
        }
        default {
            error "no checks for \"$part\""
        }
    }
    return [list $derived $misses $notes]
}

# Estimate the static phase error from the measured tap and fine step
proc crossings::static_error {tap largest} {
    variable detector_ps
    variable unmatched_ps
    variable nonlinearity_ps
    return [expr {0.375 * $tap + $largest + $detector_ps + $unmatched_ps + $nonlinearity_ps}]
}

# Run one bench deck and return its figures with CPU time and memory
proc crossings::run_deck {deck corner folder} {
    lassign [bench::run $deck $corner [file join $folder $deck]] name log
    set figures [bench::figures $log]
    lassign [bench::usage $log] seconds size
    dict set figures cpu_s [format %.1f $seconds]
    dict set figures memory_mb [format %.0f $size]
    return $figures
}

# Write a corner's header and a start-up file in a run folder
proc crossings::prepare {corner folder} {
    file mkdir $folder
    set header [file join $folder header.sp]
    bench::header $corner $header
    calib::write_file [file join $folder .spiceinit] [list "set num_threads=1" "set ngbehavior=hsa" "set ng_nomodcheck"]
    set ::env(SPICE_USERINIT_DIR) $folder
    return $header
}

# Run capff's setup deck
proc crossings::run_setup {corner folder} {
    set header [prepare $corner $folder]
    set vdd [dict get [bench::corner $corner] vdd]
    set deck [file join $folder setup.sp]
    mirror::setup_deck $header $vdd $deck
    say "capff setup at $corner: $deck"
    set log [calib::spice $deck [mirror::queue $::mirror::setup_mb]]
    set figures [mirror::setup_figures $log $vdd]
    lassign [mirror::usage $log] seconds size
    dict set figures cpu_s $seconds
    dict set figures memory_mb $size
    return $figures
}

# Run the calibration deck and decode its capture word
proc crossings::run_calib {corner folder count} {
    set header [prepare $corner $folder]
    set netlist [file join $folder netlist.sp]
    calib::netlist $netlist
    set calib::launcher [mirror::queue $::mirror::calib_mb]
    set deck [file join $folder calib.sp]
    set result [calib::run $count $header $netlist $deck]
    set figures [dict create]
    dict for {name value} $result {
        if {![regexp {^q[0-9]+$} $name]} {
            dict set figures $name $value
        }
    }
    if {![dict exists $figures word]} {
        error "the calibration deck holds no capture"
    }
    dict for {name value} [loop::logic capdec_cli +word=[dict get $figures word] +offset=$::loop::hold_offset] {
        dict set figures $name $value
    }
    set handle [open [file rootname $deck].log]
    lassign [mirror::usage [read $handle]] seconds size
    close $handle
    dict set figures cpu_s $seconds
    dict set figures memory_mb $size
    return $figures
}

# Run the chosen parts at one crossing and return the record's lines and the misses
proc crossings::run {corner folder parts count} {
    variable static_limit_ps
    set lines {}
    set misses {}
    set notes {}
    set tap {}
    set largest {}
    foreach part $parts {
        say "$part at $corner"
        if {$part eq "setup"} {
            set source "capff setup deck of scripts/mirror.tcl"
        } elseif {$part eq "calib"} {
            set source "calibration deck of scripts/calib.tcl, $count segments, decoded by rtl/capdec.sv"
        } else {
            set source bench/$part.sp
        }
        lappend lines "## $part ($source)"
        if {[catch {
            switch -- $part {
                setup {set figures [run_setup $corner [file join $folder setup]]}
                calib {set figures [run_calib $corner [file join $folder calib] $count]}
                default {set figures [run_deck $part $corner $folder]}
            }
        } message]} {
            lappend lines "${part}_works = 0"
            lappend misses "$part: did not run: [lindex [split $message \n] 0]"
            continue
        }
        if {$part eq "line_steps"} {
            set tap [dict get $figures t_tap_ps]
        }
        set judged $figures
        if {$part eq "setup" && $tap ne ""} {
            dict set judged t_tap_ps $tap
        }
        if {[catch {judge $part $judged} outcome]} {
            lappend lines "${part}_works = 0"
            lappend misses "$part: $outcome"
            continue
        }
        lassign $outcome derived found remarks
        if {$part eq "interp_steps"} {
            set largest [dict get $derived largest_step_ps]
        }
        set usage {}
        dict for {name value} $figures {
            if {$name in {cpu_s memory_mb}} {
                lappend usage "${part}_$name = $value"
            } elseif {[string is double -strict $value] || $name eq "word"} {
                lappend lines "$name = $value"
            } else {
                lappend lines "# $name: $value"
            }
        }
        dict for {name value} $derived {
            lappend lines "${part}_$name = $value"
        }
        lappend lines "${part}_works = [expr {[llength $found] == 0}]" {*}$usage
        lappend misses {*}$found
        lappend notes {*}$remarks
    }

    # Static phase error from this crossing's tap and largest step
    if {$tap ne "" && $largest ne ""} {
        set estimate [static_error $tap $largest]
        lappend lines "## static phase error estimate (3/8 tap and the largest fine step measured, other lines as budgeted)" \
            "static_error_estimate_ps = [format %.1f $estimate]"
        if {$estimate > $static_limit_ps} {
            lappend misses "static phase error: the estimate is [format %.1f $estimate] ps, over the specification's $static_limit_ps ps"
        }
    }
    return [list $lines $misses $notes]
}

proc crossings::main {arguments} {
    variable root
    variable parts
    set usage "usage: crossings.tcl CROSSING ?--parts {refbuf ... calib}? ?--segments N? ?--dir D? ?--record F? ?--command TEXT?"
    if {[llength $arguments] % 2 != 1} {
        error $usage
    }
    set corner [lindex $arguments 0]
    set options [dict create --parts $parts --segments {} --dir {} --record {} --command {}]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            error $usage
        }
        dict set options $key $value
    }
    set described [bench::corner $corner]
    set corner [dict get $described name]
    foreach part [dict get $options --parts] {
        if {$part ni $parts} {
            error "unknown part \"$part\"; use some of $parts"
        }
    }
    # Take the loop bench's channel of 600 ps or more at the process unless told
    set count [dict get $options --segments]
    if {$count eq ""} {
        set count [calib::channel_segments [dict get $described process]]
    }
    set folder [dict get $options --dir]
    if {$folder eq ""} {
        set folder [file join $root build crossings $corner]
    }
    set folder [file normalize $folder]
    set command [dict get $options --command]
    if {$command eq ""} {
        set command "tclsh scripts/crossings.tcl $arguments"
    }

    # Run the parts, then judge the crossing as a whole
    lassign [run $corner $folder [dict get $options --parts] $count] lines misses notes
    foreach part $parts {
        if {$part ni [dict get $options --parts]} {
            lappend misses "$part: not run"
        }
    }
    dict with described {}
    set output [list "# Made by $command: the shortest block benches at $process, $temperature C, $vdd V, $passives passives (schematic)"]
    lappend output {*}$lines "## crossing" "crossing_works = [expr {[llength $misses] == 0}]"
    foreach miss $misses {
        lappend output "# miss: $miss"
    }
    foreach note $notes {
        lappend output "# note: $note"
    }
    puts [join $output \n]
    set record [dict get $options --record]
    if {$record ne ""} {
        calib::write_file $record $output
        say "recorded in $record"
    }
    return [expr {[llength $misses] == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} works]} {
        puts stderr "crossings: $works"
        exit 1
    }
    exit [expr {$works ? 0 : 1}]
}
