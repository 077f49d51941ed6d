# ------------------------------------------------------------------------------
# trim_check.tcl  calibration, then steps to codes k-1 and k+1
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

# The bench deck with the corner header after its own parameters, so that the
# corner and the extra parameters win
proc write_deck {bench path parameters} {
    set handle [open [file join $::root benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string trim [string tolower $line]] eq ".end"} {
            continue
        }
        lappend body [string map [list \$ROOT $::root \$PDK_ROOT [setting PDK_ROOT]] $line]
    }
    set handle [open $path w]
    puts $handle "[lindex $lines 0] (trim check)"
    puts $handle ".include [setting SIGNOFF_NETLIST]"
    puts $handle [join $body \n]
    puts $handle ".include [setting SIGNOFF_HEADER]"
    foreach {name value} $parameters {
        puts $handle ".param $name=$value"
    }
    puts $handle ".end"
    close $handle
}

proc simulate {bench name parameters} {
    set directory [setting SIGNOFF_DIR]
    set deck [file join $directory $name.sp]
    write_deck $bench $deck $parameters
    if {[catch {exec ngspice -b $deck > [file join $directory $name.log] 2>@1} message]} {
        error "ngspice failed on $name: $message"
    }
    set table [waveform::read_table [file join $directory $bench.txt]]
    file rename -force [file join $directory $bench.txt] [file join $directory $name.txt]
    return $table
}

if {[catch {
    set directory [setting SIGNOFF_DIR]
    set frequency [setting SIGNOFF_FLO]
    set init [file join [setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    file copy -force $init [file join $directory .spiceinit]
    set ::env(PDK) ihp-sg13g2
    cd $directory

    # calibration
    set table [simulate calibrate calibration {}]
    set result [figures::calibrate $table $frequency 11e-9 [setting SIGNOFF_DVDD]]
    set code [dict get $result code]

    # steps from k to its neighbours, unless k is railed
    if {$code <= 0 || $code >= 63} {
        set bracket 0
        set level_below 0.0
        set level_above 0.0
    } else {
        set below [simulate detector step_below [list code_a $code code_b [expr {$code - 1}]]]
        set above [simulate detector step_above [list code_a $code code_b [expr {$code + 1}]]]
        set level_below [lindex [figures::segments $below $frequency 40e-9] 4]
        set level_above [lindex [figures::segments $above $frequency 40e-9] 4]
        set bracket [figures::bracket $code $level_below $level_above]
    }
} message]} {
    puts stderr "trim_check: $message"
    exit 1
}

puts "code = $code"
puts [format "error_below_mv = %.6g" [expr {1e3 * $level_below}]]
puts [format "error_above_mv = %.6g" [expr {1e3 * $level_above}]]
puts "bracket = $bracket"
