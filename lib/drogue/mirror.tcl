namespace eval drogue {

    # current mirror: device A diode-connected (IN), device B its 1:ratio
    # copy (OUT), sources common
    proc mirror {args} {
        set options [parse drogue::mirror {
            {-style inter|cc {}}
            {-type n|p {}}
            {-w size {}}
            {-l size {}}
            {-nf count 2}
            {-ratio count 1}
            {-dummies whole 1}
            {-ring flag 1}
            {-ringwidth size 0.4}
            {-name name auto}
            {-replace flag 0}
        } $args]
        dict with options {}
        if {${-nf} % 2} {
            error "drogue::mirror: -nf must be even, so that fingers pair on shared drains, got ${-nf}"
        }
        set finger [expr {${-w} / ${-nf}}]
        ongrid drogue::mirror "-w / -nf (finger width)" $finger

        if {${-name} eq "auto"} {
            set -name mirror_${-style}_${-type}_w[tag ${-w}]_l[tag ${-l}]_nf${-nf}_r${-ratio}
        }
        newcell drogue::mirror ${-name} ${-replace}

        set acount [expr {${-nf} / 2}]
        set bcount [expr {${-ratio} * $acount}]
        set rows [arrange_${-style} $acount $bcount]
        lassign [draw_rows ${-type} $finger ${-l} $rows ${-dummies} \
                     {A IN B OUT} {A IN B IN} S] extent straps
        set extent [join_straps $straps $extent {}]
        finish ${-type} $extent $straps {IN OUT S} ${-ring} ${-ringwidth}
        return ${-name}
    }

    # port labels on the first strap of each net, then the ring
    proc finish {type extent straps ports ring width} {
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
            lassign $outer ox1 oy1 ox2
            pin B metal1 $index $ox1 $oy1 $ox2 [lindex $box 1]
        } elseif {$type eq "p"} {
            rect nwell {*}[grow $extent [rule nwell.pdiff.enc]]
        } else {
            hvi {*}[grow $extent [hvi_reach 0]]
        }
    }
}
