# ------------------------------------------------------------------------------
# plots.tcl  datasheet plots from bench runs
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] plot.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]

# filter phase against code at each corner, from ppf_codes runs
proc ppf_plot {runs output} {
    set series {}
    set colors {tt {#1f4e99 #6b9bd8} slow {#a83232 #e08a8a} fast {#2e7d32 #8bc48d}}
    foreach corner {tt slow fast} {
        set table [waveform::read_table [file join $runs $corner ppf_phase.txt]]
        set codes [waveform::column $table code]
        lassign [dict get $colors $corner] low_color high_color
        lappend series [list "$corner 2.4 GHz" $codes [waveform::column $table phase_2g4] $low_color]
        lappend series [list "$corner 5.0 GHz" $codes [waveform::column $table phase_5g0] $high_color]
    }
    plot::lines $output "Filter phase error against trim code" "code" "phase(Q) - phase(I) - 90 (deg)" \
        $series "ppf_codes bench, schematic, small-signal with ideal tap voltages"
}

# trim code against time, from a calibrate run
proc calibration_plot {table_path output} {
    set table [waveform::read_table $table_path]
    set times [waveform::column $table time]
    set columns [lmap bit {5 4 3 2 1 0} {waveform::column $table code$bit}]
    set done [waveform::column $table done]
    set xs {}
    set codes {}
    set flags {}
    set previous {}
    set index 0
    foreach t $times {
        if {$index % 50 == 0} {
            set code 0
            foreach column $columns {
                set code [expr {2 * $code + ([lindex $column $index] > 0.6 ? 1 : 0)}]
            }
            lappend xs [expr {$t * 1e9}]
            lappend codes $code
            lappend flags [expr {[lindex $done $index] > 0.6 ? 60 : 0}]
        }
        incr index
    }
    plot::lines $output "Calibration at 3.5 GHz, 0.6 Vpp, typical corner" "time (ns)" "code" \
        [list [list "CODE" $xs $codes #1f4e99] [list "DONE (60 = high)" $xs $flags #a83232]] \
        "calibrate bench, extracted core, other blocks from schematics, SAR in Icarus"
}

switch -- [lindex $argv 0] {
    ppf { ppf_plot [lindex $argv 1] [lindex $argv 2] }
    calibration { calibration_plot [lindex $argv 1] [lindex $argv 2] }
    default {
        puts stderr "usage: plots.tcl ppf RUNS OUTPUT | calibration TABLE OUTPUT"
        exit 1
    }
}
