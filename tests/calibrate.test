# ------------------------------------------------------------------------------
# calibrate.test  tests of the calibration figures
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
    dict get [calibrate::figures [run] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {1.5 0.05}

test calibrate-phase-early {Q early by 1.5 degrees reads 1.5} -body {
    dict get [calibrate::figures [run phase_q 88.5] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {1.5 0.05}

test calibrate-swapped {a swapped Q pair reads near 180} -body {
    dict get [calibrate::figures [run swap 1] 3.5e9 11e-9 1.2] phase_err_deg
} -match near -result {178.5 0.05}

test calibrate-imbalance {Q at 0.8 of I reads 1.94 dB} -body {
    dict get [calibrate::figures [run amplitude_q 0.4] 3.5e9 11e-9 1.2] imbalance_db
} -match near -result {1.938 0.01}

test calibrate-done {DONE 139 ns after release} -body {
    dict get [calibrate::figures [run] 3.5e9 11e-9 1.2] done_ns
} -match near -result {139.0 0.01}

test calibrate-code {code read MSB first} -body {
    dict get [calibrate::figures [run code 41] 3.5e9 11e-9 1.2] code
} -result 41

test calibrate-code-other {a code with the MSB clear} -body {
    dict get [calibrate::figures [run code 22] 3.5e9 11e-9 1.2] code
} -result 22

test calibrate-power {power after DONE, not during the search} -body {
    dict get [calibrate::figures [run] 3.5e9 11e-9 1.2] power_mw
} -match near -result {20.0 0.01}

test calibrate-swing {swing of I is twice its amplitude} -body {
    dict get [calibrate::figures [run] 3.5e9 11e-9 1.2] swing_i_vpp
} -match near -result {1.0 0.005}

test calibrate-no-done {a run without DONE fails} -body {
    calibrate::figures [run done 1.0] 3.5e9 11e-9 1.2
} -returnCodes error -match glob -result {no rise crossing*}

test calibrate-late-done {DONE too late for the power window fails} -body {
    calibrate::figures [run done 183e-9] 3.5e9 11e-9 1.2
} -returnCodes error -match glob -result {*after DONE}

cleanupTests
