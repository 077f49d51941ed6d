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

# The block ripple decks run 70 ns and are judged over the last 30, after the
# AC couplings of the limiters have settled from the start of the LO
set settled 40e-9

if {[catch {
    set bench [lindex $argv 0]
    set table [waveform::read_table [file join [setting SIGNOFF_DIR] $bench.txt]]
    switch -- $bench {
        calibrate - trim {
            set result [figures::calibrate $table [setting SIGNOFF_FLO] $release [setting SIGNOFF_DVDD]]
        }
        trim_check {
            set result [figures::trim_check $table $release [setting SIGNOFF_DVDD]]
        }
        swing {
            set result [figures::swing $table [setting SIGNOFF_FLO]]
        }
        ripple {
            set result [figures::ripple $table [setting SIGNOFF_FLO] $release [setting SIGNOFF_DVDD]]
        }
        detector {
            set result [figures::detector $table [setting SIGNOFF_FLO] 30e-9]
        }
        lim_buf_ripple - frontend_ripple {
            set prefix [expr {$bench eq "lim_buf_ripple" ? "lim" : "frontend"}]
            set result [dict create]
            dict for {name value} [figures::block_ripple $table [setting SIGNOFF_FLO] $settled] {
                dict set result ${prefix}_$name $value
            }
            if {$bench eq "frontend_ripple"} {
                dict set result drive_cm_ripple_mv [expr {1e3 * \
                    [figures::common_mode_ripple $table drv_p drv_n [setting SIGNOFF_FLO] $settled]}]
            }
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
