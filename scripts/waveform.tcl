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

# Fourier coefficients at frequency over count equal bins of [start, stop],
# as a list of amplitude and phase in degrees of amplitude*cos(2*pi*f*t +
# phase), one pair per bin. The samples are taken as piecewise linear and each
# piece is integrated against the cosine and sine in closed form, so uneven
# simulator steps cost no accuracy; the bin edges are interpolated.
proc waveform::projections {times values frequency start stop count} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        error "window $start to $stop lies outside the waveform"
    }
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set width [expr {($stop - $start) / double($count)}]
    set in_phase [lrepeat $count 0.0]
    set quadrature [lrepeat $count 0.0]
    set previous {}
    foreach t $times v $values {
        if {$previous ne {} && $t > $start && $t > [lindex $previous 0]} {
            lassign $previous t0 v0
            set slope [expr {($v - $v0) / ($t - $t0)}]
            set a [expr {max($t0, $start)}]
            while {$a < min($t, $stop)} {
                # a piece that starts on a bin edge belongs to the next bin
                set bin [expr {int(floor(($a - $start) / $width))}]
                if {$start + ($bin + 1) * $width <= $a} {
                    incr bin
                }
                set bin [expr {min($count - 1, $bin)}]
                set b [expr {min($t, $stop, $start + ($bin + 1) * $width)}]
                if {$b <= $a} {
                    set b [expr {min($t, $stop)}]
                }
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set ca [expr {cos($omega * $a)}]
                set sa [expr {sin($omega * $a)}]
                set cb [expr {cos($omega * $b)}]
                set sb [expr {sin($omega * $b)}]
                lset in_phase $bin [expr {[lindex $in_phase $bin] \
                    + ($vb * $sb - $va * $sa) / $omega + $slope * ($cb - $ca) / ($omega * $omega)}]
                lset quadrature $bin [expr {[lindex $quadrature $bin] \
                    - ($vb * $cb - $va * $ca) / $omega + $slope * ($sb - $sa) / ($omega * $omega)}]
                set a $b
            }
        }
        if {$t >= $stop} {
            break
        }
        set previous [list $t $v]
    }
    set result {}
    foreach c $in_phase s $quadrature {
        set a [expr {2.0 * $c / $width}]
        set b [expr {-2.0 * $s / $width}]
        lappend result [expr {hypot($a, $b)}] [expr {atan2($b, $a) * 180.0 / acos(-1.0)}]
    }
    return $result
}

# Amplitude and phase of the component at frequency over [start, stop]
proc waveform::fundamental {times values frequency start stop} {
    waveform::projections $times $values $frequency $start $stop 1
}

# Mean over [start, stop] of the samples taken as piecewise linear
proc waveform::average {times values start stop} {
    if {$stop <= $start} {
        error "empty window $start to $stop"
    }
    if {[lindex $times end] < $stop} {
        error "waveform ends before $stop"
    }
    if {[lindex $times 0] > $start} {
        error "waveform starts after $start"
    }
    set sum 0.0
    set previous {}
    foreach t $times v $values {
        if {$previous ne {} && $t > $start && $t > [lindex $previous 0]} {
            lassign $previous t0 v0
            set a [expr {max($t0, $start)}]
            set b [expr {min($t, $stop)}]
            set slope [expr {($v - $v0) / ($t - $t0)}]
            set va [expr {$v0 + $slope * ($a - $t0)}]
            set vb [expr {$v0 + $slope * ($b - $t0)}]
            set sum [expr {$sum + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        if {$t >= $stop} {
            break
        }
        set previous [list $t $v]
    }
    return [expr {$sum / ($stop - $start)}]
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

# Half the peak-to-peak swing in degrees of the phase of the fundamental,
# taken over each whole LO period in [start, stop]. A phase that jumps by more
# than 45 degrees between periods is no steady signal at frequency.
proc waveform::phase_modulation {times values frequency start stop} {
    set count [expr {int(floor(($stop - $start) * $frequency + 1e-6))}]
    if {$count < 4} {
        error "only $count LO periods in $start to $stop"
    }
    set stop [expr {min($stop, $start + $count / double($frequency))}]
    set bins [waveform::projections $times $values $frequency $start $stop $count]
    set amplitudes {}
    foreach {amplitude phase} $bins {
        lappend amplitudes $amplitude
    }
    set largest [tcl::mathfunc::max {*}$amplitudes]
    if {$largest <= 0.0} {
        error "no signal at $frequency in $start to $stop"
    }
    set reference [lindex $bins 1]
    set deviations {}
    set last 0.0
    set index 0
    foreach {amplitude phase} $bins {
        if {$amplitude < 0.1 * $largest} {
            error "no signal at $frequency in LO period $index from $start"
        }
        set deviation [expr {fmod(fmod($phase - $reference, 360.0) + 540.0, 360.0) - 180.0}]
        if {abs($deviation - $last) > 45.0} {
            error "phase jumps by [format %.1f [expr {$deviation - $last}]] degrees in LO period $index from $start"
        }
        lappend deviations $deviation
        set last $deviation
        incr index
    }
    set spread [expr {[tcl::mathfunc::max {*}$deviations] - [tcl::mathfunc::min {*}$deviations]}]
    return [expr {0.5 * $spread}]
}

proc waveform::imbalance {amplitude_i amplitude_q} {
    if {$amplitude_i <= 0.0 || $amplitude_q <= 0.0} {
        error "zero amplitude"
    }
    return [expr {abs(20.0 * log10($amplitude_q / $amplitude_i))}]
}
