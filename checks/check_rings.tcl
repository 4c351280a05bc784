namespace eval check_rings {
    variable cell ?
    variable failures 0
    variable checked 0
    variable micron 1
    variable layers [dict create]

    # Every fet type of the kit is listed, not only the 5 V ones, so that a
    # stray core device is judged rather than passed over.
    variable kinds {
        nmos {ring p types {nmos scnmos npd npass nnmos mvnmos mvnnmos mvnmosesd nmoslvt nsonos}}
        pmos {ring n types {pmos scpmos scpmoshvt ppu mvpmos mvpmosesd pmoslvt pmosmvt pmoshvt}}
        mim {ring p types {mimcap mimcapcontact mimcap2 mimcap2contact}}
    }
    variable taps {
        p {mvpsubdiff mvpsubdiffcont}
        n {mvnsubdiff mvnsubdiffcont}
    }
    variable ringnames {p p+ n n+}

    # .mag reading

    proc lines {path} {
        set file [open $path]
        set text [read $file]
        close $file
        set result [split $text \n]
        if {[lindex $result end] eq ""} {
            set result [lrange $result 0 end-1]
        }
        return $result
    }

    # Magic skips the paint of a layer it does not know and loads the rest
    # without an error, so every section name is looked up in the tech
    proc known {layer} {
        variable layers
        if {![dict exists $layers $layer]} {
            set found [expr {![catch {tech layers $layer} names] && [llength $names]}]
            dict set layers $layer $found
        }
        return [dict get $layers $layer]
    }

    # paint of a .mag file, by layer, and its magscale
    proc read_mag {path} {
        set paint [dict create]
        set scale {1 1}
        set section {}
        set name [file tail $path]
        foreach line [lines $path] {
            if {$section eq "end"} {
                error "unparsed line in $name after << end >>: $line"
            }
            set context [expr {$section in {{} labels properties use} ? $section : "paint"}]
            switch -regexp -matchvar match -- $context/$line {
                {^/magic$} -
                {^[a-z]*/timestamp [0-9]+$} -
                {^labels/rlabel \S+( s)?( -?[0-9]+){4} [0-9]+ \S.*$} -
                {^labels/flabel \S+( s)?( -?[0-9]+){4} [0-9]+ \S+ [0-9]+ -?[0-9]+ -?[0-9]+ -?[0-9]+ \S.*$} -
                {^labels/port [0-9]+ [nsewc]+( \S+)*$} -
                {^properties/string \S+( .*)?$} -
                {^use/transform( -?[0-9]+){6}$} -
                {^use/box( -?[0-9]+){4}$} -
                {^use/array( -?[0-9]+){6}$} {}
                {^/magscale ([1-9][0-9]*) ([1-9][0-9]*)$} {
                    set scale [lrange $match 1 2]
                }
                {^/tech (\S+)$} {
                    if {[lindex $match 1] ne [tech name]} {
                        error "$name is drawn in technology [lindex $match 1], not [tech name]"
                    }
                }
                {^[a-z]*/<< (\S+) >>$} {
                    set section [lindex $match 1]
                    if {$section ni {end labels properties checkpaint error_p error_s error_ps}
                        && ![known $section]} {
                        error "unknown layer $section in $name"
                    }
                }
                {^[a-z]*/use \S+ +\S+( \S+)?$} {
                    set section use
                }
                {^paint/rect (-?[0-9]+) (-?[0-9]+) (-?[0-9]+) (-?[0-9]+)$} {
                    lassign [lrange $match 1 4] x1 y1 x2 y2
                    if {$x2 <= $x1 || $y2 <= $y1} {
                        error "empty rect in $name: $line"
                    }
                    dict lappend paint $section [list $x1 $y1 $x2 $y2]
                }
                default {
                    error "unparsed line in $name: $line"
                }
            }
        }
        if {$section ne "end"} {
            error "$name has no << end >> line"
        }
        return [list $scale $paint]
    }

    # flat paint and its devices

    proc rects {paint layers} {
        set result {}
        foreach layer $layers {
            if {[dict exists $paint $layer]} {
                lappend result {*}[dict get $paint $layer]
            }
        }
        return $result
    }

    # The current cell is flattened into a new cell, which is saved to the
    # scratch folder and read back in internal units; the current cell
    # stays loaded.  Magic saves in lambda when every edge allows it, so
    # the file's magscale is applied.
    proc flat_paint {name scratch} {
        set current [cellname list self]
        flatten -nolabels $name
        load $name
        set path [file join $scratch $name.mag]
        save $path
        load $current

        lassign [read_mag $path] scale paint
        box values 0 0 1 1
        set factor [expr {[lindex [box values] 2] * [lindex $scale 0] / double([lindex $scale 1])}]
        if {$factor != round($factor)} {
            error "$name.mag is saved at magscale $scale, off the internal grid"
        }
        set factor [expr {round($factor)}]
        dict for {layer boxes} $paint {
            dict set paint $layer [lmap box $boxes {
                lmap value $box {expr {$value * $factor}}
            }]
        }
        return $paint
    }

    # rectangles sharing an edge, or overlapping, are one device;
    # rectangles that meet at a corner only are not
    proc touch {a b} {
        lassign $a ax1 ay1 ax2 ay2
        lassign $b bx1 by1 bx2 by2
        set overlapx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
        set overlapy [expr {min($ay2, $by2) - max($ay1, $by1)}]
        return [expr {$overlapx >= 0 && $overlapy >= 0 && ($overlapx > 0 || $overlapy > 0)}]
    }

    proc root {parentsName index} {
        upvar $parentsName parents
        while {[lindex $parents $index] != $index} {
            set index [lindex $parents $index]
        }
        return $index
    }

    proc regions {boxes} {
        set count [llength $boxes]
        set parents {}
        for {set i 0} {$i < $count} {incr i} {
            lappend parents $i
        }
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                if {[touch [lindex $boxes $i] [lindex $boxes $j]]} {
                    lset parents [root parents $j] [root parents $i]
                }
            }
        }
        set groups [dict create]
        for {set i 0} {$i < $count} {incr i} {
            dict lappend groups [root parents $i] [lindex $boxes $i]
        }
        set result {}
        dict for {key members} $groups {
            lappend result [bounds $members]
        }
        return [lsort -integer -index 1 [lsort -integer -index 0 $result]]
    }

    proc bounds {boxes} {
        set x1 [lindex $boxes 0 0]
        set y1 [lindex $boxes 0 1]
        set x2 [lindex $boxes 0 2]
        set y2 [lindex $boxes 0 3]
        foreach box $boxes {
            set x1 [expr {min($x1, [lindex $box 0])}]
            set y1 [expr {min($y1, [lindex $box 1])}]
            set x2 [expr {max($x2, [lindex $box 2])}]
            set y2 [expr {max($y2, [lindex $box 3])}]
        }
        return [list $x1 $y1 $x2 $y2]
    }

    # devices of a flattened part: {kind box} per connected region
    proc devices {paint} {
        variable kinds
        set result {}
        dict for {kind entry} $kinds {
            foreach box [regions [rects $paint [dict get $entry types]]] {
                lappend result [list $kind $box]
            }
        }
        return $result
    }

    # Each instance is flattened on its own, with the other instances
    # deleted and the top paint erased, so that its devices are known by
    # name; flush reverts the copy in memory after each part.
    proc parts {instances scratch} {
        variable cell
        select top cell
        set whole [lmap value [select bbox] {string cat $value i}]
        select clear
        set result {}
        foreach part [list {} {*}$instances] {
            foreach instance $instances {
                if {$instance ne $part} {
                    select cell $instance
                    delete
                }
            }
            if {$part ne {}} {
                box values {*}$whole
                erase *
            }
            select clear
            set paint [flat_paint check_rings_part[llength $result] $scratch]
            lappend result [list $part [devices $paint]]
            flush $cell
        }
        return $result
    }

    # flood fill

    # compressed grid over every edge of interest, with one cell of margin
    # all round for the fill to start from
    proc grid {boxes} {
        set xs {}
        set ys {}
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
        set xs [lsort -integer -unique $xs]
        set ys [lsort -integer -unique $ys]
        set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
        set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
        set xindex [dict create]
        set yindex [dict create]
        set i 0
        foreach x $xs {
            dict set xindex $x $i
            incr i
        }
        set j 0
        foreach y $ys {
            dict set yindex $y $j
            incr j
        }
        return [dict create width [expr {[llength $xs] - 1}] height [expr {[llength $ys] - 1}] \
            xindex $xindex yindex $yindex]
    }

    # grid cells under a box, as {i1 j1 i2 j2}, upper bounds excluded
    proc span {grid box} {
        lassign $box x1 y1 x2 y2
        return [list [dict get $grid xindex $x1] [dict get $grid yindex $y1] \
                     [dict get $grid xindex $x2] [dict get $grid yindex $y2]]
    }

    proc cover {grid boxes} {
        set width [dict get $grid width]
        set cells [lrepeat [expr {$width * [dict get $grid height]}] 0]
        foreach box $boxes {
            lassign [span $grid $box] i1 j1 i2 j2
            for {set j $j1} {$j < $j2} {incr j} {
                for {set i $i1} {$i < $i2} {incr i} {
                    lset cells [expr {$j * $width + $i}] 1
                }
            }
        }
        return $cells
    }

    # The fill steps to all eight neighbours.  Tap cells join along edges
    # only, so two tap pieces that meet at a corner point leave a diagonal
    # step open and the fill leaks through it; a four-neighbour fill would
    # take that corner as sealed and pass the ring.
    proc fill {grid blocked} {
        set width [dict get $grid width]
        set height [dict get $grid height]
        set reached [lrepeat [expr {$width * $height}] 0]
        lset reached 0 1
        set queue [list 0 0]
        set head 0
        while {$head < [llength $queue]} {
            set i [lindex $queue $head]
            set j [lindex $queue [expr {$head + 1}]]
            incr head 2
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $width || $nj >= $height} {
                    continue
                }
                set index [expr {$nj * $width + $ni}]
                if {[lindex $reached $index] || [lindex $blocked $index]} {
                    continue
                }
                lset reached $index 1
                lappend queue $ni $nj
            }
        }
        return $reached
    }

    proc enclosed {grid reached box} {
        set width [dict get $grid width]
        lassign [span $grid $box] i1 j1 i2 j2
        for {set j $j1} {$j < $j2} {incr j} {
            for {set i $i1} {$i < $i2} {incr i} {
                if {[lindex $reached [expr {$j * $width + $i}]]} {
                    return 0
                }
            }
        }
        return 1
    }

    # cells the fill reaches from outside, for each kind of ring; n+ tap
    # counts only inside the n-well, p+ tap only outside it
    proc reach {paint boxes} {
        variable taps
        set ptaps [rects $paint [dict get $taps p]]
        set ntaps [rects $paint [dict get $taps n]]
        set wells [rects $paint nwell]
        set grid [grid [list {*}$ptaps {*}$ntaps {*}$wells {*}$boxes]]

        set well [cover $grid $wells]
        set pblocked {}
        set nblocked {}
        foreach p [cover $grid $ptaps] n [cover $grid $ntaps] w $well {
            lappend pblocked [expr {$p && !$w}]
            lappend nblocked [expr {$n && $w}]
        }
        return [list $grid [dict create p [fill $grid $pblocked] n [fill $grid $nblocked]]]
    }

    # findings

    proc say {text} {
        variable cell
        puts "check_rings $cell: $text"
    }

    proc fail {text} {
        variable failures
        incr failures
        say $text
    }

    proc um {box} {
        variable micron
        set values {}
        foreach value $box {
            lappend values [format %g [expr {$value / double($micron)}]]
        }
        return "([join $values { }]) um"
    }

    proc article {name} {
        return [expr {[string index $name 0] eq "n" ? "an $name" : "a $name"}]
    }

    proc judge {label ring box grid reached} {
        variable checked
        variable ringnames
        incr checked
        set other [expr {$ring eq "p" ? "n" : "p"}]
        set name [dict get $ringnames $ring]
        set othername [dict get $ringnames $other]
        set text "$label at [um $box]"
        if {[enclosed $grid [dict get $reached $ring] $box]} {
            say "$text: enclosed by $name ring"
        } elseif {[enclosed $grid [dict get $reached $other] $box]} {
            fail "$text: WRONG KIND, enclosed only by [article $othername] ring"
        } else {
            fail "$text: OPEN, not enclosed by [article $name] ring"
        }
    }

    # the check

    # The layout is loaded from a copy, with its subcells found beside the
    # original.  Returns 0 if the file holds another cell.
    proc load_copy {layout scratch} {
        variable cell
        set input [file join $scratch input]
        file mkdir $input
        set copy [file join $input [file tail $layout]]
        file copy $layout $copy
        read_mag $copy
        addpath [file dirname $layout]
        load $copy
        if {[cellname list self] ne $cell} {
            fail "layout [file tail $layout] holds cell [cellname list self], not $cell"
            return 0
        }
        return 1
    }

    # instances of the loaded cell and the cell each places; an array is
    # listed by its first element, as name\[0,0\]
    proc instances {} {
        variable cell
        set names [lsort -unique [lmap instance [cellname list childinst $cell] {
            regsub {\\?\[.*$} $instance {}
        }]]
        set definitions [dict create]
        foreach name $names {
            select cell $name
            dict set definitions $name [instance list celldef]
        }
        select clear
        return $definitions
    }

    # every subcell that went into the flat copy was read whole
    proc read_subcells {} {
        variable cell
        foreach name [cellname list allcells] {
            if {$name in [list (UNNAMED) check_rings_flat $cell]} {
                continue
            }
            if {"available" ni [cellname flags $name]} {
                error "subcell $name could not be read"
            }
            set path [cellname list filepath $name]
            if {[file extension $path] ne ".mag"} {
                append path .mag
            }
            read_mag $path
        }
    }

    # an instance whose devices all need one kind of ring is judged as a
    # whole as well as device by device
    proc judge_parts {parts definitions grid reached} {
        variable kinds
        foreach part $parts {
            lassign $part instance found
            set prefix {}
            if {$instance ne {}} {
                set name "instance $instance ([dict get $definitions $instance])"
                set prefix "$name: "
                set rings [lsort -unique [lmap device $found {
                    dict get $kinds [lindex $device 0] ring
                }]]
                switch -- [llength $rings] {
                    0 {
                        say "$name holds no device"
                    }
                    1 {
                        set box [bounds [lmap device $found {lindex $device 1}]]
                        judge "$name, its devices" [lindex $rings 0] $box $grid $reached
                    }
                    default {
                        say "$name holds devices for both rings, so they are judged one by one"
                    }
                }
            }
            foreach device $found {
                lassign $device kind box
                judge $prefix$kind [dict get $kinds $kind ring] $box $grid $reached
            }
        }
    }

    proc check {layout scratch} {
        variable micron
        if {![load_copy $layout $scratch]} {
            return
        }
        set definitions [instances]
        set full [flat_paint check_rings_flat $scratch]
        box values 0 0 1um 1um
        set micron [lindex [box values] 2]
        read_subcells

        if {[dict size $definitions]} {
            set parts [parts [dict keys $definitions] $scratch]
        } else {
            set parts [list [list {} [devices $full]]]
        }
        set boxes {}
        foreach part $parts {
            foreach device [lindex $part 1] {
                lappend boxes [lindex $device 1]
            }
        }
        if {![llength $boxes]} {
            return
        }
        lassign [reach $full $boxes] grid reached
        judge_parts $parts $definitions $grid $reached
    }

    # start-up and exit

    # The check only reads the layout; with locking on, a second Magic reading
    # the same cell (make -j, signoff) would get it read-only and unnamed.
    proc start {} {
        drc off
        locking disable
    }

    # the layout file from the environment, or nothing after a finding
    proc inputs {} {
        variable cell
        variable failures
        if {[info exists ::env(CELL)] && $::env(CELL) ne ""} {
            set cell $::env(CELL)
        }
        foreach name {CELL LAYOUT} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                fail "$name is not set"
            }
        }
        if {$failures} {
            return {}
        }
        set layout [file normalize $::env(LAYOUT)]
        if {![file readable $layout]} {
            fail "layout $::env(LAYOUT) is missing"
            return {}
        }
        return $layout
    }

    # the check in a scratch folder of its own
    proc run {layout} {
        variable cell
        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base check_rings.[pid].$cell]
        file delete -force $scratch
        file mkdir $scratch
        try {
            check $layout $scratch
        } finally {
            file delete -force $scratch
        }
    }

    # verdict: pass exits 0, fail exits 1
    proc finish {} {
        variable failures
        variable checked
        if {!$failures && !$checked} {
            fail "no nmos, pmos or MiM device found, so nothing was checked"
        }
        if {$failures} {
            say fail
            exit 1
        }
        say pass
        quit -noprompt
    }

    proc main {} {
        start
        if {[catch {
            set layout [inputs]
            if {$layout ne {}} {
                run $layout
            }
        } message]} {
            fail "check failed: [lindex [split $message \n] 0]"
        }
        finish
    }
}

check_rings::main
