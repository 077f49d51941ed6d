# ------------------------------------------------------------------------------
# core.tcl  drawn core: filter, detector pair and low-pass
# ------------------------------------------------------------------------------
# make layout runs this from build/layout with the kit's magicrc, and it
# writes ../gds/core.gds.

# ------------------------------------------------------------------------------
# Drawing frame and primitives
# ------------------------------------------------------------------------------

drc off
units microns
cellname create core
load core

# Every block is drawn in its own frame: an origin and a mirror in x and y
set frame {0 0 1 1}

proc frame {x y sx sy} {
    set ::frame [list $x $y $sx $sy]
}

proc at {x y} {
    lassign $::frame ox oy sx sy
    return [list [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]]
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box values [snap [expr {min($ax, $bx)}]]um [snap [expr {min($ay, $by)}]]um \
        [snap [expr {max($ax, $bx)}]]um [snap [expr {max($ay, $by)}]]um
    paint $layer
}

# horizontal or vertical wire between two points
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    } else {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {$x1 + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut level: Via1 to Via4 with pads of minimum area, TopVia1 with a
# TopMetal1 pad of minimum width
proc via {level x y} {
    if {$level == 5} {
        square m6 $x $y 1.64
        square via5 $x $y 0.62
        return
    }
    square m$level $x $y 0.38
    square m[expr {$level + 1}] $x $y 0.38
    square via$level $x $y 0.2
}

# Via1 on the contact of a resistor head drawn without vias
proc cut {x y} {
    rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    square m2 $x $y 0.38
    square via1 $x $y 0.2
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

proc pin {name layer x y} {
    lassign [at $x $y] px py
    box values [snap $px]um [snap $py]um [snap $px]um [snap $py]um
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices from the kit's generators
# ------------------------------------------------------------------------------

# generated cells, one for each set of parameters
set cells [dict create]
set extblock {}

proc orientation {} {
    lassign $::frame ox oy sx sy
    return [dict get {{1 1} 0 {-1 1} h {1 -1} v {-1 -1} 180} [list $sx $sy]]
}

proc place {name device x y args} {
    set key [list $device {*}$args]
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sg13g2::$device {*}$args]
        load core
    }
    lassign [at $x $y] px py
    box values 0 0 0 0
    getcell [dict get $::cells $key] [orientation] child 0 0 parent [snap $px]um [snap $py]um
    identify $name
}

# Magic writes rppd without EXTBlock, so each resistor group gets one
# rectangle 0.18 um around its poly, merged across the group to keep the
# 0.31 um spacing rule
proc extblock {x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    lappend ::extblock [snap [expr {min($ax, $bx) - 0.18}]] [snap [expr {min($ay, $by) - 0.18}]] \
        [snap [expr {max($ax, $bx) + 0.18}]] [snap [expr {max($ay, $by) + 0.18}]]
}

# rppd of width w and length l, vertical and centred on x y. Its contacts sit
# at y +/- (l/2 + 0.28) and its poly reaches l/2 + 0.43.
proc resistor {name x y w l args} {
    place $name rppd $x $y w $w l $l guard 0 bar 0 {*}$args
}

# substrate tap strip
proc tap {x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box values [snap [expr {min($ax, $bx)}]]um [snap [expr {min($ay, $by)}]]um \
        [snap [expr {max($ax, $bx)}]]um [snap [expr {max($ay, $by)}]]um
    sg13g2::subconn_draw
}

# ------------------------------------------------------------------------------
# Polyphase filter
# ------------------------------------------------------------------------------
# The four branches sit in the quadrants, I_P top left, Q_N top right, Q_P
# bottom left and I_N bottom right, so each pair lies on a diagonal and both
# pairs share one centroid. Each quadrant is the mirror image of the others,
# and its output node is a resistor end, the shunt's drain and the top plate
# of its capacitor. The outer resistor end (a) and the bottom plate (b) go to the
# driven input or to VB_PPF on two trunks at the filter's sides.

set ppf_x      -42.0
set ppf_trunk  {inner 10.8 outer 11.8}

proc ppf_branch {sx sy out a_trunk b_trunk tune} {
    global ppf_x ppf_trunk
    frame $ppf_x 0 $sx $sy
    set suffix [string tolower $out]
    set xa [dict get $ppf_trunk $a_trunk]
    set xb [dict get $ppf_trunk $b_trunk]

    # resistor with its outer dummy, shunt and capacitor
    resistor r$suffix  1.5 3.0 2 3.6
    resistor rd$suffix 4.0 3.0 2 3.6
    place m$suffix sg13_lv_nmos 7.5 3.0 w 2 l 0.4 nf 2 conn_gates 0 guard 0 \
        topc 0 viasrc 0 viadrn 0 viagate 0
    place c$suffix cap_cmim 5.0 11.65 w 8.5 l 8.5 guard 0

    # dummy resistor and shunt body on the substrate tap
    tap 5.6 0.8 5.9 5.2
    rect m1 4.9 0.815 5.9 1.105
    rect m1 4.9 4.895 5.9 5.185
    stack 5.75 3.0 1 4
    wire m4 0.3 5.75 3.0 5.75 17.5

    # shunt gate to the tune trunk
    rect m1 6.98 1.70 8.02 1.86
    rect m1 7.37 0.80 7.63 1.86
    stack 7.5 1.0 1 4
    set points [list 7.5 1.0 {*}$tune]
    for {set k 0} {$k + 3 < [llength $points]} {incr k 2} {
        wire m4 0.3 {*}[lrange $points $k [expr {$k + 3}]]
    }
    via 3 {*}[lrange $points end-1 end]

    # outer node a: resistor foot and both shunt sources
    via 1 6.72 2.35
    via 1 8.28 2.35
    rect m2 1.35 0.90 1.65 2.50
    wire m2 0.3 1.5 2.35 $xa 2.35
    via 2 $xa 2.35

    # output node: resistor head, shunt drain and top plate
    via 1 7.5 3.7
    rect m2 7.35 3.5 7.65 6.35
    rect m2 1.35 4.85 1.65 6.35
    rect m2 1.35 6.05 7.65 6.35
    stack 4.0 6.2 2 5
    via 5 4.0 6.2
    rect m6 3.18 5.38 4.82 7.9
    pin $out m6 4.0 7.5

    # bottom plate b
    rect m5 9.8 11.35 [expr {$xb + 0.31}] 11.95
    stack $xb 11.65 3 5

    extblock 0.5 0.77 5.0 5.23
}

# Quadrant, output, trunks of a and b, and the route of the tune stub to its
# trunk in the quadrant's frame. Both lower stubs cross the middle, so the
# I stub steps up past the Q stub there.
ppf_branch -1  1 OI_P inner outer {0.6 1.0}
ppf_branch  1  1 OQ_N outer inner {0.6 1.0}
ppf_branch -1 -1 OQ_P outer inner {-0.6 1.0}
ppf_branch  1 -1 OI_N inner outer {1.2 1.0 1.2 0.4 -0.6 0.4}

frame $ppf_x 0 1 1

# trunks, driven inputs inside and VB_PPF outside
wire m3 0.4 -10.8 -11.65 -10.8 2.35
wire m3 0.4  10.8  -2.35  10.8 11.65
wire m3 0.4 -11.8  -2.35 -11.8 11.65
wire m3 0.4  11.8 -11.65  11.8 2.35
wire m5 0.4 -11.8 0 11.8 0
stack -11.8 0 3 5
stack  11.8 0 3 5
wire m3 0.3 -0.6 -0.4 -0.6 1.0
wire m3 0.3  0.6 -1.0  0.6 1.0

# bias resistors of the driven inputs
foreach {x side} {-13.3 left 13.3 right} {
    resistor rb$side $x 0 0.5 8 vias 0
    extblock [expr {$x - 0.25}] -4.43 [expr {$x + 0.25}] 4.43
}
foreach {x y trunk} {-13.3 4.28 -11.8 -13.3 -4.28 -10.8 13.3 4.28 10.8 13.3 -4.28 11.8} {
    cut $x $y
    wire m2 0.3 $x $y $trunk $y
    via 2 $trunk $y
}

# substrate ring on Metal4
wire m4 0.4 -14.5  17.5 14.5  17.5
wire m4 0.4 -14.5 -17.5 14.5 -17.5
wire m4 0.4 -14.5 -17.5 -14.5 17.5
wire m4 0.4  14.5 -17.5  14.5 17.5

pin DRV_P  m3 -10.8 -6.0
pin DRV_N  m3  10.8  6.0
pin VB_PPF m3  11.8 -6.0
pin TUNE_I m3 -0.6 0
pin TUNE_Q m3  0.6 0

# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------
# Cell a is drawn above the middle and cell b is the same drawing turned by
# 180 degrees. Both rows of coupling capacitors meet in the middle, so each
# detector input joins one switching and one transconductor capacitor by a
# straight TopMetal1 strap, I_P and I_N on the left, Q_N and Q_P on the right.

set det_x 0.0

# MOS row of ten 2 um fingers at a pitch of 0.51 um (the kit's w is per
# finger). Strip k sits at x + (k - 5) 0.51.
proc finger_row {name x y} {
    place $name sg13_lv_nmos $x $y w 2 l 0.13 nf 10 conn_gates 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc strip_x {x k} {
    return [expr {$x + ($k - 5) * 0.51}]
}

proc gate_x {x j} {
    return [expr {$x + ($j - 4.5) * 0.51}]
}

# Strips on Metal2 rails. nets lists the net of strips 1 to 9, and rails maps
# each net to its rail offset. The outer strips 0 and 10 take the nets of 1 and 9, and the
# dummy fingers between them are shorted through their gates.
proc row_rails {x y nets rails} {
    set k 0
    foreach net [list [lindex $nets 0] {*}$nets [lindex $nets end]] {
        if {[dict exists $rails $net]} {
            square via1 [strip_x $x $k] [expr {$y + [dict get $rails $net]}] 0.2
        }
        incr k
    }
    foreach {net offset} $rails {
        wire m2 0.3 [strip_x $x 0] [expr {$y + $offset}] [strip_x $x 10] [expr {$y + $offset}]
    }
    foreach {strip gate} {0 0 10 9} {
        set xs [strip_x $x $strip]
        set xg [gate_x $x $gate]
        rect m1 [expr {$xs - 0.13}] [expr {$y + 0.8}] [expr {$xs + 0.13}] [expr {$y + 1.30}]
        rect m1 [expr {min($xs, $xg) - 0.13}] [expr {$y + 1.14}] [expr {max($xs, $xg) + 0.13}] [expr {$y + 1.30}]
    }
}

# Gates: fingers listed in top are joined above on Metal2 at y + 1.65, those
# in bottom below at y - 1.65, adjacent fingers sharing one via. The kit draws
# a contact at both ends of every finger, so an unused one is lengthened to
# the minimum Metal1 area.
proc row_gates {x y top bottom} {
    foreach {side fingers} [list 1 $top -1 $bottom] {
        set pad [expr {$y + $side * 1.22}]
        set bar [expr {$y + $side * 1.65}]
        set groups {}
        foreach j $fingers {
            if {[llength $groups] && [lindex $groups end end] == $j - 1} {
                lset groups end [concat [lindex $groups end] $j]
            } else {
                lappend groups $j
            }
        }
        set vias {}
        foreach group $groups {
            set left [gate_x $x [lindex $group 0]]
            set right [gate_x $x [lindex $group end]]
            set middle [expr {($left + $right) / 2.0}]
            rect m1 [expr {$left - 0.13}] [expr {$pad - 0.08}] [expr {$right + 0.13}] [expr {$pad + 0.08}]
            rect m1 [expr {$middle - 0.13}] [expr {$pad - $side * 0.08}] [expr {$middle + 0.13}] [expr {$bar + $side * 0.15}]
            square via1 $middle $bar 0.2
            lappend vias $middle
        }
        wire m2 0.3 [lindex $vias 0] $bar [lindex $vias end] $bar
        set bridged [expr {$side == 1 ? {0 9} : {}}]
        for {set j 0} {$j < 10} {incr j} {
            if {$j in $fingers || $j in $bridged} {
                continue
            }
            set xg [gate_x $x $j]
            rect m1 [expr {$xg - 0.13}] [expr {$pad - $side * 0.08}] [expr {$xg + 0.13}] [expr {$pad + $side * 0.28}]
        }
    }
}

proc gilbert_cell {tag sign} {
    global det_x
    frame $det_x 0 $sign $sign

    # coupling capacitors, switching ports left and transconductor ports right
    foreach {name x} {csp -15 csn -5 cgn 5 cgp 15} {
        place $name$tag cap_cmim $x 4.75 w 8 l 8 guard 0
    }

    # switching quad: two interdigitated rows, each P N N P P N N P with a
    # shorted dummy at both ends
    finger_row mqa$tag -10 13.0
    finger_row mqb$tag -10 17.0
    row_rails -10 13.0 {OP DA ON DA OP DA ON DA OP} {OP 0.6 ON 0 DA -0.6}
    row_rails -10 17.0 {ON DB OP DB ON DB OP DB ON} {OP 0.6 ON 0 DB -0.6}
    row_gates -10 13.0 {1 4 5 8} {2 3 6 7}
    row_gates -10 17.0 {1 4 5 8} {2 3 6 7}

    # transconductor pair P P N N N N P P and the tail
    finger_row mg$tag 10 12.4
    row_rails 10 12.4 {T DA T DB T DB T DA T} {T 0.6 DA 0 DB -0.6}
    row_gates 10 12.4 {1 2 7 8} {3 4 5 6}
    place mt$tag sg13_lv_nmos 10 19.0 w 5 l 1 nf 4 conn_gates 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0
    foreach k {0 2 4} {
        square via1 [expr {10 + ($k - 2) * 1.38}] 20.0 0.2
    }
    foreach k {1 3} {
        square via1 [expr {10 + ($k - 2) * 1.38}] 18.0 0.2
    }
    wire m2 0.3 7.24 20.0 12.76 20.0
    wire m2 0.3 8.62 18.0 11.38 18.0
    rect m1 7.45 21.64 12.55 21.80

    # quad sources to the pair, quad gates and pair gates to their capacitors
    wire m2 0.3 -7.45 12.4 7.45 12.4
    wire m2 0.3 -7.45 16.4 3.0 16.4
    via 2 3.0 16.4
    wire m3 0.3 3.0 16.4 3.0 11.8
    via 2 3.0 11.8
    wire m2 0.3 3.0 11.8 7.45 11.8
    via 2 11.38 13.0
    wire m3 0.3 11.38 13.0 11.38 18.0
    via 2 11.38 18.0

    via 2 -11.785 14.65
    via 2 -11.785 18.65
    wire m3 0.3 -11.785 10.4 -11.785 23.5
    stack -11.785 10.4 3 5
    rect m5 -12.085 9.3 -11.485 10.4
    via 2 -8.98 11.35
    via 2 -8.98 15.35
    wire m3 0.3 -8.98 11.35 -8.98 24.1
    stack -8.98 11.35 3 5
    rect m5 -9.28 9.3 -8.68 11.35

    wire m2 0.3 5.0 10.75 10.65 10.75
    stack 5.0 10.75 2 5
    rect m5 4.7 9.3 5.3 10.75
    wire m2 0.3 11.53 14.05 17.5 14.05
    stack 15.0 14.05 2 5
    rect m5 14.7 9.3 15.3 14.05

    # loads split in halves, dummy P N N P dummy, tied to AVDD above
    set k 0
    foreach net {D OP ON ON OP D} {
        set x [expr {-21.5 + 1.5 * $k}]
        resistor rl$k$tag $x 19.0 1 15.9
        if {$net eq "D"} {
            rect m1 [expr {$x - 0.15}] 10.7 [expr {$x + 0.15}] 27.3
        } else {
            set top [expr {$net eq "OP" ? 22.2 : 22.8}]
            via 2 $x 10.81
            wire m3 0.3 $x 10.81 $x $top
            via 3 $x $top
            foreach y [expr {$net eq "OP" ? {13.6 17.6} : {13.0 17.0}}] {
                via 2 $x $y
            }
        }
        incr k
    }
    wire m2 0.3 -20.0 13.6 -12.8 13.6
    wire m2 0.3 -20.0 17.6 -12.8 17.6
    wire m2 0.3 -18.5 13.0 -12.8 13.0
    wire m2 0.3 -18.5 17.0 -12.8 17.0
    rect m2 -21.93 27.005 -13.57 27.375
    extblock -22.0 10.62 -13.5 27.38

    # bias resistors in 10 um segments: dummy, RSP, RSN, RDT, RDB, RGN, RGP, dummy
    set lengths [concat 10 [lrepeat 8 10] [lrepeat 4 7.25] [lrepeat 12 10.19] \
        [lrepeat 4 10.18] [lrepeat 8 10] 10]
    set foot 29.0
    for {set k 0} {$k < 38} {incr k} {
        set l [lindex $lengths $k]
        set x [expr {-18.5 + $k}]
        resistor ra$k$tag $x [expr {$foot + $l / 2.0 + 0.28}] 0.5 $l vias 0
        set head($k) [expr {$foot + $l + 0.56}]
    }
    extblock -18.75 [expr {$foot - 0.15}] 18.75 [expr {$foot + 10.9}]
    foreach {first count} {1 4 5 4 9 4 13 16 29 4 33 4} {
        for {set k $first} {$k < $first + $count - 1} {incr k} {
            set top [expr {($k - $first) % 2 == 0}]
            set y [expr {$top ? $head($k) : $foot}]
            set x [expr {-18.5 + $k}]
            rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 1.23}] [expr {$y + 0.15}]
        }
    }
    foreach k {12 32} {
        set x [expr {-18.5 + $k}]
        rect m1 [expr {$x - 0.23}] [expr {$foot - 0.15}] [expr {$x + 1.23}] [expr {$foot + 0.15}]
    }
    foreach k {0 37} {
        set x [expr {-18.5 + $k}]
        rect m1 [expr {$x - 0.15}] $foot [expr {$x + 0.15}] $head($k)
        stack $x $head($k) 1 4
        wire m4 0.3 $x $head($k) $x 41.0
    }

    # VREF feet
    foreach x {-17.5 -13.5 -9.5} {
        cut $x $foot
        wire m2 0.3 $x $foot $x 28.1
    }
    wire m2 0.3 -20.0 28.1 -9.5 28.1
    via 2 -20.0 28.1
    wire m3 0.3 -20.0 28.1 -20.0 43.0
    via 3 -20.0 43.0

    # VB_GM: divider tap, both gate resistors and the decoupling capacitor
    foreach x {-6.0 14.0} {
        cut $x $foot
        wire m2 0.3 $x $foot $x 27.5
    }
    wire m2 0.3 -6.0 27.5 14.0 27.5
    place cdg$tag cap_cmim -0.5 16.2 w 8 l 8 guard 0
    rect m6 -1.32 19.0 0.32 22.4
    via 5 -0.5 21.6
    stack -0.5 21.6 2 5
    wire m2 0.3 -0.5 21.6 -0.5 27.5

    # gate bias feet down to their nets
    foreach {x y1 y2 x3 y3} {-14.5 29.0 23.5 -11.785 23.5 -10.5 29.0 24.1 -8.98 24.1} {
        cut $x $y1
        via 2 $x $y1
        wire m3 0.3 $x $y1 $x $y2
        wire m3 0.3 $x $y2 $x3 $y3
    }
    foreach {x y} {10.5 10.75 17.5 14.05} {
        cut $x $foot
        via 2 $x $foot
        wire m3 0.3 $x $foot $x $y
        via 2 $x $y
    }

    # AVSS: divider foot, tail sources, substrate taps, decoupling plate
    cut 9.5 $foot
    via 2 9.5 $foot
    via 2 9.5 20.0
    wire m3 0.3 9.5 20.0 9.5 41.0
    via 3 9.5 41.0
    tap 7.2 22.2 12.8 22.5
    via 1 9.5 22.35
    via 2 9.5 22.35
    tap -6.65 11.5 -6.35 19.0
    stack -6.5 15.0 1 5
    rect m5 -6.5 14.7 -5.0 15.3
    rect m5 4.0 19.7 9.81 20.3
    stack 9.5 20.0 3 5

    # AVDD and VBN_DET
    via 2 -21.5 27.19
    wire m3 0.3 -21.5 27.19 -21.5 42.0
    via 3 -21.5 42.0
    stack 8.0 21.72 1 3
    wire m3 0.3 8.0 21.72 8.0 44.0
    via 3 8.0 44.0

    # cell's supply and bias lines
    foreach {y} {41.0 42.0 43.0 44.0} {
        wire m4 0.3 -22.0 $y 22.0 $y
    }
}

gilbert_cell a 1
gilbert_cell b -1

frame $det_x 0 1 1

# each input column joins its two top plates
foreach {net x} {I_P -15 I_N -5 Q_N 5 Q_P 15} {
    rect m6 [expr {$x - 0.82}] -1.2 [expr {$x + 0.82}] 1.2
    pin $net m6 $x 0
}

# Gilbert outputs to the low-pass
wire m4 0.3 -20.0  22.2 23.0  22.2
wire m4 0.3 -18.5  22.8 23.6  22.8
wire m4 0.3  15.5 -22.2 23.0 -22.2
wire m4 0.3  17.0 -22.8 23.6 -22.8
foreach {x y} {23.0 22.2 23.0 -22.2 23.6 22.8 23.6 -22.8} {
    via 3 $x $y
}
wire m3 0.3 23.0 -22.2 23.0 22.2
wire m3 0.3 23.6 -22.8 23.6 22.8

# supplies and biases of both cells on the left
foreach {net x y} {AVSS -23.0 41.0 AVDD -24.0 42.0 VREF -25.0 43.0 VBN_DET -26.0 44.0} {
    foreach side {1 -1} {
        wire m4 0.3 $x [expr {$side * $y}] -22.0 [expr {$side * $y}]
        via 3 $x [expr {$side * $y}]
    }
    wire m3 0.3 $x [expr {-$y}] $x $y
    pin $net m3 $x 30.0
}

# filter substrate ring to the detector's
wire m4 0.4 [expr {$ppf_x + 14.5}] 0 -23.0 0
via 3 -23.0 0

# ------------------------------------------------------------------------------
# Low-pass
# ------------------------------------------------------------------------------
# The positive half is drawn left of the filter's axis and mirrored for the
# negative half. The resistor row reads dummy, R3P, R2P, R2N, R3N, dummy, so
# each pair is centred on the axis. C1 spans the axis with GIL_P on its top
# plate.

set lpf_x 41.0

proc lpf_half {sx det} {
    global lpf_x
    frame $lpf_x 0 $sx 1
    set side [expr {$sx > 0 ? "p" : "n"}]

    resistor rd3$side -3.0 0 0.5 11.3 vias 0
    resistor r3$side  -2.0 0 0.5 11.3 vias 0
    resistor r2$side  -1.0 0 0.5 3.6 vias 0

    # dummy tied to the bottom plate of C2
    rect m1 -3.15 -7.25 -2.85 5.93
    stack -3.0 -7.1 1 5
    place c2$side cap_cmim -7.0 -13.5 w 11.5 l 11.5 guard 0
    place c3$side cap_cmim -12.2 15.0 w 7.3 l 7.3 guard 0

    # input node: R2 head and one plate of C1
    cut -1.0 2.08
    wire m2 0.3 -4.5 2.08 -1.0 2.08
    via 2 -4.5 2.08
    wire m3 0.3 -4.5 2.08 -4.5 6.6
    stack -4.5 6.6 3 5
    # only GIL_P, on the top plate of C1, climbs to TopMetal1
    if {$side eq "p"} {
        via 5 -4.5 6.6
        rect m6 -5.32 6.6 -3.68 8.5
    } else {
        rect m5 -4.8 6.6 -4.2 7.6
    }

    # middle node: R2 foot, R3 foot and the top plate of C2
    cut -1.0 -2.08
    cut -2.0 -5.93
    wire m2 0.3 -4.5 -6.5 -4.5 -5.93
    wire m2 0.3 -4.5 -5.93 -1.0 -5.93
    wire m2 0.3 -1.0 -5.93 -1.0 -2.08
    stack -4.5 -6.5 2 5
    via 5 -4.5 -6.5
    rect m6 -5.32 -8.3 -3.68 -6.5

    # output node: R3 head and the top plate of C3
    cut -2.0 5.93
    stack -10.0 10.1 2 5
    via 5 -10.0 10.1
    rect m6 -10.82 10.1 -9.18 11.9
    wire m2 0.3 -10.0 10.1 -10.0 5.93
    wire m2 0.3 -10.0 5.93 -2.0 5.93
    pin $det m2 -6.0 5.93

    # bottom plates of C2 and C3 joined on Metal5
    rect m5 -16.45 -13.8 -15.85 10.9
    rect m5 -16.45 -13.8 -13.2 -13.2
}

lpf_half  1 DET_P
lpf_half -1 DET_N

frame $lpf_x 0 1 1
place c1 cap_cmim 0 15.0 w 14.1 l 14.1 guard 0
rect m5 -1.0 -19.8 1.0 -19.2
extblock -3.25 -6.08 3.25 6.08

frame 0 0 1 1
wire m2 0.3 23.0 2.08 [expr {$lpf_x - 4.5}] 2.08
via 2 23.0 2.08
wire m4 0.3 23.6 3.0 [expr {$lpf_x + 4.5}] 3.0
via 3 23.6 3.0
via 3 [expr {$lpf_x + 4.5}] 3.0

# low-pass substrate plates to the detector's
set strap [expr {$lpf_x - 16.15}]
wire m4 0.3 22.0 -41.0 $strap -41.0
wire m4 0.3 $strap -41.0 $strap -13.5
stack $strap -13.5 4 5

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

frame 0 0 1 1
box values 0 0 0 0
property MASKHINTS_EXTBLOCK [join $extblock]
gds write ../gds/core.gds
quit -noprompt
