# ------------------------------------------------------------------------------
# waveform.tcl  waveform measurements for the ULLIQ testbenches
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval waveform {
    namespace export read_table column crossing fundamental phase_offset \
        phase_error phase_modulation imbalance average peak_to_peak zero_crossings
}

# ------------------------------------------------------------------------------
# Table input
# ------------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc waveform::read_table {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "waveform file $path holds no data"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "line $row of $path has [llength $values] fields, not $width"
        }
        foreach name $names value $values {
            if {![string is double -strict $value]} {
                error "line $row of $path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc waveform::column {table name} {
    if {![dict exists $table $name]} {
        error "waveform has no column $name"
    }
    return [dict get $table $name]
}

# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

# First time after start at which the signal crosses level in the given
# direction (rise or fall), by linear interpolation.
proc waveform::crossing {times values level direction {start 0.0}} {
    set previous_time {}
    set previous_value {}
    foreach t $times v $values {
        if {$previous_time ne {} && $t >= $start} {
            set up [expr {$previous_value < $level && $v >= $level}]
            set down [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_time + ($level - $previous_value) * \
                    ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "no $direction crossing of $level after $start"
}

proc waveform::zero_crossings {times values start stop} {
    set result {}
    set previous_time {}
    set previous_value {}
    foreach t $times v $values {
        if {$previous_time ne {} && $t >= $start && $t <= $stop} {
            if {$previous_value < 0.0 && $v >= 0.0} {
                lappend result [expr {$previous_time - $previous_value * \
                    ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fourier and averages
# ------------------------------------------------------------------------------

# Trapezoidal integral of the signal against cos and sin over [start, stop],
# on the simulator's own time points with the window edges interpolated.
# Returns amplitude and phase in degrees of the component at frequency, as
# amplitude*cos(2*pi*f*t + phase).
proc waveform::fundamental {times values frequency start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "window $start to $stop lies outside the waveform"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set in_phase 0.0
    set quadrature 0.0
    set previous {}
    foreach t $times v $values {
        if {$previous ne {}} {
            lassign $previous t0 v0
            set a [expr {max($t0, $start)}]
            set b [expr {min($t, $stop)}]
            if {$b > $a} {
                set slope [expr {($v - $v0) / ($t - $t0)}]
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set in_phase [expr {$in_phase + 0.5 * ($b - $a) * \
                    ($va * cos($omega * $a) + $vb * cos($omega * $b))}]
                set quadrature [expr {$quadrature + 0.5 * ($b - $a) * \
                    ($va * sin($omega * $a) + $vb * sin($omega * $b))}]
            }
        }
        set previous [list $t $v]
    }
    set span [expr {$stop - $start}]
    set a [expr {2.0 * $in_phase / $span}]
    set b [expr {-2.0 * $quadrature / $span}]
    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2($b, $a) * 180.0 / acos(-1.0)}]
    return [list $amplitude $phase]
}

proc waveform::average {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times end] < $stop} {
        error "waveform ends before $stop"
    }
    set sum 0.0
    set previous {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$previous ne {}} {
            lassign $previous t0 v0
            set sum [expr {$sum + 0.5 * ($v + $v0) * ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    if {$previous eq {}} {
        error "no samples in window $start to $stop"
    }
    return [expr {$sum / ([lindex $previous 0] - $start)}]
}

proc waveform::peak_to_peak {times values start stop} {
    set low {}
    set high {}
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {$low eq {} || $v < $low} { set low $v }
        if {$high eq {} || $v > $high} { set high $v }
    }
    if {$low eq {}} {
        error "no samples in window $start to $stop"
    }
    return [expr {$high - $low}]
}

# ------------------------------------------------------------------------------
# Quadrature figures
# ------------------------------------------------------------------------------

# phase(Q) - phase(I) - 90 wrapped into -180..180, positive when Q leads by
# more than 90 degrees
proc waveform::phase_offset {phase_i phase_q} {
    set difference [expr {$phase_q - $phase_i - 90.0}]
    return [expr {fmod(fmod($difference, 360.0) + 540.0, 360.0) - 180.0}]
}

# A swapped Q reads 180
proc waveform::phase_error {phase_i phase_q} {
    return [expr {abs([waveform::phase_offset $phase_i $phase_q])}]
}

# Half the peak-to-peak deviation in degrees of the rising zero crossings
# from a uniform grid at frequency, over [start, stop]
proc waveform::phase_modulation {times values frequency start stop} {
    set crossings [waveform::zero_crossings $times $values $start $stop]
    set count [llength $crossings]
    if {$count < 4} {
        error "only $count zero crossings in $start to $stop"
    }
    set period [expr {1.0 / $frequency}]
    set first [lindex $crossings 0]
    set deviations {}
    set index 0
    foreach t $crossings {
        set cycles [expr {round(($t - $first) / $period)}]
        if {$cycles != $index} {
            error "missing zero crossing near $t"
        }
        lappend deviations [expr {$t - $first - $cycles * $period}]
        incr index
    }
    set spread [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}]
    return [expr {0.5 * $spread * $frequency * 360.0}]
}

proc waveform::imbalance {amplitude_i amplitude_q} {
    if {$amplitude_i <= 0.0 || $amplitude_q <= 0.0} {
        error "zero amplitude"
    }
    return [expr {abs(20.0 * log10($amplitude_q / $amplitude_i))}]
}
