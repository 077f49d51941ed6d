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

set ppf_x      -62.0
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
# straight TopMetal1 strap: Q_P, Q_N, I_N and I_P from left to right. Each
# cell's switching quad sits above its own switching capacitors and the
# transconductor pair above its own, so every gate node is a short stub from
# the plate.

set det_x 0.0

# Strip k and finger j of a device with nf fingers of length l centred on x
proc strip_at {x nf l k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]
}

proc finger_at {x nf l j} {
    return [expr {$x + ($j + 0.5 - $nf / 2.0) * ($l + 0.38)}]
}

# Device with its gates joined on Metal1 below the fingers
proc device {name type x y w l nf} {
    place $name sg13_lv_$type $x $y w $w l $l nf $nf conn_gates 1 guard 0 \
        topc 0 viasrc 0 viadrn 0 viagate 0
}

# Middle of the gate bar of a device drawn by device
proc gate_bar {y w} {
    return [expr {$y + 0.095 - $w / 2.0 - 0.22}]
}

# Metal1 pad and Via1 below the gate bar
proc gate_pad {x y w} {
    set bar [gate_bar $y $w]
    rect m1 [expr {$x - 0.19}] [expr {$bar - 0.46}] [expr {$x + 0.19}] $bar
    via 1 $x [expr {$bar - 0.27}]
    return [expr {$bar - 0.27}]
}

# Metal2 rails over the strips: nets lists the net of every strip and rails
# maps a net to its rail offset; a net without a rail gets no via
proc rails {x y nf l nets offsets} {
    set k 0
    foreach net $nets {
        if {[dict exists $offsets $net]} {
            square via1 [strip_at $x $nf $l $k] [expr {$y + [dict get $offsets $net]}] 0.2
        }
        incr k
    }
    foreach {net offset} $offsets {
        wire m2 0.3 [strip_at $x $nf $l 0] [expr {$y + $offset}] [strip_at $x $nf $l $nf] [expr {$y + $offset}]
    }
}

# MOS row of 2 um fingers at a pitch of 0.51 um with a gate contact at both
# ends of every finger, for the quad and the transconductor pair. nets names
# strips 1 to nf-1; the outer strips take the nets of their neighbours, and
# the dummy fingers between them are shorted through their gates.
proc finger_row {name x y nf} {
    place $name sg13_lv_nmos $x $y w 2 l 0.13 nf $nf conn_gates 0 guard 0 \
        viasrc 0 viadrn 0 viagate 0
}

proc row_rails {x y nf nets offsets} {
    rails $x $y $nf 0.13 [list [lindex $nets 0] {*}$nets [lindex $nets end]] $offsets
    foreach {strip gate} [list 0 0 $nf [expr {$nf - 1}]] {
        set xs [strip_at $x $nf 0.13 $strip]
        set xg [finger_at $x $nf 0.13 $gate]
        rect m1 [expr {$xs - 0.13}] [expr {$y + 0.8}] [expr {$xs + 0.13}] [expr {$y + 1.30}]
        rect m1 [expr {min($xs, $xg) - 0.13}] [expr {$y + 1.14}] [expr {max($xs, $xg) + 0.13}] [expr {$y + 1.30}]
    }
}

# Gates: fingers listed in top are joined above on Metal2 at y + 1.65, those
# in bottom below at y - 1.65, adjacent fingers sharing one via, and each bar
# runs on to reach. An unused contact is lengthened to the minimum Metal1 area.
proc row_gates {x y nf top bottom reach_top reach_bottom} {
    foreach {side fingers reach} [list 1 $top $reach_top -1 $bottom $reach_bottom] {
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
            set left [finger_at $x $nf 0.13 [lindex $group 0]]
            set right [finger_at $x $nf 0.13 [lindex $group end]]
            set middle [expr {($left + $right) / 2.0}]
            rect m1 [expr {$left - 0.13}] [expr {$pad - 0.08}] [expr {$right + 0.13}] [expr {$pad + 0.08}]
            rect m1 [expr {$middle - 0.13}] [expr {$pad - $side * 0.08}] [expr {$middle + 0.13}] [expr {$bar + $side * 0.15}]
            square via1 $middle $bar 0.2
            lappend vias $middle
        }
        set ends [concat $vias $reach]
        wire m2 0.3 [tcl::mathfunc::min {*}$ends] $bar [tcl::mathfunc::max {*}$ends] $bar
        set bridged [expr {$side == 1 ? [list 0 [expr {$nf - 1}]] : {}}]
        for {set j 0} {$j < $nf} {incr j} {
            if {$j in $fingers || $j in $bridged} {
                continue
            }
            set xg [finger_at $x $nf 0.13 $j]
            rect m1 [expr {$xg - 0.13}] [expr {$pad - $side * 0.08}] [expr {$xg + 0.13}] [expr {$pad + $side * 0.28}]
        }
    }
}

# n-well tap strip
proc ntap {x1 y1 x2 y2} {
    lassign [at $x1 $y1] ax ay
    lassign [at $x2 $y2] bx by
    box values [snap [expr {min($ax, $bx)}]]um [snap [expr {min($ay, $by)}]]um \
        [snap [expr {max($ax, $bx)}]]um [snap [expr {max($ay, $by)}]]um
    paint nsc
    box grow c 0.07um
    paint nsd
    box grow c -0.07um
    paint m1
}

# Plate connection: Metal2 up to a TopVia1 landing at x y and a TopMetal1
# strap to the top plate edge at plate_x
proc top_plate {x y plate_x} {
    stack $x $y 2 5
    via 5 $x $y
    set inside [expr {$plate_x + ($plate_x > $x ? 1.0 : -1.0)}]
    rect m6 [expr {min($x, $inside) - 0.82}] [expr {$y - 0.82}] [expr {max($x, $inside) + 0.82}] [expr {$y + 0.82}]
}

# Vertical rppd segments of one length in a row at a pitch of 1 um, joined
# head to head and foot to foot into series chains. Returns the head y.
proc segment_row {tag x0 foot lengths} {
    set k 0
    foreach l $lengths {
        resistor $tag$k [expr {$x0 + $k}] [expr {$foot + $l / 2.0 + 0.28}] 0.5 $l vias 0
        incr k
    }
    return [expr {$foot + [lindex $lengths 0] + 0.56}]
}

# Joins segment first to first + count - 1 into one chain
proc chain {x0 foot head first count} {
    for {set k $first} {$k < $first + $count - 1} {incr k} {
        set y [expr {($k - $first) % 2 == 0 ? $head : $foot}]
        set x [expr {$x0 + $k}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 1.23}] [expr {$y + 0.15}]
    }
}

proc gilbert_cell {tag sign} {
    global det_x
    frame $det_x 0 $sign $sign

    # coupling capacitors
    foreach {name x} {cgp -25.5 cgn -8.5 csn 8.5 csp 25.5} {
        place $name$tag cap_cmim $x 8.5 w 15 l 15 guard 0
    }

    # gate nodes leave their bottom plates on Metal5 tabs
    foreach x {-17.9 -10.5 10.5 17.9} {
        rect m5 [expr {$x - 0.3}] 16.4 [expr {$x + 0.3}] 17.4
        stack $x 17.2 3 5
    }

    # switching quad over the inner edge of its capacitors: two rows of twelve
    # fingers, M1 and M2 on DA, M3 and M4 on DB, five fingers each with a
    # shorted dummy at both ends
    set xq 5.5
    finger_row mqa$tag $xq 20.5 12
    finger_row mqb$tag $xq 24.5 12
    row_rails $xq 20.5 12 {OP DA ON DA OP DA ON DA OP DA ON} {OP 0.6 ON 0 DA -0.6}
    row_rails $xq 24.5 12 {ON DB OP DB ON DB OP DB ON DB OP} {OP 0.6 ON 0 DB -0.6}
    # SG_P runs between the rows and SG_N outside them, so the two gate
    # nodes of the pair never run side by side
    row_gates $xq 20.5 12 {1 4 5 8 9} {2 3 6 7 10} 17.9 10.5
    row_gates $xq 24.5 12 {2 3 6 7 10} {1 4 5 8 9} 10.5 17.9
    foreach {x y1 y2} {17.9 17.2 22.85 10.5 17.2 26.15} {
        wire m3 0.3 $x $y1 $x $y2
    }
    foreach {x y} {17.9 22.15 17.9 22.85 10.5 18.85 10.5 26.15} {
        via 2 $x $y
    }

    # transconductor pair P P N N N N P P beside it, over its own capacitors
    set xg -5.0
    finger_row mg$tag $xg 20.5 10
    row_rails $xg 20.5 10 {T DA T DB T DB T DA T} {T 0.6 DB 0 DA -0.6}
    row_gates $xg 20.5 10 {1 2 7 8} {3 4 5 6} -17.9 -10.5
    wire m3 0.3 -17.9 17.2 -17.9 22.15
    wire m3 0.3 -10.5 17.2 -10.5 18.85
    via 2 -17.9 22.15
    via 2 -10.5 18.85

    # common-source nodes: DA straight across, DB over a Metal3 jog
    wire m2 0.3 [strip_at $xg 10 0.13 0] 19.9 [strip_at $xq 12 0.13 12] 19.9
    wire m2 0.3 -1.0 23.9 [strip_at $xq 12 0.13 12] 23.9
    wire m2 0.3 [strip_at $xg 10 0.13 0] 20.5 -1.0 20.5
    wire m3 0.3 -1.0 20.5 -1.0 23.9
    via 2 -1.0 20.5
    via 2 -1.0 23.9

    # outputs from both quad rows to the output buses
    wire m3 0.3 3.0 21.1 3.0 27.4
    wire m3 0.3 4.0 20.5 4.0 26.8
    foreach {x y} {3.0 21.1 3.0 25.1 3.0 27.4 4.0 20.5 4.0 24.5 4.0 26.8} {
        via 2 $x $y
    }
    wire m2 0.3 3.0 27.4 35.4 27.4
    wire m2 0.3 4.0 26.8 36.0 26.8

    # gate bias resistors, one 19 um segment each, beside the tabs: dummy,
    # RGN, RGP, dummy on the left and dummy, RSN, RSP, dummy on the right,
    # feet on the gate nodes and heads on the bias nodes
    set foot 17.82
    set head [expr {$foot + 19.56}]
    foreach {side first} {-1 12 1 12} {
        for {set k 0} {$k < 4} {incr k} {
            set x [expr {$side * ($first + $k)}]
            resistor rg$k$side$tag $x [expr {$foot + 9.78}] 0.5 19 vias 0
        }
        extblock [expr {$side * 11.75}] [expr {$foot - 0.15}] [expr {$side * 15.25}] [expr {$head + 0.15}]
        foreach x [list [expr {$side * 12}] [expr {$side * 15}]] {
            rect m1 [expr {$x - 0.15}] $foot [expr {$x + 0.15}] $head
        }
        foreach {x reach} [list [expr {$side * 13}] [expr {$side * 10.5}] [expr {$side * 14}] [expr {$side * 17.9}]] {
            cut $x $foot
            wire m2 0.3 $x $foot $reach $foot
            via 2 $reach $foot
        }
        rect m1 [expr {$side * 13 - 0.23 * $side}] [expr {$head - 0.15}] [expr {$side * 14 + 0.23 * $side}] [expr {$head + 0.15}]
        cut [expr {$side * 13.5}] $head
    }

    # tail: thirteen 8 um fingers from the local diode MD, over the pair
    set xt -2.0
    device mt$tag nmos $xt 31.5 8 1 13
    set nets {}
    for {set k 0} {$k <= 13} {incr k} {
        lappend nets [expr {$k % 2 ? "TAIL" : "AVSS"}]
    }
    rails $xt 31.5 13 1 $nets {AVSS -0.6 TAIL 3.0}
    wire m2 0.3 -25.0 30.9 8.81 30.9
    wire m3 0.3 -5.0 21.1 -5.0 34.5
    via 2 -5.0 21.1
    via 2 -5.0 34.5
    # the tap reaches AVSS through the left dummy of the gate bias resistors
    tap -10.5 25.95 1.8 26.25
    rect m1 -12.15 25.95 -10.5 26.25
    via 1 -12.0 30.9

    device md$tag nmos 9.5 32.5 4 1 1
    square via1 8.81 30.9 0.2
    set bar_t [gate_bar 31.5 8]
    rect m1 [strip_at $xt 13 1 13] [expr {$bar_t - 0.08}] 10.32 [expr {$bar_t + 0.08}]
    rect m1 10.06 [expr {$bar_t - 0.08}] 10.32 30.8

    # bias copy: MB from VBN_DET into the PMOS diode, replica MR over RX
    device mb$tag nmos -9.0 39.7 2 1 1
    device mr$tag nmos -5.5 39.7 1 0.13 1
    set vbn [gate_pad -9.0 39.7 2]
    via 2 -9.0 $vbn
    wire m3 0.3 -9.0 $vbn -9.0 75.0
    via 3 -9.0 75.0
    rect m1 -5.375 [expr {[gate_bar 39.7 1] - 0.08}] -5.115 39.6
    via 1 -9.69 40.0
    wire m2 0.3 -9.69 40.0 -25.0 40.0
    via 2 -25.0 40.0
    via 1 -8.31 40.5
    wire m2 0.3 -8.31 40.5 -8.31 41.2
    wire m2 0.3 -8.31 41.2 -1.81 41.2
    via 2 -1.81 41.2

    # VB_GM: replica gate, both transconductor bias heads, the PMOS copy
    set replica [gate_pad -5.5 39.7 1]
    wire m2 0.3 -5.5 $replica -1.0 $replica
    via 2 -1.0 $replica
    wire m2 0.3 -13.5 $head -1.0 $head
    via 2 -1.0 $head
    wire m3 0.3 -1.0 $head -1.0 43.05
    via 2 -1.0 43.05

    # VB_SW: both switch bias heads to the divider and its capacitor
    wire m2 0.3 13.5 $head 18.6 $head
    via 2 18.6 $head
    wire m3 0.3 18.6 $head 18.6 55.9
    via 2 18.6 55.9
    wire m2 0.3 -22.5 55.9 18.6 55.9

    # RX node
    via 1 -5.755 39.9
    via 2 -5.755 39.9
    wire m3 0.3 -5.755 39.9 -5.755 56.5
    via 2 -5.755 56.5
    wire m2 0.3 -5.755 56.5 6.0 56.5

    # PMOS copies: two rows of fourteen 3 um fingers, sources on the even
    # strips; drains OP ON PB VB_GM PB ON OP over ON OP PB VBT PB OP ON, so
    # each bleed pair shares its centroid and both ends
    set xp -1.5
    foreach {row y drains} {a 44.0 {OP ON PB VBG PB ON OP} b 49.4 {ON OP PB VBT PB OP ON}} {
        device mp$row$tag pmos $xp $y 3 2 14
        set nets {AVDD}
        foreach net $drains {
            lappend nets $net AVDD
        }
        rails $xp $y 14 2 $nets [list AVDD 1.25 OP 0.7 ON 0.15 PB -0.4 VBG -0.95 VBT -0.95]
        set pad [gate_pad -1.81 $y 3]
        via 2 -1.81 $pad
        via 2 -1.81 [expr {$y - 0.4}]
        via 2 -14.0 [expr {$y + 1.25}]
        via 2 14.0 [expr {$y + 0.7}]
        via 2 15.0 [expr {$y + 0.15}]
    }
    wire m3 0.3 -1.81 41.2 -1.81 49.0
    wire m3 0.3 14.0 27.4 14.0 50.1
    wire m3 0.3 15.0 26.8 15.0 49.55
    via 2 14.0 27.4
    via 2 15.0 26.8
    rect nwell -23.0 42.1 17.0 52.9
    ntap -22.5 51.8 16.5 52.4
    via 1 -14.0 52.1
    via 2 -14.0 52.1
    wire m3 0.3 -14.0 45.25 -14.0 73.0
    via 3 -14.0 73.0

    # VBT from the PMOS copy down to MD
    via 1 10.19 33.5
    via 2 10.19 33.5
    wire m3 0.3 10.19 33.5 10.19 48.45
    via 2 10.19 48.45

    # decoupling: CDG on VB_GM, CDS on VB_SW, bottom plates on AVSS
    place cdg$tag cap_cmim -29.0 46.0 w 8 l 8 guard 0
    place cds$tag cap_cmim -29.0 56.0 w 8 l 8 guard 0
    wire m2 0.3 -22.7 43.05 [strip_at $xp 14 2 0] 43.05
    via 2 -22.5 43.05
    wire m3 0.3 -22.5 43.05 -22.5 46.0
    top_plate -22.5 46.0 -25.2
    via 2 -22.5 55.9
    wire m3 0.3 -22.5 55.9 -22.5 56.0
    top_plate -22.5 56.0 -25.2
    foreach y {46.0 56.0} {
        stack -25.0 $y 3 5
    }

    # AVSS column
    wire m3 0.3 -25.0 30.9 -25.0 72.0
    via 2 -25.0 30.9
    via 3 -25.0 72.0

    # loads split in halves, dummy P N N P dummy, AVDD at the heads
    set lfoot 28.27
    set lhead [expr {$lfoot + 27.06}]
    set k 0
    foreach net {D OP ON ON OP D} {
        set x [expr {21.0 + 1.5 * $k}]
        resistor rl$k$tag $x [expr {$lfoot + 13.53}] 1 26.5
        if {$net eq "D"} {
            rect m1 [expr {$x - 0.15}] $lfoot [expr {$x + 0.15}] $lhead
        } elseif {$net eq "OP"} {
            rect m2 [expr {$x - 0.15}] 27.25 [expr {$x + 0.15}] $lfoot
        } else {
            wire m3 0.3 $x 26.8 $x $lfoot
            via 2 $x 26.8
            via 2 $x $lfoot
        }
        incr k
    }
    wire m2 0.3 21.0 $lhead 29.5 $lhead
    via 2 29.5 $lhead
    wire m3 0.3 29.5 $lhead 29.5 73.0
    via 3 29.5 73.0
    extblock 20.0 [expr {$lfoot - 1.0}] 29.0 [expr {$lhead + 1.0}]

    # divider and replica resistor row: dummy, RST (2), RSB (14), RX (4), dummy
    set rfoot 58.0
    set lengths [lrepeat 22 12]
    set rhead [segment_row ra$tag -11.0 $rfoot $lengths]
    extblock -11.25 [expr {$rfoot - 0.15}] 10.25 [expr {$rhead + 0.15}]
    chain -11.0 $rfoot $rhead 1 2
    chain -11.0 $rfoot $rhead 3 14
    chain -11.0 $rfoot $rhead 17 4
    rect m1 -9.23 [expr {$rfoot - 0.15}] -7.77 [expr {$rfoot + 0.15}]
    rect m1 -8.65 55.75 -8.35 $rfoot
    via 1 -8.5 55.9
    cut -10.0 $rfoot
    wire m2 0.3 -12.0 $rfoot -10.0 $rfoot
    via 2 -12.0 $rfoot
    wire m3 0.3 -12.0 $rfoot -12.0 74.0
    via 3 -12.0 74.0
    rect m1 5.85 56.35 6.15 $rfoot
    via 1 6.0 56.5
    foreach x {-11.0 10.0} {
        rect m1 [expr {$x - 0.15}] $rfoot [expr {$x + 0.15}] $rhead
    }
    foreach x {-11.0 5.0 9.0 10.0} {
        rect m1 [expr {$x - 0.15}] 57.15 [expr {$x + 0.15}] $rfoot
        via 1 $x 57.3
    }
    wire m2 0.3 -11.0 57.3 10.0 57.3
    via 2 10.0 57.3
    wire m3 0.3 10.0 57.3 10.0 72.0
    via 3 10.0 72.0

    # supply and bias lines of the cell, long enough for the turned copy
    foreach y {72.0 73.0 74.0 75.0} {
        wire m4 0.3 -40.0 $y 40.0 $y
    }
}

gilbert_cell a 1
gilbert_cell b -1

frame $det_x 0 1 1

# each input column joins its two top plates
foreach {net x} {Q_P -25.5 Q_N -8.5 I_N 8.5 I_P 25.5} {
    rect m6 [expr {$x - 0.82}] -1.4 [expr {$x + 0.82}] 1.4
    pin $net m6 $x 0
}

# outputs of cell b over to the right on Metal4, then down both cells
foreach {x y} {-35.4 -27.4 -36.0 -26.8} {
    stack $x $y 2 4
    wire m4 0.3 $x $y [expr {-$x}] $y
    via 3 [expr {-$x}] $y
}
wire m3 0.3 35.4 -27.4 35.4 27.4
wire m3 0.3 36.0 -26.8 36.0 26.8
via 2 35.4 27.4
via 2 36.0 26.8

# supplies and biases of both cells on the left
foreach {net x y} {AVSS -37.0 72.0 AVDD -38.0 73.0 VREF -39.0 74.0 VBN_DET -40.0 75.0} {
    wire m3 0.3 $x [expr {-$y}] $x $y
    via 3 $x $y
    via 3 $x [expr {-$y}]
    pin $net m3 $x 30.0
}

# filter substrate ring to the detector's
wire m4 0.4 [expr {$ppf_x + 14.5}] 0 -37.0 0
via 3 -37.0 0

# ------------------------------------------------------------------------------
# Low-pass
# ------------------------------------------------------------------------------
# Four sections, the positive half left of the low-pass axis and its mirror
# image right of it. The resistor row reads dummy, R4P, R3P, R2P, R2N, R3N,
# R4N, dummy, so each pair is centred on the axis. C1 spans the axis above the
# row with IN_P on its top plate.

set lpf_x 64.0

proc lpf_half {sx det} {
    global lpf_x
    frame $lpf_x 0 $sx 1
    set side [expr {$sx > 0 ? "p" : "n"}]
    set foot -9.0

    resistor rd$side -4.0 [expr {$foot + 7.95 + 0.28}] 0.5 15.9 vias 0
    resistor r4$side -3.0 [expr {$foot + 7.95 + 0.28}] 0.5 15.9 vias 0
    resistor r3$side -2.0 [expr {$foot + 2.15 + 0.28}] 0.5 4.3 vias 0
    resistor r2$side -1.0 [expr {$foot + 1.4 + 0.28}] 0.5 2.8 vias 0
    place c2$side cap_cmim -9.5 -14.0 w 7.6 l 7.6 guard 0
    place c3$side cap_cmim -9.5 -4.6 w 6.9 l 6.9 guard 0
    place c4$side cap_cmim -9.5 3.4 w 5.2 l 5.2 guard 0

    # N2: R2 and R3 feet and the top plate of C2
    rect m1 -2.23 [expr {$foot - 0.15}] -0.77 [expr {$foot + 0.15}]
    rect m1 -1.65 -10.15 -1.35 $foot
    via 1 -1.5 -10.0
    wire m2 0.3 -1.5 -10.0 -4.5 -10.0
    wire m2 0.3 -4.5 -10.0 -4.5 -12.0
    top_plate -4.5 -12.0 -5.9

    # N3: R3 head, R4 foot and the top plate of C3
    cut -2.0 [expr {$foot + 4.86}]
    cut -3.0 $foot
    wire m2 0.3 -3.0 $foot -3.0 [expr {$foot + 4.86}]
    wire m2 0.3 -2.0 [expr {$foot + 4.86}] -4.8 [expr {$foot + 4.86}]
    top_plate -4.8 [expr {$foot + 4.86}] -6.25

    # output: R4 head and the top plate of C4
    set out [expr {$foot + 16.46}]
    cut -3.0 $out
    wire m2 0.3 -3.0 $out -5.5 $out
    wire m2 0.3 -5.5 $out -5.5 4.5
    top_plate -5.5 4.5 -7.1
    pin $det m2 -4.0 $out

    # dummy on the bottom-plate strap
    rect m1 -4.15 $foot -3.85 $out
    stack -4.0 [expr {$foot + 1.0}] 1 5
    rect m5 -14.4 [expr {$foot + 0.7}] -3.7 [expr {$foot + 1.3}]

    # bottom plates of C2, C3 and C4 on one Metal5 strap at the outer edge
    rect m5 -14.4 -18.4 -13.8 6.6
    foreach {y edge} {-4.6 -13.55 3.4 -12.7} {
        rect m5 -14.0 [expr {$y - 0.5}] [expr {$edge + 0.3}] [expr {$y + 0.5}]
    }
    extblock -4.25 [expr {$foot - 0.15}] -0.75 [expr {$out + 0.15}]
}

lpf_half  1 DET_P
lpf_half -1 DET_N

frame $lpf_x 0 1 1
place c1 cap_cmim 0 15.0 w 9.6 l 9.6 guard 0

# R2 heads: IN_P climbs to the top plate of C1, IN_N to its bottom plate
set in_y [expr {-9.0 + 3.36}]
foreach {x} {-1.0 1.0} {
    cut $x $in_y
    via 2 $x $in_y
}
wire m3 0.3 -1.0 $in_y -1.0 15.0
via 2 -1.0 15.0
wire m2 0.3 -1.0 15.0 -6.5 15.0
top_plate -6.5 15.0 -4.6
wire m3 0.3 1.0 $in_y 1.0 0.6
wire m3 0.3 4.0 0.6 4.0 15.0
via 2 4.0 0.6
stack 4.0 15.0 3 5

# bottom-plate straps joined below and tied to AVSS
rect m5 -14.4 -19.0 14.4 -18.4
stack 14.1 -18.7 4 5
wire m4 0.3 14.1 -18.7 14.1 72.0

frame 0 0 1 1
wire m2 0.3 35.4 0.0 [expr {$lpf_x - 1.0}] 0.0
via 2 35.4 0.0
via 2 [expr {$lpf_x - 1.0}] 0.0
wire m2 0.3 36.0 0.6 [expr {$lpf_x + 4.0}] 0.6
via 2 36.0 0.6
via 2 [expr {$lpf_x + 1.0}] 0.6
wire m4 0.3 40.0 72.0 [expr {$lpf_x + 14.1}] 72.0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

frame 0 0 1 1
box values 0 0 0 0
property MASKHINTS_EXTBLOCK [join $extblock]
gds write ../gds/core.gds
quit -noprompt
