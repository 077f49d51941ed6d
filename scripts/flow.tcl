# ------------------------------------------------------------------------------
# flow.tcl  ulliq_sar through the stock OpenROAD flow
# ------------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc metric {text name path} {
    set number {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp "\"[string map {: \\:} $name]\"\\s*:\\s*($number)\\s*\[,\}\]" $text -> value]} {
        fail "no $name in $path"
    }
    return $value
}

# Work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)]} {
    fail "FLOW_HOME is not set"
}
file delete -force $work
file mkdir $work

# Stock flow
set started [clock seconds]
set log [file join $work make.log]
if {[catch {exec make -C $env(FLOW_HOME) \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work >& $log} message]} {
    fail "make failed, see $log"
}
puts "flow wall time [expr {[clock seconds] - $started}] s"

set logs    [file join $work logs ihp-sg13g2 ulliq_sar base]
set reports [file join $work reports ihp-sg13g2 ulliq_sar base]
set results [file join $work results ihp-sg13g2 ulliq_sar base]

# Slack at both corners
# The final report times the extracted design with the slow and fast Liberty
# in one session, so its worst slack covers both corners.
set path   [file join $logs 6_report.json]
set final  [read_text $path]
set setup  [metric $final finish__timing__setup__ws $path]
set hold   [metric $final finish__timing__hold__ws $path]

set path   [file join $reports 6_finish.rpt]
set corners {}
foreach {-> corner} [regexp -all -inline {Corner: (\w+)} [read_text $path]] {
    dict set corners $corner 1
}
foreach corner {slow fast} {
    if {![dict exists $corners $corner]} {
        fail "no $corner corner in $path"
    }
}

# Routing, antennas and open nets
set path    [file join $logs 5_2_route.json]
set route   [read_text $path]
set drc     [metric $route detailedroute__route__drc_errors $path]
set antenna [metric $route detailedroute__antenna__violating__nets $path]

set path [file join $reports 5_route_drc.rpt]
set listed [regexp -all {violation type} [read_text $path]]
if {$listed > $drc} {
    set drc $listed
}

set odb [file join $results 6_final.odb]
if {![file exists $odb]} {
    fail "missing $odb"
}
set env(ROUTED_ODB) $odb
if {[catch {exec openroad -exit -no_init [file join $root flow routed.tcl] \
        2> [file join $work routed.err]} output]} {
    fail "open-net count failed: $output"
}
if {![regexp -line {^unrouted_nets = ([0-9]+)$} $output -> unrouted]} {
    fail "no open-net count from routed.tcl"
}
if {![regexp -line {^routed_nets = ([0-9]+)$} $output -> nets] || $nets == 0} {
    fail "no signal nets in $odb"
}

puts "drc_violations = $drc"
puts "antenna_nets = $antenna"
puts "unrouted_nets = $unrouted"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "violations = [expr {$drc + $antenna + $unrouted}]"
