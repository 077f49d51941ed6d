# ------------------------------------------------------------------------------
# ripple_blocks.test  tests of the block ripple figures
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# ------------------------------------------------------------------------------
# Phase modulation of each pair
# ------------------------------------------------------------------------------

# 60 ns at 5 GHz, each pair phase modulated at 100 MHz with the given peak in
# degrees, differential amplitudes of 1.0 Vpp on I and amplitude_q on Q
proc modulated {peak_i peak_q {amplitude_q 1.0}} {
    set times [grid 0.0 60e-9 2e-12]
    set omega [expr {2.0 * acos(-1.0) * 5e9}]
    set ripple [expr {2.0 * acos(-1.0) * 1e8}]
    set table [dict create time $times]
    foreach name {i q} peak [list $peak_i $peak_q] shift {0.0 90.0} amplitude [list 1.0 $amplitude_q] {
        set depth [expr {$peak * acos(-1.0) / 180.0}]
        set radians [expr {$shift * acos(-1.0) / 180.0}]
        set half [lmap t $times {expr {0.25 * $amplitude * sin($omega * $t + $radians + $depth * sin($ripple * $t))}}]
        dict set table ${name}_p [lmap v $half {expr {0.8 + $v}}]
        dict set table ${name}_n [lmap v $half {expr {0.8 - $v}}]
    }
    return $table
}

test block-ripple-worst-q {Q modulated more than I} -body {
    dict get [figures::block_ripple [modulated 0.3 0.8] 5e9 30e-9] pm_deg
} -match near -result {0.8 0.03}

test block-ripple-worst-i {I modulated more than Q} -body {
    dict get [figures::block_ripple [modulated 0.8 0.3] 5e9 30e-9] pm_deg
} -match near -result {0.8 0.03}

test block-ripple-each {the smaller modulation keeps its own name} -body {
    dict get [figures::block_ripple [modulated 0.8 0.3] 5e9 30e-9] pm_q_deg
} -match near -result {0.3 0.03}

test block-ripple-amplitude {Q at 0.6 of I reads 0.6 Vpp} -body {
    dict get [figures::block_ripple [modulated 0.2 0.2 0.6] 5e9 30e-9] q_vpp
} -match near -result {0.6 0.005}

test block-ripple-short {less than two ripple periods fails} -body {
    figures::block_ripple [modulated 0.3 0.3] 5e9 45e-9
} -returnCodes error -match glob -result {less than two ripple periods*}

test block-ripple-missing {a table without Q fails} -body {
    figures::block_ripple [dict remove [modulated 0.3 0.3] q_p] 5e9 30e-9
} -returnCodes error -result {waveform has no column q_p}

# ------------------------------------------------------------------------------
# Common-mode ripple of the filter drive
# ------------------------------------------------------------------------------

# Drive pair at 5 GHz whose common mode carries a 100 MHz square of
# square_mvpp and a second harmonic of 50 mV, as a CML output does
proc drive {square_mvpp} {
    set times [grid 0.0 60e-9 2e-12]
    set omega [expr {2.0 * acos(-1.0) * 5e9}]
    set table [dict create time $times]
    set common [lmap t $times {expr {0.25 + 0.05 * cos(2.0 * $omega * $t) + \
        0.5e-3 * $square_mvpp * (fmod($t, 10e-9) < 5e-9 ? 1.0 : -1.0)}}]
    set half [lmap t $times {expr {0.1 * sin($omega * $t)}}]
    dict set table drv_p [lmap c $common h $half {expr {$c + $h}}]
    dict set table drv_n [lmap c $common h $half {expr {$c - $h}}]
    return $table
}

test cm-ripple-square {20 mVpp of common-mode square reads 20 mV} -body {
    figures::common_mode_ripple [drive 20.0] drv_p drv_n 5e9 30e-9
} -match near -result {0.020 0.0005}

test cm-ripple-half {10 mVpp reads half as much} -body {
    figures::common_mode_ripple [drive 10.0] drv_p drv_n 5e9 30e-9
} -match near -result {0.010 0.0005}

test cm-ripple-harmonic {the second harmonic alone reads nothing} -body {
    figures::common_mode_ripple [drive 0.0] drv_p drv_n 5e9 30e-9
} -match near -result {0.0 0.0005}

test cm-ripple-early {a window that starts within one LO period fails} -body {
    figures::common_mode_ripple [drive 20.0] drv_p drv_n 5e9 0.1e-9
} -returnCodes error -match glob -result {*too short*}

test cm-ripple-missing {a table without drv_n fails} -body {
    figures::common_mode_ripple [dict remove [drive 20.0] drv_n] drv_p drv_n 5e9 30e-9
} -returnCodes error -result {waveform has no column drv_n}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

set post [file join $project scripts post.tcl]
set folder [makeDirectory ripple_run]

test post-frontend {the front-end bench prints its figures under its own names} -body {
    set table [modulated 0.3 0.5]
    set common [drive 20.0]
    dict set table drv_p [dict get $common drv_p]
    dict set table drv_n [dict get $common drv_n]
    write_table [file join $folder frontend_ripple.txt] $table
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_FLO) 5e9
    set figures [dict create]
    foreach line [split [exec tclsh $post frontend_ripple] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list [expr {abs([dict get $figures frontend_pm_deg] - 0.5) < 0.03}] \
        [expr {abs([dict get $figures drive_cm_ripple_mv] - 20.0) < 0.5}]
} -result {1 1}

test post-lim-missing {a limiter run that wrote no waveform fails} -body {
    set env(SIGNOFF_DIR) [makeDirectory empty_run]
    set env(SIGNOFF_FLO) 5e9
    exec tclsh $post lim_buf_ripple
} -returnCodes error -match glob -result {*no waveform file*}

removeDirectory ripple_run
removeDirectory empty_run
cleanupTests
