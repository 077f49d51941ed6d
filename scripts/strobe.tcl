# ------------------------------------------------------------------------------
# strobe.tcl  decision error of each comparator strobe
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] waveform.tcl]

namespace eval strobe {}

proc strobe::differential {table} {
    lmap p [waveform::column $table det_p] n [waveform::column $table det_n] {
        expr {$p - $n}
    }
}

# Linear interpolation at time, which must lie inside the waveform
proc strobe::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "no sample at $time"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 <= $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean over the whole LO periods that fit in span and end at stop
proc strobe::settled {times values frequency stop span} {
    set periods [expr {int(floor($span * $frequency * (1.0 + 1e-9)))}]
    if {$periods < 10} {
        error "only $periods LO periods for a settled value"
    }
    set start [expr {$stop - $periods / double($frequency)}]
    if {$start < [lindex $times 0] || $stop > [lindex $times end] * (1.0 + 1e-12)} {
        error "settling window $start to $stop lies outside the waveform"
    }
    waveform::average $times $values $start $stop
}

# Rising crossings of CLK through half the logic supply
proc strobe::instants {table logic_supply} {
    set times [waveform::column $table time]
    set clock [waveform::column $table clk]
    set level [expr {0.5 * $logic_supply}]
    set result {}
    set previous [lindex $clock 0]
    foreach t [lrange $times 1 end] t0 [lrange $times 0 end-1] v [lrange $clock 1 end] {
        if {$previous < $level && $v >= $level} {
            lappend result [expr {$t0 + ($t - $t0) * ($level - $previous) / ($v - $previous)}]
        }
        set previous $v
    }
    return $result
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# clocked: time, det_p, det_n, clk and code_step (time of the code step, a
# constant column), with the comparator strobing. held: time, det_p, det_n
# with CLK low. The error of a strobe is the strobed run's low-pass output at
# the CLK edge less the settled value of the code, and splits into kickback
# (strobed less held at the edge), ripple (held at the edge less its mean over
# two LO periods centred on the edge) and settling residue (that mean less the
# settled value). Strobes before start are left out: the LO begins at 0.
proc strobe::figures {clocked held frequency logic_supply {start 10e-9}} {
    set times [waveform::column $clocked time]
    set strobed [strobe::differential $clocked]
    set reference_times [waveform::column $held time]
    set reference [strobe::differential $held]
    set step [lindex [waveform::column $clocked code_step] end]
    set stop [lindex $times end]
    if {abs([lindex $reference_times end] - $stop) > 1e-12} {
        error "the strobed and held runs end at $stop and [lindex $reference_times end]"
    }
    if {$step <= $start || $step >= $stop} {
        error "code step at $step lies outside the judged run"
    }

    set period [expr {1.0 / $frequency}]
    set before [strobe::settled $reference_times $reference $frequency $step 8e-9]
    set after [strobe::settled $reference_times $reference $frequency $stop 8e-9]

    set rows {}
    foreach instant [strobe::instants $clocked $logic_supply] {
        if {$instant < $start || $instant + $period > $stop} {
            continue
        }
        set settled [expr {$instant < $step ? $before : $after}]
        set value [strobe::value_at $times $strobed $instant]
        set still [strobe::value_at $reference_times $reference $instant]
        set mean [waveform::average $reference_times $reference \
            [expr {$instant - $period}] [expr {$instant + $period}]]
        lappend rows [dict create time $instant after_step [expr {$instant > $step}] \
            error [expr {$value - $settled}] kick [expr {$value - $still}] \
            ripple [expr {$still - $mean}] residue [expr {$mean - $settled}]]
    }

    set later [lmap row $rows {expr {[dict get $row after_step] ? $row : [continue]}}]
    if {[llength $rows] - [llength $later] < 1 || [llength $later] < 2} {
        error "[llength $rows] strobes with [llength $later] after the code step"
    }
    set fixed 0.0
    set kick 0.0
    set ripple 0.0
    foreach row $rows {
        set fixed [expr {max($fixed, abs([dict get $row kick] + [dict get $row ripple]))}]
        set kick [expr {max($kick, abs([dict get $row kick]))}]
        set ripple [expr {max($ripple, abs([dict get $row ripple]))}]
    }
    set first [lindex $later 0]
    set lsb [expr {abs($after - $before)}]
    if {$lsb < 0.1e-3} {
        error "the code step moves the low-pass output by only [format %.4f [expr {1e3 * $lsb}]] mV"
    }

    return [dict create \
        strobe_step_mv        [expr {1e3 * abs([dict get $first error])}] \
        strobe_step_signed_mv [expr {1e3 * [dict get $first error]}] \
        strobe_step_lsb       [expr {abs([dict get $first error]) / $lsb}] \
        strobe_residue_mv     [expr {1e3 * abs([dict get $first residue])}] \
        strobe_check_mv       [expr {1e3 * abs([dict get [lindex $later 1] error])}] \
        strobe_fixed_mv       [expr {1e3 * $fixed}] \
        strobe_kick_mv        [expr {1e3 * $kick}] \
        strobe_ripple_mv      [expr {1e3 * $ripple}] \
        strobe_lsb_mv         [expr {1e3 * $lsb}] \
        strobe_count          [llength $rows] \
        rows                  $rows]
}

# ------------------------------------------------------------------------------
# Post script of the strobe deck
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach name {SIGNOFF_DIR SIGNOFF_FLO SIGNOFF_DVDD} {
            if {![info exists env($name)]} {
                error "$name is not set"
            }
        }
        set clocked [waveform::read_table [file join $env(SIGNOFF_DIR) strobe_clocked.txt]]
        set held [waveform::read_table [file join $env(SIGNOFF_DIR) strobe_held.txt]]
        set result [strobe::figures $clocked $held $env(SIGNOFF_FLO) $env(SIGNOFF_DVDD)]
    } message]} {
        puts stderr "strobe: $message"
        exit 1
    }
    foreach row [dict get $result rows] {
        puts [format "strobe at %6.2f ns%s: error %+.4f mV, kick %+.4f, ripple %+.4f, residue %+.4f" \
            [expr {1e9 * [dict get $row time]}] \
            [expr {[dict get $row after_step] ? ", after the step" : ""}] \
            [expr {1e3 * [dict get $row error]}] [expr {1e3 * [dict get $row kick]}] \
            [expr {1e3 * [dict get $row ripple]}] [expr {1e3 * [dict get $row residue]}]]
    }
    dict for {name value} $result {
        if {$name ne "rows"} {
            puts [format "%s = %.6g" $name $value]
        }
    }
}
