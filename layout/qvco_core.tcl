# ----------------------------------------------------------------------
# qvco_core.tcl   Magic layout script of the oscillator core
# ----------------------------------------------------------------------

# ----------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------
# cross-coupled pair: units of two fingers sharing a drain, per side
set pair_l        0.15
set pair_w        5.0
set pair_units    8

# stage tail, split into two halves above and below the pair
set tail_l        0.5
set tail_w        3.0
set tail_half     11

# varactor bank: rows of ABBA groups, four fingers a group
set var_l         0.5
set var_w         2.5
set var_rows      10
set var_groups    7

set pad_cap       11.2
set route_w       20.0
set route_l       10.0

# shifter input divider and gate bias; the bias resistor is the kit's
# 0.35 um wide high-resistance poly, so only its length is free
set div_cap       6.2
set bias_l        30.0

# shifter main pair: A B B A runs, fingers a side
set main_l        0.15
set main_w        4.0
set main_fingers  12

# shifter main tails, units of two fingers, fingers a side
set ctail_l       0.5
set ctail_w       3.0
set ctail_fingers 8
set degen_cap     4.7

# shifter direct path: three units of a crossed lvt pair and a mirror tail,
# the tail's gate switched between VBC and VSS
set direct_l            0.5
set direct_w            8.0
set direct_tail_l       0.5
set direct_tail_w       3.0
set direct_tail_fingers 4
set direct_pass_l       0.15
set direct_pass_w       4.0
set direct_pull_l       0.15
set direct_pull_w       1.0

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
set bus_h         8.0
set plate_h       2.0
set line_h        0.5
set line_gap      0.5
set vss_band_h    2.0
set core_gap      7.1
# The bank's far gate lines sit 0.3 um further out than the pair's,
# which takes about 10 fF off the coupling between TPC and TNC.
set var_far       0.89
set var_riser_w   1.6
set var_via2_cuts 4

# ----------------------------------------------------------------------
# Drawing primitives (um)
# ----------------------------------------------------------------------
proc fmt {value} { format %.3f $value }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc label_at {text layer x1 y1 x2 y2} {
    box values [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    label $text c $layer
}

# vertical wire of the given width centred on x
proc vwire {layer x width y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# via2 and via3 centred on x over y1..y2, with their metals. A via2 of
# several cuts sets them side by side in x.
proc via2_at {x y1 y2 {cuts 1}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set half [expr {0.14 + 0.2 * ($cuts - 1)}]
    rect m2 [expr {$x - $half - 0.05}] $y1 [expr {$x + $half + 0.05}] $y2
    rect via2 [expr {$x - $half}] [expr {$y1 + 0.02}] [expr {$x + $half}] [expr {$y2 - 0.02}]
}

proc via3_at {x y1 y2} {
    rect via3 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
}

# Generated cells are made in internal units, as the kit's generators expect.
proc generate {kind args} {
    set saved [units]
    units internal
    set name [magic::gencell_makecell sky130::$kind {*}$args]
    units {*}$saved
    return $name
}

proc place {cell x y {orient 0}} {
    set saved [units]
    units microns
    getcell $cell $orient child 0 0 parent [fmt $x] [fmt $y]
    units {*}$saved
}

# ----------------------------------------------------------------------
# Finger strips
# ----------------------------------------------------------------------
# A strip is one generated nfet of nf fingers with its own guard ring.
# Its top and bottom ring sides are left in li, so that gate wires can
# cross them in met1, and its left and right sides carry met1.
# finger pitch of the generator for a gate length
proc pitch {l} { expr {max(0.48, $l + 0.29)} }

# half width of a strip out to its guard ring's outer edge
proc strip_half {l nf} { expr {$nf / 2.0 * [pitch $l] + 0.655} }

proc strip {x y l w nf {flip 0} {device nfet_01v8}} {
    set pitch [pitch $l]
    set cell [generate sky130_fd_pr__$device w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100 viagt 0 viagb 0]
    place $cell $x $y [expr {$flip ? "h" : 0}]
    return [dict create x $x y $y l $l w $w nf $nf pitch $pitch h [expr {$w / 2.0}] \
        sign [expr {$flip ? -1 : 1}] far 0.59]
}

proc xc {s j} {
    dict with s { return [expr {$x + $sign * ($j - $nf / 2.0) * $pitch}] }
}

proc xg {s k} {
    dict with s { return [expr {$x + $sign * ($k - ($nf - 1) / 2.0) * $pitch}] }
}

# x of the gate nearest to x
proc gate_near {s x0} {
    dict with s { set k [expr {round($sign * ($x0 - $x) / $pitch + ($nf - 1) / 2.0)}] }
    xg $s [expr {max(0, min([dict get $s nf] - 1, $k))}]
}

# x of the right-hand end contact, whichever way the strip is turned
proc x_right {s} { expr {[dict get $s x] + [dict get $s nf] / 2.0 * [dict get $s pitch]} }

# centre of the left (-1) or right (+1) ring side in met1
proc ring_x {s side} {
    expr {[dict get $s x] + $side * ([dict get $s nf] / 2.0 * [dict get $s pitch] + 0.57)}
}

# Short gates have a contact at one end only, alternating from the bottom.
proc pad_sides {s k} {
    if {[dict get $s l] < 0.26 && [dict get $s nf] > 1} {
        return [expr {$k % 2 ? 1 : -1}]
    }
    return {1 -1}
}

proc pad_half {s} {
    expr {max(0.16, [dict get $s l] / 2.0 - 0.02)}
}

# y of a strip-relative offset on one side (+1 top, -1 bottom)
proc sy {s side a} { expr {[dict get $s y] + $side * ([dict get $s h] + $a)} }

# m2 gate line over the pad row (near) or just outside it (far)
proc gate_line {s side which x1 x2} {
    if {$which eq "near"} {
        rect m2 $x1 [sy $s $side 0.13] $x2 [sy $s $side 0.45]
    } else {
        set far [dict get $s far]
        rect m2 $x1 [sy $s $side $far] $x2 [sy $s $side [expr {$far + 0.32}]]
    }
}

proc gate_via {s k side which} {
    set x [xg $s $k]
    set half [pad_half $s]
    if {$which eq "near"} {
        rect m1 [expr {$x - $half}] [sy $s $side 0.16] [expr {$x + $half}] [sy $s $side 0.42]
        rect via1 [expr {$x - 0.13}] [sy $s $side 0.16] [expr {$x + 0.13}] [sy $s $side 0.42]
    } else {
        set far [dict get $s far]
        rect m1 [expr {$x - 0.16}] [sy $s $side 0.16] [expr {$x + 0.16}] [sy $s $side [expr {$far + 0.32}]]
        rect via1 [expr {$x - 0.13}] [sy $s $side [expr {$far + 0.03}]] \
            [expr {$x + 0.13}] [sy $s $side [expr {$far + 0.29}]]
    }
}

# dummy gate tied to the end contact j beside it, in met1
proc bridge {s k j side} {
    set gx [xg $s $k]
    set cx [xc $s $j]
    if {$cx < $gx} {
        rect m1 [expr {$cx - 0.115}] [sy $s $side 0.16] $gx [sy $s $side 0.39]
    } else {
        rect m1 $gx [sy $s $side 0.16] [expr {$cx + 0.115}] [sy $s $side 0.39]
    }
    rect m1 [expr {$cx - 0.115}] [sy $s $side -0.2] [expr {$cx + 0.115}] [sy $s $side 0.39]
}

# source or drain contact j down to an m2 strap spanning y1..y2 (strip-relative)
proc sd_via {s j y1 y2} {
    set x [xc $s $j]
    set y [dict get $s y]
    rect m1 [expr {$x - 0.13}] [expr {$y + $y1}] [expr {$x + 0.13}] [expr {$y + $y2}]
    rect via1 [expr {$x - 0.13}] [expr {$y + $y1 + 0.03}] [expr {$x + 0.13}] [expr {$y + $y2 - 0.03}]
}

proc strap {s y1 y2 x1 x2} {
    set y [dict get $s y]
    rect m2 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
}

# ring side to an m2 stub at strip-relative y, running to x_end
proc ring_tap {s side y0 x_end} {
    set x [ring_x $s $side]
    set y [expr {[dict get $s y] + $y0}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 $x [expr {$y - 0.16}] $x_end [expr {$y + 0.16}]
}

# Route every finger of a strip. Contacts and gates are lists of nets;
# a gate net of the form =J is a dummy tied to contact J. Straps map a
# net to its strip-relative y range, lines map "side which" to a net.
proc route_strip {s contacts gates straps lines {bridge_side 0}} {
    set sx2 [expr {[x_right $s] + 0.2}]
    set sx1 [expr {2 * [dict get $s x] - $sx2}]
    dict for {net range} $straps {
        lassign $range y1 y2
        strap $s $y1 $y2 $sx1 $sx2
    }
    set j 0
    foreach net $contacts {
        if {[dict exists $straps $net]} {
            lassign [dict get $straps $net] y1 y2
            sd_via $s $j [expr {$y1 + 0.1}] [expr {$y2 - 0.1}]
        }
        incr j
    }
    dict for {key net} $lines {
        lassign $key side which
        gate_line $s $side $which $sx1 $sx2
    }
    set k 0
    foreach net $gates {
        if {[string index $net 0] eq "="} {
            set side [expr {$bridge_side ? $bridge_side : [lindex [pad_sides $s $k] 0]}]
            bridge $s $k [string range $net 1 end] $side
        } else {
            foreach side [pad_sides $s $k] {
                set joined 0
                foreach which {near far} {
                    set key "$side $which"
                    if {[dict exists $lines $key] && [dict get $lines $key] eq $net} {
                        gate_via $s $k $side $which
                        set joined 1
                    }
                }
                # a short gate's spare pad is under the met1 minimum area
                if {!$joined && [dict get $s l] < 0.26} {
                    set x [xg $s $k]
                    rect m1 [expr {$x - 0.16}] [sy $s $side 0.16] [expr {$x + 0.16}] [sy $s $side 0.45]
                }
            }
        }
        incr k
    }
}

# ----------------------------------------------------------------------
# MIM capacitor outline (generator geometry, centred on the origin)
# ----------------------------------------------------------------------
# top plate in met4, bottom plate in met3 with its met4 strip on the right,
# and the cap layer, which unrelated met3 must clear by 1.34 um
proc mim_top {w l} { list [expr {-$w / 2.0 - 0.535}] [expr {-$l / 2.0 + 0.195}] \
                          [expr {$w / 2.0 - 0.925}]  [expr {$l / 2.0 - 0.195}] }
proc mim_strip {w l} { list [expr {$w / 2.0 + 0.43}] [expr {-$l / 2.0 - 0.14}] \
                            [expr {$w / 2.0 + 0.91}] [expr {$l / 2.0 + 0.14}] }
proc mim_m3 {w l} { list [expr {-$w / 2.0 - 0.93}] [expr {-$l / 2.0 - 0.2}] \
                         [expr {$w / 2.0 + 0.93}]  [expr {$l / 2.0 + 0.2}] }
proc mim_capm {w l} { list [expr {-$w / 2.0 - 0.73}] [expr {-$l / 2.0}] \
                           [expr {$w / 2.0 - 0.73}]  [expr {$l / 2.0}] }

# ----------------------------------------------------------------------
# Poly resistor outline (generator geometry, centred on the origin)
# ----------------------------------------------------------------------
# Half length out to the guard ring. Each end's met1 runs from l / 2 - 0.055
# to l / 2 + 2.05 out from the centre.
proc res_half {l} { expr {$l / 2.0 + 2.855} }

# ----------------------------------------------------------------------
# LC stage
# ----------------------------------------------------------------------
# The stage is drawn with its coil side at x = 0 and its shifter side to
# the right. Everything of the tank node TP lies above y = 0 and has its
# counterpart for TN below, mirrored or turned half a circle, so that the
# two tank nodes see the same wiring.
proc draw_lc_stage {} {
    global pair_l pair_w pair_units tail_l tail_w tail_half
    global var_l var_w var_rows var_groups pad_cap route_w route_l
    global bus_h plate_h var_far var_riser_w var_via2_cuts stage

    load lc_stage
    box values 0 0 0 0

    # left risers
    set x_vss_left 0.6
    set x_vtune    1.7

    # varactor bank
    set vnf [expr {4 * $var_groups + 2}]
    set bank_half [strip_half $var_l $vnf]
    set xb [expr {2.4 + $bank_half}]
    set row_pitch [expr {$var_w + 1.74 + 0.6 + 2 * ($var_far - 0.59)}]
    set y_tap [expr {$var_w / 2.0 - 0.25}]
    set contacts {}
    for {set j 0} {$j <= $vnf} {incr j} { lappend contacts VTUNE }
    for {set i 0} {$i < $var_rows} {incr i} {
        set y [expr {($i - ($var_rows - 1) / 2.0) * $row_pitch}]
        set s [strip $xb $y $var_l $var_w $vnf]
        dict set s far $var_far
        set group [expr {$i % 2 ? {TNC TPC TPC TNC} : {TPC TNC TNC TPC}}]
        set gates [list =0]
        for {set g 0} {$g < $var_groups} {incr g} { lappend gates {*}$group }
        lappend gates =$vnf
        route_strip $s $contacts $gates {VTUNE {-0.6 0.6}} \
            {{1 near} TPC {1 far} TNC {-1 near} TNC {-1 far} TPC}
        strap $s -0.6 0.6 [expr {$x_vtune - 0.3}] [xc $s 0]
        via2_at $x_vtune [expr {$y - 0.6}] [expr {$y + 0.6}]
        ring_tap $s -1 $y_tap [expr {$x_vss_left - 0.3}]
        via2_at $x_vss_left [expr {$y + $y_tap - 0.16}] [expr {$y + $y_tap + 0.16}]
        lappend strips $s
    }
    set s0 [lindex $strips 0]
    set sN [lindex $strips end]
    set bank_top [expr {[sy $sN 1 $var_far] + 0.28}]

    # Bank verticals: TPC up to its plate, TNC down to its own. Every gate
    # is contacted at both ends, near line on one side and far line on the
    # other, which cuts the poly's share of the series resistance by four.
    # The risers are wide and land on every gate line with a row of via2
    # cuts, because the varactor model leaves that resistance out.
    set y_plate1 [expr {$bank_top + 0.4}]
    set y_plate2 [expr {$y_plate1 + $plate_h}]
    set offsets {-10.5 -7.5 -4.5 -1.5 1.5 4.5 7.5 10.5}
    set n 0
    foreach dx $offsets {
        set x [expr {$xb + $dx}]
        if {$n % 2 == 0} {
            vwire m3 $x $var_riser_w [sy $s0 -1 [expr {$var_far + 0.36}]] [expr {$y_plate2 - 0.3}]
            foreach s $strips {
                via2_at $x [sy $s 1 0.13] [sy $s 1 0.45] $var_via2_cuts
                via2_at $x [sy $s -1 [expr {$var_far + 0.32}]] [sy $s -1 $var_far] $var_via2_cuts
            }
        } else {
            vwire m3 $x $var_riser_w [expr {-$y_plate2 + 0.3}] [sy $sN 1 [expr {$var_far + 0.36}]]
            foreach s $strips {
                via2_at $x [sy $s -1 0.45] [sy $s -1 0.13] $var_via2_cuts
                via2_at $x [sy $s 1 $var_far] [sy $s 1 [expr {$var_far + 0.32}]] $var_via2_cuts
            }
        }
        incr n
    }

    # Each plate lands on an m3 bar across its own verticals, so that the
    # via3 array is some 130 cuts rather than three at each vertical.
    set bar_x1 [expr {$xb + [lindex $offsets 0] - $var_riser_w / 2.0}]
    set bar_x2 [expr {$xb + [lindex $offsets end-1] + $var_riser_w / 2.0}]
    rect m3 $bar_x1 [expr {$y_plate1 + 0.2}] $bar_x2 [expr {$y_plate2 - 0.3}]
    rect via3 [expr {$bar_x1 + 0.1}] [expr {$y_plate1 + 0.3}] [expr {$bar_x2 - 0.1}] [expr {$y_plate2 - 0.4}]
    rect m3 [expr {2 * $xb - $bar_x2}] [expr {-$y_plate2 + 0.3}] [expr {2 * $xb - $bar_x1}] [expr {-$y_plate1 - 0.2}]
    rect via3 [expr {2 * $xb - $bar_x2 + 0.1}] [expr {-$y_plate2 + 0.4}] \
        [expr {2 * $xb - $bar_x1 - 0.1}] [expr {-$y_plate1 - 0.3}]

    # padding capacitors, anti-parallel, XC2 turned half a circle
    set cap [generate sky130_fd_pr__cap_mim_m3_1 w $pad_cap l $pad_cap]
    lassign [mim_m3 $pad_cap $pad_cap] mx1 my1 mx2 my2
    set xm [expr {$xb + $bank_half + 0.7 - $mx1}]
    set ym [expr {0.8 - $my1}]
    place $cap $xm $ym
    place $cap $xm [expr {-$ym}] 180
    lassign [mim_top $pad_cap $pad_cap] tx1 ty1 tx2 ty2
    lassign [mim_strip $pad_cap $pad_cap] bx1 by1 bx2 by2

    # TPC plate to XC1 top, and XC2 bottom plate up to XC1 top
    rect m4 2.4 $y_plate1 [expr {$xm + $tx2}] $y_plate2
    rect m4 [expr {$xm + $tx1 + 1.2}] [expr {$ym + $ty2 - 0.5}] [expr {$xm + $tx2}] $y_plate1
    rect m4 [expr {$xm - $bx2}] [expr {-$ym - $by2 - 0.1}] [expr {$xm + $tx1 + 0.95}] [expr {$ym + $ty1 + 0.6}]
    # TNC plate to XC2 top, and XC1 bottom plate down to XC2 top
    rect m4 2.4 [expr {-$y_plate2}] [expr {$xm - $tx1}] [expr {-$y_plate1}]
    rect m4 [expr {$xm - $tx2}] [expr {-$y_plate1}] [expr {$xm - $tx1 - 1.2}] [expr {-$ym - $ty2 + 0.5}]
    rect m4 [expr {$xm - $tx1 - 0.95}] [expr {-$ym - $ty1 - 0.6}] [expr {$xm + $bx2}] [expr {$ym + $by2 + 0.1}]

    # tank route resistors
    set res [generate sky130_fd_pr__res_generic_m4 w $route_w l $route_l]
    set y_bus1 [expr {$y_plate2 + $route_l}]
    set y_bus2 [expr {$y_bus1 + $bus_h}]
    place $res $xb [expr {$y_plate2 + $route_l / 2.0}]
    place $res $xb [expr {-$y_plate2 - $route_l / 2.0}]

    # cross-coupled pair, units of two fingers with a tied dummy at each end
    set pnf [expr {4 * $pair_units + 2}]
    set pair_half [strip_half $pair_l $pnf]
    set xp [expr {$xm + $mx2 + 1.6 + $pair_half}]
    set p [strip $xp 0 $pair_l $pair_w $pnf]
    # ABBA BAAB: common centroid, and turned half a circle it maps XM1 onto XM2
    set contacts {TAIL TAIL}
    set gates {=0}
    for {set u 0} {$u < 2 * $pair_units} {incr u} {
        if {[string index [expr {$u % 8 < 4 ? "ABBA" : "BAAB"}] [expr {$u % 4}]] eq "A"} {
            lappend contacts TP TAIL
            lappend gates TN TN
        } else {
            lappend contacts TN TAIL
            lappend gates TP TP
        }
    }
    lappend contacts TAIL
    lappend gates =$pnf
    set h [expr {$pair_w / 2.0}]
    route_strip $p $contacts $gates \
        [dict create TP [list 1.1 [expr {$h - 0.2}]] TAIL {-0.6 0.6} TN [list [expr {0.2 - $h}] -1.1]] \
        {{1 near} TN {1 far} TP {-1 near} TP {-1 far} TN}

    # tail halves, drains towards the pair; the lower one is the upper one
    # turned half a circle, dummies included
    set tnf [expr {$tail_half + 2}]
    set yt [expr {$h + 0.91 + 0.8 + $tail_w / 2.0 + 0.87}]
    set tcontacts {VSS}
    set tgates {=0}
    for {set j 1} {$j <= $tail_half} {incr j} {
        lappend tcontacts [expr {$j % 2 ? "VSS" : "TAIL"}]
        lappend tgates VB
    }
    lappend tcontacts TAIL TAIL
    lappend tgates =$tnf
    set th [expr {$tail_w / 2.0}]
    set tails {}
    foreach side {1 -1} {
        set t [strip $xp [expr {$side * $yt}] $tail_l $tail_w $tnf [expr {$side < 0}]]
        if {$side > 0} {
            set straps [dict create TAIL [list [expr {0.2 - $th}] -0.3] VSS [list 0.3 [expr {$th - 0.2}]]]
        } else {
            set straps [dict create TAIL [list 0.3 [expr {$th - 0.2}]] VSS [list [expr {0.2 - $th}] -0.3]]
        }
        route_strip $t $tcontacts $tgates $straps [list "$side near" VB] $side
        lappend tails $t
    }

    # pair verticals: TP up to its bus, TN down, TAIL between the tails
    set x_vb  [expr {$xp + $pair_half + 0.8}]
    set x_vss [expr {$x_vb + 1.3}]
    # Turned half a circle the pattern maps TP onto TN, and every vertical
    # stays inside the tails' width, so both nodes cross the same wires.
    foreach {dx net} {-4.55 TP -3.25 TN -1.95 TAIL -0.65 TP 0.65 TN 1.95 TAIL 3.25 TP 4.55 TN} {
        set x [expr {$xp + $dx}]
        switch $net {
            TP {
                vwire m3 $x 0.5 [sy $p -1 0.55] [expr {$y_bus1 + 1.6}]
                via2_at $x [sy $p -1 0.45] [sy $p -1 0.13]
                via2_at $x 1.2 [expr {$h - 0.3}]
                via2_at $x [sy $p 1 0.59] [sy $p 1 0.91]
                via3_at $x [expr {$y_bus1 + 0.4}] [expr {$y_bus1 + 1.3}]
            }
            TN {
                vwire m3 $x 0.5 [expr {-$y_bus1 - 1.6}] [sy $p 1 0.55]
                via2_at $x [sy $p 1 0.13] [sy $p 1 0.45]
                via2_at $x [expr {0.3 - $h}] -1.2
                via2_at $x [sy $p -1 0.91] [sy $p -1 0.59]
                via3_at $x [expr {-$y_bus1 - 1.3}] [expr {-$y_bus1 - 0.4}]
            }
            TAIL {
                vwire m3 $x 0.5 [expr {-$yt + 0.2}] [expr {$yt - 0.2}]
                via2_at $x -0.5 0.5
                via2_at $x [expr {$yt + 0.2 - $th}] [expr {$yt - 0.3}]
                via2_at $x [expr {-$yt + 0.3}] [expr {-$yt - 0.2 + $th}]
            }
        }
    }

    # right risers: VB from the tail gate lines, VSS from straps and rings
    foreach t $tails side {1 -1} {
        set y [dict get $t y]
        gate_line $t $side near [x_right $t] [expr {$x_vb + 0.3}]
        via2_at $x_vb [sy $t $side 0.13] [sy $t $side 0.45]
        set v1 [expr {$y + ($side > 0 ? 0.3 : 0.2 - $th)}]
        set v2 [expr {$y + ($side > 0 ? $th - 0.2 : -0.3)}]
        rect m2 [x_right $t] $v1 [expr {$x_vss + 0.5}] $v2
        ring_tap $t 1 [expr {($v1 + $v2) / 2.0 - $y}] [x_right $t]
        via2_at $x_vss $v1 $v2
    }
    ring_tap $p 1 0 [expr {$x_vss + 0.5}]
    via2_at $x_vss -0.16 0.16

    # tank buses
    set width [expr {$x_vss + 0.9}]
    rect m4 0 $y_bus1 $width $y_bus2
    rect m4 0 [expr {-$y_bus2}] $width [expr {-$y_bus1}]

    # Risers run through both buses to a control band beyond each, so
    # that the two tank nodes see the same crossings.
    set band [band_lines $y_bus2]
    foreach side {1 -1} {
        foreach {net x} [list VTUNE $x_vtune VB $x_vb] {
            lassign [dict get $band $net] y1 y2
            rect m2 0 [expr {$side * $y1}] $width [expr {$side * $y2}]
            via2_at $x [expr {$side * $y1}] [expr {$side * $y2}]
        }
        lassign [dict get $band VSS] y1 y2
        rect m3 0 [expr {$side * $y1}] $width [expr {$side * $y2}]
    }
    set y_vss [lindex [dict get $band VSS] 1]
    vwire m3 $x_vss_left 0.6 [expr {-$y_vss}] $y_vss
    vwire m3 $x_vss 1.0 [expr {-$y_vss}] $y_vss
    foreach {net x} [list VTUNE $x_vtune VB $x_vb] {
        set y [expr {[lindex [dict get $band $net] 1] + 0.1}]
        vwire m3 $x 0.6 [expr {-$y}] $y
    }

    set stage [dict create width $width y_bus1 $y_bus1 y_bus2 $y_bus2 band $band \
        x_vss_left $x_vss_left x_vtune $x_vtune x_vb $x_vb x_vss $x_vss]
}

# control lines beyond a bus, in order outwards, then the VSS band in met3
proc band_lines {y_bus} {
    global line_h line_gap vss_band_h
    set y [expr {$y_bus + 0.6}]
    set band {}
    foreach net {VTUNE VB VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B} {
        dict set band $net [list $y [expr {$y + $line_h}]]
        set y [expr {$y + $line_h + $line_gap}]
    }
    dict set band VSS [list $y [expr {$y + $vss_band_h}]]
    return $band
}

# Ports of the stage alone, for its own LVS while drawing
proc stage_labels {} {
    global stage
    dict with stage {
        label_at TP m4 0 $y_bus1 1 $y_bus2
        label_at TN m4 0 [expr {-$y_bus2}] 1 [expr {-$y_bus1}]
        foreach {net layer} {VTUNE m2 VB m2 VSS m3} {
            lassign [dict get $band $net] y1 y2
            label_at $net $layer 0 $y1 1 $y2
        }
    }
}

# ----------------------------------------------------------------------
# Phase shifter
# ----------------------------------------------------------------------
# Drawn as XPIQ: inputs from the left, outputs leaving to the right.
# The P half (INP, GP, OUTP) lies above y = 0 and the N half below. Left
# of the pair, the divider caps, bias resistors and input risers of the
# two halves are mirror images about y = 0.
proc draw_pshift {} {
    global main_l main_w main_fingers ctail_l ctail_w ctail_fingers degen_cap
    global div_cap bias_l direct_l direct_w shifter

    load pshift
    box values 0 0 0 0
    set h [expr {$main_w / 2.0}]
    # far gate lines and output lines clear the taller of the runs and the direct strip
    set hr [expr {max($main_w, $direct_w) / 2.0}]
    set y_far [expr {$hr + 0.59}]
    set y_out [expr {$hr + 1.3}]

    # main pair: A B B A runs, each with a tied dummy at both ends
    set nf [expr {$main_fingers / 2 + 2}]
    set half [strip_half $main_l $nf]
    set step [expr {2 * $half + 0.6}]
    set x_row [expr {1.5 * $step + $half}]

    # Left column, outwards: gate line vias, divider caps, input risers,
    # VSS riser over the bias resistors, VBG riser. The column keeps 1.1 um
    # from the pair: the outer runs' drains are OUTP, and any closer the
    # divider caps add to OUTP what OUTN never sees.
    set x_gate [expr {-$x_row - 1.1}]
    lassign [mim_capm $div_cap $div_cap] cx1
    lassign [mim_m3 $div_cap $div_cap] ix1 iy1 ix2 iy2
    set x_div [expr {$x_gate - 1.6 + $cx1}]
    set x_in  [expr {$x_div + $ix1 + 0.5}]
    set x_vss [expr {$x_div + $ix1 - 0.9}]
    set x_vbg [expr {$x_vss - 1.0}]

    set runs {}
    foreach {i gate drain source} {-1.5 GP OUTP S1  -0.5 GN OUTN S2  0.5 GN OUTN S2  1.5 GP OUTP S1} {
        set x [expr {$i * $step}]
        set r [strip $x 0 $main_l $main_w $nf]
        set contacts [list $source]
        for {set j 1} {$j < $nf} {incr j} {
            lappend contacts [expr {$j % 2 ? $source : $drain}]
        }
        lappend contacts $source
        set gates [list =0]
        for {set k 1} {$k < $nf - 1} {incr k} { lappend gates $gate }
        lappend gates =$nf
        set up   [expr {$gate eq "GP" ? $drain : $source}]
        set down [expr {$gate eq "GP" ? $source : $drain}]
        route_strip $r $contacts $gates \
            [dict create $up [list 0.3 [expr {$h - 0.2}]] $down [list [expr {0.2 - $h}] -0.3]] \
            [list {1 near} $gate {-1 near} $gate]

        # own gate lines joined through the run, the outer one merged into the far line
        vwire m3 $x 0.4 [sy $r -1 0.55] [sy $r 1 0.55]
        via2_at $x [sy $r 1 0.13] [sy $r 1 0.45]
        via2_at $x [sy $r -1 0.45] [sy $r -1 0.13]
        set side [expr {$gate eq "GP" ? 1 : -1}]
        rect m2 [expr {[xc $r 0] - 0.2}] [sy $r $side 0.45] [expr {[xc $r $nf] + 0.2}] [expr {$side * $y_far}]

        # Verticals mirror about the row centre. The drain goes straight to
        # its output line, the source runs the whole height, so that every
        # line above the row is crossed as often as its partner below.
        set outer [expr {$x < 0 ? -1.2 : 1.2}]
        set x_up [expr {$x + $outer}]
        set x_down [expr {$x - $outer}]
        via2_at $x_up 0.4 [expr {$h - 0.3}]
        via2_at $x_down [expr {0.3 - $h}] -0.4
        if {$gate eq "GP"} {
            vwire m3 $x_up 0.4 0.3 [expr {$y_out + 0.6}]
            via2_at $x_up $y_out [expr {$y_out + 0.5}]
            dict lappend sources S1 $x_down
        } else {
            vwire m3 $x_down 0.4 [expr {-$y_out - 0.6}] -0.3
            via2_at $x_down [expr {-$y_out - 0.5}] [expr {-$y_out}]
            dict lappend sources S2 $x_up
        }
        lappend runs $r
    }
    lassign $runs a1 b1 b2 a2

    # ring sides joined in met1 across the gaps
    foreach {left right} [list $a1 $b1 $b1 $b2 $b2 $a2] {
        rect m1 [ring_x $left 1] -0.2 [ring_x $right -1] 0.2
    }
    ring_tap $a1 -1 0 [expr {$x_vss - 0.5}]
    via2_at $x_vss -0.16 0.16

    # Divider caps turned over, top plates towards the pair. Each tank
    # comes down in met3 onto its bottom plate; each top plate reaches its
    # far gate line through a via stack 1.4 um clear of the cap layer.
    set cap [generate sky130_fd_pr__cap_mim_m3_1 w $div_cap l $div_cap]
    lassign [mim_top $div_cap $div_cap] tx1
    set y_div [expr {0.57 - $iy1}]
    set y_in [expr {$y_div + $iy2 + 0.3}]
    place $cap $x_div $y_div h
    place $cap $x_div [expr {-$y_div}] 180
    set inner {}
    foreach side {1 -1} net {GP GN} {
        vwire m3 $x_in 0.4 [expr {$side * ($y_in - 0.5)}] [expr {$side * $y_in}]
        set y1 [expr {$side * ($y_far - 0.05)}]
        set y2 [expr {$side * ($y_far + 0.9)}]
        vwire m3 $x_gate 0.4 $y1 $y2
        via2_at $x_gate [expr {$side * $y_far}] [expr {$side * ($y_far + 0.32)}]
        via3_at $x_gate [expr {$side * ($y_far + 0.5)}] [expr {$side * ($y_far + 0.82)}]
        rect m4 [expr {$x_div - $tx1 - 0.5}] [expr {$side * ($y_far + 0.42)}] [expr {$x_gate + 0.25}] $y2
        dict set inner $net [list m3 [expr {$x_gate - 0.2}] [expr {min($y1, $y2)}] \
            [expr {$x_gate + 0.2}] [expr {max($y1, $y2)}]]
    }

    # Bias resistors under the VSS riser: GP and GN ends on the far gate
    # lines, VBG ends joined by a riser of their own, guard rings tied down
    # under the output shields.
    set res [generate sky130_fd_pr__res_high_po_0p35 w 0.35 l $bias_l guard 1 viagl 100 viagr 100]
    set y_res [expr {$y_far - 1.9 + [res_half $bias_l]}]
    set y_vbg [expr {$y_res + $bias_l / 2.0 + 1.0}]
    foreach side {1 -1} {
        place $res $x_vss [expr {$side * $y_res}]
        set y1 [expr {$side * $y_far}]
        set y2 [expr {$side * ($y_far + 0.32)}]
        rect m1 [expr {$x_vss - 0.16}] $y1 [expr {$x_vss + 0.16}] $y2
        rect via1 [expr {$x_vss - 0.13}] [expr {$y1 + $side * 0.03}] [expr {$x_vss + 0.13}] [expr {$y2 - $side * 0.03}]
        set y [expr {$side * $y_vbg}]
        rect m1 [expr {$x_vss - 0.16}] [expr {$y - 0.16}] [expr {$x_vss + 0.16}] [expr {$y + 0.16}]
        rect via1 [expr {$x_vss - 0.13}] [expr {$y - 0.13}] [expr {$x_vss + 0.13}] [expr {$y + 0.13}]
        rect m2 [expr {$x_vbg - 0.19}] [expr {$y - 0.16}] [expr {$x_vss + 0.16}] [expr {$y + 0.16}]
        via2_at $x_vbg [expr {$y - 0.16}] [expr {$y + 0.16}]
    }
    vwire m3 $x_vbg 0.4 [expr {-$y_vbg - 0.2}] [expr {$y_vbg + 0.2}]

    # direct path
    set x_edge [expr {$x_row + 0.6 + 2 * [strip_half $direct_l 6] + 0.4}]
    set direct [draw_direct_path [expr {$x_row + 0.6}] $a2 $x_vss $x_edge $y_far $y_out]
    set x_far [dict get $direct x_far]

    # gate lines, output lines and their VSS shields, all the same on both sides
    set x_ring [expr {$x_vss + 0.74}]
    foreach side {1 -1} {
        rect m2 [expr {$x_vss - 0.2}] [expr {$side * $y_far}] $x_far [expr {$side * ($y_far + 0.32)}]
        rect m2 [expr {[xg $a1 1] - 1.6}] [expr {$side * $y_out}] $x_edge [expr {$side * ($y_out + 0.5)}]
        set ys1 [expr {$side * ($y_out + 0.9)}]
        set ys2 [expr {$side * ($y_out + 1.4)}]
        rect m2 [expr {$x_vss - 0.5}] $ys1 [expr {$x_edge - 1.0}] $ys2
        via2_at $x_vss $ys1 $ys2
        rect m1 [expr {$x_ring - 0.16}] [expr {$ys1 + $side * 0.05}] [expr {$x_ring + 0.16}] [expr {$ys2 - $side * 0.05}]
        rect via1 [expr {$x_ring - 0.13}] [expr {$ys1 + $side * 0.12}] [expr {$x_ring + 0.13}] [expr {$ys2 - $side * 0.12}]
    }

    # Main tails, units of two fingers around a drain. With an odd number
    # of units a side, as now, the halves cannot share one centroid in a
    # row: ABBA ABBA AB leaves them 0.2 units apart, and turned half a
    # circle it maps XM3 onto XM4.
    set cnf [expr {2 * $ctail_fingers + 2}]
    set cth [expr {$ctail_w / 2.0}]
    set yt [expr {-$y_out - 1.4 - 0.7 - $cth - 0.87}]
    set t [strip 0 $yt $ctail_l $ctail_w $cnf]
    set contacts {VSS VSS}
    set gates {=0}
    for {set u 0} {$u < $ctail_fingers} {incr u} {
        lappend contacts [expr {$u % 4 == 0 || $u % 4 == 3 ? "S1" : "S2"}] VSS
        lappend gates VBC VBC
    }
    lappend contacts VSS
    lappend gates =$cnf
    route_strip $t $contacts $gates \
        [dict create S1 [list 0.6 [expr {$cth - 0.2}]] VSS {-0.35 0.35} S2 [list [expr {0.2 - $cth}] -0.6]] \
        {{-1 near} VBC}
    strap $t -0.35 0.35 [expr {$x_vss - 0.5}] [xc $t 0]
    via2_at $x_vss [expr {$yt - 0.35}] [expr {$yt + 0.35}]
    ring_tap $t -1 0 [xc $t 0]
    # VBC leaves on the lower gate line itself, to be joined to the direct
    # units' VBC on the core's axis. A riser beside the direct strip would
    # couple to OUTP alone, and the upper line would pass close to one of
    # XPQI's output crossings.
    gate_line $t -1 near [xc $t $cnf] $x_edge
    set controls [dict get $direct controls]
    dict lappend controls VBC [sy $t -1 0.45] [sy $t -1 0.13]

    # Sources down to the tails and up past the output line. Each lands on
    # its strap over the nearest gate, where no via1 sits below.
    foreach x [dict get $sources S1] {
        set xv [gate_near $t $x]
        vwire m3 $x 0.4 [expr {$yt + 0.5}] [expr {$y_out + 0.6}]
        rect m3 [expr {min($x, $xv) - 0.2}] [expr {$yt + 0.65}] [expr {max($x, $xv) + 0.2}] [expr {$yt + $cth - 0.25}]
        via2_at $xv [expr {$yt + 0.7}] [expr {$yt + $cth - 0.3}]
    }
    foreach x [dict get $sources S2] {
        set xv [gate_near $t $x]
        vwire m3 $x 0.4 [expr {$yt - $cth}] [expr {$y_out + 0.6}]
        rect m3 [expr {min($x, $xv) - 0.2}] [expr {$yt + 0.25 - $cth}] [expr {max($x, $xv) + 0.2}] [expr {$yt - 0.65}]
        via2_at $xv [expr {$yt + 0.3 - $cth}] [expr {$yt - 0.7}]
    }

    # degeneration, anti-parallel halves side by side below the tails
    set x_s1 [lindex [dict get $sources S1] end]
    set x_s2 [lindex [dict get $sources S2] end]
    set cap [generate sky130_fd_pr__cap_mim_m3_1 w $degen_cap l $degen_cap]
    lassign [mim_top $degen_cap $degen_cap] tx1 ty1 tx2 ty2
    lassign [mim_strip $degen_cap $degen_cap] bx1 by1 bx2 by2
    lassign [mim_m3 $degen_cap $degen_cap] mx1 my1 mx2 my2
    set x1 [expr {$x_s2 - 0.7 - $mx2}]
    set x2 [expr {$x_s2 + 1.6 - $mx1}]
    set yc [expr {$yt - $cth - 0.87 - 0.6 - $my2 - 2.0}]
    place $cap $x1 $yc
    place $cap $x2 $yc
    # S2: XC1 bottom strip to XC2 top plate, met3 from above
    rect m4 [expr {$x1 + $bx1}] [expr {$yc - 0.8}] [expr {$x2 + $tx1 + 0.5}] [expr {$yc + 0.8}]
    vwire m3 $x_s2 0.4 [expr {$yc - 0.5}] [expr {$yt - $cth}]
    via3_at $x_s2 [expr {$yc - 0.4}] [expr {$yc + 0.4}]
    # S1: bar above both, from XC1 top plate and XC2 bottom strip
    set ybar [expr {$yc + $my2 + 1.0}]
    rect m4 [expr {$x1 + $tx1}] $ybar [expr {$x2 + $bx2}] [expr {$ybar + 1.0}]
    rect m4 [expr {$x1 + $tx1}] [expr {$yc + $ty2 - 0.3}] [expr {$x1 + $tx2}] $ybar
    rect m4 [expr {$x2 + $bx1}] [expr {$yc + $by2 - 0.3}] [expr {$x2 + $bx2}] $ybar
    vwire m3 $x_s1 0.4 [expr {$ybar + 0.2}] [expr {$yt + 0.5}]
    via3_at $x_s1 [expr {$ybar + 0.3}] [expr {$ybar + 0.8}]

    # VSS riser
    set y_low [expr {$yc + $my1 - 0.5}]
    set y_high [dict get $direct y_top]
    vwire m3 $x_vss 1.0 $y_low $y_high

    set shifter [dict create x_vss $x_vss x_vbg $x_vbg x_in $x_in x_edge $x_edge \
        y_low $y_low y_high $y_high y_out $y_out y_in $y_in y_vbg $y_vbg \
        controls $controls inner [dict merge $inner [dict get $direct inner]]]
}

# ----------------------------------------------------------------------
# Shifter direct path
# ----------------------------------------------------------------------
# The three pairs share one strip right of the main pair, in the order
# unit 1, unit 0, unit 2, with drains shared between neighbours. Turned
# half a circle the strip maps GP onto GN, OUTP onto OUTN and unit 1 onto
# unit 2. Above the output line each unit has its own column of tail,
# pass switch and pull-down, in the same order.
proc draw_direct_path {x0 a2 x_vss x_edge y_far y_out} {
    global direct_l direct_w direct_tail_l direct_tail_w direct_tail_fingers
    global direct_pass_l direct_pass_w direct_pull_l direct_pull_w

    set dh [expr {$direct_w / 2.0}]

    # No end dummies on this strip: its end contacts are tank nodes, which
    # a dummy would load.
    set xd [expr {$x0 + [strip_half $direct_l 6]}]
    set d [strip $xd 0 $direct_l $direct_w 6 0 nfet_01v8_lvt]
    dict set d far [expr {$y_far - $dh}]
    rect m1 [ring_x $a2 1] -0.2 [ring_x $d -1] 0.2
    set contacts {OUTN SD1 OUTP SD0 OUTN SD2 OUTP}
    set gates    {GP GN GN GP GP GN}

    # each gate straight to the far line of its own net
    set k 0
    foreach net $gates {
        gate_via $d $k [expr {$net eq "GP" ? 1 : -1}] far
        incr k
    }
    set x_far [expr {[xc $d 6] + 0.35}]

    # Each drain rises straight to its own output line, OUTP up and OUTN
    # down, so that turned half a circle the strip and its risers map OUTP
    # onto OUTN. Via1 sits below via2 on each contact.
    set j 0
    foreach net $contacts {
        set x [xc $d $j]
        if {$net in {OUTP OUTN}} {
            set side [expr {$net eq "OUTP" ? 1 : -1}]
            set y1 [expr {$side * ($dh - 1.0)}]
            set y2 [expr {$side * ($dh - 0.68)}]
            sd_via $d $j [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
            rect m2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] [expr {$side * ($dh - 0.02)}]
            via2_at $x [expr {$side * ($dh - 0.34)}] [expr {$side * ($dh - 0.02)}]
            vwire m3 $x 0.4 [expr {$side * ($dh - 0.39)}] [expr {$side * ($y_out + 0.6)}]
            via2_at $x [expr {$side * $y_out}] [expr {$side * ($y_out + 0.5)}]
        } else {
            sd_via $d $j -0.16 0.16
            via2_at $x -0.16 0.16
            dict set sd_x $net $x
        }
        incr j
    }

    # unit columns, the last one clear of the pair's SD risers
    set units {SD1 {TRIM1 TRIM1B TG1} SD0 {TRIM0 TRIM0B TG0} SD2 {TRIM1 TRIM1B TG2}}
    set tail_nf [expr {$direct_tail_fingers + 2}]
    set column [expr {2 * max([strip_half $direct_tail_l $tail_nf], [strip_half $direct_pass_l 1], \
        [strip_half $direct_pull_l 1]) + 0.6}]
    set x_last [expr {[dict get $sd_x SD1] - 0.7}]
    set th [expr {$direct_tail_w / 2.0}]
    set pass_h [expr {$direct_pass_w / 2.0}]
    set pull_h [expr {$direct_pull_w / 2.0}]

    # SD tracks above the shield, all of one length, SD1 lowest
    set y_track [expr {$y_out + 1.8}]
    set track_pitch 0.7
    set x_track1 [expr {$x_last - 2 * $column - 0.19}]
    set x_track2 [expr {[dict get $sd_x SD2] + 0.19}]
    set n 0
    dict for {net unit} $units {
        set y [expr {$y_track + $track_pitch * $n}]
        rect m2 $x_track1 $y $x_track2 [expr {$y + 0.32}]
        # SD also runs below the shield, so that both output lines cross it
        set x [dict get $sd_x $net]
        vwire m3 $x 0.4 [expr {-$y_out - 1.5}] [expr {$y + 0.37}]
        via2_at $x $y [expr {$y + 0.32}]
        dict set tracks $net $y
        dict set inner $net [list m2 $x_track1 $y $x_track2 [expr {$y + 0.32}]]
        incr n
    }

    # rows of tails, pass switches and pull-downs
    set y_tail [expr {$y_track + 2 * $track_pitch + 0.32 + 0.4 + $th + 0.87}]
    set y_pass [expr {$y_tail + $th + 0.87 + 0.6 + $pass_h + 0.87}]
    set y_pull [expr {$y_pass + $pass_h + 0.87 + 0.6 + $pull_h + 0.87}]
    set tail_contacts {VSS}
    set tail_gates {=0}
    for {set j 1} {$j <= $direct_tail_fingers + 1} {incr j} {
        lappend tail_contacts [expr {$j % 2 ? "VSS" : "SD"}]
    }
    lappend tail_contacts [lindex $tail_contacts end]
    lappend tail_gates {*}[lrepeat $direct_tail_fingers TG] =$tail_nf
    # The pull-down is too narrow for the usual straps: both squeeze
    # between its gate lines, each down to one contact.
    set pull_a [expr {$pull_h - 0.02}]
    set n 0
    dict for {net unit} $units {
        lassign $unit bit inverse node
        set x [expr {$x_last - (2 - $n) * $column}]

        # tail: SD below, VSS above, its own gate line on top
        set tail [strip $x $y_tail $direct_tail_l $direct_tail_w $tail_nf]
        set straps [dict create SD [list [expr {0.2 - $th}] -0.3] VSS [list 0.3 [expr {$th - 0.2}]]]
        route_strip $tail $tail_contacts $tail_gates $straps {{1 near} TG}
        ring_tap $tail -1 [expr {$th / 2.0 + 0.05}] [xc $tail 0]
        vwire m3 $x 0.4 [expr {[dict get $tracks $net] - 0.05}] [expr {$y_tail - 0.25}]
        via2_at $x [dict get $tracks $net] [expr {[dict get $tracks $net] + 0.32}]
        via2_at $x [expr {$y_tail + 0.2 - $th}] [expr {$y_tail - 0.3}]

        # pass switch: TG below, VBC above, gate on the line of its own bit
        set pass [strip $x $y_pass $direct_pass_l $direct_pass_w 1]
        set straps [dict create $node [list [expr {0.2 - $pass_h}] -0.3] VBC [list 0.3 [expr {$pass_h - 0.2}]]]
        route_strip $pass [list $node VBC] [list $bit] $straps {{1 near} TRIM1 {-1 near} TRIM0}

        # pull-down: TG below, VSS above, gate on the line of the inverted bit
        set pull [strip $x $y_pull $direct_pull_l $direct_pull_w 1]
        route_strip $pull {} [list $inverse] {} {{1 near} TRIM1B {-1 near} TRIM0B}
        strap $pull [expr {-$pull_a}] -0.08 [expr {[xc $pull 0] - 0.2}] [expr {[xc $pull 1] + 0.2}]
        sd_via $pull 0 [expr {0.05 - $pull_h}] -0.1
        sd_via $pull 1 0.1 [expr {$pull_h - 0.05}]
        ring_tap $pull -1 [expr {($pull_a + 0.08) / 2.0}] [xc $pull 0]

        # TG riser from the tail's gate line through both switches, between
        # two of the tail's gates so that no via2 sits on a via1
        set xt [xc $tail [expr {($tail_nf + 1) / 2}]]
        set y1 [sy $tail 1 0.08]
        set y2 [expr {$y_pull - 0.03}]
        vwire m3 $xt 0.4 $y1 $y2
        via2_at $xt [sy $tail 1 0.13] [sy $tail 1 0.45]
        via2_at $xt [expr {$y_pass + 0.2 - $pass_h}] [expr {$y_pass - 0.3}]
        via2_at $xt [expr {$y_pull - $pull_a}] [expr {$y_pull - 0.08}]
        dict set inner $node [list m3 [expr {$xt - 0.2}] $y1 [expr {$xt + 0.2}] $y2]

        lappend tails $tail
        lappend passes $pass
        lappend pulls $pull
        incr n
    }

    # tails: VSS strap across all three to the riser
    set x_right [expr {[x_right [lindex $tails end]] + 0.2}]
    rect m2 [expr {$x_vss - 0.5}] [expr {$y_tail + 0.3}] $x_right [expr {$y_tail + $th - 0.2}]
    via2_at $x_vss [expr {$y_tail + 0.3}] [expr {$y_tail + $th - 0.2}]

    # pass switches: rings joined and tied to VSS, VBC and trim lines out
    # to the edge
    lassign $passes p1 p0 p2
    foreach {left right} [list $p1 $p0 $p0 $p2] {
        rect m1 [ring_x $left 1] [expr {$y_pass - 0.2}] [ring_x $right -1] [expr {$y_pass + 0.2}]
    }
    ring_tap $p1 -1 0 [expr {$x_vss - 0.5}]
    via2_at $x_vss [expr {$y_pass - 0.16}] [expr {$y_pass + 0.16}]
    set x_left [expr {[xc $p1 0] - 0.2}]
    set y1 [expr {$y_pass + 0.3}]
    set y2 [expr {$y_pass + $pass_h - 0.2}]
    rect m2 $x_left $y1 [expr {[xc $p2 1] + 0.2}] $y2
    rect m2 $x_left $y1 $x_edge [expr {$y1 + 0.32}]
    dict set controls VBC [list $y1 [expr {$y1 + 0.32}]]
    gate_line $p1 1 near $x_left $x_edge
    gate_line $p1 -1 near $x_left $x_edge
    dict set controls TRIM1 [list [sy $p1 1 0.13] [sy $p1 1 0.45]]
    dict set controls TRIM0 [list [sy $p1 -1 0.45] [sy $p1 -1 0.13]]

    # pull-downs: VSS strap across all three to the riser, inverted trim
    # lines out to the edge
    lassign $pulls q1 q0 q2
    rect m2 [expr {$x_vss - 0.5}] [expr {$y_pull + 0.08}] [expr {[xc $q2 1] + 0.2}] [expr {$y_pull + $pull_a}]
    via2_at $x_vss [expr {$y_pull + 0.08}] [expr {$y_pull + $pull_a}]
    set x_left [expr {[xc $q1 0] - 0.2}]
    gate_line $q1 1 near $x_left $x_edge
    gate_line $q1 -1 near $x_left $x_edge
    dict set controls TRIM1B [list [sy $q1 1 0.13] [sy $q1 1 0.45]]
    dict set controls TRIM0B [list [sy $q1 -1 0.45] [sy $q1 -1 0.13]]

    set y_top [expr {$y_pull + $pull_h + 0.87 + 0.6}]
    return [dict create x_far $x_far y_top $y_top controls $controls inner $inner]
}

# Ports of the shifter alone, for its own LVS while drawing
proc shifter_labels {} {
    global shifter
    dict with shifter {
        label_at INP m3 [expr {$x_in - 0.2}] [expr {$y_in - 0.4}] [expr {$x_in + 0.2}] $y_in
        label_at INN m3 [expr {$x_in - 0.2}] [expr {-$y_in}] [expr {$x_in + 0.2}] [expr {-$y_in + 0.4}]
        label_at OUTP m2 [expr {$x_edge - 0.4}] $y_out $x_edge [expr {$y_out + 0.5}]
        label_at OUTN m2 [expr {$x_edge - 0.4}] [expr {-$y_out - 0.5}] $x_edge [expr {-$y_out}]
        label_at VSS m3 [expr {$x_vss - 0.5}] $y_low [expr {$x_vss + 0.5}] [expr {$y_low + 0.5}]
        label_at VBG m3 [expr {$x_vbg - 0.2}] -0.2 [expr {$x_vbg + 0.2}] 0.2
        dict for {net ranges} $controls {
            foreach {y1 y2} $ranges {
                label_at $net m2 [expr {$x_edge - 0.4}] $y1 $x_edge $y2
            }
        }
        # the core joins the two VBC lines on its axis, a riser at the edge here
        lassign [dict get $controls VBC] y1 y2 y3 y4
        vwire m3 [expr {$x_edge - 0.2}] 0.4 [expr {min($y1, $y3)}] [expr {max($y2, $y4)}]
        via2_at [expr {$x_edge - 0.2}] $y1 $y2
        via2_at [expr {$x_edge - 0.2}] $y3 $y4
    }
}

# ----------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------
# Stage I on the left and stage Q mirrored on the right, XPIQ and its
# mirror XPQI between them. The centre channel holds four tracks, one for
# each tank node, that take each shifter's outputs to the far stage's buses.
# Every output crosses the axis on a line of the same length and joins
# a track of the same length, so the crossing of XPQI costs no symmetry.
proc draw_core {} {
    global stage shifter core_gap

    load qvco_core
    box values 0 0 0 0
    dict with stage {}
    set c [expr {$core_gap + 0.2}]
    set xs [expr {$c + [dict get $shifter x_edge]}]
    set x_in [expr {$xs - [dict get $shifter x_in]}]
    set x_sv [expr {$xs - [dict get $shifter x_vss]}]
    set x_bg [expr {$xs - [dict get $shifter x_vbg]}]
    set x_inner [expr {$x_bg + 0.2 + 0.6}]
    set x_outer [expr {$x_inner + $width}]
    set y_out [dict get $shifter y_out]
    set y_in [dict get $shifter y_in]

    place lc_stage [expr {-$x_outer}] 0
    place lc_stage $x_outer 0 h
    place pshift [expr {-$xs}] 0
    place pshift $xs 0 h

    # tank buses run on to the axis, over the shifters
    foreach side {1 -1} {
        foreach sx {1 -1} {
            rect m4 [expr {$sx * $x_inner}] [expr {$side * $y_bus1}] [expr {$sx * 1.0}] [expr {$side * $y_bus2}]
        }
    }

    # control band across the core, VSS outermost
    foreach side {1 -1} {
        foreach net {VTUNE VB VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B} {
            lassign [dict get $band $net] y1 y2
            rect m2 [expr {-$x_outer}] [expr {$side * $y1}] $x_outer [expr {$side * $y2}]
        }
        lassign [dict get $band VSS] y1 y2
        rect m3 [expr {-$x_outer}] [expr {$side * $y1}] $x_outer [expr {$side * $y2}]
    }
    set y_vss [lindex [dict get $band VSS] 1]
    lassign [dict get $band VBG] g1 g2

    foreach sx {1 -1} {
        # shifter VSS and VBG risers to both bands, inputs to their own stage's buses
        vwire m3 [expr {$sx * $x_sv}] 1.0 [expr {-$y_vss}] $y_vss
        vwire m3 [expr {$sx * $x_bg}] 0.4 [expr {-$g2 - 0.1}] [expr {$g2 + 0.1}]
        via2_at [expr {$sx * $x_bg}] $g1 $g2
        via2_at [expr {$sx * $x_bg}] [expr {-$g2}] [expr {-$g1}]
        vwire m3 [expr {$sx * $x_in}] 0.4 [expr {$y_in - 0.5}] [expr {$y_bus1 + 1.6}]
        via3_at [expr {$sx * $x_in}] [expr {$y_bus1 + 0.4}] [expr {$y_bus1 + 1.3}]
        vwire m3 [expr {$sx * $x_in}] 0.4 [expr {-$y_bus1 - 1.6}] [expr {0.5 - $y_in}]
        via3_at [expr {$sx * $x_in}] [expr {-$y_bus1 - 1.3}] [expr {-$y_bus1 - 0.4}]

        # output jogs of the same length, XPIQ's towards y = 0 and XPQI's away
        foreach side {1 -1} {
            set jog [expr {$side * ($sx < 0 ? -1.0 : 1.0)}]
            set y1 [expr {$side * $y_out}]
            set y2 [expr {$side * ($y_out + 0.5)}]
            set x [expr {$sx * ($c - 0.3)}]
            rect m2 [expr {$sx * $c}] $y1 [expr {$sx * ($c - 0.5)}] $y2
            via2_at $x $y1 $y2
            vwire m3 $x 0.4 [expr {min($y1, $y2) + min(0, $jog) - 0.1}] [expr {max($y1, $y2) + max(0, $jog) + 0.1}]
            via2_at $x [expr {$y1 + $jog}] [expr {$y2 + $jog}]
            rect m2 [expr {$x + $sx * 0.19}] [expr {$y1 + $jog}] [expr {-$sx * 5.8}] [expr {$y2 + $jog}]
        }
    }

    # tracks between VSS shields: x, the side of the bus they join, the
    # side of the crossing line they take
    foreach x {3.5 4.9 6.3} {
        foreach sx {1 -1} { vwire m3 [expr {$sx * $x}] 0.4 [expr {-$y_vss}] $y_vss }
    }
    set y_track [expr {$y_bus2 - 0.5}]
    foreach {x bus jog_side} [list 4.2 1 1  5.6 -1 -1  -4.2 -1 1  -5.6 1 -1] {
        vwire m3 $x 0.4 [expr {-$y_track}] $y_track
        set shift [expr {$x > 0 ? -1.0 : 1.0}]
        set y1 [expr {$jog_side * $y_out + $jog_side * $shift}]
        set y2 [expr {$jog_side * ($y_out + 0.5) + $jog_side * $shift}]
        via2_at $x $y1 $y2
        via3_at $x [expr {$bus * $y_bus1 + ($bus > 0 ? 0.4 : -1.3)}] [expr {$bus * $y_bus1 + ($bus > 0 ? 1.3 : -0.4)}]
    }

    # shifter controls on the axis, joined to their band lines; pairs of
    # risers keep the tank buses' ends alike on both sides
    foreach {net positions} {TRIM1 {0.0} VBC {-0.7 0.7} TRIM0 {-1.4 1.4} TRIM1B {-2.1 2.1} TRIM0B {-2.8 2.8}} {
        lassign [dict get $band $net] b1 b2
        foreach x $positions {
            vwire m3 $x 0.4 [expr {-$b2 - 0.1}] [expr {$b2 + 0.1}]
            via2_at $x $b1 $b2
            via2_at $x [expr {-$b2}] [expr {-$b1}]
        }
        foreach {y1 y2} [dict get $shifter controls $net] {
            rect m2 [expr {-$c}] $y1 $c $y2
            foreach x $positions { via2_at $x $y1 $y2 }
        }
    }

    # ports
    label_at IP m4 [expr {-$x_outer}] $y_bus1 [expr {-$x_outer + 1}] $y_bus2
    label_at IN m4 [expr {-$x_outer}] [expr {-$y_bus2}] [expr {-$x_outer + 1}] [expr {-$y_bus1}]
    label_at QP m4 [expr {$x_outer - 1}] $y_bus1 $x_outer $y_bus2
    label_at QN m4 [expr {$x_outer - 1}] [expr {-$y_bus2}] $x_outer [expr {-$y_bus1}]
    foreach net {VTUNE VB VBC VBG TRIM1 TRIM0 TRIM1B TRIM0B} {
        lassign [dict get $band $net] y1 y2
        label_at $net m2 [expr {-$x_outer}] [expr {-$y2}] [expr {-$x_outer + 1}] [expr {-$y1}]
    }
    lassign [dict get $band VSS] y1 y2
    label_at VSS m3 [expr {-$x_outer}] [expr {-$y2}] [expr {-$x_outer + 1}] [expr {-$y1}]

    # gate nodes, direct-unit sources and tail gates
    # Units 1 and 2 are alike, so the extraction can name their nets only from
    # these labels. Benches probe them as xdut.xcore.xpiq.tg1 and the like.
    foreach {instance sx} {xpiq -1 xpqi 1} {
        dict for {net shape} [dict get $shifter inner] {
            lassign $shape layer x1 y1 x2 y2
            set xa [expr {$sx * ($xs - $x1)}]
            set xb [expr {$sx * ($xs - $x2)}]
            label_at ${instance}_[string tolower $net] $layer [expr {min($xa, $xb)}] $y1 [expr {max($xa, $xb)}] $y2
        }
    }
}

# ----------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------
# Each subcell is also written alone with its ports labelled, for its own
# LVS, once the core is out: a subcell label would join the two stages'
# nets in the flattened core. Magic 8.3 paints the high-resistance poly's
# implant (a bloat-all rule) only on a cell's first GDS write, so the core
# goes first and each subcell then goes out as a flat copy.
proc write_alone {cell labels} {
    load $cell
    $labels
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
    gds write build/gds/$cell.gds
}

file mkdir build/gds
draw_lc_stage
draw_pshift
draw_core
gds write build/gds/qvco_core.gds
cellname delete qvco_core
write_alone lc_stage stage_labels
write_alone pshift shifter_labels
quit -noprompt
