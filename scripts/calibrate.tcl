# ------------------------------------------------------------------------------
# calibrate.tcl  figures of a whole-circuit calibration run
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] waveform.tcl]

namespace eval calibrate {}

# Figures from a table with columns time, i_p, i_n, q_p, q_n, done, code5 to
# code0 and power, as written by benches/calibrate.sp.
proc calibrate::figures {table frequency release logic_supply} {
    set times [waveform::column $table time]
    set threshold [expr {0.5 * $logic_supply}]

    # DONE and the code it holds
    set done [waveform::crossing $times [waveform::column $table done] $threshold rise $release]
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set level [lindex [waveform::column $table code$bit] end]
        set code [expr {2 * $code + ($level > $threshold ? 1 : 0)}]
    }

    # Phase and amplitude over whole LO periods, from 2 ns after DONE to the end
    set start [expr {$done + 2e-9}]
    set periods [expr {int(floor(([lindex $times end] - $start) * $frequency))}]
    if {$periods < 10} {
        error "only $periods LO periods after DONE"
    }
    set stop [expr {$start + $periods / double($frequency)}]
    set differential_i [lmap p [waveform::column $table i_p] n [waveform::column $table i_n] {expr {$p - $n}}]
    set differential_q [lmap p [waveform::column $table q_p] n [waveform::column $table q_n] {expr {$p - $n}}]
    lassign [waveform::fundamental $times $differential_i $frequency $start $stop] amplitude_i phase_i
    lassign [waveform::fundamental $times $differential_q $frequency $start $stop] amplitude_q phase_q

    # Power from 10 ns after DONE, at least 10 ns
    set power_start [expr {$done + 10e-9}]
    set power_stop [lindex $times end]
    if {$power_stop - $power_start < 10e-9 * (1.0 - 1e-9)} {
        error "less than 10 ns of waveform for power after DONE"
    }
    set power [waveform::average $times [waveform::column $table power] $power_start $power_stop]

    return [dict create \
        phase_err_deg [waveform::phase_error $phase_i $phase_q] \
        imbalance_db  [waveform::imbalance $amplitude_i $amplitude_q] \
        done_ns       [expr {($done - $release) * 1e9}] \
        power_mw      [expr {$power * 1e3}] \
        code          $code \
        swing_i_vpp   [expr {2.0 * $amplitude_i}] \
        swing_q_vpp   [expr {2.0 * $amplitude_q}]]
}

# Post script of the calibrate bench: prints the figures or fails
if {[info exists argv0] && [file tail $argv0] eq "calibrate.tcl"} {
    foreach name {SIGNOFF_DIR SIGNOFF_FLO SIGNOFF_DVDD} {
        if {![info exists ::env($name)]} {
            puts stderr "calibrate: $name is not set"
            exit 1
        }
    }
    if {[catch {
        set table [waveform::read_table [file join $::env(SIGNOFF_DIR) calibrate.txt]]
        set result [calibrate::figures $table $::env(SIGNOFF_FLO) 11e-9 $::env(SIGNOFF_DVDD)]
    } message]} {
        puts stderr "calibrate: $message"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
