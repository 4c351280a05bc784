namespace eval drogue {

    # closed tap ring around the box {x1 y1 x2 y2}, drawn outward by width;
    # returns the outer box
    proc draw_ring {kind box width} {
        lassign $box x1 y1 x2 y2
        set ox1 [expr {$x1 - $width}]
        set oy1 [expr {$y1 - $width}]
        set ox2 [expr {$x2 + $width}]
        set oy2 [expr {$y2 + $width}]

        set tap [taptype $kind tap]
        set tapc [taptype $kind tapc]
        set contact [rule licon.size]
        set endcap [rule licon.tap.enc1]

        # tap, li and met1 sides
        foreach layer [list $tap locali metal1] {
            rect $layer $ox1 $oy1 $ox2 $y1
            rect $layer $ox1 $y2 $ox2 $oy2
            rect $layer $ox1 $y1 $x1 $y2
            rect $layer $x2 $y1 $ox2 $y2
        }

        # contact strips on the middle of each side, the vertical ones kept
        # clear of the horizontal ones
        set half [expr {$width / 2.0}]
        lassign [span [expr {$oy1 + $half}] $contact] bottom1 bottom2
        lassign [span [expr {$y2 + $half}] $contact] top1 top2
        lassign [span [expr {$ox1 + $half}] $contact] left1 left2
        lassign [span [expr {$x2 + $half}] $contact] right1 right2
        set cx1 [expr {$ox1 + $endcap}]
        set cx2 [expr {$ox2 - $endcap}]
        set space [expr {max([rule licon.space], [rule mcon.space])}]
        set low [expr {$bottom2 + $space}]
        set high [expr {$top1 - $space}]
        foreach layer [list $tapc mcon] {
            rect $layer $cx1 $bottom1 $cx2 $bottom2
            rect $layer $cx1 $top1 $cx2 $top2
            if {$high > $low} {
                rect $layer $left1 $low $left2 $high
                rect $layer $right1 $low $right2 $high
            }
        }

        if {$kind eq "n"} {
            set enclosure [rule nwell.ntap.enc]
            rect nwell [expr {$ox1 - $enclosure}] [expr {$oy1 - $enclosure}] \
                [expr {$ox2 + $enclosure}] [expr {$oy2 + $enclosure}]
        } else {
            hvi {*}[grow [list $ox1 $oy1 $ox2 $oy2] [hvi_reach $width]]
        }
        return [list $ox1 $oy1 $ox2 $oy2]
    }

    proc ring {args} {
        set options [parse drogue::ring [spec {
            {-kind p|n {}}
            {-box box {}}
            {-width size {}}
            {-net name B}
        } -name -replace] $args]
        dict with options {}

        if {${-name} eq "auto"} {
            lassign ${-box} x1 y1 x2 y2
            set -name ring_${-kind}_[tag [expr {$x2 - $x1}]]x[tag [expr {$y2 - $y1}]]_w[tag ${-width}]
        }
        newcell drogue::ring ${-name} ${-replace}
        place 0 0
        set outer [draw_ring ${-kind} ${-box} ${-width}]
        lassign $outer ox1 oy1 ox2 oy2
        lassign ${-box} x1 y1
        pin ${-net} metal1 1 $ox1 $oy1 $x1 $y1
        return ${-name}
    }
}
