namespace eval drogue {

    # one row of fingers in local coordinates: diffusion from y = 0 to the
    # finger width, sources strapped below it, drains above, and the gates
    # joined by a poly bar under the source strap.  Dummy fingers take the
    # net of the column next to them on gate and diffusion, so extraction
    # sees them fully shorted.  Returns a dict of the straps and the extent.
    proc draw_mos {kind width length fingers dummies} {
        set finger [expr {$width / $fingers}]
        set diff [mvtype $kind diff]
        set diffc [mvtype $kind diffc]

        set contact [rule licon.size]
        set end [rule licon.diff.enc1]
        set gap [rule licon.gate.space]
        set pitch [expr {$length + $contact + 2 * $gap}]
        set gates [expr {$fingers + 2 * $dummies}]
        set columns [expr {$gates + 1}]

        set enc [rule met1.mcon.enc]
        set enc1 [rule met1.mcon.enc1]
        set liext [rule li.licon.enc1]
        lassign [strap_metrics $kind] clear strap

        # column nets: S and D alternate over the real fingers
        set nets {}
        for {set column 0} {$column < $columns} {incr column} {
            set index [expr {min(max($column, $dummies), $dummies + $fingers) - $dummies}]
            lappend nets [expr {$index % 2 ? "D" : "S"}]
        }

        set xend [expr {$end + ($columns - 1) * $pitch + $contact + $end}]
        rect $diff 0 0 $xend $finger

        # source and drain straps
        set sbottom [expr {-$clear - $strap}]
        set stop [expr {-$clear}]
        set dbottom [expr {$finger + $clear}]
        set dtop [expr {$finger + $clear + $strap}]
        rect metal1 0 $sbottom $xend $stop
        rect metal1 0 $dbottom $xend $dtop

        # contact columns
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$end + $column * $pitch}]
            set xr [expr {$x + $contact}]
            rect $diffc $x $end $xr [expr {$finger - $end}]
            rect locali $x [expr {$end - $liext}] $xr [expr {$finger - $end + $liext}]
            rect mcon $x $end $xr [expr {$finger - $end}]
            if {[lindex $nets $column] eq "S"} {
                rect metal1 [expr {$x - $enc}] $stop [expr {$xr + $enc}] $finger
            } else {
                rect metal1 [expr {$x - $enc}] 0 [expr {$xr + $enc}] $dbottom
            }
        }

        # gate fingers
        set endcap [rule poly.endcap]
        set pcenc [rule licon.poly.enc1]
        set barclear [rule met1.space]
        set bartop [expr {$sbottom - $barclear}]
        set barbottom [expr {$bartop - $contact - 2 * $pcenc}]
        set first {}
        set last {}
        for {set gate 0} {$gate < $gates} {incr gate} {
            set x [expr {$end + $contact + $gap + $gate * $pitch}]
            set xr [expr {$x + $length}]
            set real [expr {$gate >= $dummies && $gate < $dummies + $fingers}]
            if {$real} {
                if {$first eq {}} {
                    set first $x
                }
                set last $xr
                rect poly $x $barbottom $xr [expr {$finger + $endcap}]
                continue
            }

            # Dummy gate contacted inside the strap of its neighbour's net.
            # The li patch also reaches away from the diffusion, which keeps
            # it above li.6's minimum area.
            set net [lindex $nets [expr {$gate < $dummies ? $gate : $gate + 1}]]
            lassign [span [expr {($x + $xr) / 2.0}] $contact] cx1 cx2
            if {$net eq "S"} {
                set cy2 [expr {$stop - $enc1}]
                set cy1 [expr {$cy2 - $contact}]
                rect poly $x [expr {$cy1 - [rule licon.poly.enc]}] $xr [expr {$finger + $endcap}]
                set ly1 [expr {$cy1 - $liext}]
                set ly2 $cy2
            } else {
                set cy1 [expr {$dbottom + $enc1}]
                set cy2 [expr {$cy1 + $contact}]
                rect poly $x [expr {-$endcap}] $xr [expr {$cy2 + [rule licon.poly.enc]}]
                set ly1 $cy1
                set ly2 [expr {$cy2 + $liext}]
            }
            rect pc $cx1 $cy1 $cx2 $cy2
            rect locali [expr {$cx1 - $liext}] $ly1 [expr {$cx2 + $liext}] $ly2
            rect mcon $cx1 $cy1 $cx2 $cy2
        }

        # gate bar
        set gate [gate_bar [list $first $last] $barbottom $bartop]

        return [dict create \
            extent [list 0 $barbottom $xend $dtop] \
            diff [list 0 0 $xend $finger] \
            S [list 0 $sbottom $xend $stop] \
            D [list 0 $dbottom $xend $dtop] \
            G $gate]
    }

    # gap between diffusion and a strap, and the strap's height.  The gap
    # keeps a dummy's poly contact inside the strap clear of the diffusion
    # and of the contact columns' li.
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

    proc mos {args} {
        set options [parse drogue::mos {
            {-type n|p {}}
            {-w size {}}
            {-l size {}}
            {-nf count 1}
            {-dummies whole 1}
            {-ring flag 1}
            {-ringwidth size 0.4}
            {-name name auto}
            {-replace flag 0}
        } $args]
        dict with options {}
        ongrid drogue::mos "-w / -nf (finger width)" [expr {${-w} / ${-nf}}]

        if {${-name} eq "auto"} {
            set -name mos_${-type}_w[tag ${-w}]_l[tag ${-l}]_nf${-nf}
        }
        newcell drogue::mos ${-name} ${-replace}
        place 0 0
        set geometry [draw_mos ${-type} ${-w} ${-l} ${-nf} ${-dummies}]

        set ports {D G S}
        set index 1
        foreach net $ports {
            lassign [dict get $geometry $net] x1 y1 x2 y2
            pin $net metal1 $index $x1 $y1 $x2 $y2
            incr index
        }

        set box [grow [dict get $geometry extent] [ring_clearance]]
        if {${-ring}} {
            set outer [draw_ring [expr {${-type} eq "n" ? "p" : "n"}] $box ${-ringwidth}]
            lassign $outer ox1 oy1 ox2
            lassign $box x1 y1
            pin B metal1 $index $ox1 $oy1 $ox2 $y1
        } elseif {${-type} eq "p"} {
            set enclosure [rule nwell.pdiff.enc]
            rect nwell {*}[grow [dict get $geometry diff] $enclosure]
        } else {
            hvi {*}[grow [dict get $geometry extent] [hvi_reach 0]]
        }
        return ${-name}
    }

    proc grow {box amount} {
        lassign $box x1 y1 x2 y2
        return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                     [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }
}
