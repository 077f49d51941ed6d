# ------------------------------------------------------------------------------
# crossings.tcl  block benches at the crossings of the operating ranges
# ------------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build crossings]
cd $root

# name, process, vdd, temp, passives, dvdd
set crossings {
    ss_hot_low      ss 1.08 85  wcs 1.08
    ff_hot_low      ff 1.08 85  bcs 1.08
    ff_cold_high    ff 1.32 -40 bcs 1.32
    ss_bcs          ss 1.08 -40 bcs 1.08
    ff_wcs          ff 1.32 85  wcs 1.32
    avdd_low        tt 1.08 27  typ 1.32
    dvdd_low        tt 1.32 27  typ 1.08
}

# A configuration's text with its corners replaced by the crossings and every
# row opened to all of them. Reasons stay, because a deck without a supply
# needs one.
proc crossing_config {text} {
    regsub -all {\[\[corner\]\][^\[]*} $text {} text
    regsub -all -line {^corners\s*=.*\n} $text {} text
    regsub -all -line {^include\s*=.*$} $text {} text
    set corners {}
    foreach {name process vdd temp passives dvdd} $::crossings {
        append corners "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = $vdd\n"
        append corners "temp = $temp\nres = \"$passives\"\ncap = \"$passives\"\nhbt = \"$passives\"\n"
        append corners "params = {dvdd = $dvdd}\n\n"
    }
    regsub {\[library\]} $text "$corners\[library\]" text
    return $text
}

# Configuration text without its planted faults
proc without_faults {text} {
    set index [string first "\[\[fault\]\]" $text]
    if {$index >= 0} {
        set text [string range $text 0 [expr {$index - 1}]]
    }
    return $text
}

file delete -force $out
file mkdir $out
set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 4}]
set names [join [lmap {name a b c d e} $crossings {set name}] ,]

# every block bench, and the whole circuit's swing held in reset
set runs {}
set handle [open [file join $root signoff blocks.toml] r]
set text [without_faults [read $handle]]
close $handle
set handle [open [file join $out blocks.toml] w]
puts $handle [crossing_config $text]
close $handle
# comparator_offset is a mismatch run, which signoff makes at the typical
# corner only
foreach {match bench} [regexp -all -inline {\[\[bench\]\]\s*name\s*=\s*"([^"]+)"} $text] {
    if {$bench ne "comparator_offset"} {
        lappend runs blocks $bench {}
    }
}

set handle [open [file join $root signoff ulliq.toml] r]
set text [without_faults [read $handle]]
close $handle
set handle [open [file join $out ulliq.toml] w]
puts $handle "kind = \"models\"\nkit = \"ihp-sg13g2\"\n\n\[models\]\nno_liberty = \"crossing runs judged by hand\"\n"
puts $handle [crossing_config $text]
close $handle
lappend runs ulliq swing {--at flo=5e9 --at alo=0.3}

set failed 0
foreach {config bench conditions} $runs {
    if {[catch {
        exec signoff sim [file join $out $config.toml] $bench --corner $names --samples 0 \
            {*}$conditions -j $jobs --out [file join $out $bench] >@ stdout 2>@ stderr
    } message]} {
        puts "crossings: $bench: [lindex [split $message \n] 0]"
        incr failed
    }
}
puts "crossings: $failed benches reported a failure; tables under $out/*/spec/table.md"
