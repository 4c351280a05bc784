namespace eval drogue {

    # common-centroid differential pair in two rows, tail strapped on both
    # rows and joined at the side.  -wa and -wb give each half its own
    # width at the finger width of half A, so a half can be made smaller
    # in layout and schematic together.
    proc diffpair {args} {
        set options [parse drogue::diffpair [spec {
            {-type n|p {}}
            {-w size 0}
            {-wa size 0}
            {-wb size 0}
            {-l size {}}
            {-nf count 2}
        }] $args]
        dict with options {}
        if {${-w} == 0 && (${-wa} == 0 || ${-wb} == 0)} {
            error "drogue::diffpair: -w, or both -wa and -wb, is required"
        }
        if {${-w} != 0 && (${-wa} != 0 || ${-wb} != 0)} {
            error "drogue::diffpair: -w cannot be given with -wa or -wb"
        }
        if {${-w} != 0} {
            set -wa ${-w}
            set -wb ${-w}
        }
        if {${-nf} % 2} {
            error "drogue::diffpair: -nf must be even, so that fingers pair on shared drains, got ${-nf}"
        }
        set finger [expr {${-wa} / ${-nf}}]
        ongrid drogue::diffpair "-wa / -nf (finger width)" $finger
        set bfingers [expr {${-wb} / $finger}]
        if {abs($bfingers - round($bfingers)) > 1e-6 || round($bfingers) % 2 || round($bfingers) < 2} {
            error "drogue::diffpair: -wb must be an even number of fingers of -wa / -nf ($finger um), got ${-wb}"
        }

        if {${-name} eq "auto"} {
            set -name diffpair_cc_${-type}_wa[tag ${-wa}]_wb[tag ${-wb}]_l[tag ${-l}]_nf${-nf}
        }
        newcell drogue::diffpair ${-name} ${-replace}

        set acount [expr {${-nf} / 2}]
        set bcount [expr {int(round($bfingers)) / 2}]
        set rows [arrange_cc $acount $bcount]
        lassign [draw_rows ${-type} $finger ${-l} $rows ${-dummies} \
                     {A DA B DB} {A GA B GB} S] extent straps ties
        set extent [join_straps $straps $extent {GB}]
        finish ${-type} $extent $straps {DA DB GA GB S} ${-ring} ${-ringwidth} $ties
        return ${-name}
    }
}
