namespace eval drogue {

    # current mirror: device A diode-connected (IN), device B its 1:ratio
    # copy (OUT), sources common
    proc mirror {args} {
        set options [parse drogue::mirror [spec {
            {-style inter|cc {}}
            {-type n|p {}}
            {-w size {}}
            {-l size {}}
            {-nf count 2}
            {-ratio count 1}
        }] $args]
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
                     {A IN B OUT} {A IN B IN} S] extent straps ties
        set extent [join_straps $straps $extent {}]
        finish ${-type} $extent $straps {IN OUT S} ${-ring} ${-ringwidth} $ties
        return ${-name}
    }
}
