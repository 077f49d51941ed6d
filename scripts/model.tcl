# ------------------------------------------------------------------------------
# model.tcl  block runs, real-number model and transistor calibration
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi   [expr {acos(-1.0)}]
}

proc model::setting {name} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::number {name} {
    set value [model::setting $name]
    if {![string is double -strict $value]} {
        error "$name is '$value', not a number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Cells first, then the body, then the corner header and the run's parameters,
# so that the corner wins over the bench's own values
proc model::write_deck {path title body parameters} {
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include [model::setting SIGNOFF_NETLIST]"
    puts $handle [string map [list \$ROOT $model::root \$PDK_ROOT [model::setting PDK_ROOT]] $body]
    puts $handle ".include [model::setting SIGNOFF_HEADER]"
    foreach {name value} $parameters {
        puts $handle ".param $name=$value"
    }
    puts $handle ".end"
    close $handle
}

# A bench deck split into its title and the body without .end
proc model::bench_body {bench} {
    set handle [open [file join $model::root benches $bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string trim [string tolower $line]] eq ".end"} {
            continue
        }
        lappend body $line
    }
    return [list [lindex $lines 0] [join $body \n]]
}

# Icarus under d_cosim loads no binary whose path holds a dot in a folder name
# (the run folders do, and so may the clone), so the SAR binary is copied
# into the run folder and named relative to it
proc model::local_cosim {body} {
    set binary {$ROOT/build/ulliq_sar.vvp}
    if {[string first $binary $body] < 0} {
        error "no SAR binary $binary in the calibration deck"
    }
    return [string map [list $binary ./sar_cosim] $body]
}

proc model::start {name} {
    set directory [model::setting SIGNOFF_DIR]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    # Opened for writing, so that the log goes straight to its file and a
    # full pipe never stalls a long run
    return [open "|ngspice -b [list $deck] >& [list $log]" w]
}

proc model::finish {pipe name} {
    if {[catch {close $pipe} message]} {
        error "ngspice failed on $name: $message"
    }
}

proc model::simulate {name} {
    model::finish [model::start $name] $name
}

proc model::read_log {name} {
    set path [file join [model::setting SIGNOFF_DIR] $name.log]
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Output load of one phase: two switch gates, wiring and the estimated wire to
# the macro edge
set model::phase_load {
.subckt model_phase_load g sw
xsw1   ds g ds 0 sg13_lv_nmos w=10u l=0.13u
xsw2   ds g ds 0 sg13_lv_nmos w=10u l=0.13u
rds    ds sw 25
cwire  g  0  20f
cedge  g  0  15f
.ends model_phase_load
}

set model::supplies {
vavdd  avdd_s 0 {vdd}
ravdd  avdd_s avdd 0.1
vdvdd  dvdd_s 0 {dvdd}
rdvdd  dvdd_s dvdd 0.1
vvref  vref_s 0 1.0
rvref  vref_s vref 50
iibias 0 ibias 50u
vdet   det_en_s 0 {dvdd}
rdet   det_en_s det_en 50
vsw    sw_s 0 0.6
rsw    sw_s sw 25
}

# ------------------------------------------------------------------------------
# Filter transfer at every code
# ------------------------------------------------------------------------------

# The whole front end at its operating point, so that the filter sees the
# input buffer's source impedance, the limiters' inputs and the real tap
# voltages. Each code prints one row of V(OI)/V(DRV), V(OQ)/V(DRV) and V(DRV).
proc model::filter_deck {frequency logic_supply} {
    set body "
.include \$ROOT/spice/ulliq_afe.spice
$model::supplies
$model::phase_load
vlop   lo_p_s 0 dc 0.6 ac {alo/4}
vlon   lo_n_s 0 dc 0.6 ac {alo/4} 180
rlop   lo_p_s lo_p 50
rlon   lo_n_s lo_n 50
vclk   clk_s 0 0
rclk   clk_s clk 50
"
    foreach line {7 6 5 4 3 2 1 0} {
        append body "vt$line    t${line}_s 0 0\nrt$line    t${line}_s seltb$line 50\n"
        append body "vg$line    g${line}_s 0 0\nrg$line    g${line}_s selgb$line 50\n"
    }
    append body {
xafe   lo_p lo_n i_p i_n q_p q_n
+      seltb7 seltb6 seltb5 seltb4 seltb3 seltb2 seltb1 seltb0
+      selgb7 selgb6 selgb5 selgb4 selgb3 selgb2 selgb1 selgb0 clk det_en cmp
+      vref ibias avdd 0 dvdd 0 ulliq_afe
xlip   i_p sw model_phase_load
xlin   i_n sw model_phase_load
xlqp   q_p sw model_phase_load
xlqn   q_n sw model_phase_load

* The extracted core has floating dummy resistors, which leave its matrix
* singular without a shunt: every operating point then failed gmin and source
* stepping and ended in ngspice's transient fallback, about 4 s a code. The
* whole-circuit benches' 1 Tohm node shunt (benches/solver.spice) lets plain
* Newton converge, about 1.3 s a code; at codes 0 to 3 at tt and 3.5 GHz the
* transfer moved by at most 5e-5.
.option rshunt=1e12

.control
set num_threads=1
}
    for {set code 0} {$code < 64} {incr code} {
        # one-hot selects, active low
        foreach line {7 6 5 4 3 2 1 0} {
            set tap_level [expr {($code & 7) == $line ? 0.0 : $logic_supply}]
            set group_level [expr {($code >> 3) == $line ? 0.0 : $logic_supply}]
            append body "alter vt$line dc = $tap_level\nalter vg$line dc = $group_level\n"
        }
        append body "ac lin 1 $frequency $frequency
let drive = v(xafe.drv_p) - v(xafe.drv_n)
let hi = (v(xafe.oi_p) - v(xafe.oi_n)) / drive
let hq = (v(xafe.oq_p) - v(xafe.oq_n)) / drive
let a1 = real(hi)
let a2 = imag(hi)
let a3 = real(hq)
let a4 = imag(hq)
let a5 = mag(drive)
echo \"row $code \$&a1 \$&a2 \$&a3 \$&a4 \$&a5\"
destroy all
"
    }
    append body ".endc\n"
    return $body
}

# Rows "row code re(HI) im(HI) re(HQ) im(HQ) |DRV|", one for every code
proc model::filter_rows {text} {
    set rows [dict create]
    foreach line [split $text \n] {
        if {![regexp {^row\s} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "filter row '$line' has [llength $fields] fields, not 7"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "filter row '$line': '$value' is not a number"
            }
        }
        dict set rows [lindex $fields 1] [lrange $fields 2 end]
    }
    for {set code 0} {$code < 64} {incr code} {
        if {![dict exists $rows $code]} {
            error "no filter row for code $code"
        }
    }
    return $rows
}

# One-pole time constants of each path at each code, and the flat gains and
# drive at the code nearest quadrature. I lags its input by atan(w RC_I) and Q
# leads it by 90 - atan(w RC_Q).
proc model::filter_parameters {rows frequency} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set rc_i {}
    set rc_q {}
    set offsets {}
    set scales {}
    for {set code 0} {$code < 64} {incr code} {
        lassign [dict get $rows $code] real_i imaginary_i real_q imaginary_q drive
        set phase_i [expr {atan2($imaginary_i, $real_i)}]
        set phase_q [expr {atan2($imaginary_q, $real_q)}]
        if {$phase_i >= 0.0 || $phase_i <= -0.5 * $pi} {
            error "I path at code $code is not a low-pass: phase [format %.2f [expr {$phase_i * 180.0 / $pi}]] degrees"
        }
        if {$phase_q <= 0.0 || $phase_q >= 0.5 * $pi} {
            error "Q path at code $code is not a high-pass: phase [format %.2f [expr {$phase_q * 180.0 / $pi}]] degrees"
        }
        if {$drive <= 0.0} {
            error "no drive at the filter input at code $code"
        }
        set x_i [expr {tan(-$phase_i)}]
        set x_q [expr {1.0 / tan($phase_q)}]
        lappend rc_i [expr {$x_i / $omega}]
        lappend rc_q [expr {$x_q / $omega}]
        lappend offsets [expr {($phase_q - $phase_i) * 180.0 / $pi - 90.0}]
        lappend scales [list \
            [expr {hypot($real_i, $imaginary_i) * sqrt(1.0 + $x_i * $x_i)}] \
            [expr {hypot($real_q, $imaginary_q) * sqrt(1.0 + $x_q * $x_q) / $x_q}] \
            $drive]
    }

    # code nearest quadrature
    set centre 0
    for {set code 1} {$code < 64} {incr code} {
        if {abs([lindex $offsets $code]) < abs([lindex $offsets $centre])} {
            set centre $code
        }
    }
    lassign [lindex $scales $centre] scale_i scale_q drive

    set reversals 0
    for {set code 1} {$code < 64} {incr code} {
        if {[lindex $offsets $code] > [lindex $offsets [expr {$code - 1}]]} {
            incr reversals
        }
    }
    return [dict create rc_i $rc_i rc_q $rc_q offsets $offsets centre $centre \
        scale_i $scale_i scale_q $scale_q drive $drive reversals $reversals]
}

# Filter output amplitudes, differential peak, at one code
proc model::filter_amplitudes {filter frequency code} {
    variable pi
    set omega [expr {2.0 * $pi * $frequency}]
    set x_i [expr {$omega * [lindex [dict get $filter rc_i] $code]}]
    set x_q [expr {$omega * [lindex [dict get $filter rc_q] $code]}]
    set drive [dict get $filter drive]
    return [list \
        [expr {$drive * [dict get $filter scale_i] / sqrt(1.0 + $x_i * $x_i)}] \
        [expr {$drive * [dict get $filter scale_q] * $x_q / sqrt(1.0 + $x_q * $x_q)}]]
}

# ------------------------------------------------------------------------------
# Limiter phase and swing against input amplitude
# ------------------------------------------------------------------------------

# Input levels spanning the filter outputs over every code, with margin
proc model::limiter_levels {filter frequency count} {
    set low {}
    set high {}
    for {set code 0} {$code < 64} {incr code} {
        foreach amplitude [model::filter_amplitudes $filter $frequency $code] {
            if {$low eq {} || $amplitude < $low} { set low $amplitude }
            if {$high eq {} || $amplitude > $high} { set high $amplitude }
        }
    }
    set low [expr {0.7 * $low}]
    set high [expr {1.4 * $high}]
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        lappend levels [expr {$low * pow($high / $low, double($k) / ($count - 1))}]
    }
    return $levels
}

# One limiter for each level, each loaded like I_P and I_N in the macro: the
# switch gates, the wiring and one Gilbert cell whose switching and
# transconductor ports both sit on the limiter output
proc model::limiter_deck {levels frequency} {
    set body ".include \$ROOT/build/xschem/gilbert.spice\n$model::supplies\n$model::phase_load\n"
    append body "xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen\n"
    set index 0
    foreach level $levels {
        append body "
vip$index   ip${index}_s 0 dc 0.25 sin(0.25 [expr {$level / 2.0}] {flo})
vin$index   in${index}_s 0 dc 0.25 sin(0.25 [expr {-$level / 2.0}] {flo})
rip$index   ip${index}_s ip$index 50
rin$index   in${index}_s in$index 50
xlim$index  ip$index in$index vbn vg op$index on$index avdd 0 lim_buf
xlop$index  op$index sw model_phase_load
xlon$index  on$index sw model_phase_load
xgil$index  op$index on$index op$index on$index gp$index gn$index vbn_det vref avdd 0 gilbert
"
        incr index
    }
    set period [expr {1.0 / $frequency}]
    set names {}
    append body "\n.control\nset num_threads=1\n"
    append body "tran [expr {$period / 100}] [expr {30 * $period}] [expr {18 * $period}] [expr {$period / 100}]\n"
    for {set k 0} {$k < $index} {incr k} {
        append body "let i$k = v(ip$k) - v(in$k)\nlet o$k = v(op$k) - v(on$k)\n"
        lappend names i$k o$k
    }
    append body "set wr_singlescale\nset wr_vecnames\nwrdata limiter.txt [join $names]\n.endc\n"
    return $body
}

# Phase of the output against the input pins, unwrapped along the levels, and
# the output swing, both as differential peaks
proc model::limiter_parameters {table levels frequency} {
    set times [waveform::column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - 10.0 / $frequency}]
    set result {}
    set previous {}
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lassign [waveform::fundamental $times [waveform::column $table i$k] $frequency $start $stop] amplitude_in phase_in
        lassign [waveform::fundamental $times [waveform::column $table o$k] $frequency $start $stop] amplitude_out phase_out
        set phase [expr {fmod(fmod($phase_out - $phase_in, 360.0) + 540.0, 360.0) - 180.0}]
        if {$previous ne {}} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
            if {$amplitude_in <= [lindex $result end 0]} {
                error "limiter input amplitude does not rise at level $k"
            }
        }
        lappend result [list $amplitude_in $phase $amplitude_out]
        set previous $phase
    }
    return $result
}

# Limiter phase at one input amplitude, linear in its logarithm and held at
# the end levels, as the model reads the table
proc model::limiter_phase {limiter amplitude} {
    if {$amplitude <= [lindex $limiter 0 0]} {
        return [lindex $limiter 0 1]
    }
    if {$amplitude >= [lindex $limiter end 0]} {
        return [lindex $limiter end 1]
    }
    set k 0
    while {[lindex $limiter [expr {$k + 1}] 0] < $amplitude} {
        incr k
    }
    lassign [lindex $limiter $k] input_low phase_low
    lassign [lindex $limiter [expr {$k + 1}]] input_high phase_high
    set fraction [expr {log($amplitude / $input_low) / log($input_high / $input_low)}]
    return [expr {$phase_low + $fraction * ($phase_high - $phase_low)}]
}

# ------------------------------------------------------------------------------
# Detector gain and offset
# ------------------------------------------------------------------------------

# The comparator's two inputs as the front end wires them, so that the block
# run decides with the same sense as the macro
proc model::comparator_inputs {} {
    set handle [open [file join $model::root spice ulliq_afe.spice] r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $fields 0]] && [lindex $fields end] eq "comparator"} {
            set inputs [lrange $fields 1 2]
            if {[lsort $inputs] ne {det_n det_p}} {
                error "the comparator takes '[join $inputs]', not DET_P and DET_N"
            }
            return $inputs
        }
    }
    error "no comparator in the front end"
}

# Two copies of limiters, Gilbert pair, low-pass and comparator, with Q leading
# I by 90 + skew - spread and 90 + skew + spread degrees at the limiter inputs,
# where skew cancels the limiters' AM-to-PM at these amplitudes. CLK rises
# once, at 12 ns, and the detector is read from 35 ns on, after the kickback of
# the strobe has died away.
proc model::detector_deck {amplitude_i amplitude_q skew spread frequency} {
    set body "
.include \$ROOT/build/xschem/gilbert.spice
.include \$ROOT/build/xschem/lpf.spice
.include \$ROOT/spice/core_wires.spice
$model::supplies
$model::phase_load
xbias  ibias vref det_en vbn vbn_det vb_ppf vg avdd 0 bias_gen
vclk   clk_s 0 pulse(0 {dvdd} 12n 200p 200p 9.8n 1u)
rclk   clk_s clk 50
"
    lassign [model::comparator_inputs] positive negative
    foreach copy {a b} sign {-1 1} {
        set lead [expr {90.0 + $skew + $sign * $spread}]
        append body "
vip$copy   ip${copy}_s 0 dc 0.25 sin(0.25 [expr {$amplitude_i / 2.0}] {flo} 0 0 0)
vin$copy   in${copy}_s 0 dc 0.25 sin(0.25 [expr {$amplitude_i / 2.0}] {flo} 0 0 180)
vqp$copy   qp${copy}_s 0 dc 0.25 sin(0.25 [expr {$amplitude_q / 2.0}] {flo} 0 0 $lead)
vqn$copy   qn${copy}_s 0 dc 0.25 sin(0.25 [expr {$amplitude_q / 2.0}] {flo} 0 0 [expr {$lead + 180.0}])
rip$copy   ip${copy}_s ip$copy 50
rin$copy   in${copy}_s in$copy 50
rqp$copy   qp${copy}_s qp$copy 50
rqn$copy   qn${copy}_s qn$copy 50
xlimi$copy ip$copy in$copy vbn vg i_p$copy i_n$copy avdd 0 lim_buf
xlimq$copy qp$copy qn$copy vbn vg q_p$copy q_n$copy avdd 0 lim_buf
xlip$copy  i_p$copy sw model_phase_load
xlin$copy  i_n$copy sw model_phase_load
xlqp$copy  q_p$copy sw model_phase_load
xlqn$copy  q_n$copy sw model_phase_load
xgila$copy i_p$copy i_n$copy q_p$copy q_n$copy gil_p$copy gil_n$copy vbn_det vref avdd 0 gilbert
xgilb$copy q_p$copy q_n$copy i_p$copy i_n$copy gil_p$copy gil_n$copy vbn_det vref avdd 0 gilbert
xlpf$copy  gil_p$copy gil_n$copy det_p$copy det_n$copy 0 lpf
xcmp$copy  $positive$copy $negative$copy clk det_en cmp$copy avdd 0 dvdd 0 comparator
xwire$copy 0 0 0 0 0 0 gil_p$copy gil_n$copy det_p$copy det_n$copy 0 0 0 core_wires
"
    }
    set period [expr {1.0 / $frequency}]
    append body "
.control
set num_threads=1
tran [expr {$period / 60}] 40n 30n [expr {$period / 60}]
let ia = v(i_pa) - v(i_na)
let qa = v(q_pa) - v(q_na)
let da = v(det_pa) - v(det_na)
let ib = v(i_pb) - v(i_nb)
let qb = v(q_pb) - v(q_nb)
let db = v(det_pb) - v(det_nb)
let ca = v(cmpa)
let cb = v(cmpb)
set wr_singlescale
set wr_vecnames
wrdata detector.txt ia qa da ib qb db ca cb
.endc
"
    return $body
}

# Detected error against the phase offset at the switch gates, from the last
# 5 ns of whole LO periods of each copy, and the comparator's sense: +1 when it
# decided high for the larger error and low for the smaller
proc model::detector_parameters {table frequency logic_supply} {
    set times [waveform::column $table time]
    set periods [expr {int(floor(5e-9 * $frequency))}]
    set stop [lindex $times end]
    set start [expr {$stop - $periods / double($frequency)}]
    set points {}
    set decisions {}
    foreach copy {a b} {
        lappend decisions [expr {[lindex [waveform::column $table c$copy] end] > 0.5 * $logic_supply}]
        lassign [waveform::fundamental $times [waveform::column $table i$copy] $frequency $start $stop] amplitude_i phase_i
        lassign [waveform::fundamental $times [waveform::column $table q$copy] $frequency $start $stop] amplitude_q phase_q
        lappend points [waveform::phase_offset $phase_i $phase_q] \
            [waveform::average $times [waveform::column $table d$copy] $start $stop]
    }
    lassign $points offset_a error_a offset_b error_b
    if {abs($offset_b - $offset_a) < 1.0} {
        error "the two detector copies differ by only [format %.3f [expr {abs($offset_b - $offset_a)}]] degree"
    }
    set gain [expr {($error_b - $error_a) / ($offset_b - $offset_a)}]
    lassign $decisions decision_a decision_b
    if {$decision_a == $decision_b} {
        error "the comparator decided the same for [format %.2f [expr {1e3 * $error_a}]] and [format %.2f [expr {1e3 * $error_b}]] mV"
    }
    set sense [expr {($error_b > $error_a) == $decision_b ? 1 : -1}]
    return [dict create gain $gain offset [expr {$error_a - $gain * $offset_a}] \
        sense $sense offset_a $offset_a offset_b $offset_b]
}

# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

proc model::write_parameters {path frequency filter limiter detector} {
    set handle [open $path w]
    puts $handle [format "%-18s %.9g" frequency $frequency]
    puts $handle [format "%-18s %.9g" drive [dict get $filter drive]]
    puts $handle [format "%-18s %.9g" scale_i [dict get $filter scale_i]]
    puts $handle [format "%-18s %.9g" scale_q [dict get $filter scale_q]]
    puts $handle [format "%-18s %.9g" detector_gain [dict get $detector gain]]
    puts $handle [format "%-18s %.9g" detector_offset [dict get $detector offset]]
    puts $handle [format "%-18s %.9g" comparator_offset 0.0]
    puts $handle [format "%-18s %d" comparator_sense [dict get $detector sense]]
    set code 0
    foreach rc_i [dict get $filter rc_i] rc_q [dict get $filter rc_q] {
        puts $handle [format "rc_i %2d %.9g" $code $rc_i]
        puts $handle [format "rc_q %2d %.9g" $code $rc_q]
        incr code
    }
    set index 0
    foreach level $limiter {
        puts $handle [format "limiter %2d %.9g %.9g %.9g" $index {*}$level]
        incr index
    }
    close $handle
}

# Lines "name = number" from the model bench
proc model::figures {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model figure $name is '$value', not a number"
            }
            dict set result $name $value
        }
    }
    foreach name {model_code model_phase_offset_deg model_phase_err_deg model_done_ns} {
        if {![dict exists $result $name]} {
            error "the model printed no $name"
        }
    }
    return $result
}

proc model::run_model {parameters} {
    set directory [model::setting SIGNOFF_DIR]
    set binary [file join $directory ulliq_model.vvp]
    exec iverilog -g2012 -o $binary \
        [file join $model::root rtl ulliq_sar.sv] \
        [file join $model::root model ulliq_model.sv] \
        [file join $model::root model ulliq_model_tb.sv] 2>@1
    set text [exec vvp -n $binary +parameters=$parameters +sweep 2>@1]
    set handle [open [file join $directory model.log] w]
    puts $handle $text
    close $handle
    return [model::figures $text]
}

# Signed phase offsets compared, so that errors of opposite sign do not cancel
proc model::agreement {model_offset transistor_offset} {
    set difference [expr {$model_offset - $transistor_offset}]
    return [expr {abs(fmod(fmod($difference, 360.0) + 540.0, 360.0) - 180.0)}]
}

# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

proc model::main {} {
    set directory [model::setting SIGNOFF_DIR]
    set frequency [model::number SIGNOFF_FLO]
    set amplitude [model::number SIGNOFF_ALO]
    set logic_supply [model::number SIGNOFF_DVDD]
    set parameters [list flo $frequency alo $amplitude]
    file copy -force [file join [model::setting PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] \
        [file join $directory .spiceinit]
    set ::env(PDK) ihp-sg13g2
    cd $directory

    file delete -force calibrate.txt limiter.txt detector.txt

    # transistor calibration, in the background while the blocks run
    lassign [model::bench_body calibrate] title body
    file copy -force [file join $model::root build ulliq_sar.vvp] sar_cosim
    model::write_deck calibration.sp "$title (model)" [model::local_cosim $body] $parameters
    set calibration [model::start calibration]

    # The calibration would run on for minutes after a failed block run, so it
    # is stopped before the error is passed on.
    if {[catch {
        # filter at every code
        model::write_deck filter.sp "model: filter transfer at every trim code" \
            [model::filter_deck $frequency $logic_supply] $parameters
        model::simulate filter
        set filter [model::filter_parameters [model::filter_rows [model::read_log filter]] $frequency]

        # limiter phase and swing
        set levels [model::limiter_levels $filter $frequency 7]
        model::write_deck limiter.sp "model: limiter phase against input amplitude" \
            [model::limiter_deck $levels $frequency] $parameters
        model::simulate limiter
        set limiter [model::limiter_parameters [waveform::read_table limiter.txt] $levels $frequency]

        # detector gain and offset
        lassign [model::filter_amplitudes $filter $frequency [dict get $filter centre]] amplitude_i amplitude_q
        set skew [expr {[model::limiter_phase $limiter $amplitude_i] - [model::limiter_phase $limiter $amplitude_q]}]
        model::write_deck detector.sp "model: detector error against output phase" \
            [model::detector_deck $amplitude_i $amplitude_q $skew 3.0 $frequency] $parameters
        model::simulate detector
        set detector [model::detector_parameters [waveform::read_table detector.txt] $frequency $logic_supply]

        # model
        model::write_parameters model_parameters.txt $frequency $filter $limiter $detector
        set model [model::run_model [file join $directory model_parameters.txt]]
    } message options]} {
        catch {exec kill {*}[pid $calibration]}
        catch {close $calibration}
        return -options $options $message
    }

    # transistors
    model::finish $calibration calibration
    file rename -force calibrate.txt calibration.txt
    set transistor [figures::calibrate [waveform::read_table calibration.txt] $frequency 11e-9 $logic_supply]

    set offsets [dict get $filter offsets]
    return [list \
        agreement_deg               [model::agreement [dict get $model model_phase_offset_deg] [dict get $transistor phase_offset_deg]] \
        model_phase_err_deg         [dict get $model model_phase_err_deg] \
        model_phase_offset_deg      [dict get $model model_phase_offset_deg] \
        model_code                  [dict get $model model_code] \
        model_done_ns               [dict get $model model_done_ns] \
        model_imbalance_db          [dict get $model model_imbalance_db] \
        model_irr_db                [dict get $model model_irr_db] \
        model_bracket               [dict get $model model_bracket] \
        model_limiter_clamps        [dict get $model model_limiter_clamps] \
        transistor_phase_err_deg    [dict get $transistor phase_err_deg] \
        transistor_phase_offset_deg [dict get $transistor phase_offset_deg] \
        transistor_code             [dict get $transistor code] \
        transistor_done_ns          [dict get $transistor done_ns] \
        transistor_imbalance_db     [dict get $transistor imbalance_db] \
        filter_offset_code0_deg     [lindex $offsets 0] \
        filter_offset_code63_deg    [lindex $offsets 63] \
        filter_reversals            [dict get $filter reversals] \
        detector_gain_mv_per_deg    [expr {1e3 * [dict get $detector gain]}] \
        detector_offset_mv          [expr {1e3 * [dict get $detector offset]}] \
        comparator_sense            [dict get $detector sense] \
        limiter_phase_spread_deg    [expr {[lindex $limiter end 1] - [lindex $limiter 0 1]}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} result]} {
        puts stderr "model: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
