# ------------------------------------------------------------------------------
# strobe.test  tests of the strobe deck's decision error
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project scripts strobe.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# 121 ns on a 10 ps grid at 3.5 GHz. The held run sits at before (volts) until
# the code step at 50 ns and settles to after with time constant tau. ripple is
# the 2 f_LO amplitude, at its peak at every rising CLK edge. kicks maps a
# strobe's time in ns to the error that the strobed run carries at it.
proc runs {args} {
    set options [dict merge {before -0.003 after 0.0027 tau 2.5e-9 ripple 0.0 kicks {}
        stop 121e-9 step 50e-9 edge rise} $args]
    dict with options {}
    set times [grid 0.0 $stop 10e-12]
    set omega [expr {4.0 * acos(-1.0) * 3.5e9}]
    set held {}
    foreach t $times {
        set level [expr {$t < $step ? $before : $after + ($before - $after) * exp(-($t - $step) / $tau)}]
        lappend held [expr {$level + $ripple * cos($omega * ($t - 20.1e-9))}]
    }
    set strobed $held
    dict for {at value} $kicks {
        set index [expr {int(round($at * 1e-9 / 10e-12))}]
        lset strobed $index [expr {[lindex $strobed $index] + $value}]
    }

    # CLK edges of 200 ps from 0, high for 9.8 ns of every 20
    set clock [lmap t $times {
        set phase [expr {fmod($t, 20e-9)}]
        set level [expr {$phase < 0.2e-9 ? $phase / 0.2e-9 : ($phase < 10e-9 ? 1.0 : \
            ($phase < 10.2e-9 ? 1.0 - ($phase - 10e-9) / 0.2e-9 : 0.0))}]
        expr {1.2 * ($edge eq "rise" ? $level : 1.0 - $level)}
    }]
    set clocked [dict create time $times det_p [lmap v $strobed {expr {0.6 + 0.5 * $v}}] \
        det_n [lmap v $strobed {expr {0.6 - 0.5 * $v}}] clk $clock \
        code_step [lmap t $times {set step}]]
    set reference [dict create time $times det_p [lmap v $held {expr {0.6 + 0.5 * $v}}] \
        det_n [lmap v $held {expr {0.6 - 0.5 * $v}}]]
    return [list $clocked $reference]
}

proc judged {args} {
    lassign [runs {*}$args] clocked held
    strobe::figures $clocked $held 3.5e9 1.2
}

# ------------------------------------------------------------------------------
# Strobe instants
# ------------------------------------------------------------------------------

test instants-rising {strobes are the rising CLK edges at half the supply} -body {
    lassign [runs] clocked
    lmap t [lrange [strobe::instants $clocked 1.2] 0 2] {format %.2f [expr {1e9 * $t}]}
} -result {0.10 20.10 40.10}

test instants-inverted {a CLK that falls at those times gives the other edges} -body {
    lassign [runs edge fall] clocked
    format %.2f [expr {1e9 * [lindex [strobe::instants $clocked 1.2] 0]}]
} -result {10.10}

# ------------------------------------------------------------------------------
# Step error and settling
# ------------------------------------------------------------------------------

test step-residue {5.7 mV step with 2.5 ns settling reads 5.7 exp(-10.1/2.5) mV} -body {
    dict get [judged] strobe_step_mv
} -match near -result {0.1003 0.001}

test step-sign {the signed error leans toward the previous code} -body {
    list [expr {[dict get [judged] strobe_step_signed_mv] < 0}] \
        [expr {[dict get [judged before 0.003 after -0.0027] strobe_step_signed_mv] > 0}]
} -result {1 1}

test step-residue-share {all of a settling error is residue} -body {
    dict get [judged] strobe_residue_mv
} -match near -result {0.1003 0.001}

test step-lsb {the step size and its share} -body {
    set result [judged]
    list [format %.2f [dict get $result strobe_lsb_mv]] [format %.4f [dict get $result strobe_step_lsb]]
} -result {5.70 0.0176}

test step-check {30 ns on, against a settled value taken 63 to 71 ns after the step} -body {
    dict get [judged tau 10e-9] strobe_check_mv
} -match near -result {0.274 0.003}

# ------------------------------------------------------------------------------
# Kickback and ripple
# ------------------------------------------------------------------------------

test fixed-ripple {0.05 mV of ripple at its peak at each edge reads 0.05} -body {
    set result [judged tau 0.1e-9 ripple 0.05e-3]
    list [format %.4f [dict get $result strobe_ripple_mv]] [format %.4f [dict get $result strobe_fixed_mv]]
} -result {0.0500 0.0500}

test fixed-kick-worst {unequal kicks read the larger} -body {
    dict get [judged tau 0.1e-9 kicks {40.1 0.01e-3 80.1 -0.03e-3}] strobe_fixed_mv
} -match near -result {0.03 0.0005}

test fixed-kick-worst-reversed {the same kicks in the other order} -body {
    dict get [judged tau 0.1e-9 kicks {40.1 -0.03e-3 80.1 0.01e-3}] strobe_fixed_mv
} -match near -result {0.03 0.0005}

test fixed-kick-not-residue {a kick at the step strobe is no settling residue} -body {
    set result [judged tau 0.1e-9 kicks {60.1 0.02e-3}]
    list [format %.3f [dict get $result strobe_kick_mv]] [format %.3f [dict get $result strobe_residue_mv]] \
        [format %.3f [dict get $result strobe_step_mv]]
} -result {0.020 0.000 0.020}

test fixed-first-strobe {the strobe at the operating point is left out} -body {
    dict get [judged tau 0.1e-9 kicks {0.1 0.5e-3}] strobe_fixed_mv
} -match near -result {0.0 0.0001}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

test garbled-no-clock {a strobed run without CLK fails} -body {
    lassign [runs] clocked held
    strobe::figures [dict remove $clocked clk] $held 3.5e9 1.2
} -returnCodes error -match glob -result {*no column clk}

test garbled-no-step {a strobed run without the step time fails} -body {
    lassign [runs] clocked held
    strobe::figures [dict remove $clocked code_step] $held 3.5e9 1.2
} -returnCodes error -match glob -result {*no column code_step}

test garbled-short-held {a held run that ends early fails} -body {
    lassign [runs] clocked
    lassign [runs stop 100e-9] - held
    strobe::figures $clocked $held 3.5e9 1.2
} -returnCodes error -match glob -result {*end at*}

test garbled-step-outside {a step beyond the run fails} -body {
    judged step 130e-9
} -returnCodes error -match glob -result {*outside the judged run}

test garbled-no-strobes {a run whose CLK never rises fails} -body {
    lassign [runs] clocked held
    dict set clocked clk [lmap v [dict get $clocked clk] {expr {0.0}}]
    strobe::figures $clocked $held 3.5e9 1.2
} -returnCodes error -match glob -result {0 strobes*}

test garbled-flat {a step that does not move the output fails} -body {
    judged before 0.001 after 0.001
} -returnCodes error -match glob -result {*moves the low-pass output by only*}

test garbled-file {a missing waveform file fails} -body {
    waveform::read_table /nonexistent/strobe_held.txt
} -returnCodes error -match glob -result {no waveform file*}

cleanupTests
