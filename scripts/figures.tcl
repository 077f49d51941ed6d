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

# Columns time, i_p, i_n, q_p, q_n; smaller peak-to-peak of the two pairs over
# the last 3 ns
proc figures::swing {table frequency} {
    set times [waveform::column $table time]
    set periods [expr {int(floor(3e-9 * $frequency))}]
    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($frequency)}]
    if {$start < [lindex $times 0]} {
        error "waveform shorter than $periods LO periods"
    }
    set swing_i [waveform::peak_to_peak $times [figures::differential $table i_p i_n] $start $stop]
    set swing_q [waveform::peak_to_peak $times [figures::differential $table q_p q_n] $start $stop]
    return [dict create swing_vpp [expr {min($swing_i, $swing_q)}] \
        swing_i_vpp $swing_i swing_q_vpp $swing_q]
}

# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

# Columns time, i_p, i_n, q_p, q_n, done; the larger peak phase modulation of
# I and Q from 2 ns after DONE
proc figures::ripple {table frequency release logic_supply} {
    set times [waveform::column $table time]
    set done [figures::done_time $table $release $logic_supply]
    set start [expr {$done + 2e-9}]
    set stop [lindex $times end]
    if {$stop - $start < 10e-9 * (1.0 - 1e-9)} {
        error "less than one ripple period after DONE"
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
