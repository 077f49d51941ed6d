# ------------------------------------------------------------------------------
# bracket_sweep.tcl  trim_check at slow across the LO band
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# count LO frequencies from low to high inclusive, equally spaced
proc sweep::frequencies {low high count} {
    if {$count < 2 || $high <= $low} {
        error "no sweep from $low to $high in $count points"
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$low + ($high - $low) * $i / ($count - 1)}]
    }
    return $result
}

# Text of a file of a run folder; a missing file is an error
proc sweep::read_file {folder name} {
    set path [file join $folder $name]
    if {![file readable $path]} {
        error "no $name"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Figures that a run folder's post script printed as "name = number"
proc sweep::figures {folder} {
    set text [sweep::read_file $folder post.log]
    set result [dict create]
    foreach {-> name value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value]} {
            error "$name is '$value', not a number"
        }
        dict set result $name $value
    }
    foreach name {code bracket} {
        if {![dict exists $result $name]} {
            error "no $name in post.log"
        }
    }
    return $result
}

# LO frequency of a run folder, from the parameter line that signoff appends
proc sweep::frequency {folder} {
    set text [sweep::read_file $folder run.sp]
    set found [regexp -all -line -inline {^\.param flo=(\S+)$} $text]
    if {[llength $found] == 0} {
        error "no LO frequency in run.sp"
    }
    return [lindex $found end]
}

# One table line for each run folder, failures included, lowest frequency first
proc sweep::table {folders} {
    set rows {}
    foreach folder $folders {
        if {[catch {sweep::frequency $folder} frequency]} {
            lappend rows [list 0.0 [format "%-40s  failed: %s" [file tail $folder] $frequency]]
            continue
        }
        if {[catch {sweep::figures $folder} figures]} {
            lappend rows [list $frequency [format "%8.4f  %4s  %7s  %10s  %10s  failed: %s" \
                [expr {$frequency / 1e9}] - - - - $figures]]
            continue
        }
        dict with figures {}
        lappend rows [list $frequency [format "%8.4f  %4d  %7d  %10.4f  %10.4f  %s" \
            [expr {$frequency / 1e9}] [expr {int($code)}] [expr {int($bracket)}] \
            $error_below_mv $error_above_mv [expr {$bracket >= 1 ? "met" : "missed"}]]]
    }
    set lines [list [format "%8s  %4s  %7s  %10s  %10s  %s" flo_ghz code bracket \
        below_mv above_mv status]]
    foreach row [lsort -real -index 0 $rows] {
        lappend lines [lindex $row 1]
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file normalize [lindex $argv 0]]
    set chosen [lrange $argv 1 end]
    if {$out eq ""} {
        puts stderr "bracket_sweep: no output folder"
        exit 1
    }

    # 42 points 6.1 MHz apart move the slow crossing by about 0.05 code each
    if {[llength $chosen] == 0} {
        set chosen [sweep::frequencies 3.40e9 3.65e9 42]
    }
    set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]

    # signoff exits non-zero when a point misses its row, so the table is
    # written either way and a run that printed nothing shows as failed
    cd $sweep::root
    catch {exec signoff sim signoff/ulliq.toml trim_check --corner slow \
        --at flo=[join $chosen ,] --at alo=0.3 --samples 0 -j $jobs --out $out >@ stdout 2>@ stderr}

    set folders [glob -nocomplain -types d [file join $out spec trim_check *]]
    set table [sweep::table $folders]
    set handle [open [file join $out bracket.txt] w]
    puts $handle $table
    close $handle
    puts $table

    set failed [regexp -all -line {failed:} $table]
    set missing [expr {[llength $chosen] - [llength $folders]}]
    if {$failed > 0 || $missing > 0} {
        puts stderr "bracket_sweep: $failed points failed and $missing have no run folder"
        exit 1
    }
}
