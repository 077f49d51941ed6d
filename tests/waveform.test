# ------------------------------------------------------------------------------
# waveform.test  tests of the waveform measurements
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set cases [file join [file dirname [file normalize [info script]]] cases]
set times [grid 0.0 4e-9 1e-12]

# ------------------------------------------------------------------------------
# Fundamental
# ------------------------------------------------------------------------------

test fundamental-amplitude {amplitude of a known sine, 0.3 V not 0.6 V} -body {
    lindex [waveform::fundamental $times [sine $times 0.3 3.5e9 30.0] 3.5e9 0.0 [expr {10 / 3.5e9}]] 0
} -match near -result {0.3 0.001}

test fundamental-double {twice the amplitude reads twice} -body {
    lindex [waveform::fundamental $times [sine $times 0.6 3.5e9 30.0] 3.5e9 0.0 [expr {10 / 3.5e9}]] 0
} -match near -result {0.6 0.002}

test fundamental-phase {phase of a known sine} -body {
    lindex [waveform::fundamental $times [sine $times 0.3 3.5e9 30.0] 3.5e9 0.0 [expr {10 / 3.5e9}]] 1
} -match near -result {30.0 0.05}

test fundamental-negative-phase {negative phase keeps its sign} -body {
    lindex [waveform::fundamental $times [sine $times 0.3 3.5e9 -60.0] 3.5e9 0.0 [expr {10 / 3.5e9}]] 1
} -match near -result {-60.0 0.05}

test fundamental-offset {a DC offset does not move the fundamental} -body {
    lindex [waveform::fundamental $times [sine $times 0.3 3.5e9 30.0 0.8] 3.5e9 0.0 [expr {10 / 3.5e9}]] 0
} -match near -result {0.3 0.001}

test fundamental-square {phase of a square wave} -body {
    lindex [waveform::fundamental $times [square $times 0.5 3.5e9 30.0] 3.5e9 0.0 [expr {10 / 3.5e9}]] 1
} -match near -result {30.0 0.02}

test fundamental-square-offset {a DC offset on a square wave does not move its phase} -body {
    lindex [waveform::fundamental $times [square $times 0.5 3.5e9 30.0 0.1] 3.5e9 0.0 [expr {10 / 3.5e9}]] 1
} -match near -result {30.0 0.02}

# The same offset moves the rising zero crossing by 0.1 V over 44 V/ns, about
# 2.9 degrees, which is what a crossing-based phase would report.
test crossing-square-offset {a DC offset on a square wave moves its crossing} -body {
    set period [expr {1 / 3.5e9}]
    set clean [waveform::crossing $times [square $times 0.5 3.5e9 30.0] 0.0 rise]
    set shifted [waveform::crossing $times [square $times 0.5 3.5e9 30.0 0.1] 0.0 rise]
    expr {($clean - $shifted) / $period * 360.0}
} -match near -result {2.9 0.1}

test fundamental-window-edges {a window between coarse samples leaks no DC} -body {
    set coarse [grid 0.0 12e-9 4e-12]
    lindex [waveform::fundamental $coarse [lrepeat [llength $coarse] 1.0] 3.5e9 [expr {10e-9 - 17 / 3.5e9}] 10e-9] 0
} -match near -result {0.0 1e-5}

test fundamental-outside {a window beyond the waveform fails} -body {
    waveform::fundamental $times [sine $times 0.3 3.5e9 0.0] 3.5e9 0.0 5e-9
} -returnCodes error -match glob -result {*outside*}

# ------------------------------------------------------------------------------
# Phase error and imbalance
# ------------------------------------------------------------------------------

test phase-quadrature {Q leading I by 90 degrees reads zero} -body {
    waveform::phase_error 10.0 100.0
} -match near -result {0.0 1e-9}

test phase-late {Q at 95 degrees reads 5} -body {
    waveform::phase_error 0.0 95.0
} -match near -result {5.0 1e-9}

test phase-early {Q at 85 degrees reads 5} -body {
    waveform::phase_error 0.0 85.0
} -match near -result {5.0 1e-9}

test phase-swapped {a swapped Q reads 180} -body {
    waveform::phase_error 0.0 -90.0
} -match near -result {180.0 1e-9}

test phase-wrap {phases either side of the wrap read 3} -body {
    waveform::phase_error 179.0 -88.0
} -match near -result {3.0 1e-9}

test phase-from-waveforms {I and Q sines give their known phase error} -body {
    set stop [expr {10 / 3.5e9}]
    set i [lindex [waveform::fundamental $times [sine $times 0.4 3.5e9 -20.0] 3.5e9 0.0 $stop] 1]
    set q [lindex [waveform::fundamental $times [sine $times 0.4 3.5e9 73.0] 3.5e9 0.0 $stop] 1]
    waveform::phase_error $i $q
} -match near -result {3.0 0.05}

test imbalance-order-one {Q twice I reads 6.02 dB} -body {
    waveform::imbalance 0.2 0.4
} -match near -result {6.0206 0.001}

test imbalance-order-two {I twice Q reads 6.02 dB} -body {
    waveform::imbalance 0.4 0.2
} -match near -result {6.0206 0.001}

test imbalance-zero {a dead output fails} -body {
    waveform::imbalance 0.4 0.0
} -returnCodes error -result {zero amplitude}

# ------------------------------------------------------------------------------
# Events and averages
# ------------------------------------------------------------------------------

test crossing-rise {rising crossing of a step} -body {
    waveform::crossing {0 1 2 3} {0 0 1 1} 0.5 rise
} -match near -result {1.5 1e-12}

test crossing-fall-not-rise {a falling edge is not taken as rising} -body {
    waveform::crossing {0 1 2 3 4 5} {1 1 0 0 1 1} 0.5 rise
} -match near -result {3.5 1e-12}

test crossing-fall {falling crossing} -body {
    waveform::crossing {0 1 2 3 4 5} {1 1 0 0 1 1} 0.5 fall
} -match near -result {1.5 1e-12}

test crossing-none {no crossing fails} -body {
    waveform::crossing {0 1 2 3} {0 0 0 0} 0.5 rise
} -returnCodes error -match glob -result {no rise crossing*}

test zero-crossings-count {ten rising zero crossings in ten periods} -body {
    llength [waveform::zero_crossings $times [sine $times 1.0 2.5e9 -60.0] 0.0 4e-9]
} -result 10

test average-known {average of a ramp from 0 to 2} -body {
    waveform::average {0 1 2} {0 1 2} 0 2
} -match near -result {1.0 1e-12}

test average-between-samples {a window between samples is cut exactly} -body {
    waveform::average {0 1 2} {0 1 4} 0.5 1.5
} -match near -result {1.25 1e-12}

test average-early {a window before the waveform fails} -body {
    waveform::average {1 2 3} {0 1 2} 0 2
} -returnCodes error -match glob -result {*starts after*}

test average-short {a window past the end fails} -body {
    waveform::average {0 1 2} {0 1 2} 0 3
} -returnCodes error -match glob -result {*ends before*}

test peak-to-peak-known {peak to peak of a sine} -body {
    waveform::peak_to_peak $times [sine $times 0.25 2.5e9 0.0] 0.0 4e-9
} -match near -result {0.5 1e-4}

# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------

test table-missing {a missing file fails} -body {
    waveform::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

test table-garbled {a garbled number fails} -body {
    waveform::read_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*is not a number*}

test table-short-line {a line with a field missing fails} -body {
    waveform::read_table [file join $cases short_line_table.txt]
} -returnCodes error -match glob -result {*fields, not 3*}

test table-empty {a header without data fails} -body {
    waveform::read_table [file join $cases empty_table.txt]
} -returnCodes error -match glob -result {*holds no data*}

test table-columns {a good table reads by column} -body {
    waveform::column [waveform::read_table [file join $cases small_table.txt]] v(b)
} -result {0.5 0.25 -1e-3}

test table-no-column {an absent column fails} -body {
    waveform::column [waveform::read_table [file join $cases small_table.txt]] v(c)
} -returnCodes error -result {waveform has no column v(c)}

# ------------------------------------------------------------------------------
# Signed phase and phase modulation
# ------------------------------------------------------------------------------

test offset-late {Q leading by 93 degrees reads +3} -body {
    waveform::phase_offset 10.0 103.0
} -match near -result {3.0 1e-9}

test offset-early {Q leading by 87 degrees reads -3} -body {
    waveform::phase_offset 10.0 97.0
} -match near -result {-3.0 1e-9}

# sine whose phase swings by 2 degrees at 100 MHz
proc modulated {times frequency peak} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set depth [expr {$peak * acos(-1.0) / 180.0}]
    lmap t $times {expr {sin($omega * $t + $depth * sin(2.0 * acos(-1.0) * 1e8 * $t))}}
}

set long_times [grid 0.0 20e-9 1e-12]

test modulation-known {2 degrees of phase modulation read 2} -body {
    waveform::phase_modulation $long_times [modulated $long_times 5e9 2.0] 5e9 0.1e-9 20e-9
} -match near -result {2.0 0.05}

test modulation-double {4 degrees read twice 2} -body {
    waveform::phase_modulation $long_times [modulated $long_times 5e9 4.0] 5e9 0.1e-9 20e-9
} -match near -result {4.0 0.1}

test modulation-clean {a clean sine reads zero} -body {
    waveform::phase_modulation $long_times [modulated $long_times 5e9 0.0] 5e9 0.1e-9 20e-9
} -match near -result {0.0 0.01}

test modulation-dead {a flat signal fails} -body {
    waveform::phase_modulation {0 1e-9 2e-9} {0 0 0} 5e9 0 2e-9
} -returnCodes error -match glob -result {*no signal*}

test modulation-wrong-frequency {a signal at another frequency fails} -body {
    waveform::phase_modulation $long_times [modulated $long_times 2.5e9 0.0] 5e9 0.1e-9 20e-9
} -returnCodes error -match glob -result {phase jumps*}

test modulation-short {a window under four LO periods fails} -body {
    waveform::phase_modulation $long_times [modulated $long_times 5e9 2.0] 5e9 0.1e-9 0.7e-9
} -returnCodes error -match glob -result {only 3 LO periods*}

test modulation-coarse {2 degrees read 2 on uneven 7 to 13 ps steps} -body {
    set coarse {}
    set t 0.0
    set k 0
    while {$t < 20.1e-9} {
        lappend coarse $t
        set t [expr {$t + ($k % 3 == 0 ? 7e-12 : ($k % 3 == 1 ? 13e-12 : 10e-12))}]
        incr k
    }
    waveform::phase_modulation $coarse [modulated $coarse 5e9 2.0] 5e9 0.1e-9 20e-9
} -match near -result {2.0 0.02}

test modulation-square {a limited square wave with 2 degrees reads 2} -body {
    set values [lmap v [modulated $long_times 5e9 2.0] {expr {max(-0.4, min(0.4, 3.0 * $v))}}]
    waveform::phase_modulation $long_times $values 5e9 0.1e-9 20e-9
} -match near -result {2.0 0.05}

# ------------------------------------------------------------------------------
# Fundamental on uneven steps
# ------------------------------------------------------------------------------

# Triangle of peak amplitude with its peaks at delay + k*period, sampled at its
# corners and at uneven points between them, so the samples are exact. Its
# fundamental is 8*amplitude/pi^2 at phase -360*frequency*delay.
proc triangle {amplitude frequency delay periods} {
    set period [expr {1.0 / $frequency}]
    set fractions {0.0 0.07 0.31 0.33 0.8 0.5 0.61 0.9 0.97}
    set times {}
    set values {}
    for {set k -1} {$k <= $periods} {incr k} {
        foreach fraction [lsort -real $fractions] {
            set t [expr {$delay + ($k + $fraction) * $period}]
            set x [expr {$fraction <= 0.5 ? $fraction : 1.0 - $fraction}]
            lappend times $t
            lappend values [expr {$amplitude * (1.0 - 4.0 * $x)}]
        }
    }
    return [list $times $values]
}

test uneven-amplitude {triangle on an uneven grid gives 8A/pi^2 exactly} -body {
    lassign [triangle 0.5 5e9 13e-12 12] times values
    lindex [waveform::fundamental $times $values 5e9 0.0 2e-9] 0
} -match near -result [list [expr {8 * 0.5 / acos(-1.0)**2}] 1e-9]

test uneven-phase {triangle delayed by 13 ps reads -23.4 degrees} -body {
    lassign [triangle 0.5 5e9 13e-12 12] times values
    lindex [waveform::fundamental $times $values 5e9 0.0 2e-9] 1
} -match near -result {-23.4 1e-6}

test uneven-phase-sign {triangle advanced by 13 ps reads +23.4 degrees} -body {
    lassign [triangle 0.5 5e9 -13e-12 12] times values
    lindex [waveform::fundamental $times $values 5e9 0.0 2e-9] 1
} -match near -result {23.4 1e-6}

test uneven-window {a window between samples is cut exactly} -body {
    lassign [triangle 0.5 5e9 13e-12 12] times values
    lindex [waveform::fundamental $times $values 5e9 0.0123e-9 1.0123e-9] 1
} -match near -result {-23.4 1e-6}

test uneven-coarse-sine {a 5 GHz sine at 10 ps steps keeps its phase within 0.01 degree} -body {
    set coarse [grid 0.0 4e-9 10e-12]
    lindex [waveform::fundamental $coarse [sine $coarse 0.4 5e9 30.0] 5e9 0.0 3.8e-9] 1
} -match near -result {30.0 0.01}

test projections-bin-edges {bins whose edges fall on samples read alike} -body {
    set uniform [grid 0.0 4e-9 10e-12]
    set bins [waveform::projections $uniform [sine $uniform 1.0 5e9 0.0] 5e9 0.1e-9 2.1e-9 10]
    set amplitudes {}
    foreach {amplitude phase} $bins {
        lappend amplitudes $amplitude
    }
    expr {[tcl::mathfunc::max {*}$amplitudes] - [tcl::mathfunc::min {*}$amplitudes]}
} -match near -result {0.0 1e-9}

cleanupTests
