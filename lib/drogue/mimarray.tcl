namespace eval drogue {

    # capacitor (1 to split) of each active unit, keyed row,column.  Units
    # are taken column by column from the left, each followed by its mirror
    # through the array's centre, and dealt out in equal shares, so every
    # capacitor with an even share holds whole mirrored pairs and has its
    # centroid at the centre.
    proc mim_owners {rows cols split} {
        if {$split == 2 && ($rows * $cols) % 2 == 0 && ($rows > 1 || $cols % 4 == 0)} {
            return [mim_owners_abba $rows $cols]
        }
        set order {}
        set seen [dict create]
        for {set c 0} {$c < $cols} {incr c} {
            for {set r 0} {$r < $rows} {incr r} {
                foreach {rr cc} [list $r $c [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]] {
                    if {![dict exists $seen $rr,$cc]} {
                        dict set seen $rr,$cc 1
                        lappend order $rr,$cc
                    }
                }
            }
        }

        set share [expr {$rows * $cols / $split}]
        set owners [dict create]
        set index 0
        foreach unit $order {
            dict set owners $unit [expr {$index / $share + 1}]
            incr index
        }
        return $owners
    }

    # two capacitors as ABBA over BAAB, so each has units in every row and
    # column and meets the same neighbours and track order as the other;
    # two columns fall back to a checkerboard
    proc mim_owners_abba {rows cols} {
        set owners [dict create]
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                set folded [expr {$cols % 4 == 0 ? min($c, $cols - 1 - $c) : $c}]
                dict set owners $r,$c [expr {($folded + $r) % 2 + 1}]
            }
        }
        return $owners
    }

    # runs of one capacitor, bottom up, in each column: {capacitor first last}
    proc mim_runs {owners rows cols} {
        set result {}
        for {set c 0} {$c < $cols} {incr c} {
            set runs {}
            for {set r 0} {$r < $rows} {incr r} {
                set owner [dict get $owners $r,$c]
                if {[llength $runs] && [lindex $runs end 0] == $owner} {
                    lset runs end 2 $r
                } else {
                    lappend runs [list $owner $r $r]
                }
            }
            lappend result $runs
        }
        return $result
    }

    # bottom plates leave on met3 tracks on one side of each column and top
    # plates on met4 tracks on the other.  Neighbouring columns are mirror
    # images, so no channel holds both plates' tracks: in such a channel the
    # second-nearest pairs couple one capacitor's plates more than the
    # other's whatever the track order.
    proc mimarray {args} {
        set options [parse drogue::mimarray [spec {
            {-unit size {}}
            {-rows count {}}
            {-cols count {}}
            {-split count 1}
        } -ringwidth -name -replace] $args]
        dict with options {}
        set units [expr {${-rows} * ${-cols}}]
        if {${-split} > $units} {
            error "drogue::mimarray: -split must be at most the $units active units, got '${-split}'"
        }
        if {$units % ${-split}} {
            error "drogue::mimarray: -split must divide the $units active units evenly, got '${-split}'"
        }

        if {${-name} eq "auto"} {
            set -name mimarray_u[tag ${-unit}]_${-rows}x${-cols}_k${-split}
        }
        newcell drogue::mimarray ${-name} ${-replace}
        place 0 0

        set unit ${-unit}
        set rows ${-rows}
        set cols ${-cols}
        set split ${-split}
        set plate [rule met3.mimcap.enc]
        set clear [rule met3.mimcap.space]
        set inset [expr {[rule mimcap.mimcc.enc] - [rule met4.mimcc.enc]}]
        set space [expr {max([rule met3.wide.space], [rule met4.wide.space])}]
        set wire 0.4
        set pitch [expr {$wire + $space}]

        set owners [mim_owners $rows $cols $split]
        set runs [mim_runs $owners $rows $cols]
        set most 0
        foreach column $runs {
            set most [expr {max($most, [llength $column])}]
        }
        set tracks [expr {$most * $wire + ($most - 1) * $space}]

        # channel: one met3 group clear of the caps on both sides, or two met4
        # groups; sized for a met3 and a met4 group, which covers either
        set channel [expr {$clear + $tracks + max($clear, $tracks + $space - $inset)}]
        set gap [expr {max([rule capm.space], $clear + $plate)}]
        set ystep [expr {$unit + $gap}]

        # even columns are drawn in mirror image
        set mirrored {}
        for {set c 0} {$c < $cols} {incr c} {
            lappend mirrored [expr {$c % 2 == 0}]
        }

        # left edges, dummies included; a channel holding two met3 groups keeps
        # both clear of either column's caps
        set paired [expr {2 * ($clear + $tracks) + $space}]
        set lefts 0
        for {set j 1} {$j < $cols + 2} {incr j} {
            set width $channel
            if {$j > 1 && $j <= $cols && ![lindex $mirrored $j-2] && [lindex $mirrored $j-1]} {
                set width $paired
            }
            lappend lefts [expr {[lindex $lefts end] + $unit + $width}]
        }
        set xend [expr {[lindex $lefts end] + $unit}]
        set yend [expr {($rows + 1) * $ystep + $unit}]

        # depth of a dummy's outer edge: via3 row, via2 row, met2 band
        set via3 [rule via3.size]
        set via2 [rule via2.size]
        set near [rule mimcap.via3.space]
        set far [expr {max($near + $via3 + [rule via2.space], [rule via2.mimcap.space])}]
        set m2enc [rule met2.via2.enc1]
        set outer3 [expr {max($far + $via2 + [rule met3.via2.enc], $near + $via3 + [rule met3.via3.enc1])}]
        set outer4 [expr {$near + $via3 + [rule met4.via3.enc]}]
        set band1 [expr {$far - $m2enc}]
        set band2 [expr {$far + $via2 + $m2enc}]

        # units
        set edges [dict create]
        for {set i 0} {$i < $rows + 2} {incr i} {
            for {set j 0} {$j < $cols + 2} {incr j} {
                set x1 [lindex $lefts $j]
                set y1 [expr {$i * $ystep}]
                set x2 [expr {$x1 + $unit}]
                set y2 [expr {$y1 + $unit}]
                set active [expr {$i > 0 && $i <= $rows && $j > 0 && $j <= $cols}]
                if {$active} {
                    rect metal3 [expr {$x1 - $plate}] [expr {$y1 - $plate}] [expr {$x2 + $plate}] [expr {$y2 + $plate}]
                    rect mimcap $x1 $y1 $x2 $y2
                    rect metal4 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
                    rect mimcc {*}[growby [list $x1 $y1 $x2 $y2] [lrepeat 4 -[rule mimcap.mimcc.enc]]]
                    dict set edges [expr {$i - 1}],[expr {$j - 1}] [list $x1 $y1 $x2 $y2]
                    continue
                }
                draw_mimdummy [list $x1 $y1 $x2 $y2] \
                    [list [expr {$j == 0}] [expr {$i == 0}] [expr {$j == $cols + 1}] [expr {$i == $rows + 1}]] \
                    $plate $inset $near $far $outer3 $outer4
            }
        }

        # tracks, staircased so that no unit's strap crosses another run's track
        set bottom [dict create]
        set top [dict create]
        for {set c 0} {$c < $cols} {incr c} {
            set column [lindex $runs $c]
            set count [llength $column]
            set outward [expr {[lindex $mirrored $c] ? -1 : 1}]
            set order 0
            foreach run $column {
                lassign $run owner first last
                lassign [dict get $edges $first,$c] - ylow
                lassign [dict get $edges $last,$c] left - right yhigh
                set bottomside [expr {$outward > 0 ? $right : $left}]
                set topside [expr {$outward > 0 ? $left : $right}]

                # bottom plates: lowest run nearest the column
                set inner [expr {$bottomside + $outward * ($clear + $order * $pitch)}]
                set outer [expr {$inner + $outward * $wire}]
                lassign [lsort -real [list $inner $outer]] tx1 tx2
                lassign [lsort -real [list $bottomside $outer]] strap1 strap2
                for {set r $first} {$r <= $last} {incr r} {
                    lassign [dict get $edges $r,$c] - uy1 - uy2
                    rect metal3 $strap1 [expr {$uy1 - $plate}] $strap2 [expr {$uy2 + $plate}]
                }
                dict lappend bottom $owner [list $tx1 $tx2 [expr {$yhigh + $plate}]]

                # top plates: highest run nearest the column
                set nearest [expr {$count - 1 - $order}]
                set inner [expr {$topside - $outward * ($space - $inset + $nearest * $pitch)}]
                set outer [expr {$inner - $outward * $wire}]
                lassign [lsort -real [list $inner $outer]] sx1 sx2
                lassign [lsort -real [list [expr {$topside + $outward * $inset}] $outer]] strap1 strap2
                for {set r $first} {$r <= $last} {incr r} {
                    lassign [dict get $edges $r,$c] - uy1 - uy2
                    rect metal4 $strap1 [expr {$uy1 + $inset}] $strap2 [expr {$uy2 - $inset}]
                }
                dict lappend top $owner [list $sx1 $sx2 [expr {$ylow + $inset}]]
                incr order
            }
        }

        # buses of one length for every capacitor: bottom plates on met2
        # below, top plates on met3 above, stacked in opposite orders so
        # that no capacitor has both its buses nearest the array
        set spans {}
        foreach tracks [list $bottom $top] {
            set xs {}
            dict for {owner entries} $tracks {
                foreach track $entries {
                    lappend xs {*}[lrange $track 0 1]
                }
            }
            lappend spans [expr {[tcl::mathfunc::min {*}$xs] - $wire}] [expr {[tcl::mathfunc::max {*}$xs] + $wire}]
        }
        lassign $spans bx1 bx2 tx1 tx2
        set below [expr {-$band2 - $space}]
        set above [expr {$yend + max($clear, $outer3 + $space)}]
        set ports {}
        for {set k 1} {$k <= $split} {incr k} {
            set suffix [expr {$split > 1 ? $k : ""}]
            set y2 [expr {$below - ($k - 1) * $pitch}]
            set low [list $bx1 [expr {$y2 - $wire}] $bx2 $y2]
            set y1 [expr {$above + ($split - $k) * $pitch}]
            set high [list $tx1 $y1 $tx2 [expr {$y1 + $wire}]]
            rect metal2 {*}$low
            rect metal3 {*}$high
            foreach track [dict get $bottom $k] {
                lassign $track x1 x2 ytop
                rect metal3 $x1 [lindex $low 1] $x2 $ytop
                rect via2 {*}[centred $x1 [lindex $low 1] $x2 $y2 $via2]
            }
            foreach track [dict get $top $k] {
                lassign $track x1 x2 ybottom
                rect metal4 $x1 $ybottom $x2 [lindex $high 3]
                rect via3 {*}[centred $x1 $y1 $x2 [lindex $high 3] $via3]
            }
            lappend ports [list TOP$suffix metal3 $high] [list BOT$suffix metal2 $low]
        }

        # dummies' met2 band, landed on the ring's left and right sides
        set width ${-ringwidth}
        set box [list [expr {-$band2}] [expr {[lindex $low 1] - $space}] \
                     [expr {$xend + $band2}] [expr {[lindex $high 3] + $space}]]
        set outer [draw_ring p $box $width]
        rect metal2 [expr {-$band2}] [expr {-$band2}] [expr {$xend + $band2}] [expr {-$band1}]
        rect metal2 [expr {-$band2}] [expr {$yend + $band1}] [expr {$xend + $band2}] [expr {$yend + $band2}]
        foreach {x1 x2} [list [expr {-$band2 - $width}] [expr {-$band1}] \
                             [expr {$xend + $band1}] [expr {$xend + $band2 + $width}]] {
            rect metal2 $x1 [expr {-$band2}] $x2 [expr {$yend + $band2}]
        }
        set via1 [rule via1.size]
        set half [expr {$width / 2.0}]
        lassign [span [expr {-$band2 + $half}] $via1] bottom
        lassign [span [expr {$yend + $band2 - $half}] $via1] - top
        foreach middle [list [expr {-$band2 - $half}] [expr {$xend + $band2 + $half}]] {
            lassign [span $middle $via1] x1 x2
            rect via1 $x1 $bottom $x2 $top
        }

        # ports in schematic order: TOP1 BOT1 TOP2 BOT2 ... B
        set index 1
        foreach port $ports {
            lassign $port net layer bus
            pin $net $layer $index {*}$bus
            incr index
        }
        lassign $outer ox1 oy1 ox2
        pin B metal1 $index $ox1 $oy1 $ox2 [lindex $box 1]
        return ${-name}
    }

    # dummy unit with both plates tied through via3 and via2 rows on its
    # outer sides (left bottom right top) to the met2 band
    proc draw_mimdummy {box sides plate inset near far outer3 outer4} {
        lassign $box x1 y1 x2 y2
        set grow3 {}
        set grow4 {}
        foreach outward $sides {
            lappend grow3 [expr {$outward ? $outer3 : $plate}]
            lappend grow4 [expr {$outward ? $outer4 : -$inset}]
        }
        rect metal3 {*}[growby $box $grow3]
        rect mimcap {*}$box
        rect metal4 {*}[growby $box $grow4]

        set via3 [rule via3.size]
        set via2 [rule via2.size]
        set enc [rule mimcap.mimcc.enc]
        lassign $sides left bottom right top
        foreach {depth size layer} [list $near $via3 via3 $far $via2 via2] {
            if {$left} {
                rect $layer [expr {$x1 - $depth - $size}] [expr {$y1 + $enc}] [expr {$x1 - $depth}] [expr {$y2 - $enc}]
            }
            if {$right} {
                rect $layer [expr {$x2 + $depth}] [expr {$y1 + $enc}] [expr {$x2 + $depth + $size}] [expr {$y2 - $enc}]
            }
            if {$bottom} {
                rect $layer [expr {$x1 + $enc}] [expr {$y1 - $depth - $size}] [expr {$x2 - $enc}] [expr {$y1 - $depth}]
            }
            if {$top} {
                rect $layer [expr {$x1 + $enc}] [expr {$y2 + $depth}] [expr {$x2 - $enc}] [expr {$y2 + $depth + $size}]
            }
        }
        rect mimcc {*}[growby $box [lrepeat 4 -$enc]]
    }

    # box grown by {left bottom right top}
    proc growby {box amounts} {
        lassign $box x1 y1 x2 y2
        lassign $amounts left bottom right top
        return [list [expr {$x1 - $left}] [expr {$y1 - $bottom}] [expr {$x2 + $right}] [expr {$y2 + $top}]]
    }

    # square contact of the given size in the middle of a box
    proc centred {x1 y1 x2 y2 size} {
        lassign [span [expr {($x1 + $x2) / 2.0}] $size] cx1 cx2
        lassign [span [expr {($y1 + $y2) / 2.0}] $size] cy1 cy2
        return [list $cx1 $cy1 $cx2 $cy2]
    }
}
