# ------------------------------------------------------------------------------
# bracket_sweep.test  tests of the bracket sweep's table
# ------------------------------------------------------------------------------
package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts bracket_sweep.tcl]

customMatch near {apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance}
}}}

# Run folder as signoff leaves it: run.sp with the deck's and the appended
# parameter lines, and post.log with the figures
proc point {name frequency post} {
    set folder [makeDirectory $name]
    set handle [open [file join $folder run.sp] w]
    puts $handle ".param flo=3.5e9 alo=0.3\n.tran 8p 232n\n.param flo=$frequency"
    close $handle
    if {$post ne ""} {
        set handle [open [file join $folder post.log] w]
        puts -nonewline $handle $post
        close $handle
    }
    return $folder
}

proc figures_text {code bracket below above} {
    return "code = $code\nerror_below_mv = $below\nerror_above_mv = $above\nbracket = $bracket\ndone_ns = 180.3\n"
}

# ------------------------------------------------------------------------------
# Frequencies
# ------------------------------------------------------------------------------

test frequencies-ends {42 points from 3.40 to 3.65 GHz} -body {
    set list [sweep::frequencies 3.40e9 3.65e9 42]
    list [llength $list] [format %.4f [expr {[lindex $list 0] / 1e9}]] \
        [format %.4f [expr {[lindex $list end] / 1e9}]]
} -result {42 3.4000 3.6500}

test frequencies-step {about 6.1 MHz apart} -body {
    set list [sweep::frequencies 3.40e9 3.65e9 42]
    expr {([lindex $list 1] - [lindex $list 0]) / 1e6}
} -match near -result {6.098 0.001}

test frequencies-empty {a sweep of one point fails} -body {
    sweep::frequencies 3.40e9 3.65e9 1
} -returnCodes error -match glob -result {no sweep*}

# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

test figures-read {code and bracket of a point} -body {
    set figures [sweep::figures [point read 3.5e9 [figures_text 37 1 11.26 -5.52]]]
    list [dict get $figures code] [dict get $figures bracket] [dict get $figures error_above_mv]
} -result {37 1 -5.52}

test figures-missing {a point without post.log fails} -body {
    sweep::figures [point missing 3.5e9 ""]
} -returnCodes error -result {no post.log}

test figures-garbled {a figure that is no number fails} -body {
    sweep::figures [point garbled 3.5e9 "code = 3x\nbracket = 1\n"]
} -returnCodes error -result {code is '3x', not a number}

test figures-no-bracket {a point without its bracket fails} -body {
    sweep::figures [point unjudged 3.5e9 "code = 37\n"]
} -returnCodes error -result {no bracket in post.log}

test frequency-appended {the parameter line that signoff appends wins} -body {
    sweep::frequency [point appended 3.4061e9 ""]
} -result 3.4061e9

# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

test table-order {points in rising frequency, either way round} -body {
    set high [point high 3.6e9 [figures_text 40 1 3.0 -2.0]]
    set low [point low 3.4e9 [figures_text 36 0 5.0 0.1]]
    lmap folders [list [list $high $low] [list $low $high]] {
        lmap line [lrange [split [sweep::table $folders] \n] 1 end] {
            list [lindex $line 0] [lindex $line 1] [lindex $line 2] [lindex $line end]
        }
    }
} -result {{{3.4000 36 0 missed} {3.6000 40 1 met}} {{3.4000 36 0 missed} {3.6000 40 1 met}}}

test table-failure {a failed point stays in the table} -body {
    set good [point good 3.5e9 [figures_text 37 1 11.26 -5.52]]
    set bad [point bad 3.55e9 ""]
    lindex [split [sweep::table [list $good $bad]] \n] end
} -match glob -result {*3.5500*failed: no post.log}

cleanupTests
