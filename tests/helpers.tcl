# ------------------------------------------------------------------------------
# helpers.tcl  synthetic waveforms for the measurement tests
# ------------------------------------------------------------------------------

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project scripts waveform.tcl]
source [file join $project scripts figures.tcl]

# amplitude*cos(2*pi*f*t + phase) on a uniform grid
proc sine {times amplitude frequency phase {offset 0.0}} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set radians [expr {$phase * acos(-1.0) / 180.0}]
    lmap t $times {expr {$offset + $amplitude * cos($omega * $t + $radians)}}
}

# Clipped cosine with edges of about a tenth of a period, centred like sine
proc square {times amplitude frequency phase {offset 0.0}} {
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set radians [expr {$phase * acos(-1.0) / 180.0}]
    lmap t $times {expr {$offset + $amplitude * max(-1.0, min(1.0, 4.0 * cos($omega * $t + $radians)))}}
}

proc grid {start stop step} {
    set result {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$start + $i * $step}]
    }
    return $result
}

proc step_at {times when low high} {
    lmap t $times {expr {$t < $when ? $low : $high}}
}

proc write_table {path columns} {
    set handle [open $path w]
    puts $handle [join [dict keys $columns] " "]
    set names [dict keys $columns]
    set length [llength [dict get $columns [lindex $names 0]]]
    for {set i 0} {$i < $length} {incr i} {
        set row {}
        foreach name $names {
            lappend row [lindex [dict get $columns $name] $i]
        }
        puts $handle [join $row " "]
    }
    close $handle
}
