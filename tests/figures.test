# ------------------------------------------------------------------------------
# figures.test  tests of the bench figures
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Run of 190 ns at 3.5 GHz, DONE at 150 ns, code 41, power 20 mW
proc run {args} {
    set options [dict merge {done 150e-9 code 41 phase_q 91.5 amplitude_q 0.5 power 0.020 swap 0} $args]
    dict with options {}
    set times [concat [grid 0.0 139e-9 1e-9] [grid 140e-9 190e-9 4e-12]]
    set amplitude_i 0.5
    set table [dict create time $times]
    set half_i [sine $times [expr {$amplitude_i / 2}] 3.5e9 12.0]
    set half_q [sine $times [expr {$amplitude_q / 2}] 3.5e9 [expr {12.0 + $phase_q}]]
    dict set table i_p [lmap v $half_i {expr {0.8 + $v}}]
    dict set table i_n [lmap v $half_i {expr {0.8 - $v}}]
    if {$swap} {
        dict set table q_n [lmap v $half_q {expr {0.8 + $v}}]
        dict set table q_p [lmap v $half_q {expr {0.8 - $v}}]
    } else {
        dict set table q_p [lmap v $half_q {expr {0.8 + $v}}]
        dict set table q_n [lmap v $half_q {expr {0.8 - $v}}]
    }
    dict set table done [step_at $times $done 0.0 1.2]
    foreach bit {5 4 3 2 1 0} {
        set level [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        dict set table code$bit [lmap t $times {set level}]
    }
    dict set table power [lmap t $times {expr {$t < $done ? 0.030 : $power}}]
    return $table
}

test calibrate-phase {a 1.5 degree error reads 1.5} -body {
    dict get [figures::calibrate [run] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {1.5 0.05}

test calibrate-phase-early {Q early by 1.5 degrees reads 1.5} -body {
    dict get [figures::calibrate [run phase_q 88.5] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {1.5 0.05}

test calibrate-swapped {a swapped Q pair reads near 180} -body {
    dict get [figures::calibrate [run swap 1] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {178.5 0.05}

test calibrate-imbalance {Q at 0.8 of I reads 1.94 dB} -body {
    dict get [figures::calibrate [run amplitude_q 0.4] 3.5e9 11e-9 1.2] imbalance_db
} -match near -result {1.938 0.01}

test calibrate-done {DONE 139 ns after release} -body {
    dict get [figures::calibrate [run] 3.5e9 11e-9 1.2] done_ns
} -match near -result {139.0 0.01}

test calibrate-code {code read MSB first} -body {
    dict get [figures::calibrate [run code 41] 3.5e9 11e-9 1.2] code
} -result 41

test calibrate-code-other {a code with the MSB clear} -body {
    dict get [figures::calibrate [run code 22] 3.5e9 11e-9 1.2] code
} -result 22

test calibrate-power {power after DONE, not during the search} -body {
    dict get [figures::calibrate [run] 3.5e9 11e-9 1.2] power_mw
} -match near -result {20.0 0.01}

test calibrate-swing {swing of I is twice its amplitude} -body {
    dict get [figures::calibrate [run] 3.5e9 11e-9 1.2] swing_i_vpp
} -match near -result {1.0 0.005}

test calibrate-no-done {a run without DONE fails} -body {
    figures::calibrate [run done 1.0] 3.5e9 11e-9 1.2
} -returnCodes error -match glob -result {no rise crossing*}

test calibrate-late-done {DONE too late for the power window fails} -body {
    figures::calibrate [run done 183e-9] 3.5e9 11e-9 1.2
} -returnCodes error -match glob -result {*after DONE}

# ------------------------------------------------------------------------------
# Swing
# ------------------------------------------------------------------------------

proc pairs {amplitude_i amplitude_q} {
    set times [grid 0.0 10e-9 2e-12]
    set half_i [sine $times [expr {$amplitude_i / 4}] 5e9 0.0]
    set half_q [sine $times [expr {$amplitude_q / 4}] 5e9 90.0]
    dict create time $times \
        i_p [lmap v $half_i {expr {0.8 + $v}}] i_n [lmap v $half_i {expr {0.8 - $v}}] \
        q_p [lmap v $half_q {expr {0.8 + $v}}] q_n [lmap v $half_q {expr {0.8 - $v}}]
}

test swing-smaller-q {the smaller pair is Q} -body {
    dict get [figures::swing [pairs 1.0 0.8] 5e9] swing_vpp
} -match near -result {0.8 0.005}

test swing-smaller-i {the smaller pair is I} -body {
    dict get [figures::swing [pairs 0.8 1.0] 5e9] swing_vpp
} -match near -result {0.8 0.005}

test swing-missing-column {a table without Q fails} -body {
    figures::swing [dict remove [pairs 1.0 1.0] q_n] 5e9
} -returnCodes error -result {waveform has no column q_n}

# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

proc rippled {peak_i peak_q {done_at 15e-9}} {
    set times [grid 0.0 50e-9 2e-12]
    set omega [expr {2.0 * acos(-1.0) * 5e9}]
    set table [dict create time $times]
    foreach name {i q} peak [list $peak_i $peak_q] shift {0.0 90.0} {
        set depth [expr {$peak * acos(-1.0) / 180.0}]
        set radians [expr {$shift * acos(-1.0) / 180.0}]
        set half [lmap t $times {expr {0.25 * sin($omega * $t + $radians + $depth * sin(2.0 * acos(-1.0) * 1e8 * $t))}}]
        dict set table ${name}_p [lmap v $half {expr {0.8 + $v}}]
        dict set table ${name}_n [lmap v $half {expr {0.8 - $v}}]
    }
    dict set table done [step_at $times $done_at 0.0 1.2]
    return $table
}

test ripple-worst-q {Q modulated more than I} -body {
    dict get [figures::ripple [rippled 0.3 0.8] 5e9 11e-9 1.2] pm_deg
} -match near -result {0.8 0.03}

test ripple-worst-i {I modulated more than Q} -body {
    dict get [figures::ripple [rippled 0.8 0.3] 5e9 11e-9 1.2] pm_deg
} -match near -result {0.8 0.03}

test ripple-no-done {a run without DONE fails} -body {
    figures::ripple [dict replace [rippled 0.3 0.3] done [lrepeat 25001 0.0]] 5e9 11e-9 1.2
} -returnCodes error -match glob -result {no rise crossing*}

test ripple-short {DONE too late for two ripple periods of settled run fails} -body {
    figures::ripple [rippled 0.3 0.3 25e-9] 5e9 11e-9 1.2
} -returnCodes error -match glob -result {less than two ripple periods*}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

# Q at 90 + offset_a before 40 ns and 90 + offset_b after, detector at
# slope mV per degree of phase plus 2 f_LO ripple
proc detected {offset_a offset_b slope ripple} {
    set times [grid 0.0 80e-9 4e-12]
    set omega [expr {2.0 * acos(-1.0) * 3.5e9}]
    set degree [expr {acos(-1.0) / 180.0}]
    set table [dict create time $times]
    set half_i [lmap t $times {expr {0.25 * cos($omega * $t)}}]
    set half_q [lmap t $times {expr {0.25 * cos($omega * $t + (90.0 + ($t < 40e-9 ? $offset_a : $offset_b)) * $degree)}}]
    set half_d [lmap t $times {expr {0.5e-3 * $slope * ($t < 40e-9 ? $offset_a : $offset_b) + 0.5e-3 * $ripple * 0.5 * cos(2.0 * $omega * $t)}}]
    foreach name {i q d} half [list $half_i $half_q $half_d] {
        set column [expr {$name eq "d" ? "det" : $name}]
        dict set table ${column}_p [lmap v $half {expr {0.7 + $v}}]
        dict set table ${column}_n [lmap v $half {expr {0.7 - $v}}]
    }
    return $table
}

test detector-gain {8 mV per degree reads 8} -body {
    dict get [figures::detector [detected -2.5 2.5 8.0 0.0] 3.5e9 40e-9] gain_mv_per_deg
} -match near -result {8.0 0.05}

test detector-gain-reversed {the codes in the other order read the same gain} -body {
    dict get [figures::detector [detected 2.5 -2.5 8.0 0.0] 3.5e9 40e-9] gain_mv_per_deg
} -match near -result {8.0 0.05}

test detector-sign {a falling detector keeps its sign} -body {
    dict get [figures::detector [detected -2.5 2.5 -6.0 0.0] 3.5e9 40e-9] slope_mv_per_deg
} -match near -result {-6.0 0.05}

test detector-ripple {1 mV of ripple reads 1} -body {
    dict get [figures::detector [detected -2.5 2.5 8.0 1.0] 3.5e9 40e-9] ripple_mv
} -match near -result {1.0 0.02}

test detector-same-phase {two codes with the same phase fail} -body {
    figures::detector [detected 1.0 1.0 8.0 0.0] 3.5e9 40e-9
} -returnCodes error -match glob -result {the two codes differ by only*}

# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------

# Last search trial at source phase angle, outputs shifted by shift degrees
# from the source, with DC offsets on both output pairs
proc searched {args} {
    set options [dict merge {angle 1.0 below 0.9375 above 1.0 shift 1.3 bracketed 1
        undecided 0 trials 6 gain -8.5e-3 input 2.125e-3 offset_i 0.05 offset_q -0.08} $args]
    dict with options {}
    set times [grid 0.0 12.5e-9 4e-12]
    set half_i [square $times 0.25 3.5e9 12.0]
    set half_q [square $times 0.25 3.5e9 [expr {12.0 + 90.0 + $angle + $shift}]]
    set table [dict create time $times]
    dict set table i_p [lmap v $half_i {expr {0.8 + $offset_i + $v}}]
    dict set table i_n [lmap v $half_i {expr {0.8 - $v}}]
    dict set table q_p [lmap v $half_q {expr {0.8 + $offset_q + $v}}]
    dict set table q_n [lmap v $half_q {expr {0.8 - $v}}]
    foreach {name column} {angle angle_deg below below_deg above above_deg
            bracketed bracketed undecided undecided_trials trials trial_count
            gain gain_v_per_deg input input_v} {
        set value [set $name]
        dict set table $column [lmap t $times {set value}]
    }
    return $table
}

test offset-known {trip 0.969 in source phase plus 1.3 of shift reads 2.269} -body {
    dict get [figures::offset [searched] 3.5e9 5e-9 10e-9] offset_deg
} -match near -result {2.269 0.02}

test offset-negative {a trip below quadrature keeps its sign} -body {
    dict get [figures::offset [searched angle -3.0 below -3.0625 above -3.0 shift -0.4] 3.5e9 5e-9 10e-9] offset_deg
} -match near -result {-3.431 0.02}

test offset-shift {the shift is taken from the last trial's own angle} -body {
    dict get [figures::offset [searched angle 0.9375 shift 1.3] 3.5e9 5e-9 10e-9] shift_deg
} -match near -result {1.3 0.02}

test offset-output-dc {output offsets of 0.2 V do not move the figure} -body {
    dict get [figures::offset [searched offset_i 0.2 offset_q -0.2] 3.5e9 5e-9 10e-9] offset_deg
} -match near -result {2.269 0.02}

test offset-comparator-share {2.125 mV at -8.5 mV per degree is -0.25 degree} -body {
    dict get [figures::offset [searched] 3.5e9 5e-9 10e-9] comparator_deg
} -match near -result {-0.25 1e-9}

test offset-detector-share {the rest of the offset is the detector's} -body {
    dict get [figures::offset [searched] 3.5e9 5e-9 10e-9] detector_deg
} -match near -result {2.519 0.02}

test offset-detector-share-reversed {a negative comparator input moves the share the other way} -body {
    dict get [figures::offset [searched input -2.125e-3] 3.5e9 5e-9 10e-9] detector_deg
} -match near -result {2.019 0.02}

test offset-metastable {a trial left undecided inside the bracket is the trip} -body {
    dict get [figures::offset [searched angle 0.96875 below 0.96875 above 0.96875] 3.5e9 5e-9 10e-9] trip_source_deg
} -match near -result {0.96875 1e-9}

test offset-reversed-bracket {a bracket whose ends cross fails} -body {
    figures::offset [searched below 1.0 above 0.9375] 3.5e9 5e-9 10e-9
} -returnCodes error -match glob -result {search ended on a bracket*}

test offset-no-gain {a dead detector fails} -body {
    figures::offset [searched gain 0.0] 3.5e9 5e-9 10e-9
} -returnCodes error -result {no detector gain}

test offset-unbracketed {a trip beyond the search range fails} -body {
    figures::offset [searched angle 16.0 below 16.0 above 0.0 bracketed 0] 3.5e9 5e-9 10e-9
} -returnCodes error -match glob -result {no trip point within the search range*}

test offset-undecided {an undecided comparator fails} -body {
    figures::offset [searched undecided 1] 3.5e9 5e-9 10e-9
} -returnCodes error -match glob -result {comparator undecided in 1 of 6 trials}

test offset-wide-bracket {a bracket wider than the search's step fails} -body {
    figures::offset [searched below 0.0 above 1.0] 3.5e9 5e-9 10e-9
} -returnCodes error -match glob -result {search ended on a bracket*}

test offset-short-window {fewer than ten LO periods fail} -body {
    figures::offset [searched] 3.5e9 8e-9 10e-9
} -returnCodes error -match glob -result {only 7 LO periods*}

test offset-missing-column {a table without the bracket flag fails} -body {
    figures::offset [dict remove [searched] bracketed] 3.5e9 5e-9 10e-9
} -returnCodes error -result {waveform has no column bracketed}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

set post [file join $project scripts post.tcl]

test post-missing-file {a run that wrote no waveform fails} -body {
    set env(SIGNOFF_DIR) [file join [file dirname [file normalize [info script]]] cases]
    set env(SIGNOFF_FLO) 3.5e9
    set env(SIGNOFF_DVDD) 1.2
    exec tclsh $post calibrate
} -returnCodes error -match glob -result {*no waveform file*}

test post-unknown-bench {an unknown bench fails} -body {
    set env(SIGNOFF_DIR) [file join [file dirname [file normalize [info script]]] cases]
    exec tclsh $post small_table
} -returnCodes error -match glob -result {*no figures for bench*}

test post-no-setting {a run without SIGNOFF_DIR fails} -body {
    unset -nocomplain env(SIGNOFF_DIR)
    exec tclsh $post calibrate
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

# ------------------------------------------------------------------------------
# Trim bracket
# ------------------------------------------------------------------------------

test bracket-opposite {opposite signs bracket} -body {
    figures::bracket 30 -0.004 0.003
} -result 1

test bracket-opposite-reversed {opposite signs the other way bracket} -body {
    figures::bracket 30 0.003 -0.004
} -result 1

test bracket-same {equal signs do not bracket} -body {
    figures::bracket 30 0.002 0.005
} -result 0

test bracket-rail-low {code 0 never brackets} -body {
    figures::bracket 0 -0.004 0.003
} -result 0

test bracket-rail-high {code 63 never brackets} -body {
    figures::bracket 63 -0.004 0.003
} -result 0

test segments-outside {a code step beyond the run fails} -body {
    figures::segments [detected -2.5 2.5 8.0 0.0] 3.5e9 90e-9
} -returnCodes error -match glob -result {*outside the waveform}

# Run with DONE at 191 ns, as after a release at 11 ns, the code search before
# it, then below for 20 ns and above after, the low-pass at level_below and
# level_above volts
proc trimmed {below above level_below level_above {stop 232e-9}} {
    set times [grid 0.0 $stop 0.1e-9]
    set table [dict create time $times done [step_at $times 191e-9 0.0 1.2]]
    foreach t $times {
        set code [expr {$t < 191.05e-9 ? 21 : ($t < 211.05e-9 ? $below : $above)}]
        foreach bit {5 4 3 2 1 0} {
            dict lappend table code$bit [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        set level [expr {$t < 191.05e-9 ? 0.0 : ($t < 211.05e-9 ? $level_below : $level_above)}]
        dict lappend table det_p [expr {0.6 + 0.5 * $level}]
        dict lappend table det_n [expr {0.6 - 0.5 * $level}]
    }
    return $table
}

test trim-check-code {codes 36 then 38 read back k = 37} -body {
    dict get [figures::trim_check [trimmed 36 38 -0.003 0.002] 11e-9 1.2] code
} -result 37

test trim-check-levels {each level belongs to its own step} -body {
    set result [figures::trim_check [trimmed 36 38 -0.003 0.002] 11e-9 1.2]
    list [format %.3f [dict get $result error_below_mv]] [format %.3f [dict get $result error_above_mv]]
} -result {-3.000 2.000}

test trim-check-bracket {opposite levels bracket} -body {
    dict get [figures::trim_check [trimmed 36 38 -0.003 0.002] 11e-9 1.2] bracket
} -result 1

test trim-check-no-bracket {equal signs do not bracket} -body {
    dict get [figures::trim_check [trimmed 36 38 0.003 0.002] 11e-9 1.2] bracket
} -result 0

test trim-check-rail-low {codes 0 then 1 read k = 0 and no bracket} -body {
    set result [figures::trim_check [trimmed 0 1 -0.003 0.002] 11e-9 1.2]
    list [dict get $result code] [dict get $result bracket]
} -result {0 0}

test trim-check-rail-high {codes 62 then 63 read k = 63 and no bracket} -body {
    set result [figures::trim_check [trimmed 62 63 -0.003 0.002] 11e-9 1.2]
    list [dict get $result code] [dict get $result bracket]
} -result {63 0}

test trim-check-garbled {codes that are no step around one code fail} -body {
    figures::trim_check [trimmed 30 35 -0.003 0.002] 11e-9 1.2
} -returnCodes error -match glob -result {codes 30 and 35*}

test trim-check-short {a run that stops before the second step is judged fails} -body {
    figures::trim_check [trimmed 36 38 -0.003 0.002 225e-9] 11e-9 1.2
} -returnCodes error -match glob -result {*ends before*}

cleanupTests
