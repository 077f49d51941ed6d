# ------------------------------------------------------------------------------
# logic.tcl  Icarus benches of ulliq_sar
# ------------------------------------------------------------------------------
package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Compile and run one bench, returning what it printed
proc simulate {work name sources} {
    set image [file join $work $name.vvp]
    set log   [file join $work $name.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        fail "$name does not compile: $message"
    }
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        fail "$name did not run: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

# One count printed exactly once as "name = N"
proc count {text bench name} {
    set found [regexp -all -line -inline "^$name = (\[0-9\]+)\$" $text]
    if {[llength $found] != 2} {
        fail "$bench printed no single line \"$name = N\""
    }
    return [lindex $found 1]
}

# Work folder
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] logic]
} else {
    set work [file join /tmp ulliq_logic_[pid]]
    set temporary 1
}
file delete -force $work
file mkdir $work

set rtl   [file join $root rtl ulliq_sar.sv]
set model [file join $root tb ulliq_loop_model.sv]

# Search bench
set text [simulate $work search \
    [list [file join $root tb ulliq_sar_tb.sv] $model $rtl]]
if {[count $text search checks] == 0} {
    fail "the search bench made no check"
}
set failures [count $text search failures]

# Reset bench
set text [simulate $work reset \
    [list [file join $root tb ulliq_sar_reset_tb.sv] $rtl]]
if {[count $text reset samples] == 0} {
    fail "the reset bench took no sample"
}
set unknowns [count $text reset reset_unknowns]

puts "failures = $failures"
puts "reset_unknowns = $unknowns"

if {[info exists temporary]} {
    file delete -force $work
}
