# ------------------------------------------------------------------------------
# accuracy.tcl  solver settings against a converged reference
# ------------------------------------------------------------------------------
package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build accuracy]
cd $root

# ------------------------------------------------------------------------------
# Points and settings
# ------------------------------------------------------------------------------

# The front end at a fixed code 32, at the highest frequency of each row
# corner, frequency, settings run there (all, or the reference and the
# step-per-period ones)
set points {
    tt   5.0e9 all
    slow 5.0e9 all
    fast 5.0e9 all
    tt   6.0e9 all
    tt   2.4e9 brief
    tt   3.5e9 brief
    slow 2.4e9 brief
    fast 2.4e9 brief
}
set brief {
    reference_trap gear_1e-4_4p trap_1e-3_p20 trap_1e-3_p25 trap_1e-3_p32
    trap_1e-3_8p trap_1e-3_8p_p32 trap_lte_1e-4_20p trap_lte_1e-3_12p abstol_8p
    rshunt_8p
}

# name, integration method, reltol, step ceiling (Xp, or pN for N steps per
# LO period, or Xp/pN for the smaller), extra options
set settings {
    reference_gear  gear 1e-5 1p   {}
    reference_trap  trap 1e-5 1p   {}
    gear_1e-4_4p    gear 1e-4 4p   {}
    trap_1e-4_4p    trap 1e-4 4p   {}
    trap_3e-4_6p    trap 3e-4 6p   klu
    trap_5e-4_8p    trap 5e-4 8p   klu
    trap_1e-3_5p    trap 1e-3 5p   klu
    trap_1e-3_6p    trap 1e-3 6p   klu
    abstol_8p       trap 1e-3 8p   {klu abstol=1e-10}
    abstol_6p       trap 1e-3 6p   {klu abstol=1e-10}
    abstol_5p       trap 1e-3 5p   {klu abstol=1e-10}
    rshunt_8p       trap 1e-3 8p   {klu abstol=1e-10 rshunt=1e12}
    rshunt_6p       trap 1e-3 6p   {klu abstol=1e-10 rshunt=1e12}
    rshunt_5p       trap 1e-3 5p   {klu abstol=1e-10 rshunt=1e12}
    trap_1e-3_10p   trap 1e-3 10p  klu
    gear_1e-3_10p   gear 1e-3 10p  klu
    trap_1e-3_p20   trap 1e-3 p20  klu
    trap_1e-3_p25   trap 1e-3 p25  klu
    trap_1e-3_p32   trap 1e-3 p32  klu
    trap_1e-3_8p    trap 1e-3 8p   klu
    trap_1e-3_8p_p32 trap 1e-3 8p/p32 klu
    trap_lte_1e-4_20p trap 1e-4 20p {klu trtol=1}
    trap_lte_1e-3_12p trap 1e-3 12p {klu trtol=1}
}

# Code 32 from the operating point; judged over 30 to 40 ns
set stop 40e-9
set window {30e-9 40e-9}
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 3}]

# ------------------------------------------------------------------------------
# Base decks from signoff, one folder per point
# ------------------------------------------------------------------------------

proc base_deck {corner frequency} {
    set folder [file join $::out ${corner}_[format %.1f [expr {$frequency / 1e9}]]g]
    if {![file exists [file join $folder done]]} {
        file delete -force $folder
        # The gain figure of this run fails by design, because both codes are 32;
        # only its deck is wanted
        catch {
            exec signoff sim [file join $::root signoff ulliq.toml] detector --corner $corner \
                --at flo=$frequency --at code_a=32 --at code_b=32 --samples 0 -j 1 \
                --out $folder >@ stdout 2>@ stderr
        }
        close [open [file join $folder done] w]
    }
    set decks [glob -nocomplain [file join $folder spec detector * run.sp]]
    if {[llength $decks] != 1} {
        error "expected one detector deck under $folder, found [llength $decks]"
    }
    return [list $folder [lindex $decks 0]]
}

# Step ceiling from Xp (picoseconds), pN (N steps per LO period) or Xp/pN
# (the smaller of the two)
proc step_ceiling {text frequency} {
    set values {}
    foreach part [split $text /] {
        if {[regexp {^p([0-9]+)$} $part -> steps]} {
            lappend values [expr {1e12 / ($frequency * $steps)}]
        } elseif {[regexp {^([0-9.]+)p$} $part -> picoseconds]} {
            lappend values $picoseconds
        } else {
            error "no step ceiling in '$text'"
        }
    }
    return [format %.4gp [tcl::mathfunc::min {*}$values]]
}

# The base deck with its solver settings and transient replaced
proc variant {deck folder method reltol ceiling extra} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set options ".option method=$method reltol=$reltol $extra"
    set transient ".tran $ceiling $::stop 0 $ceiling"
    # signoff may hand over the solver include or its text in line
    set count [regsub -line {^\.include \S*solver\.spice$} $text [string map {& \\& \\ \\\\} $options] text]
    if {$count == 0} {
        set count [regsub -line {^\.option method=\S+ .*$} $text [string map {& \\& \\ \\\\} $options] text]
    }
    incr count [regsub -line {^\.tran .*$} $text [string map {& \\& \\ \\\\} $transient] text]
    incr count [regsub -line {^run$} $text "run\nlet points = length(time)\necho \"points = \$\\&points\"" text]
    if {$count != 3} {
        error "deck $deck lacks its solver include or options, .tran or run line"
    }
    file mkdir $folder
    file copy -force [file join [file dirname $deck] cells.spice] $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set runs {}
foreach {corner frequency choice} $points {
    lassign [base_deck $corner $frequency] folder deck
    foreach {name method reltol ceiling extra} $settings {
        if {$choice eq "brief" && $name ni $brief} {
            continue
        }
        set run [file join $folder $name]
        set ceiling [step_ceiling $ceiling $frequency]
        if {![file exists [file join $run detector.txt]]} {
            variant $deck $run $method $reltol $ceiling $extra
            lappend runs $run
        }
    }
}

# One thread per run, JOBS runs at once
if {[llength $runs] > 0} {
    set list [file join $out runs.txt]
    set handle [open $list w]
    puts $handle [join $runs \n]
    close $handle
    exec sh -c "xargs -P $jobs -I@ sh -c 'cd @ && SPICE_USERINIT_DIR=@/../spice \
        /usr/bin/time -f \"cpu_s = %U\" -o cpu.txt ngspice -b run.sp > run.log 2>&1 \
        || echo \"ngspice failed in @\"' < $list" >@ stdout 2>@ stderr
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

proc value {path name} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^$name = (\\S+)" $text -> number] || ![string is double -strict $number]} {
        error "no $name in $path"
    }
    return $number
}

set report [open [file join $out results.txt] w]
set header [format "%-6s %-5s %-16s %10s %10s %10s %8s %8s" \
    corner GHz setting offset_deg delta_deg imbal_db points cpu_s]
puts $report $header
puts $header
set failed 0
foreach {corner frequency choice} $points {
    set folder [file join $out ${corner}_[format %.1f [expr {$frequency / 1e9}]]g]
    set reference {}
    foreach {name method reltol ceiling extra} $settings {
        if {$choice eq "brief" && $name ni $brief} {
            continue
        }
        set run [file join $folder $name]
        if {[catch {
            set table [waveform::read_table [file join $run detector.txt]]
            set times [waveform::column $table time]
            lassign $window start finish
            lassign [waveform::fundamental $times [figures::differential $table i_p i_n] $frequency $start $finish] amplitude_i phase_i
            lassign [waveform::fundamental $times [figures::differential $table q_p q_n] $frequency $start $finish] amplitude_q phase_q
            set offset [waveform::phase_offset $phase_i $phase_q]
            set imbalance [expr {20.0 * log10($amplitude_q / $amplitude_i)}]
            set points_run [value [file join $run run.log] points]
            set cpu [value [file join $run cpu.txt] cpu_s]
        } message]} {
            puts stderr "$corner $frequency $name: $message"
            incr failed
            continue
        }
        if {$reference eq {}} {
            set reference $offset
        }
        set line [format "%-6s %-5.1f %-16s %10.4f %10.4f %10.4f %8d %8.0f" $corner \
            [expr {$frequency / 1e9}] $name $offset [expr {$offset - $reference}] \
            $imbalance [expr {int($points_run)}] $cpu]
        puts $report $line
        puts $line
    }
}
close $report
exit [expr {$failed > 0}]
