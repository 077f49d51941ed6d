# ------------------------------------------------------------------------------
# figures.tcl  bench figures from written waveforms
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] waveform.tcl]

namespace eval figures {}

proc figures::differential {table positive negative} {
    lmap p [waveform::column $table $positive] n [waveform::column $table $negative] {
        expr {$p - $n}
    }
}

# Whole LO periods from start to the end of the waveform
proc figures::window {times frequency start minimum} {
    set periods [expr {int(floor(([lindex $times end] - $start) * $frequency))}]
    if {$periods < $minimum} {
        error "only $periods LO periods from $start"
    }
    return [list $start [expr {$start + $periods / double($frequency)}]]
}

proc figures::done_time {table release logic_supply} {
    waveform::crossing [waveform::column $table time] [waveform::column $table done] \
        [expr {0.5 * $logic_supply}] rise $release
}

# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n, done, code5 to code0 and power
proc figures::calibrate {table frequency release logic_supply} {
    set times [waveform::column $table time]
    set threshold [expr {0.5 * $logic_supply}]
    set done [figures::done_time $table $release $logic_supply]

    # code held at the end, MSB first
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [waveform::column $table code$bit] end]
        set code [expr {2 * $code + ($level > $threshold ? 1 : 0)}]
    }

    # phase and amplitude from 2 ns after DONE
    lassign [figures::window $times $frequency [expr {$done + 2e-9}] 10] start stop
    lassign [waveform::fundamental $times [figures::differential $table i_p i_n] $frequency $start $stop] amplitude_i phase_i
    lassign [waveform::fundamental $times [figures::differential $table q_p q_n] $frequency $start $stop] amplitude_q phase_q

    # power over at least 10 ns, from 10 ns after DONE
    set power_start [expr {$done + 10e-9}]
    set power_stop [lindex $times end]
    if {$power_stop - $power_start < 10e-9 * (1.0 - 1e-9)} {
        error "less than 10 ns of waveform for power after DONE"
    }
    set power [waveform::average $times [waveform::column $table power] $power_start $power_stop]

    return [dict create \
        phase_err_deg    [waveform::phase_error $phase_i $phase_q] \
        phase_offset_deg [waveform::phase_offset $phase_i $phase_q] \
        imbalance_db     [waveform::imbalance $amplitude_i $amplitude_q] \
        done_ns          [expr {($done - $release) * 1e9}] \
        power_mw         [expr {$power * 1e3}] \
        code             $code \
        swing_i_vpp      [expr {2.0 * $amplitude_i}] \
        swing_q_vpp      [expr {2.0 * $amplitude_q}]]
}

# ------------------------------------------------------------------------------
# Swing in reset
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n; the smaller of the two pairs' swings,
# taken as twice the fundamental over the last 4 ns, after the outputs settle
proc figures::swing {table frequency} {
    set times [waveform::column $table time]
    set periods [expr {int(floor(4e-9 * $frequency))}]
    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($frequency)}]
    if {$start < [lindex $times 0]} {
        error "waveform shorter than $periods LO periods"
    }
    set swing_i [expr {2.0 * [lindex [waveform::fundamental $times [figures::differential $table i_p i_n] $frequency $start $stop] 0]}]
    set swing_q [expr {2.0 * [lindex [waveform::fundamental $times [figures::differential $table q_p q_n] $frequency $start $stop] 0]}]
    return [dict create swing_vpp [expr {min($swing_i, $swing_q)}] \
        swing_i_vpp $swing_i swing_q_vpp $swing_q]
}

# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n, done; the larger peak phase modulation of
# I and Q over two ripple periods from 10 ns after DONE, when the tune lines
# and the detector's power-down have settled
proc figures::ripple {table frequency release logic_supply} {
    set times [waveform::column $table time]
    set done [figures::done_time $table $release $logic_supply]
    set start [expr {$done + 10e-9}]
    set stop [expr {$start + 20e-9}]
    if {[lindex $times end] < $stop} {
        error "less than two ripple periods from 10 ns after DONE"
    }
    set modulation_i [waveform::phase_modulation $times [figures::differential $table i_p i_n] $frequency $start $stop]
    set modulation_q [waveform::phase_modulation $times [figures::differential $table q_p q_n] $frequency $start $stop]
    return [dict create pm_deg [expr {max($modulation_i, $modulation_q)}] \
        pm_i_deg $modulation_i pm_q_deg $modulation_q \
        done_ns [expr {($done - $release) * 1e9}]]
}

# ------------------------------------------------------------------------------
# Detector gain
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n, det_p, det_n. The code steps at
# step_time, and each code is judged over the 5 ns before its end. Returns the
# phase offset, detector level and detector ripple of each code.
proc figures::segments {table frequency step_time} {
    set times [waveform::column $table time]
    set detector [figures::differential $table det_p det_n]
    set differential_i [figures::differential $table i_p i_n]
    set differential_q [figures::differential $table q_p q_n]
    if {$step_time <= [lindex $times 0] || $step_time >= [lindex $times end]} {
        error "code step at $step_time lies outside the waveform"
    }

    set results {}
    foreach end [list [expr {$step_time - 0.5e-9}] [lindex $times end]] {
        set periods [expr {int(floor(5e-9 * $frequency))}]
        set start [expr {$end - $periods / double($frequency)}]
        lassign [waveform::fundamental $times $differential_i $frequency $start $end] amplitude_i phase_i
        lassign [waveform::fundamental $times $differential_q $frequency $start $end] amplitude_q phase_q
        lappend results [waveform::phase_offset $phase_i $phase_q] \
            [waveform::average $times $detector $start $end] \
            [waveform::peak_to_peak $times $detector $start $end]
    }
    return $results
}

proc figures::detector {table frequency step_time} {
    lassign [figures::segments $table $frequency $step_time] \
        offset_a level_a ripple_a offset_b level_b ripple_b
    if {abs($offset_b - $offset_a) < 0.5} {
        error "the two codes differ by only [format %.3f [expr {abs($offset_b - $offset_a)}]] degree"
    }
    set slope [expr {($level_b - $level_a) / ($offset_b - $offset_a) * 1e3}]
    return [dict create \
        gain_mv_per_deg [expr {abs($slope)}] \
        slope_mv_per_deg $slope \
        ripple_mv [expr {1e3 * max($ripple_a, $ripple_b)}] \
        phase_a_deg $offset_a phase_b_deg $offset_b]
}

# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n of the last search trial, and the search
# result as constant columns: angle_deg (source phase of that trial),
# below_deg and above_deg (final bracket), bracketed, undecided_trials,
# trial_count, gain_v_per_deg (comparator input per degree of source phase) and
# input_v (comparator input at the trip). The
# trip point is the middle of the bracket, moved by the source-to-output shift
# of the last trial over whole LO periods that end at stop. The comparator's
# share is its input at the trip over the gain, and the rest is the
# detector's.
proc figures::offset {table frequency start stop} {
    foreach {name column} {angle angle_deg below below_deg above above_deg
            bracketed bracketed undecided undecided_trials trials trial_count
            gain gain_v_per_deg input input_v} {
        set $name [lindex [waveform::column $table $column] end]
    }
    if {$undecided > 0} {
        error "comparator undecided in $undecided of $trials trials"
    }
    if {$bracketed != 1} {
        error "no trip point within the search range, last trial at $angle degrees"
    }
    set width [expr {$above - $below}]
    if {$width < 0.0 || $width > 0.25} {
        error "search ended on a bracket from $below to $above degrees"
    }
    if {$gain == 0.0} {
        error "no detector gain"
    }

    set times [waveform::column $table time]
    set periods [expr {int(floor(($stop - $start) * $frequency * (1.0 + 1e-9)))}]
    if {$periods < 10} {
        error "only $periods LO periods from $start to $stop"
    }
    set first [expr {$stop - $periods / double($frequency)}]
    lassign [waveform::fundamental $times [figures::differential $table i_p i_n] $frequency $first $stop] amplitude_i phase_i
    lassign [waveform::fundamental $times [figures::differential $table q_p q_n] $frequency $first $stop] amplitude_q phase_q
    set shift [expr {[waveform::phase_offset $phase_i $phase_q] - $angle}]
    set trip [expr {0.5 * ($below + $above)}]
    set offset [expr {$trip + $shift}]
    set comparator [expr {$input / $gain}]

    return [dict create \
        offset_deg      $offset \
        detector_deg    [expr {$offset - $comparator}] \
        comparator_deg  $comparator \
        comparator_mv   [expr {1e3 * $input}] \
        gain_mv_per_deg [expr {1e3 * abs($gain)}] \
        trip_source_deg $trip \
        shift_deg       $shift \
        trials          $trials]
}

# ------------------------------------------------------------------------------
# Trim bracket
# ------------------------------------------------------------------------------

# Code held by the bits at time, MSB first
proc figures::code_at {table time logic_supply} {
    set times [waveform::column $table time]
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $time > [lindex $times end]} {
        error "no code sample at $time"
    }
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [waveform::column $table code$bit] $index]
        set code [expr {2 * $code + ($level > 0.5 * $logic_supply ? 1 : 0)}]
    }
    return $code
}

# Columns time, done, code5 to code0, det_p, det_n. After DONE the bench's
# logic applies k-1 for one CLK period and then k+1, so k is read back from
# the two codes; each detected error is the low-pass output averaged over the
# last 5 ns before the next step.
proc figures::trim_check {table release logic_supply} {
    set done [figures::done_time $table $release $logic_supply]
    set times [waveform::column $table time]
    if {[lindex $times end] < $done + 39.5e-9} {
        error "waveform ends before both steps after DONE are judged"
    }
    set below [figures::code_at $table [expr {$done + 10e-9}] $logic_supply]
    set above [figures::code_at $table [expr {$done + 30e-9}] $logic_supply]
    if {$above - $below == 2} {
        set code [expr {$below + 1}]
    } elseif {$below == 0 && $above == 1} {
        set code 0
    } elseif {$below == 62 && $above == 63} {
        set code 63
    } else {
        error "codes $below and $above after DONE are no step around one code"
    }
    set detector [figures::differential $table det_p det_n]
    set level_below [waveform::average $times $detector [expr {$done + 14.5e-9}] [expr {$done + 19.5e-9}]]
    set level_above [waveform::average $times $detector [expr {$done + 34.5e-9}] [expr {$done + 39.5e-9}]]
    return [dict create \
        code           $code \
        error_below_mv [expr {1e3 * $level_below}] \
        error_above_mv [expr {1e3 * $level_above}] \
        bracket        [figures::bracket $code $level_below $level_above] \
        done_ns        [expr {($done - $release) * 1e9}]]
}

# 1 when the detected errors after the steps to k-1 and k+1 have opposite
# signs, 0 when they do not or when k is railed
proc figures::bracket {code level_below level_above} {
    if {$code <= 0 || $code >= 63} {
        return 0
    }
    if {$level_below == 0.0 || $level_above == 0.0} {
        return 0
    }
    return [expr {($level_below < 0.0) != ($level_above < 0.0) ? 1 : 0}]
}

# ------------------------------------------------------------------------------
# Supply ripple of single blocks
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n. Peak phase modulation of each pair and the
# amplitude of its fundamental, from start to the end of the waveform, which
# must hold two ripple periods.
proc figures::block_ripple {table frequency start} {
    set times [waveform::column $table time]
    set stop [lindex $times end]
    if {$stop - $start < 20e-9 * (1.0 - 1e-9)} {
        error "less than two ripple periods from $start"
    }
    set result [dict create]
    foreach name {i q} {
        set signal [figures::differential $table ${name}_p ${name}_n]
        dict set result pm_${name}_deg [waveform::phase_modulation $times $signal $frequency $start $stop]
        lassign [figures::window $times $frequency $start 10] first last
        lassign [waveform::fundamental $times $signal $frequency $first $last] amplitude
        dict set result ${name}_vpp [expr {2.0 * $amplitude}]
    }
    dict set result pm_deg [expr {max([dict get $result pm_i_deg], [dict get $result pm_q_deg])}]
    return $result
}

# Peak-to-peak common mode of two nodes from start to the end, each point a
# mean over one LO period, so that the even harmonics of the signal drop out
proc figures::common_mode_ripple {table positive negative frequency start} {
    set times [waveform::column $table time]
    set common [lmap p [waveform::column $table $positive] n [waveform::column $table $negative] {
        expr {0.5 * ($p + $n)}
    }]
    set period [expr {1.0 / $frequency}]
    set stop [lindex $times end]
    if {$start - $period < [lindex $times 0] || $stop - $start < 2.0 * $period} {
        error "window $start to $stop too short for a mean over one LO period"
    }

    # running integral on the simulator's time points
    set integral [list 0.0]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $common 0 end-1] v1 [lrange $common 1 end] {
        lappend integral [expr {[lindex $integral end] + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }

    # one pointer for each end of the averaging period, both moving forward
    set means {}
    set last [expr {[llength $times] - 1}]
    set pointers {0 0}
    for {set t $start} {$t <= $stop} {set t [expr {$t + $period / 8.0}]} {
        set values {}
        set moved {}
        foreach when [list [expr {$t - $period}] $t] index $pointers {
            while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $when} {
                incr index
            }
            lappend moved $index
            set t0 [lindex $times $index]
            set t1 [lindex $times [expr {$index + 1}]]
            set f0 [lindex $integral $index]
            set f1 [lindex $integral [expr {$index + 1}]]
            lappend values [expr {$t1 > $t0 ? $f0 + ($f1 - $f0) * ($when - $t0) / ($t1 - $t0) : $f0}]
        }
        set pointers $moved
        lappend means [expr {([lindex $values 1] - [lindex $values 0]) / $period}]
    }
    return [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
}
