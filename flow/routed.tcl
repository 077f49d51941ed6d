# ------------------------------------------------------------------------------
# routed.tcl  unrouted signal nets of the final database
# ------------------------------------------------------------------------------

read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]

set nets     0
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} {
        continue
    }
    incr nets
    if {[$net getWire] eq "NULL"} {
        incr unrouted
        puts "unrouted net [$net getName]"
    }
}

puts "routed_nets = $nets"
puts "unrouted_nets = $unrouted"
