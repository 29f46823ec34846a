# Front-end layout: reg_amp and input_stage from the kit's device generators

set grid 0.005

proc snap {x} {
    global grid
    return [format %.3f [expr {round($x / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a cut of size 0.2 between two metals, centred on x y
proc via {layer x y {w 0.2} {h 0.2}} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Metal painted over a via turns it back into metal, so the router's vias
# are collected and painted after every wire
set pending_vias {}

proc later_via {layer x y} {
    global pending_vias
    lappend pending_vias [list $layer $x $y]
}

proc paint_vias {} {
    global pending_vias
    foreach v $pending_vias {via {*}$v}
    set pending_vias {}
}

# Geometry of a saved generator cell

proc read_rects {cell} {
    set fh [open $cell.mag]
    set scale 0.01
    set layer ""
    set rects {}
    while {[gets $fh line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {
            set scale [expr {0.01 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {$layer ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    close $fh
    return $rects
}

proc extent {rects} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        lassign $box a b c d
        set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $box
}

# x spans of via pieces, merged where they touch, as {centre width} between lo and hi
proc merge_spans {spans lo hi} {
    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {$a < $lo || $b > $hi} continue
        if {[llength $merged] && $a <= [lindex $merged end 1] + 0.001} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return [lmap span $merged {
        lassign $span a b
        list [expr {($a + $b) / 2.0}] [expr {$b - $a}]
    }]
}

# Device cells
#
# A MOS cell gets source vias on the lower part of each contact column and
# drain vias on the upper part, so the S and D straps never meet. Its
# terminals are Metal2 boxes in cell coordinates.

proc mos {name type wf l nf} {
    load $name
    box values 0 0 0 0
    set params [dict create w $wf l $l nf $nf guard 1 conn_gates 1 doports 0 \
        viasrc +30 viadrn -30 viagl 100 viagr 100 full_metal 1]
    set params [dict merge [sg13g2::${type}_defaults] $params]
    sg13g2::${type}_draw $params
    save $name
    set rects [read_rects $name]

    # contact columns, gate vias and ring sides
    set half [expr {$wf / 2.0}]
    set sx {}
    set dx {}
    set gx {}
    set gy {1e9 -1e9}
    set gxl {}
    set gyl {1e9 -1e9}
    set sbottom 0
    set dtop 0
    foreach r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer ne "via1" || $y2 - $y1 > $wf} continue
        set xc [expr {($x1 + $x2) / 2.0}]
        if {$y1 > -$half && $y2 < $half} {
            if {$y1 > 0} {
                lappend dx $xc
                set dtop [expr {max($dtop, $y2)}]
            } else {
                lappend sx $xc
                set sbottom [expr {min($sbottom, $y1)}]
            }
        } elseif {$y1 > $half} {
            lappend gx [list $x1 $x2]
            set gy [list [expr {min([lindex $gy 0], $y1)}] [expr {max([lindex $gy 1], $y2)}]]
        } elseif {$y2 < -$half} {
            lappend gxl [list $x1 $x2]
            set gyl [list [expr {min([lindex $gyl 0], $y1)}] [expr {max([lindex $gyl 1], $y2)}]]
        }
    }
    set sx [lsort -real -unique $sx]
    set dx [lsort -real -unique $dx]
    set ring [lmap r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "metal2" && $y2 - $y1 > $wf} {set r} else continue
    }]
    lassign [extent $ring] rx1 ry1 rx2 ry2
    set gx [merge_spans $gx [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]]
    set gxl [merge_spans $gxl [expr {$rx1 + 0.3}] [expr {$rx2 - 0.3}]]

    # straps over the via rows, clear of the ring sides and gate strips (M2.e)
    set left [expr {max(min([lindex $sx 0], [lindex $dx 0]) - 0.1, $rx1 + 0.29 + 0.26)}]
    set right [expr {min(max([lindex $sx end], [lindex $dx end]) + 0.1, $rx2 - 0.29 - 0.26)}]
    set band [expr {min(1.6, 0.3 * $wf - 0.2)}]
    set ys $sbottom
    set yd $dtop
    rect metal2 $left $ys $right [expr {$ys + $band}]
    rect metal2 $left [expr {$yd - $band}] $right $yd
    save $name

    return [dict create bbox [extent $rects] ring [list $rx1 $rx2] \
        S [list $left $ys $right [expr {$ys + $band}]] \
        D [list $left [expr {$yd - $band}] $right $yd] \
        G [list {*}$gy $gx] Glow [list {*}$gyl $gxl] \
        B [list $rx1 [expr {$ry1 + 0.3}] [expr {$rx1 + 0.29}] [expr {$ry2 - 0.3}]] \
        Bright [list [expr {$rx2 - 0.29}] [expr {$ry1 + 0.3}] $rx2 [expr {$ry2 - 0.3}]]]
}

# rppd or rhigh, vertical, R1 at the top
proc res {name type w l} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::${type}_defaults] [dict create w $w l $l bar 0 doports 0]]
    sg13g2::${type}_draw $params
    save $name
    set rects [read_rects $name]
    set top [extent [lmap r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "metal2" && $y1 > 0} {set r} else continue
    }]]
    set bottom [extent [lmap r $rects {
        lassign $r layer x1 y1 x2 y2
        if {$layer eq "metal2" && $y2 < 0} {set r} else continue
    }]]

    # pads stepped aside, so that both risers clear the body
    lassign $top a b c d
    rect metal2 $a $b [expr {$c + 1.4}] $d
    set r1 [list [expr {$c + 0.5}] $b [expr {$c + 1.4}] $d]
    lassign $bottom a b c d
    rect metal2 [expr {$a - 1.4}] $b $c $d
    set r2 [list [expr {$a - 1.4}] $b [expr {$a - 0.5}] $d]
    save $name
    return [dict create bbox [extent [read_rects $name]] R1 $r1 R2 $r2]
}

# cap_cmim with a TopMetal1 tab for the top plate and a Metal5 tab for the
# bottom plate, each brought down to a Metal2 pad beside the plate
proc mim {name side} {
    load $name
    box values 0 0 0 0
    set params [dict merge [sg13g2::cap_cmim_defaults] [dict create w $side l $side doports 0]]
    sg13g2::cap_cmim_draw $params
    set h [expr {$side / 2.0}]
    set e [snap [expr {$h + 0.6}]]

    # top plate: TopMetal1 to the right, then down
    rect metal6 [expr {$h - 2}] -1.5 [expr {$e + 3.4}] 1.5
    rect via5 [expr {$e + 1.2}] -0.6 [expr {$e + 2.4}] 0.6
    rect metal5 [expr {$e + 0.9}] -0.9 [expr {$e + 2.7}] 0.9
    rect via4 [expr {$e + 1.7}] -0.1 [expr {$e + 1.9}] 0.1
    rect metal4 [expr {$e + 1.5}] -0.3 [expr {$e + 2.1}] 0.3
    rect via3 [expr {$e + 1.7}] -0.1 [expr {$e + 1.9}] 0.1
    rect metal3 [expr {$e + 1.5}] -0.3 [expr {$e + 2.1}] 0.3
    rect via2 [expr {$e + 1.7}] -0.1 [expr {$e + 1.9}] 0.1
    rect metal2 [expr {$e + 1.4}] -0.3 [expr {$e + 2.2}] 0.3

    # bottom plate: Metal5 tab to the left, then down
    rect metal5 [expr {-$e - 2.2}] -0.6 [expr {-$h + 1}] 0.6
    rect via4 [expr {-$e - 1.6}] -0.1 [expr {-$e - 1.4}] 0.1
    rect metal4 [expr {-$e - 1.8}] -0.3 [expr {-$e - 1.2}] 0.3
    rect via3 [expr {-$e - 1.6}] -0.1 [expr {-$e - 1.4}] 0.1
    rect metal3 [expr {-$e - 1.8}] -0.3 [expr {-$e - 1.2}] 0.3
    rect via2 [expr {-$e - 1.6}] -0.1 [expr {-$e - 1.4}] 0.1
    rect metal2 [expr {-$e - 1.9}] -0.3 [expr {-$e - 1.1}] 0.3
    save $name
    set rects [read_rects $name]
    return [dict create bbox [extent $rects] \
        C1 [list [expr {$e + 1.4}] -0.3 [expr {$e + 2.2}] 0.3] \
        C2 [list [expr {-$e - 1.9}] -0.3 [expr {-$e - 1.1}] 0.3]]
}

# Placement and routing
#
# A cell is a stack of device rows with a routing channel between rows.
# Terminals are Metal2 straps inside the devices, risers are vertical Metal3,
# channel buses are horizontal Metal2, and a net on two channels meets on a
# Metal4 trunk left of the rows.

proc begin {cell} {
    global risers buses terms
    load $cell
    set risers {}
    set buses [dict create]
    set terms {}
}

# a net written net@channel reaches that channel instead of the row's own
proc net_channel {net channel} {
    if {[regexp {^(.*)@(.*)$} $net -> name other]} {return [list $name $other]}
    return [list $net $channel]
}

# place a device cell with its lower-left extent at x, centred on y;
# nets maps terminal names to nets, channel is the channel its risers reach
proc place {geometry cellname x y nets channel} {
    global terms
    lassign [dict get $geometry bbox] x1 y1 x2 y2
    set ox [expr {$x - $x1}]
    set oy $y
    box values [snap $ox]um [snap $oy]um [snap $ox]um [snap $oy]um
    getcell $cellname child 0 0
    # A source or drain on the bulk net is strapped to the ring sides, and
    # the ring then needs no riser of its own
    set tied {}
    if {[dict exists $nets B]} {
        lassign [dict get $geometry ring] r1 r2
        foreach term {S D} {
            if {[dict exists $nets $term] && [dict get $nets $term] eq [dict get $nets B]} {
                lassign [dict get $geometry $term] a b c d
                rect metal2 [expr {$r1 + $ox}] [expr {$b + $oy}] [expr {$r2 + $ox}] [expr {$d + $oy}]
                lappend tied $term
            }
        }
        if {[llength $tied] == 2} {dict unset nets D}
    }
    set order {}
    foreach {term net} $nets {
        if {[string match G* $term]} {set order [linsert $order 0 $term $net]} else {lappend order $term $net}
    }
    # a diode's drain strap joins its gate riser instead of taking its own
    set diode {}
    foreach {term net} $order {
        if {[string match G* $term] && [dict exists $nets D] && [dict get $nets D] eq $net} {
            lassign [dict get $geometry D] a b c d
            set diode [list [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}]]
        }
    }
    foreach {term net} $order {
        if {[string match G* $term]} {
            lassign [dict get $geometry $term] b d slots
            set slots [lmap v $slots {list [expr {[lindex $v 0] + $ox}] [lindex $v 1]}]
            lassign [net_channel $net $channel] n c
            lappend terms [list $n $c 0 [expr {$b + $oy}] 0 [expr {$d + $oy}] $term $slots $diode]
            continue
        }
        if {$term eq "D" && $diode ne {}} continue
        if {$term eq "B" && [llength $tied]} continue
        lassign [dict get $geometry $term] a b c d
        set alt {}
        if {$term in $tied || $term eq "B"} {
            lassign [dict get $geometry [expr {$term eq "B" ? "Bright" : "B"}]] e f g h
            set alt [list [expr {$e + $ox}] [expr {$f + $oy}] [expr {$g + $ox}] [expr {$h + $oy}]]
        }
        lassign [net_channel $net $channel] n ch
        lappend terms [list $n $ch [expr {$a + $ox}] [expr {$b + $oy}] [expr {$c + $ox}] [expr {$d + $oy}] $term {} $alt]
    }
    return [expr {$x2 - $x1}]
}

proc clear {x y1 y2 w net} {
    global risers
    foreach r $risers {
        lassign $r rx ra rb rw rnet
        if {$rnet eq $net && abs($rx - $x) < 0.001} continue
        if {$rb < $y1 - 0.3 || $ra > $y2 + 0.3} continue
        if {abs($rx - $x) < ($rw + $w) / 2 + 0.25} {return 0}
    }
    return 1
}

proc riser {x lo hi w yv yb net} {
    global risers
    set x [snap $x]
    lappend risers [list $x $lo $hi $w $net]
    rect metal3 [expr {$x - $w / 2}] $lo [expr {$x + $w / 2}] $hi
    later_via via2 $x $yv
    later_via via2 $x $yb
}

# A gate riser lands on a pad over one gate via, exactly as wide as the
# via's own Metal2, so the pad leaves no notch against the gate strip.
proc gate_risers {net channel y1 y2 term slots yb {diode {}}} {
    global buses
    if {$term eq "G"} {
        set yv [expr {$y2 + 0.05}]
        set pad [list [expr {$y1 - 0.045}] [expr {$y2 + 0.2}]]
    } else {
        set yv [expr {$y1 - 0.05}]
        set pad [list [expr {$y1 - 0.2}] [expr {$y2 + 0.045}]]
    }
    set lo [expr {min($yv, $yb) - 0.2}]
    set hi [expr {max($yv, $yb) + 0.2}]
    set slots [lsort -real -index 0 $slots]
    set count [expr {max(1, [llength $slots] / 6)}]
    for {set k 0} {$k < $count} {incr k} {
        set target [lindex $slots [expr {int(([llength $slots] - 1) * ($k + 0.5) / $count)}] 0]
        set placed 0
        # a wide via (a long gate) offers every riser position along it
        set candidates {}
        foreach slot $slots {
            lassign $slot xs vw
            for {set x [expr {$xs - $vw / 2 + 0.15}]} {$x <= $xs + $vw / 2 - 0.15 + 1e-6} {set x [expr {$x + 0.05}]} {
                lappend candidates [list $x $xs $vw [expr {abs($x - $target)}]]
            }
            if {$vw < 0.3} {lappend candidates [list $xs $xs $vw [expr {abs($xs - $target)}]]}
        }
        foreach slot [lsort -real -index 3 $candidates] {
            lassign $slot x xs vw
            set rlo $lo
            set rhi $hi
            if {$diode ne {}} {
                lassign $diode dx1 dy1 dx2 dy2
                if {$x < $dx1 + 0.17 || $x > $dx2 - 0.17} continue
                set dy [expr {($dy1 + $dy2) / 2.0}]
                set rlo [expr {min($rlo, $dy - 0.2)}]
                set rhi [expr {max($rhi, $dy + 0.2)}]
            }
            if {[clear $x $rlo $rhi 0.3 $net]} {
                if {$diode ne {}} {
                    set diode {}
                    riser $x $rlo $rhi 0.3 $dy $yb $net
                }
                rect metal2 [expr {$xs - $vw / 2}] [lindex $pad 0] [expr {$xs + $vw / 2}] [lindex $pad 1]
                riser $x $lo $hi 0.3 $yv $yb $net
                dict lappend buses "$channel $net" $x
                set placed 1
                break
            }
        }
        if {!$placed} {puts "no gate riser for $net"}
    }
}

# risers from a Metal2 strap, one for each 10 um of it; 0 if one finds no room
proc strap_risers {net channel x1 y1 x2 y2 yb width {w 0.3}} {
    global buses risers
    set ym [expr {($y1 + $y2) / 2.0}]
    set span [expr {$x2 - $x1}]
    set count [expr {max(1, int($span / 10.0))}]
    set lo [expr {min($ym, $yb) - 0.2}]
    set hi [expr {max($ym, $yb) + 0.2}]
    for {set k 0} {$k < $count} {incr k} {
        set xc [expr {$x1 + $span * ($k + 0.5) / $count}]
        set placed 0
        for {set step 0} {$step < 400 && !$placed} {incr step} {
            set off [expr {(($step + 1) / 2) * 0.05 * ($step % 2 ? 1 : -1)}]
            set x [expr {$xc + $off}]
            if {$span < $w + 0.04} {
                if {$step > 0} break
                set x [expr {($x1 + $x2) / 2.0}]
            } elseif {$x - $w / 2 < $x1 + 0.02 || $x + $w / 2 > $x2 - 0.02} {
                continue
            }
            if {[clear $x $lo $hi $w $net]} {
                riser $x $lo $hi $w $ym $yb $net
                dict lappend buses "$channel $net" $x
                set placed 1
            }
        }
        # rows that are offset by half a finger leave no free axis over a
        # strap, so a riser may then share the axis of one of its own net
        foreach r $risers {
            if {$placed} break
            lassign $r rx ra rb rw rnet
            if {$rnet ne $net || $rx - $w / 2 < $x1 + 0.02 || $rx + $w / 2 > $x2 - 0.02} continue
            if {[clear $rx $lo $hi $w $net]} {
                riser $rx $lo $hi $w $ym $yb $net
                dict lappend buses "$channel $net" $rx
                set placed 1
            }
        }
        if {!$placed} {return 0}
    }
    return 1
}

# channels: name -> {bottom top {net width ...}}; each net a bus, bottom up
proc route {channels} {
    global risers terms buses
    set bus_y [dict create]
    dict for {name channel} $channels {
        lassign $channel bottom top list
        set y [expr {$bottom + 0.6}]
        foreach {net width} $list {
            dict set bus_y $name $net [list [expr {$y + $width / 2.0}] $width]
            set y [expr {$y + $width + 0.5}]
        }
        if {$y > $top} {puts "channel $name overfull: $y > $top"}
    }

    # the terminals with the least room choose first
    set ranked {}
    foreach t $terms {
        lassign $t net channel x1 y1 x2 y2 term slots
        if {[string match G* $term]} {
            set room 0
            foreach slot $slots {set room [expr {$room + max(0.5, [lindex $slot 1])}]}
        } else {
            set room [expr {$x2 - $x1}]
        }
        lappend ranked [list $room $t]
    }
    foreach item [lsort -real -index 0 $ranked] {
        set t [lindex $item 1]
        lassign $t net channel x1 y1 x2 y2 term slots alt
        lassign [dict get $bus_y $channel $net] yb width
        if {[string match G* $term]} {
            gate_risers $net $channel $y1 $y2 $term $slots $yb $alt
            continue
        }
        set w [expr {$width >= 1.0 && ![string match B* $term] ? 0.6 : 0.3}]
        set done [strap_risers $net $channel $x1 $y1 $x2 $y2 $yb $width $w]
        if {!$done && $alt ne {}} {
            lassign $alt x1 y1 x2 y2
            set done [strap_risers $net $channel $x1 $y1 $x2 $y2 $yb $width]
        }
        if {!$done} {puts "no riser for $net $term at $x1 $y1"}
    }

    dict for {key xs} $buses {
        lassign $key channel net
        lassign [dict get $bus_y $channel $net] yb width
        set xs [lsort -real $xs]
        dict set buses $key [list [lindex $xs 0] [lindex $xs end] $yb $width]
        rect metal2 [expr {[lindex $xs 0] - 0.4}] [expr {$yb - $width / 2.0}] \
            [expr {[lindex $xs end] + 0.4}] [expr {$yb + $width / 2.0}]
    }
    paint_vias
}

# join the buses of one net in several channels on a Metal4 trunk at x
proc trunk {net x channels} {
    global buses
    set ys {}
    foreach channel $channels {
        lassign [dict get $buses "$channel $net"] xa xb yb width
        rect metal2 [expr {$x - 0.4}] [expr {$yb - $width / 2.0}] $xa [expr {$yb + $width / 2.0}]
        later_via via2 $x $yb
        rect metal3 [expr {$x - 0.3}] [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
        later_via via3 $x $yb
        lappend ys $yb
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    paint_vias
}

proc pin {net channel} {
    global buses
    lassign [dict get $buses "$channel $net"] xa xb yb width
    box values [snap [expr {$xa - 0.2}]]um [snap [expr {$yb - 0.1}]]um [snap [expr {$xa}]]um [snap [expr {$yb + 0.1}]]um
    label $net c metal2
    port make
}

# Rows: a row is a list of {geometry cell nets}, placed left to right
proc row {items x0 y channel {gap 1.5}} {
    set x $x0
    foreach item $items {
        lassign $item geometry cellname nets
        set width [place $geometry $cellname $x $y $nets $channel]
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# Width of a row as placed by row
proc row_width {items {gap 1.5}} {
    set width [expr {-$gap}]
    foreach item $items {
        lassign [dict get [lindex $item 0] bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $gap}]
    }
    return $width
}

# Left edge of each row, so that every row shares the centre of the widest
proc centred {rows} {
    set widths [lmap items $rows {row_width $items}]
    set widest [tcl::mathfunc::max {*}$widths]
    return [lmap width $widths {snap [expr {($widest - $width) / 2.0}]}]
}

proc finish {cell} {
    select top cell
    save $cell
    gds write $cell.gds
}

# Lowest and highest edge of a row of devices, from 0
proc extent_of {items} {
    set bottom 0
    set top 0
    foreach item $items {
        lassign [dict get [lindex $item 0] bbox] x1 y1 x2 y2
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $bottom $top]
}

proc top_of {items} {lindex [extent_of $items] 1}

proc bottom_of {items} {lindex [extent_of $items] 0}

proc channel_height {list} {
    set h 1.2
    foreach {net width} $list {set h [expr {$h + $width + 0.5}]}
    return $h
}

# Regulation amplifier
#
# The input pair is split in halves, MP1 MP2 MP2 MP1, with a dummy at each
# end; the pair and its dummies sit on the tail net's own wells.

proc reg_amp {} {
    set mnbt [mos ra_mnbt sg13_lv_nmos 10 1 4]
    set mnbb [mos ra_mnbb sg13_lv_nmos 5 4 1]
    set mnl [mos ra_mnl sg13_lv_nmos 4 0.25 2]
    set mn2 [mos ra_mn2 sg13_lv_nmos 8 0.25 5]
    set mpb [mos ra_mpb sg13_lv_pmos 5 0.5 2]
    set mpt [mos ra_mpt sg13_lv_pmos 10 0.5 6]
    set mpl [mos ra_mpl sg13_lv_pmos 10 0.5 16]
    set mp [mos ra_mp sg13_lv_pmos 5 0.35 2]
    set rz [res ra_rz rppd 1 14]
    set cc [mim ra_cc 23.8]

    begin reg_amp

    set nmos [list \
        [list $mnbt ra_mnbt {D bias G bias S sb B vssa}] \
        [list $mnbb ra_mnbb {D sb G bias S vssa B vssa}] \
        [list $mnbt ra_mnbt {D pb G bias S sm B vssa}] \
        [list $mnbb ra_mnbb {D sm G bias S vssa B vssa}] \
        [list $mnl ra_mnl {D n1d G n1d S vssa B vssa}] \
        [list $mnl ra_mnl {D n1 G n1d S vssa B vssa}] \
        [list $mn2 ra_mn2 {D out G n1 S vssa B vssa}] \
        [list $rz ra_rz {R1 n1 R2 nz}] \
        [list $cc ra_cc {C1 nz C2 out}]]
    set pmos [list \
        [list $mpb ra_mpb {D pb Glow pb S vdda B vdda}] \
        [list $mpt ra_mpt {D tail Glow pb S vdda B vdda}] \
        [list $mp ra_mp {D tail Glow tail S tail B tail}] \
        [list $mp ra_mp {D n1d Glow inn S tail B tail}] \
        [list $mp ra_mp {D n1 Glow inp S tail B tail}] \
        [list $mp ra_mp {D n1 Glow inp S tail B tail}] \
        [list $mp ra_mp {D n1d Glow inn S tail B tail}] \
        [list $mp ra_mp {D tail Glow tail S tail B tail}] \
        [list $mpl ra_mpl {D out Glow pb S vdda B vdda}]]

    set buses {vssa 1.5 sb 0.4 sm 0.4 bias 0.4 n1d 0.4 n1 0.4 nz 0.4 out 0.8 inn 0.4 inp 0.4 tail 0.6 pb 0.4 vdda 1.5}
    set bottom [expr {[top_of $nmos] + 0.5}]
    set top [expr {$bottom + [channel_height $buses]}]
    set ypmos [expr {$top + 0.5 - [bottom_of $pmos]}]

    row $nmos 0 0 main
    row $pmos 0 $ypmos main
    route [dict create main [list $bottom $top $buses]]
    foreach net {inp inn out bias vdda vssa} {pin $net main}
    finish reg_amp
}

# Input stage
#
# The sink array and its cascode array take three rows each, with the copy
# units placed symmetrically about each array's centre and a dummy at each
# end of every row. M0 and the bias diodes sit above the cascodes, and the
# PMOS cascodes and mirror in the top two rows, each array ordered
# D D D D D T E T D D D D D.

proc input_stage {} {
    set mns [mos is_mns sg13_lv_nmos 8 2 5]
    set mns6 [mos is_mns6 sg13_lv_nmos 8 2 6]
    set mnd [mos is_mnd sg13_lv_nmos 8 2 2]
    set mnsc [mos is_mnsc sg13_lv_nmos 4 1 5]
    set mnsc6 [mos is_mnsc6 sg13_lv_nmos 4 1 6]
    set mncd [mos is_mncd sg13_lv_nmos 4 1 2]
    set m0 [mos is_m0 sg13_lv_nmos 10 0.13 25]
    set mnb [mos is_mnb sg13_lv_nmos 9.3 2 1]
    set mnbc [mos is_mnbc sg13_lv_nmos 2.325 1 2]
    set mncb [mos is_mncb sg13_lv_nmos 10 2 1]
    set mncbc [mos is_mncbc sg13_lv_nmos 2.5 1 2]
    set mp [mos is_mp sg13_lv_pmos 10 0.5 8]
    set mpd [mos is_mpd sg13_lv_pmos 10 0.5 2]
    set mpc [mos is_mpc sg13_lv_pmos 5 0.25 8]
    set mpcd [mos is_mpcd sg13_lv_pmos 5 0.25 2]
    set mpcb [mos is_mpcb sg13_lv_pmos 2 0.25 2]
    set rb [res is_rb rppd 1 19.3]
    set rcb [res is_rcb rppd 1 25.7]
    set ccb [mim is_ccb 20]

    begin input_stage

    # sink and cascode arrays, each three rows of nine units: MNS in units of
    # 5 fingers and five of 6 (130), MNC in two units of 6 beside the centre,
    # with a 6-finger MNS unit above and below each MNC unit and in the centre
    set sink [dict create s [list $mns is_mns {D sd G bg S vssa B vssa}] \
        S [list $mns6 is_mns6 {D sd G bg S vssa B vssa}] \
        c [list $mns6 is_mns6 {D cd G bg S vssa B vssa}] \
        d [list $mnd is_mnd {D vssa G vssa S vssa B vssa}]]
    set cascode [dict create s [list $mnsc is_mnsc {D in G bias S sd@bottom B vssa}] \
        S [list $mnsc6 is_mnsc6 {D in G bias S sd@bottom B vssa}] \
        c [list $mnsc6 is_mnsc6 {D iout G bias S cd@bottom B vssa}] \
        d [list $mncd is_mncd {D vssa G vssa S vssa B vssa}]]
    set rowsa {}
    set rowsc {}
    foreach pattern {dsssSsSsssd dssscScsssd dsssSsSsssd} {
        lappend rowsa [lmap unit [split $pattern ""] {dict get $sink $unit}]
        lappend rowsc [lmap unit [split $pattern ""] {dict get $cascode $unit}]
    }

    # bias diodes, M0, cascode bias
    set rowb [list [list $mnb is_mnb {D bd G bg S vssa B vssa}] \
        [list $mnbc is_mnbc {D bg G bias S bd B vssa}]]
    set nodes {bias rb1 rb2 bg}
    for {set k 0} {$k < 3} {incr k} {
        lappend rowb [list $rb is_rb [list R1 [lindex $nodes $k] R2 [lindex $nodes [expr {$k + 1}]]]]
    }
    foreach unit {1 2 3 4 5} {lappend rowb [list $m0 is_m0 {D nd Glow vg S in B vssa}]}
    lappend rowb [list $mncb is_mncb {D cbd Glow bg S vssa B vssa}]
    lappend rowb [list $mncbc is_mncbc {D vcasp Glow bias S cbd B vssa}]

    # PMOS cascodes and mirror
    set order {d d d d d t e t d d d d d}
    set rowc [list [list $mpcb is_mpcb {D vcasp Glow vcasp S rcb Bright vdda}] \
        [list $mpcd is_mpcd {D vdda Glow vdda S vdda B vdda}]]
    set rowd [list [list $mpd is_mpd {D vdda Glow vdda S vdda B vdda}]]
    foreach unit $order {
        set out [dict get {d nd t vtim e iout} $unit]
        set mid [dict get {d qd t qt e qe} $unit]
        lappend rowc [list $mpc is_mpc [list D $out Glow vcasp S $mid B vdda]]
        lappend rowd [list $mp is_mp [list D $mid Glow nd S vdda B vdda]]
    }
    lappend rowc [list $mpcd is_mpcd {D vdda Glow vdda S vdda B vdda}]
    lappend rowd [list $mpd is_mpd {D vdda Glow vdda S vdda B vdda}]
    set nodes {vdda rcb1 rcb2 rcb}
    for {set k 0} {$k < 3} {incr k} {
        lappend rowd [list $rcb is_rcb [list R1 [lindex $nodes $k] R2 [lindex $nodes [expr {$k + 1}]]]]
    }
    lappend rowd [list $ccb is_ccb {C1 vcasp C2 vdda}]

    set bottom_buses {bg 0.6 cd 0.6 sd 1 vssa 3}
    set lower {iout 0.6 vssa 3 bias 0.6 in 3 bg 0.6 bd 0.4 cbd 0.4 rb1 0.4 rb2 0.4 vcasp 0.4 nd 1 vg 0.6}
    set upper {rcb 0.4 rcb1 0.4 rcb2 0.4 vtim 0.6 qt 0.6 qe 0.6 qd 1 iout 0.6 vcasp 0.6 nd 1 vdda 3}

    # sink rows, then their channel, then cascode rows
    set pitch [expr {[top_of [lindex $rowsa 0]] - [bottom_of [lindex $rowsa 0]] + 0.6}]
    set bottom0 [expr {2 * $pitch + [top_of [lindex $rowsa 0]] + 0.5}]
    set top0 [expr {$bottom0 + [channel_height $bottom_buses]}]
    set cpitch [expr {[top_of [lindex $rowsc 0]] - [bottom_of [lindex $rowsc 0]] + 0.6}]
    set yc0 [expr {$top0 + 0.5 - [bottom_of [lindex $rowsc 0]]}]
    set bottom1 [expr {$yc0 + 2 * $cpitch + [top_of [lindex $rowsc 0]] + 0.5}]
    set top1 [expr {$bottom1 + [channel_height $lower]}]
    set yb [expr {$top1 + 0.5 - [bottom_of $rowb]}]
    set bottom2 [expr {$yb + [top_of $rowb] + 0.5}]
    set top2 [expr {$bottom2 + [channel_height $upper]}]
    set yc [expr {$top2 + 0.5 - [bottom_of $rowc]}]
    set yd [expr {$yc + [top_of $rowc] + 1.0 - [bottom_of $rowd]}]

    # rows of unequal length would move the centroids apart, so each is centred
    foreach items $rowsa k {0 1 2} x [centred $rowsa] {row $items $x [expr {$k * $pitch}] bottom}
    foreach items $rowsc k {0 1 2} x [centred $rowsc] {row $items $x [expr {$yc0 + $k * $cpitch}] lower}
    row $rowb 0 $yb lower
    row $rowc 0 $yc upper
    row $rowd 4 $yd upper
    route [dict create bottom [list $bottom0 $top0 $bottom_buses] \
        lower [list $bottom1 $top1 $lower] upper [list $bottom2 $top2 $upper]]
    trunk nd -2 {lower upper}
    trunk iout -4 {lower upper}
    trunk vcasp -6 {lower upper}
    trunk bg -8 {bottom lower}
    trunk vssa -10 {bottom lower}
    foreach net {in vg iout bias vssa} {pin $net lower}
    foreach net {vtim vdda} {pin $net upper}
    finish input_stage
}

cd [lindex $argv end]
reg_amp
input_stage
quit -noprompt
