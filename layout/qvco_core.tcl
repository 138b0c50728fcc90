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
set var_w         5.0
set var_rows      5
set var_groups    7

set pad_cap       13.45
set route_w       20.0
set route_l       10.0

# shifter main pair: one run of each side split around the other
set main_l        0.15
set main_w        4.0
set main_fingers  8

set ctail_l       0.5
set ctail_w       3.0
set ctail_units   4
set degen_cap     3.4

# shifter direct path and trim legs
set direct_l      0.25
set direct_w      1.5
set trim_tail_l   0.5
set trim_tail_w   3.0
set trim_switch_l 0.15
set trim_switch_w 6.0
# leg: tail fingers, switch fingers, switch gate, node between them
set trim_legs {
    {6 2 TRIM1 T1}
    {3 1 TRIM0 T0}
}

# ----------------------------------------------------------------------
# Floor plan
# ----------------------------------------------------------------------
set bus_h         8.0
set plate_h       2.0
set line_h        0.5
set line_gap      0.5
set vss_band_h    2.0
set core_gap      4.0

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

# via2 and via3 centred on x over y1..y2, with their metals
proc via2_at {x y1 y2} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect m2 [expr {$x - 0.19}] $y1 [expr {$x + 0.19}] $y2
    rect via2 [expr {$x - 0.14}] [expr {$y1 + 0.02}] [expr {$x + 0.14}] [expr {$y2 - 0.02}]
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
proc strip {x y l w nf} {
    set pitch [dict get {0.15 0.48 0.25 0.54 0.5 0.79} $l]
    set cell [generate sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 1 \
        viagl 100 viagr 100 viagt 0 viagb 0]
    place $cell $x $y
    return [dict create x $x y $y l $l w $w nf $nf pitch $pitch h [expr {$w / 2.0}]]
}

proc xc {s j} {
    dict with s { return [expr {$x + ($j - $nf / 2.0) * $pitch}] }
}

proc xg {s k} {
    dict with s { return [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}] }
}

# outer edge of the guard ring, as an offset from the strip centre
proc ring_dx {s} { expr {[dict get $s nf] / 2.0 * [dict get $s pitch] + 0.655} }
proc ring_dy {s} { expr {[dict get $s h] + 0.87} }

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
        rect m2 $x1 [sy $s $side 0.59] $x2 [sy $s $side 0.91]
    }
}

proc gate_via {s k side which} {
    set x [xg $s $k]
    set half [pad_half $s]
    if {$which eq "near"} {
        rect m1 [expr {$x - $half}] [sy $s $side 0.16] [expr {$x + $half}] [sy $s $side 0.42]
        rect via1 [expr {$x - 0.13}] [sy $s $side 0.16] [expr {$x + 0.13}] [sy $s $side 0.42]
    } else {
        rect m1 [expr {$x - 0.16}] [sy $s $side 0.16] [expr {$x + 0.16}] [sy $s $side 0.91]
        rect via1 [expr {$x - 0.13}] [sy $s $side 0.62] [expr {$x + 0.13}] [sy $s $side 0.88]
    }
}

# dummy gate tied to the end contact j beside it, in met1
proc bridge {s k j side} {
    set gx [xg $s $k]
    set cx [xc $s $j]
    set half [pad_half $s]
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
proc route_strip {s contacts gates straps lines} {
    set sx1 [expr {[xc $s 0] - 0.2}]
    set sx2 [expr {[xc $s [dict get $s nf]] + 0.2}]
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
            bridge $s $k [string range $net 1 end] [lindex [pad_sides $s $k] 0]
        } else {
            foreach side [pad_sides $s $k] {
                foreach which {near far} {
                    set key "$side $which"
                    if {[dict exists $lines $key] && [dict get $lines $key] eq $net} {
                        gate_via $s $k $side $which
                    }
                }
            }
        }
        incr k
    }
}

# ----------------------------------------------------------------------
# MIM capacitor outline (generator geometry, centred on the origin)
# ----------------------------------------------------------------------
# top plate in met4, bottom plate in met3 with its met4 strip on the right
proc mim_top {w l} { list [expr {-$w / 2.0 - 0.535}] [expr {-$l / 2.0 + 0.195}] \
                          [expr {$w / 2.0 - 0.925}]  [expr {$l / 2.0 - 0.195}] }
proc mim_strip {w l} { list [expr {$w / 2.0 + 0.43}] [expr {-$l / 2.0 - 0.14}] \
                            [expr {$w / 2.0 + 0.91}] [expr {$l / 2.0 + 0.14}] }
proc mim_m3 {w l} { list [expr {-$w / 2.0 - 0.93}] [expr {-$l / 2.0 - 0.2}] \
                         [expr {$w / 2.0 + 0.93}]  [expr {$l / 2.0 + 0.2}] }

# ----------------------------------------------------------------------
# LC stage
# ----------------------------------------------------------------------
# The stage is drawn with its coil side at x = 0 and its shifter side to
# the right. Everything of the tank node TP lies above y = 0 and is
# mirrored by TN below, so the two tank nodes see the same wiring.
proc draw_lc_stage {} {
    global pair_l pair_w pair_units tail_l tail_w tail_half
    global var_l var_w var_rows var_groups pad_cap route_w route_l
    global bus_h plate_h stage

    load lc_stage
    box values 0 0 0 0

    # left risers
    set x_vss_left 0.6
    set x_vtune    1.7

    # varactor bank
    set vnf   [expr {4 * $var_groups + 2}]
    set vpitch 0.79
    set bank_half [expr {$vnf / 2.0 * $vpitch + 0.655}]
    set xb    [expr {2.4 + $bank_half}]
    set row_pitch [expr {$var_w + 1.74 + 0.6}]
    set contacts {}
    for {set j 0} {$j <= $vnf} {incr j} { lappend contacts VTUNE }
    set top_strip {}
    for {set i 0} {$i < $var_rows} {incr i} {
        set y [expr {($i - ($var_rows - 1) / 2.0) * $row_pitch}]
        set s [strip $xb $y $var_l $var_w $vnf]
        set group [expr {$i % 2 ? {TNC TPC TPC TNC} : {TPC TNC TNC TPC}}]
        set gates [list =0]
        for {set g 0} {$g < $var_groups} {incr g} { lappend gates {*}$group }
        lappend gates =$vnf
        route_strip $s $contacts $gates {VTUNE {-0.6 0.6}} {{1 near} TPC {-1 near} TNC}
        strap $s -0.6 0.6 [expr {$x_vtune - 0.3}] [xc $s 0]
        via2_at $x_vtune [expr {$y - 0.6}] [expr {$y + 0.6}]
        ring_tap $s -1 1.6 [expr {$x_vss_left - 0.3}]
        via2_at $x_vss_left [expr {$y + 1.44}] [expr {$y + 1.76}]
        lappend strips $s
    }
    set s0 [lindex $strips 0]
    set sN [lindex $strips end]
    set bank_top [expr {[dict get $sN y] + [ring_dy $sN]}]

    # bank verticals: TPC up to its plate, TNC down to its own
    set y_plate1 [expr {$bank_top + 0.4}]
    set y_plate2 [expr {$y_plate1 + $plate_h}]
    set offsets {-10.5 -7.5 -4.5 -1.5 1.5 4.5 7.5 10.5}
    set n 0
    foreach dx $offsets {
        set x [expr {$xb + $dx}]
        if {$n % 2 == 0} {
            vwire m3 $x 0.6 [sy $s0 1 0.03] [expr {$y_plate2 - 0.3}]
            foreach s $strips { via2_at $x [sy $s 1 0.13] [sy $s 1 0.45] }
            via3_at $x [expr {$y_plate1 + 0.3}] [expr {$y_plate2 - 0.4}]
        } else {
            vwire m3 $x 0.6 [expr {-$y_plate2 + 0.3}] [sy $sN -1 0.03]
            foreach s $strips { via2_at $x [sy $s -1 0.45] [sy $s -1 0.13] }
            via3_at $x [expr {-$y_plate2 + 0.4}] [expr {-$y_plate1 - 0.3}]
        }
        incr n
    }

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

    # cross-coupled pair, ABBA units with a tied dummy at each end
    set pnf [expr {4 * $pair_units + 2}]
    set pair_half [expr {$pnf / 2.0 * 0.48 + 0.655}]
    set xp [expr {$xm + $mx2 + 1.6 + $pair_half}]
    set p [strip $xp 0 $pair_l $pair_w $pnf]
    set contacts {TAIL TAIL}
    set gates {=0}
    for {set u 0} {$u < 2 * $pair_units} {incr u} {
        if {$u % 4 == 0 || $u % 4 == 3} {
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

    # tail halves, drains towards the pair
    set tnf [expr {$tail_half + 2}]
    set yt [expr {$h + 0.91 + 0.8 + $tail_w / 2.0 + 0.87}]
    set tcontacts {VSS}
    set tgates {=0}
    for {set j 1} {$j <= $tail_half} {incr j} {
        lappend tcontacts [expr {$j % 2 ? "VSS" : "TAIL"}]
        lappend tgates VB
    }
    lappend tcontacts TAIL TAIL
    lappend tgates =[expr {$tnf}]
    set th [expr {$tail_w / 2.0}]
    set tails {}
    foreach side {1 -1} {
        set t [strip $xp [expr {$side * $yt}] $tail_l $tail_w $tnf]
        if {$side > 0} {
            set straps [dict create TAIL [list [expr {0.2 - $th}] -0.3] VSS [list 0.3 [expr {$th - 0.2}]]]
        } else {
            set straps [dict create TAIL [list 0.3 [expr {$th - 0.2}]] VSS [list [expr {0.2 - $th}] -0.3]]
        }
        route_strip $t $tcontacts $tgates $straps [list "$side near" VB]
        lappend tails $t
    }
    set tup [lindex $tails 0]
    set tdn [lindex $tails 1]

    # pair verticals: TP up to its bus, TN down, TAIL between the tails
    set x_vb  [expr {$xp + $pair_half + 0.8}]
    set x_vss [expr {$x_vb + 1.3}]
    foreach {dx net} {-7 TP -5 TN -3 TAIL -1 TP 1 TN 3 TAIL 5 TP 7 TN} {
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
        gate_line $t $side near [xc $t $tnf] [expr {$x_vb + 0.3}]
        via2_at $x_vb [sy $t $side 0.13] [sy $t $side 0.45]
        set v1 [expr {$y + ($side > 0 ? 0.3 : 0.2 - $th)}]
        set v2 [expr {$y + ($side > 0 ? $th - 0.2 : -0.3)}]
        rect m2 [xc $t $tnf] $v1 [expr {$x_vss + 0.5}] $v2
        ring_tap $t 1 [expr {($v1 + $v2) / 2.0 - $y}] [xc $t $tnf]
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
    foreach net {VTUNE VB VBC TRIM1 TRIM0} {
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
# Build
# ----------------------------------------------------------------------
# Each subcell is also written alone with its ports labelled, for its own
# LVS. The labels are erased again before the core is drawn, because a
# subcell label would join the two stages' nets in the flattened core.
proc write_alone {cell labels} {
    load $cell
    $labels
    gds write build/gds/$cell.gds
    select top cell
    erase labels
}

file mkdir build/gds
draw_lc_stage
write_alone lc_stage stage_labels
quit -noprompt
