# ------------------------------------------------------------------------------
# post.tcl  post script of the waveform benches
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

proc setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

# Reset is released 1 ns after the first falling edge of CLK, at 10 ns unless
# the run shifts the clock
set release 11e-9
if {[info exists ::env(SIGNOFF_CLKSHIFT)]} {
    set release [expr {$release + $::env(SIGNOFF_CLKSHIFT)}]
}

if {[catch {
    set bench [lindex $argv 0]
    set table [waveform::read_table [file join [setting SIGNOFF_DIR] $bench.txt]]
    switch -- $bench {
        calibrate - trim {
            set result [figures::calibrate $table [setting SIGNOFF_FLO] $release [setting SIGNOFF_DVDD]]
        }
        swing {
            set result [figures::swing $table [setting SIGNOFF_FLO]]
        }
        ripple {
            set result [figures::ripple $table [setting SIGNOFF_FLO] $release [setting SIGNOFF_DVDD]]
        }
        detector {
            set result [figures::detector $table [setting SIGNOFF_FLO] 40e-9]
        }
        offset {
            set result [figures::offset $table [setting SIGNOFF_FLO] 5e-9 10e-9]
        }
        default {
            error "no figures for bench '$bench'"
        }
    }
} message]} {
    puts stderr "post: $message"
    exit 1
}

dict for {name value} $result {
    puts [format "%s = %.6g" $name $value]
}
