namespace eval drogue {

    # transmission gate: nfet row in a p+ ring below, pfet row turned upside
    # down in its n-well ring above, so that the straps of the terminal
    # between the fingers face each other.  -ends names the terminal on the
    # end columns, A unless asked.  Vertical met2 lines, alternately B and
    # A, join the rows along their whole length to keep the strap
    # resistance out of Ron.
    proc tgate {args} {
        set options [parse drogue::tgate [spec {
            {-wn size {}}
            {-wp size {}}
            {-l size {}}
            {-nf count 1}
            {-ends a|b a}
        } -dummies -ringwidth -name -replace] $args]
        dict with options {}
        ongrid drogue::tgate "-wn / -nf (finger width)" [expr {${-wn} / ${-nf}}]
        ongrid drogue::tgate "-wp / -nf (finger width)" [expr {${-wp} / ${-nf}}]

        if {${-name} eq "auto"} {
            set -name tgate_wn[tag ${-wn}]_wp[tag ${-wp}]_l[tag ${-l}]_nf${-nf}
            if {${-ends} eq "b"} {
                append -name _b
            }
        }
        newcell drogue::tgate ${-name} ${-replace}
        set clearance [ring_clearance]
        set width ${-ringwidth}

        # nfet row and its ring
        place 0 0
        set nrow [draw_mos n ${-wn} ${-l} ${-nf} ${-dummies}]
        set nbox [grow [dict get $nrow extent] $clearance]
        set nouter [draw_ring p $nbox $width]

        # pfet row, mirrored, above a gap that keeps the taps apart
        set separation [expr {max([rule ptap.pdiff.space],
                                  [rule nwell.ntap.enc] + [rule ptap.nwell.space])}]
        set ptop [row_top ${-wp} ${-nf} p]
        set originy [expr {[lindex $nouter 3] + $separation + $width + $clearance + $ptop}]
        place 0 $originy -1
        set prow [draw_mos p ${-wp} ${-l} ${-nf} ${-dummies}]
        set pbox [flip_box [grow [dict get $prow extent] $clearance] $originy]
        place 0 0
        set pouter [draw_ring n $pbox $width]

        # dummy gates to the rings
        tie [dict get $nrow ties] $nbox
        tie [lmap record [dict get $prow ties] {
            lassign $record side x y1 y2
            list $side $x [expr {$originy - $y2}] [expr {$originy - $y1}]
        }] $pbox

        # one HVI over both rings, so that the p ring's never stops short of
        # the n-well
        set low [grow $nouter [hvi_reach $width]]
        set high [grow $pouter [rule nwell.ntap.enc]]
        hvi [expr {min([lindex $low 0], [lindex $high 0])}] [lindex $low 1] \
            [expr {max([lindex $low 2], [lindex $high 2])}] [lindex $high 3]

        # met2 lines between the rows
        set outer [string toupper ${-ends}]
        set inner [expr {$outer eq "A" ? "B" : "A"}]
        set nstraps [dict create $outer [dict get $nrow S] $inner [dict get $nrow D]]
        set pstraps [dict create \
            $outer [flip_box [dict get $prow S] $originy] \
            $inner [flip_box [dict get $prow D] $originy]]
        set xend [lindex [dict get $nrow extent] 2]
        set line 0.6
        set count [expr {max(2, 2 * int($xend / 6.0))}]
        set step [expr {$xend / $count}]
        set first [dict create]
        for {set index 0} {$index < $count} {incr index} {
            set net [expr {$index % 2 ? "A" : "B"}]
            set x1 [snap [expr {($index + 0.5) * $step - $line / 2.0}]]
            set x2 [expr {$x1 + $line}]
            lassign [dict get $nstraps $net] - ny1 - ny2
            lassign [dict get $pstraps $net] - py1 - py2
            set y1 [expr {min($ny1, $py1)}]
            set y2 [expr {max($ny2, $py2)}]
            rect metal2 $x1 $y1 $x2 $y2
            foreach {sy1 sy2} [list $ny1 $ny2 $py1 $py2] {
                set inset [expr {($sy2 - $sy1 - [rule via1.size]) / 2.0}]
                rect via1 [expr {$x1 + 0.05}] [expr {$sy1 + $inset}] \
                    [expr {$x2 - 0.05}] [expr {$sy2 - $inset}]
            }
            if {![dict exists $first $net]} {
                dict set first $net [list $x1 $y1 $x2 $y2]
            }
        }

        # ports in schematic order A B CLK CLKB VDD VSS
        pin A metal2 1 {*}[dict get $first A]
        pin B metal2 2 {*}[dict get $first B]
        pin CLK metal1 3 {*}[dict get $nrow G]
        pin CLKB metal1 4 {*}[flip_box [dict get $prow G] $originy]
        lassign $pouter ox1 - ox2 oy2
        pin VDD metal1 5 $ox1 [lindex $pbox 3] $ox2 $oy2
        lassign $nouter ox1 oy1 ox2
        pin VSS metal1 6 $ox1 $oy1 $ox2 [lindex $nbox 1]
        return ${-name}
    }

    proc flip_box {box originy} {
        lassign $box x1 y1 x2 y2
        return [list $x1 [expr {$originy - $y2}] $x2 [expr {$originy - $y1}]]
    }
}
