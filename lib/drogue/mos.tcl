namespace eval drogue {

    # one device's row, with sources S below, drains D above and the gate
    # bar G; returns the row of draw_row with each net's strap box as well
    proc draw_mos {kind width length fingers dummies} {
        set row [draw_row $kind [expr {$width / $fingers}] $length [lrepeat $fingers A] \
                     $dummies {A D} {A G} S]
        foreach record [dict get $row straps] {
            lassign $record net - x1 y1 x2 y2
            dict set row $net [list $x1 $y1 $x2 $y2]
        }
        return $row
    }

    proc mos {args} {
        set options [parse drogue::mos [spec {
            {-type n|p {}}
            {-w size {}}
            {-l size {}}
            {-nf count 1}
        }] $args]
        dict with options {}
        ongrid drogue::mos "-w / -nf (finger width)" [expr {${-w} / ${-nf}}]

        if {${-name} eq "auto"} {
            set -name mos_${-type}_w[tag ${-w}]_l[tag ${-l}]_nf${-nf}
        }
        newcell drogue::mos ${-name} ${-replace}
        place 0 0
        set row [draw_mos ${-type} ${-w} ${-l} ${-nf} ${-dummies}]
        finish ${-type} [dict get $row extent] [dict get $row straps] {D G S} ${-ring} ${-ringwidth}
        return ${-name}
    }
}
