namespace eval drogue {

    # finger pairs share a drain column, so devices are placed pair by pair;
    # spread puts count pairs evenly among total, centred in their bins
    proc spread {count total} {
        set positions {}
        for {set index 0} {$index < $count} {incr index} {
            lappend positions [expr {int(floor(($index + 0.5) * $total / double($count)))}]
        }
        return $positions
    }

    # as spread, but the first and last pairs at the ends (ABBA)
    proc spread_ends {count total} {
        if {$count == 1} {
            return [list [expr {($total - 1) / 2}]]
        }
        set positions {}
        for {set index 0} {$index < $count} {incr index} {
            lappend positions [expr {int(round($index * ($total - 1) / double($count - 1)))}]
        }
        return $positions
    }

    proc letters {acount bcount ends} {
        set total [expr {$acount + $bcount}]
        set row [lrepeat $total B]
        set positions [expr {$ends ? [spread_ends $acount $total] : [spread $acount $total]}]
        foreach position $positions {
            lset row $position A
        }
        return $row
    }

    # interdigitated: one row of pairs
    proc arrange_inter {acount bcount} {
        return [list [letters $acount $bcount 0]]
    }

    # common centroid: two rows, each with half of every device's pairs.
    # Equal counts take ABBA over BAAB; otherwise the second row is the
    # first reversed, which keeps the centroids together in x and y.
    proc arrange_cc {acount bcount} {
        set a1 [expr {($acount + 1) / 2}]
        set a2 [expr {$acount / 2}]
        set b1 [expr {($bcount + 1) / 2}]
        set b2 [expr {$bcount / 2}]
        if {$a1 == $b1 && $a2 == $b2 && $a1 == $a2} {
            set first [letters $a1 $b1 1]
            set second [string map {A B B A} $first]
            return [list $first $second]
        }
        set first [letters $a1 $b1 0]
        if {$a2 + $b2 == 0} {
            return [list $first]
        }
        if {$a1 == $a2 && $b1 == $b2} {
            return [list $first [lreverse $first]]
        }
        return [list $first [lreverse [letters $a2 $b2 0]]]
    }

    # One row of fingers in local coordinates, devices naming the device of
    # each finger from the left.  Columns alternate source and drain from a
    # source on the left, so that finger pairs share a drain.  Sources are
    # strapped below on met1 with the gates of the first gate net joined
    # under them; drains of device A come up to a met1 strap and drains of
    # device B through via1 pads to a met2 strap above it; a second gate net
    # leaves at the top to its own bar.  A dummy's diffusion is the end
    # column's net, and its gate is contacted beside the low gate bar and
    # carried out on li to the row's side, where the ring or the tie frame
    # of finish takes it to the rail.  Returns the extent, a list of straps
    # {net layer x1 y1 x2 y2} and a list of ties {side x y1 y2}, each the
    # end of a dummy's li at the row's side.
    proc draw_row {kind finger length devices dummies drains gates source} {
        set diff [mvtype $kind diff]
        set diffc [mvtype $kind diffc]
        set contact [rule licon.size]
        set end [rule licon.diff.enc1]
        set gap [rule licon.gate.space]
        set enc [rule met1.mcon.enc]
        set liext [rule li.licon.enc1]
        set m1space [rule met1.space]
        set via [rule via1.size]
        set viaenc [rule met1.via1.enc1]
        set pad [expr {$via + 2 * $viaenc}]
        lassign [strap_metrics $kind] clear strap

        set pitch [expr {$length + $contact + 2 * $gap}]
        set fingers [llength $devices]
        set gatecount [expr {$fingers + 2 * $dummies}]
        set columns [expr {$gatecount + 1}]
        set xend [expr {2 * $end + ($columns - 1) * $pitch + $contact}]
        set twodrains [expr {"B" in $devices && [dict get $drains A] ne [dict get $drains B]}]
        set upnet {}
        if {[dict exists $gates B] && [dict get $gates A] ne [dict get $gates B]} {
            set upnet [dict get $gates B]
        }

        # column owners: S, or the device whose drain the column is
        set owners {}
        for {set column 0} {$column < $columns} {incr column} {
            set local [expr {min(max($column - $dummies, 0), $fingers)}]
            lappend owners [expr {$local % 2 ? [lindex $devices [expr {$local - 1}]] : "S"}]
        }

        rect $diff 0 0 $xend $finger

        # straps
        set sbottom [expr {-$clear - $strap}]
        set stop [expr {-$clear}]
        set abottom [expr {$finger + ($twodrains ? max($clear, $pad + $m1space) : $clear)}]
        set atop [expr {$abottom + $strap}]
        rect metal1 0 $sbottom $xend $stop
        rect metal1 0 $abottom $xend $atop
        set straps [list [list $source metal1 0 $sbottom $xend $stop] \
                         [list [dict get $drains A] metal1 0 $abottom $xend $atop]]
        set top $atop
        if {$twodrains} {
            set bbottom [expr {$atop + $m1space}]
            set top [expr {$bbottom + $strap}]
            rect metal2 0 $bbottom $xend $top
            lappend straps [list [dict get $drains B] metal2 0 $bbottom $xend $top]
        }

        # contact columns
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$end + $column * $pitch}]
            set xr [expr {$x + $contact}]
            rect $diffc $x $end $xr [expr {$finger - $end}]
            rect locali $x [expr {$end - $liext}] $xr [expr {$finger - $end + $liext}]
            rect mcon $x $end $xr [expr {$finger - $end}]
            set owner [lindex $owners $column]
            if {$owner eq "S"} {
                rect metal1 [expr {$x - $enc}] $stop [expr {$xr + $enc}] $finger
            } elseif {$owner eq "A" || !$twodrains} {
                rect metal1 [expr {$x - $enc}] 0 [expr {$xr + $enc}] $abottom
            } else {
                lassign [span [expr {($x + $xr) / 2.0}] $pad] px1 px2
                rect metal1 [expr {$x - $enc}] 0 [expr {$xr + $enc}] $finger
                rect metal1 $px1 $finger $px2 [expr {$finger + $pad}]
                rect via1 [expr {$px1 + $viaenc}] [expr {$finger + $viaenc}] \
                    [expr {$px2 - $viaenc}] [expr {$finger + $pad - $viaenc}]
                rect metal2 $px1 $finger $px2 $top
            }
        }

        # gate bars: the first gate net below the source strap, a second one
        # above the drain straps
        set endcap [rule poly.endcap]
        set pcenc [rule licon.poly.enc1]
        set lowtop [expr {$sbottom - $m1space}]
        set lowbottom [expr {$lowtop - $contact - 2 * $pcenc}]
        set highbottom [expr {$top + $m1space}]
        set hightop [expr {$highbottom + $contact + 2 * $pcenc}]
        set low {}
        set high {}
        set ties {}
        for {set gate 0} {$gate < $gatecount} {incr gate} {
            set x [expr {$end + $contact + $gap + $gate * $pitch}]
            set xr [expr {$x + $length}]
            set local [expr {$gate - $dummies}]
            if {$local >= 0 && $local < $fingers} {
                set net [dict get $gates [lindex $devices $local]]
                if {$net eq $upnet} {
                    rect poly $x [expr {-$endcap}] $xr $hightop
                    lappend high $x $xr
                } else {
                    rect poly $x $lowbottom $xr [expr {$finger + $endcap}]
                    lappend low $x $xr
                }
                continue
            }

            # dummy gate, contacted in the band of the low gate bar
            lassign [span [expr {($x + $xr) / 2.0}] $contact] cx1 cx2
            set cy1 [expr {$lowbottom + $pcenc}]
            set cy2 [expr {$lowtop - $pcenc}]
            rect poly $x $lowbottom $xr [expr {$finger + $endcap}]
            rect pc $cx1 $cy1 $cx2 $cy2
            if {$local < 0} {
                rect locali 0 $cy1 [expr {$cx2 + $liext}] $cy2
                dict set ties left [list left 0 $cy1 $cy2]
            } else {
                rect locali [expr {$cx1 - $liext}] $cy1 $xend $cy2
                dict set ties right [list right $xend $cy1 $cy2]
            }
        }

        set bottom $lowbottom
        if {$low ne {}} {
            lappend straps [list [dict get $gates A] metal1 {*}[gate_bar $low $lowbottom $lowtop]]
        }
        if {$high ne {}} {
            lappend straps [list $upnet metal1 {*}[gate_bar $high $highbottom $hightop]]
            set top $hightop
        }
        return [dict create extent [list 0 $bottom $xend $top] straps $straps \
                    ties [dict values $ties]]
    }

    # poly bar over the listed gate edges, contacted up to met1
    proc gate_bar {edges bottom top} {
        set first [tcl::mathfunc::min {*}$edges]
        set last [tcl::mathfunc::max {*}$edges]
        set pcenc [rule licon.poly.enc1]
        rect poly $first $bottom $last $top
        set px1 [expr {$first + [rule licon.poly.enc]}]
        set px2 [expr {$last - [rule licon.poly.enc]}]
        set py1 [expr {$bottom + $pcenc}]
        set py2 [expr {$top - $pcenc}]
        rect pc $px1 $py1 $px2 $py2
        rect locali $px1 $bottom $px2 $top
        rect mcon $px1 $py1 $px2 $py2
        set gx1 [expr {$px1 - [rule met1.mcon.enc1]}]
        set gx2 [expr {$px2 + [rule met1.mcon.enc1]}]
        rect metal1 $gx1 $bottom $gx2 $top
        return [list $gx1 $bottom $gx2 $top]
    }

    # Joins the straps of each net that has more than one with a met2 line
    # beside the rows: nets with a met2 strap on the right next to the
    # rows, nets listed in right further out, the rest on the left.
    # Returns the new extent.
    proc join_straps {straps extent right} {
        lassign $extent ex1 ey1 ex2 ey2
        set line [expr {[rule via1.size] + 2 * [rule met1.via1.enc1]}]
        set step [expr {$line + 0.4}]
        set nets {}
        set onmet2 {}
        foreach record $straps {
            lassign $record net layer
            dict lappend nets $net $record
            if {$layer eq "metal2"} {
                lappend onmet2 $net
            }
        }

        set leftcount 0
        set rightcount 0
        set order [concat [lsort -unique $onmet2] $right]
        foreach net [dict keys $nets] {
            if {$net ni $order} {
                lappend order $net
            }
        }
        foreach net $order {
            set records [dict get $nets $net]
            if {[llength $records] < 2} {
                continue
            }
            if {$net in $onmet2 || $net in $right} {
                set x1 [expr {$ex2 + 0.4 + $rightcount * $step}]
                set x2 [expr {$x1 + $line}]
                incr rightcount
            } else {
                set x2 [expr {$ex1 - 0.4 - $leftcount * $step}]
                set x1 [expr {$x2 - $line}]
                incr leftcount
            }
            set low {}
            set high {}
            foreach record $records {
                lassign $record - layer sx1 sy1 sx2 sy2
                if {$x1 > $sx2} {
                    rect $layer $sx2 $sy1 $x2 $sy2
                } else {
                    rect $layer $x1 $sy1 $sx1 $sy2
                }
                if {$layer eq "metal1"} {
                    set inset [expr {($sy2 - $sy1 - [rule via1.size]) / 2.0}]
                    rect via1 [expr {$x1 + [rule met1.via1.enc1]}] [expr {$sy1 + $inset}] \
                        [expr {$x2 - [rule met1.via1.enc1]}] [expr {$sy2 - $inset}]
                }
                lappend low $sy1
                lappend high $sy2
            }
            rect metal2 $x1 [tcl::mathfunc::min {*}$low] $x2 [tcl::mathfunc::max {*}$high]
            set ex1 [expr {min($ex1, $x1)}]
            set ex2 [expr {max($ex2, $x2)}]
        }
        return [list $ex1 $ey1 $ex2 $ey2]
    }

    # rows stacked upward, each placed above the last; extent, straps and
    # ties in cell coordinates
    proc draw_rows {kind finger length rows dummies drains gates source} {
        set straps {}
        set ties {}
        set extent {}
        foreach pairs $rows {
            place 0 0
            set offset [expr {$extent eq {} ? 0 : [lindex $extent 3] + 0.4 - [row_bottom $kind]}]
            place 0 $offset
            set devices [concat {*}[lmap pair $pairs {list $pair $pair}]]
            set row [draw_row $kind $finger $length $devices $dummies $drains $gates $source]
            foreach record [dict get $row straps] {
                lassign $record net layer x1 y1 x2 y2
                lappend straps [list $net $layer $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]]
            }
            foreach record [dict get $row ties] {
                lassign $record side x y1 y2
                lappend ties [list $side $x [expr {$y1 + $offset}] [expr {$y2 + $offset}]]
            }
            lassign [dict get $row extent] x1 y1 x2 y2
            set box [list $x1 [expr {$y1 + $offset}] $x2 [expr {$y2 + $offset}]]
            if {$extent eq {}} {
                set extent $box
            } else {
                set extent [list [expr {min([lindex $extent 0], $x1)}] [lindex $extent 1] \
                                 [expr {max([lindex $extent 2], $x2)}] [lindex $box 3]]
            }
        }
        place 0 0
        return [list $extent $straps $ties]
    }

    # bottom of a row's lowest gate bar, to stack rows without painting
    proc row_bottom {kind} {
        lassign [strap_metrics $kind] clear strap
        return [expr {-$clear - $strap - [rule met1.space] - [rule licon.size] - 2 * [rule licon.poly.enc1]}]
    }

    # Gap between diffusion and a strap, and the strap's height.  The gap
    # leaves room for a poly contact inside the strap, clear of the
    # diffusion and of the contact columns' li.  No contact sits there any
    # more, but the pfet rows keep the size at which they were signed off.
    proc strap_metrics {kind} {
        set enc1 [rule met1.mcon.enc1]
        set pcspace [expr {$kind eq "p" ? [rule pc.pdiff.space] : [rule pc.diff.space]}]
        set clear [expr {max([rule met1.space], $pcspace - $enc1,
                             [rule li.space] + [rule li.licon.enc1] - [rule licon.diff.enc1] - $enc1)}]
        set strap 0.4
        return [list $clear $strap]
    }

    # top of a row's extent, without painting it
    proc row_top {width fingers kind} {
        lassign [strap_metrics $kind] clear strap
        return [expr {$width / $fingers + $clear + $strap}]
    }

    # clearance from a device's extent to the inner edge of its ring
    proc ring_clearance {} {
        return [expr {max([rule diff.tap.space], [rule pc.pdiff.space],
                          [rule li.space], [rule met1.space])}]
    }

    # port labels on the first strap of each net, then the ring, or the tie
    # frame that takes the dummy gates when there is no ring
    proc finish {type extent straps ports ring width ties} {
        set index 1
        foreach port $ports {
            foreach record $straps {
                lassign $record net layer x1 y1 x2 y2
                if {$net eq $port} {
                    pin $port $layer $index $x1 $y1 $x2 $y2
                    break
                }
            }
            incr index
        }
        set box [grow $extent [ring_clearance]]
        if {$ring} {
            set outer [draw_ring [expr {$type eq "n" ? "p" : "n"}] $box $width]
            tie $ties $box
            lassign $outer ox1 oy1 ox2
            pin B metal1 $index $ox1 $oy1 $ox2 [lindex $box 1]
            return
        }
        if {$ties ne {}} {
            tie_frame $extent $ties $index
        }
        if {$type eq "p"} {
            rect nwell {*}[grow $extent [rule nwell.pdiff.enc]]
        } else {
            hvi {*}[grow $extent [hvi_reach 0]]
        }
    }

    # dummy gates' li carried from the row's sides to the box's sides
    proc tie {ties box} {
        lassign $box x1 - x2
        foreach record $ties {
            lassign $record side x y1 y2
            if {$side eq "left"} {
                rect locali $x1 $y1 $x $y2
            } else {
                rect locali $x $y1 $x2 $y2
            }
        }
    }

    # Closed li frame just outside the extent, with met1 along its bottom
    # labelled B.  It joins the dummy gates of a row drawn without a ring,
    # and the designer ties B to the rail of the ring placed around it.
    proc tie_frame {extent ties index} {
        set enc [rule met1.mcon.enc]
        set enc1 [rule met1.mcon.enc1]
        set gap [expr {max([rule li.space], [rule met1.space] + $enc)}]
        set inner [grow $extent $gap]
        lassign $inner x1 y1 x2 y2
        lassign [grow $inner [rule li.width]] ox1 oy1 ox2 oy2
        rect locali $ox1 $oy1 $ox2 $y1
        rect locali $ox1 $y2 $ox2 $oy2
        rect locali $ox1 $y1 $x1 $y2
        rect locali $x2 $y1 $ox2 $y2
        tie $ties $inner
        rect mcon [expr {$ox1 + $enc1}] $oy1 [expr {$ox2 - $enc1}] $y1
        rect metal1 $ox1 [expr {$oy1 - $enc}] $ox2 [expr {$y1 + $enc}]
        pin B metal1 $index $ox1 [expr {$oy1 - $enc}] $ox2 [expr {$y1 + $enc}]
    }
}
