# ------------------------------------------------------------------------------
# model.test  tests of the model bench's extraction and of the model
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project scripts model.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

set pi [expr {acos(-1.0)}]

# ------------------------------------------------------------------------------
# SAR binary of the transistor calibration
# ------------------------------------------------------------------------------

test cosim-local {the SAR binary is named relative to the run folder} -body {
    model::local_cosim {.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/ulliq_sar.vvp"]}
} -result {.model sar d_cosim simulation="ivlng" sim_args=["./sar_cosim"]}

test cosim-local-calibrate {the calibrate bench names the binary that is copied} -body {
    lassign [model::bench_body calibrate] title body
    string first ./sar_cosim [model::local_cosim $body]
} -match regexp -result {^[1-9][0-9]*$}

test cosim-local-missing {a deck without the SAR binary fails} -body {
    model::local_cosim {.model sar d_cosim simulation="ivlng" sim_args=["other.vvp"]}
} -returnCodes error -match glob -result {no SAR binary*}

# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

# One-pole paths with w RC_I = tan(45 + a) and w RC_Q = tan(45 - a), where a
# falls from +span to -span over the codes, so the filter offset is 2a
proc filter_rows {frequency span {drive 0.1}} {
    set rows [dict create]
    for {set code 0} {$code < 64} {incr code} {
        set half [expr {$span * (31.5 - $code) / 31.5 * acos(-1.0) / 180.0}]
        set x_i [expr {tan(acos(-1.0) / 4 + $half)}]
        set x_q [expr {tan(acos(-1.0) / 4 - $half)}]
        set d_i [expr {1.0 + $x_i * $x_i}]
        set d_q [expr {1.0 + $x_q * $x_q}]
        dict set rows $code [list [expr {1.0 / $d_i}] [expr {-$x_i / $d_i}] \
            [expr {$x_q * $x_q / $d_q}] [expr {$x_q / $d_q}] $drive]
    }
    return $rows
}

proc rows_text {rows} {
    set text "Circuit: model\n"
    dict for {code values} $rows {
        append text "row $code [join $values]\n"
    }
    return $text
}

test filter-offset {filter offset at code 0 reads twice the half-span} -body {
    lindex [dict get [model::filter_parameters [filter_rows 3.5e9 5.0] 3.5e9] offsets] 0
} -match near -result {10.0 1e-6}

test filter-offset-sign {filter offset falls with code} -body {
    lindex [dict get [model::filter_parameters [filter_rows 3.5e9 5.0] 3.5e9] offsets] 63
} -match near -result {-10.0 1e-6}

test filter-rc {time constant of I at 45 degrees is 1/w} -body {
    set filter [model::filter_parameters [filter_rows 2.4e9 0.0] 2.4e9]
    expr {[lindex [dict get $filter rc_i] 20] * 2.0 * $pi * 2.4e9}
} -match near -result {1.0 1e-9}

test filter-rc-frequency {the same rows at twice the frequency give half the time constant} -body {
    set filter [model::filter_parameters [filter_rows 2.4e9 0.0] 4.8e9]
    expr {[lindex [dict get $filter rc_i] 20] * 2.0 * $pi * 2.4e9}
} -match near -result {0.5 1e-9}

test filter-amplitude {output amplitudes at quadrature are drive / sqrt 2} -body {
    set filter [model::filter_parameters [filter_rows 3.5e9 0.0 0.2] 3.5e9]
    lmap amplitude [model::filter_amplitudes $filter 3.5e9 7] {format %.5f $amplitude}
} -result {0.14142 0.14142}

test filter-centre {code nearest quadrature} -body {
    set rows [filter_rows 3.5e9 5.0]
    dict set rows 32 [dict get $rows 20]
    dict get [model::filter_parameters $rows 3.5e9] centre
} -result 31

test filter-reversal {a step up in phase counts as a reversal} -body {
    set rows [filter_rows 3.5e9 5.0]
    dict set rows 40 [dict get $rows 30]
    dict get [model::filter_parameters $rows 3.5e9] reversals
} -result 1

test filter-swapped {a high-pass on the I outputs fails} -body {
    set rows [filter_rows 3.5e9 5.0]
    lassign [dict get $rows 12] a b c d drive
    dict set rows 12 [list $c $d $a $b $drive]
    model::filter_parameters $rows 3.5e9
} -returnCodes error -match glob -result {I path at code 12 is not a low-pass*}

test filter-rows {rows read back from a log} -body {
    lindex [dict get [model::filter_rows [rows_text [filter_rows 3.5e9 5.0]]] 5] 4
} -result 0.1

test filter-rows-missing {a log without code 63 fails} -body {
    set rows [filter_rows 3.5e9 5.0]
    dict unset rows 63
    model::filter_rows [rows_text $rows]
} -returnCodes error -result {no filter row for code 63}

test filter-rows-garbled {a row with a word for a number fails} -body {
    model::filter_rows "row 0 1 2 nan? 4 5\n"
} -returnCodes error -match glob -result {*is not a number}

test filter-rows-empty {an empty log fails} -body {
    model::filter_rows ""
} -returnCodes error -result {no filter row for code 0}

# ------------------------------------------------------------------------------
# Limiter
# ------------------------------------------------------------------------------

# Levels k with inputs of amplitude levels[k] at phase 0 and outputs of 0.6 at
# phase phases[k]
proc limiter_table {levels phases} {
    set times [grid 0.0 6e-9 2e-12]
    set table [dict create time $times]
    foreach level $levels phase $phases k [lsearch -all $levels *] {
        dict set table i$k [sine $times $level 2.5e9 30.0]
        dict set table o$k [sine $times 0.6 2.5e9 [expr {30.0 + $phase}]]
    }
    return $table
}

test limiter-phase {output phase against the input read back} -body {
    lindex [model::limiter_parameters [limiter_table {0.05 0.1} {-12.0 -9.5}] {0.05 0.1} 2.5e9] 1 1
} -match near -result {-9.5 0.01}

test limiter-unwrap {phases across 180 degrees stay continuous} -body {
    set result [model::limiter_parameters [limiter_table {0.05 0.1 0.2} {178.0 181.0 184.0}] {0.05 0.1 0.2} 2.5e9]
    lmap level $result {format %.1f [lindex $level 1]}
} -result {178.0 181.0 184.0}

test limiter-amplitude {input and output amplitudes as differential peaks} -body {
    lassign [lindex [model::limiter_parameters [limiter_table {0.05 0.1} {0.0 2.0}] {0.05 0.1} 2.5e9] 0] input phase output
    list [format %.4f $input] [format %.4f $output]
} -result {0.0500 0.6000}

test limiter-falling {levels whose measured input falls fail} -body {
    model::limiter_parameters [limiter_table {0.1 0.05} {0.0 2.0}] {0.1 0.05} 2.5e9
} -returnCodes error -result {limiter input amplitude does not rise at level 1}

test limiter-missing {a table without the second level fails} -body {
    set table [limiter_table {0.05 0.1} {0.0 2.0}]
    dict unset table o1
    model::limiter_parameters $table {0.05 0.1} 2.5e9
} -returnCodes error -result {waveform has no column o1}

test limiter-lookup {phase halfway in log amplitude between two levels} -body {
    model::limiter_phase {{0.05 10.0 0.6} {0.2 14.0 0.6}} 0.1
} -match near -result {12.0 1e-9}

test limiter-lookup-held {phase held beyond the last level} -body {
    list [model::limiter_phase {{0.05 10.0 0.6} {0.2 14.0 0.6}} 0.01] \
        [model::limiter_phase {{0.05 10.0 0.6} {0.2 14.0 0.6}} 1.0]
} -result {10.0 14.0}

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

# Copies a and b with Q leading I by 90 + offset_a and 90 + offset_b degrees,
# detector levels gain * offset + intercept and comparators deciding high for
# a positive level, or for a negative one with sense -1
proc detector_table {offset_a offset_b gain intercept {sense 1}} {
    set times [grid 24e-9 30e-9 2e-12]
    set table [dict create time $times]
    foreach copy {a b} offset [list $offset_a $offset_b] {
        dict set table i$copy [sine $times 0.5 3.5e9 10.0]
        dict set table q$copy [sine $times 0.5 3.5e9 [expr {100.0 + $offset}]]
        set level [expr {$gain * $offset + $intercept}]
        dict set table d$copy [lmap t $times {set level}]
        set decision [expr {$sense * $level > 0.0 ? 1.2 : 0.0}]
        dict set table c$copy [lmap t $times {set decision}]
    }
    return $table
}

test detector-gain {gain of 8 mV per degree read back} -body {
    dict get [model::detector_parameters [detector_table -3.0 3.0 0.008 0.002] 3.5e9 1.2] gain
} -match near -result {0.008 1e-5}

test detector-gain-order {copies in either order give the same gain} -body {
    dict get [model::detector_parameters [detector_table 3.0 -3.0 0.008 0.002] 3.5e9 1.2] gain
} -match near -result {0.008 1e-5}

test detector-gain-sign {a detector falling with phase reads a negative gain} -body {
    dict get [model::detector_parameters [detector_table -3.0 3.0 -0.005 0.0] 3.5e9 1.2] gain
} -match near -result {-0.005 1e-5}

test detector-offset {offset is the level at zero phase offset} -body {
    dict get [model::detector_parameters [detector_table -2.0 4.0 0.008 0.002] 3.5e9 1.2] offset
} -match near -result {0.002 1e-4}

test detector-close {copies less than a degree apart fail} -body {
    model::detector_parameters [detector_table 0.2 0.6 0.008 0.0] 3.5e9 1.2
} -returnCodes error -match glob -result {the two detector copies differ by only*}

test detector-missing {a table without the detector of copy b fails} -body {
    set table [detector_table -3.0 3.0 0.008 0.0]
    dict unset table db
    model::detector_parameters $table 3.5e9 1.2
} -returnCodes error -result {waveform has no column db}

test detector-sense {a comparator high for the larger error has sense +1} -body {
    dict get [model::detector_parameters [detector_table -3.0 3.0 0.008 0.0] 3.5e9 1.2] sense
} -result 1

test detector-sense-inverted {a comparator high for the smaller error has sense -1} -body {
    dict get [model::detector_parameters [detector_table -3.0 3.0 0.008 0.0 -1] 3.5e9 1.2] sense
} -result -1

test detector-sense-order {copies in the other order and a falling detector give +1} -body {
    dict get [model::detector_parameters [detector_table 3.0 -3.0 -0.008 0.0] 3.5e9 1.2] sense
} -result 1

test detector-sense-stuck {a comparator deciding the same for both errors fails} -body {
    model::detector_parameters [detector_table 1.0 3.0 0.008 0.0] 3.5e9 1.2
} -returnCodes error -match glob -result {the comparator decided the same*}

# ------------------------------------------------------------------------------
# Model figures and agreement
# ------------------------------------------------------------------------------

test agreement-signed {offsets of opposite sign add} -body {
    model::agreement 0.6 -0.5
} -match near -result {1.1 1e-12}

test agreement-order {the difference is the same in both orders} -body {
    list [model::agreement 2.0 0.5] [model::agreement 0.5 2.0]
} -result {1.5 1.5}

test agreement-wrap {offsets either side of 180 degrees are close} -body {
    model::agreement 179.0 -179.0
} -match near -result {2.0 1e-9}

test figures-read {figures read from the model's output} -body {
    dict get [model::figures "sweep 0 1 2\nmodel_code = 37\nmodel_done_ns = 158.9\nmodel_phase_offset_deg = -0.4\nmodel_phase_err_deg = 0.4\n"] model_code
} -result 37

test figures-missing {output without the phase offset fails} -body {
    model::figures "model_code = 37\nmodel_done_ns = 158.9\nmodel_phase_err_deg = 0.4\n"
} -returnCodes error -result {the model printed no model_phase_offset_deg}

test figures-garbled {a figure that is not a number fails} -body {
    model::figures "model_code = x\n"
} -returnCodes error -result {model figure model_code is 'x', not a number}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

# Parameter file of a filter whose offset falls linearly by 20 degrees over the
# codes, a flat limiter, a detector of the given gain and offset in volts and
# a comparator of the given sense
proc write_model_parameters {path gain offset {skip {}} {sense 1}} {
    set frequency 3.5e9
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set handle [open $path w]
    foreach {name value} [list frequency $frequency drive 0.1 scale_i 1.0 scale_q 1.0 \
            detector_gain $gain detector_offset $offset comparator_offset 0.0 \
            comparator_sense $sense] {
        if {$name ne $skip} {
            puts $handle "$name $value"
        }
    }
    for {set code 0} {$code < 64} {incr code} {
        set half [expr {5.0 * (31.5 - $code) / 31.5 * acos(-1.0) / 180.0}]
        puts $handle "rc_i $code [expr {tan(acos(-1.0) / 4 + $half) / $omega}]"
        puts $handle "rc_q $code [expr {tan(acos(-1.0) / 4 - $half) / $omega}]"
    }
    puts $handle "limiter 0 0.01 40.0 0.6"
    puts $handle "limiter 1 1.0 40.0 0.6"
    close $handle
}

proc run_model {args} {
    set directory [makeDirectory model_run]
    set path [file join $directory parameters.txt]
    write_model_parameters $path {*}$args
    set binary [file join $directory model.vvp]
    exec iverilog -g2012 -o $binary [file join $::project rtl ulliq_sar.sv] \
        [file join $::project model ulliq_model.sv] [file join $::project model ulliq_model_tb.sv]
    return [model::figures [exec vvp -n $binary +parameters=$path]]
}

testConstraint icarus [expr {[auto_execok iverilog] ne {}}]

# With e = -8 mV/deg * offset + 4 mV the error crosses zero at +0.5 degree,
# between code 29 (+0.79) and code 30 (+0.48)
test model-code {search ends below the crossing of a falling error} -constraints icarus -body {
    dict get [run_model -0.008 0.004] model_code
} -result 29

test model-offset {phase offset at the final code} -constraints icarus -body {
    dict get [run_model -0.008 0.004] model_phase_offset_deg
} -match near -result {0.794 0.001}

test model-done {DONE six decisions and the check after the release} -constraints icarus -body {
    dict get [run_model -0.008 0.004] model_done_ns
} -match near -result {178.9 0.01}

test model-rails {a detector of the wrong sign drives the code to a rail} -constraints icarus -body {
    dict get [run_model 0.008 0.004] model_code
} -result 0

test model-sense {an inverted comparator with a rising detector converges} -constraints icarus -body {
    dict get [run_model 0.008 -0.004 {} -1] model_code
} -result 29

test model-refused {a parameter file without the detector gain is refused} -constraints icarus -body {
    run_model -0.008 0.004 detector_gain
} -returnCodes error -match glob -result {*refused*}

cleanupTests
