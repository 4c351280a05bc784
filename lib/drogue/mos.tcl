namespace eval drogue {

    # One device's row, with the terminal ends (S or D) on the end columns
    # and strapped below, the other terminal above and the gate bar G.
    # Returns the row of draw_row with each net's strap box as well.
    proc draw_mos {kind width length fingers dummies {ends S}} {
        set inner [expr {$ends eq "S" ? "D" : "S"}]
        set row [draw_row $kind [expr {$width / $fingers}] $length [lrepeat $fingers A] \
                     $dummies [list A $inner] {A G} $ends]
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
            {-ends s|d s}
        }] $args]
        dict with options {}
        ongrid drogue::mos "-w / -nf (finger width)" [expr {${-w} / ${-nf}}]

        if {${-name} eq "auto"} {
            set -name mos_${-type}_w[tag ${-w}]_l[tag ${-l}]_nf${-nf}
            if {${-ends} eq "d"} {
                append -name _d
            }
        }
        newcell drogue::mos ${-name} ${-replace}
        place 0 0
        set row [draw_mos ${-type} ${-w} ${-l} ${-nf} ${-dummies} [string toupper ${-ends}]]
        finish ${-type} [dict get $row extent] [dict get $row straps] {D G S} ${-ring} ${-ringwidth} \
            [dict get $row ties]
        return ${-name}
    }
}
