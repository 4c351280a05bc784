namespace eval drogue {
    variable here [file dirname [file normalize [info script]]]
    variable origin {0 0 1}
}

# rule table
set drogue::ruletable [file join $drogue::here rules_5v0.tcl]
if {![file readable $drogue::ruletable]} {
    error "drogue: rule table $drogue::ruletable is missing"
}
source $drogue::ruletable

# every rule a generator reads must be in the table before a cell is started
foreach name {
    grid diff.tap.space li.licon.enc1 li.space li.width licon.diff.enc1
    licon.gate.space licon.poly.enc1 licon.poly.enc licon.size licon.space
    licon.tap.enc1 mcon.space met1.mcon.enc1 met1.mcon.enc met1.space
    nwell.ntap.enc nwell.pdiff.enc pc.diff.space pc.pdiff.space poly.endcap
    ptap.nwell.space ptap.pdiff.space via1.size met1.via1.enc1
    capm.space met3.mimcap.enc met3.mimcap.space mimcap.mimcc.enc
    mimcap.via3.space via2.mimcap.space met4.mimcc.enc met3.wide.space
    met4.wide.space via2.size via2.space met2.via2.enc1 met3.via2.enc
    via3.size met3.via3.enc1 met4.via3.enc
} {
    drogue::rule $name
}
unset name

namespace eval drogue {

    # keyword arguments
    # spec is a list of {option kind default}; a default of {} makes the
    # option required.  kinds: size (number > 0), count (integer >= 1),
    # whole (integer >= 0), flag (0 or 1), name, box (four numbers), and
    # one-of lists written as {a|b}.
    proc parse {caller spec arglist} {
        set result [dict create]
        set kinds [dict create]
        foreach entry $spec {
            lassign $entry option kind default
            dict set kinds $option $kind
            if {$default ne {}} {
                dict set result $option $default
            }
        }

        if {[llength $arglist] % 2} {
            set last [lindex $arglist end]
            if {[dict exists $kinds $last]} {
                error "$caller: $last needs a value"
            }
            error "$caller: arguments must be -option value pairs, got '$last' on its own"
        }

        foreach {option value} $arglist {
            if {![dict exists $kinds $option]} {
                error "$caller: unknown option '$option'"
            }
            dict set result $option [check $caller $option [dict get $kinds $option] $value]
        }

        foreach entry $spec {
            set option [lindex $entry 0]
            if {![dict exists $result $option]} {
                error "$caller: $option is required"
            }
        }
        return $result
    }

    # options the generators share, each generator taking those it draws
    variable shared {
        {-dummies whole 1}
        {-ring flag 1}
        {-ringwidth size 0.4}
        {-name name auto}
        {-replace flag 0}
    }

    # a generator's own spec followed by the shared options named, or by all
    # of them
    proc spec {own args} {
        variable shared
        foreach entry $shared {
            if {![llength $args] || [lindex $entry 0] in $args} {
                lappend own $entry
            }
        }
        return $own
    }

    proc check {caller option kind value} {
        switch -glob -- $kind {
            size {
                if {![decimal $value]} {
                    error "$caller: $option must be a number in microns, got '$value'"
                }
                set value [plain $value]
                if {$value <= 0} {
                    error "$caller: $option must be greater than zero, got '$value'"
                }
                ongrid $caller $option $value
                return [expr {double($value)}]
            }
            count - whole {
                if {![regexp {^[+-]?(0|[1-9][0-9]*)$} $value]} {
                    error "$caller: $option must be a whole number, got '$value'"
                }
                scan $value %d value
                set least [expr {$kind eq "count" ? 1 : 0}]
                if {$value < $least} {
                    error "$caller: $option must be at least $least, got '$value'"
                }
                return [expr {int($value)}]
            }
            flag {
                if {$value ni {0 1}} {
                    error "$caller: $option must be 0 or 1, got '$value'"
                }
                return $value
            }
            name {
                if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
                    error "$caller: $option must be a cell or net name, got '$value'"
                }
                return $value
            }
            box {
                if {[llength $value] != 4} {
                    error "$caller: $option must be four numbers {x1 y1 x2 y2}, got '$value'"
                }
                set numbers {}
                foreach number $value {
                    if {![decimal $number]} {
                        error "$caller: $option must be four numbers {x1 y1 x2 y2}, got '$value'"
                    }
                    set number [plain $number]
                    ongrid $caller $option $number
                    lappend numbers $number
                }
                lassign $numbers x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    error "$caller: $option must have x2 > x1 and y2 > y1, got '$value'"
                }
                return $numbers
            }
            *|* {
                set choices [split $kind |]
                if {$value ni $choices} {
                    error "$caller: $option must be one of [join $choices {, }], got '$value'"
                }
                return $value
            }
            default {
                error "$caller: internal error, unknown kind '$kind' for $option"
            }
        }
    }

    # plain decimal numbers only: Tcl would read 010 as octal, 0x4 as hex
    # and take Inf and NaN
    proc decimal {value} {
        return [regexp {^[+-]?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]
    }

    # a decimal as a double, so that leading zeros do not make it octal
    proc plain {value} {
        scan $value %f number
        return [expr {double($number)}]
    }

    # Magic draws on the 5 nm grid, so an off-grid size is refused rather
    # than snapped edge by edge
    proc ongrid {caller option value} {
        set grid [rule grid]
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$caller: $option must be a multiple of $grid um, got '$value'"
        }
    }

    # number formatting for cell names: 0.5 -> 0p5
    proc tag {value} {
        set text [format %g $value]
        return [string map {. p - m} $text]
    }

    proc snap {value} {
        set grid [rule grid]
        return [expr {round($value / $grid) * $grid}]
    }

    # A piece of the given size centred on middle, as {low high}.  The low
    # edge is snapped down before the size is added, because a centre on a
    # half step would otherwise have both edges rounded on their own and
    # the piece come out one step too narrow or too wide.
    proc span {middle size} {
        set grid [rule grid]
        set low [expr {floor(($middle - $size / 2.0) / $grid + 1e-6) * $grid}]
        return [list $low [expr {$low + $size}]]
    }

    proc grow {box amount} {
        lassign $box x1 y1 x2 y2
        return [list [expr {$x1 - $amount}] [expr {$y1 - $amount}] \
                     [expr {$x2 + $amount}] [expr {$y2 + $amount}]]
    }

    proc ceiling {value} {
        set grid [rule grid]
        return [expr {ceil($value / $grid - 1e-6) * $grid}]
    }

    # drawing transform: origin x, origin y, y direction (1 or -1)
    proc place {x y {ydir 1}} {
        variable origin
        set origin [list $x $y $ydir]
    }

    proc corners {x1 y1 x2 y2} {
        variable origin
        lassign $origin ox oy ydir
        set ax [snap [expr {$ox + $x1}]]
        set bx [snap [expr {$ox + $x2}]]
        set ay [snap [expr {$oy + $ydir * $y1}]]
        set by [snap [expr {$oy + $ydir * $y2}]]
        if {$ay > $by} {
            lassign [list $by $ay] ay by
        }
        return [list $ax $ay $bx $by]
    }

    proc setbox {x1 y1 x2 y2} {
        lassign [corners $x1 $y1 $x2 $y2] ax ay bx by
        box values ${ax}um ${ay}um ${bx}um ${by}um
    }

    proc rect {layer x1 y1 x2 y2} {
        setbox $x1 $y1 $x2 $y2
        paint $layer
    }

    # port label on metal, numbered in schematic order
    proc pin {name layer index x1 y1 x2 y2} {
        setbox $x1 $y1 $x2 $y2
        label $name c $layer
        port make $index
    }

    # A name in use is refused unless the call asks for replacement, and a
    # cell that Magic will not delete (it is placed in another cell) is
    # never drawn over.
    proc newcell {caller name {replace 0}} {
        if {[lsearch -exact [cellname list allcells] $name] >= 0} {
            if {!$replace} {
                error "$caller: -name $name is in use; give -replace 1 to draw it anew"
            }
            if {[llength [cellname list parents $name]]} {
                error "$caller: -name $name is placed in another cell and cannot be replaced"
            }
            cellname delete $name
            if {[lsearch -exact [cellname list allcells] $name] >= 0} {
                error "$caller: -name $name is placed in another cell and cannot be replaced"
            }
        }
        variable hints
        unset -nocomplain hints($name)
        cellname create $name
        load $name -silent
        return $name
    }

    # Thick-oxide areas narrower than 0.84 um are widened by Magic's GDS
    # output around their centre, which puts their edges on a half step
    # where the width is an odd number of steps (x.1b).  The box given here
    # is written as HVI outright, on the grid.
    proc hvi {x1 y1 x2 y2} {
        variable hints
        set cell [cellname list self]
        lappend hints($cell) {*}[corners $x1 $y1 $x2 $y2]
        property MASKHINTS_HVI [join [lmap value $hints($cell) {format %.3fum $value}]]
    }

    # How far the HVI that Magic writes reaches beyond a thick-oxide piece
    # of the given width: the kit's GDS style grows thick oxide by 0.185 um
    # and widens a piece narrower than 0.84 um to that width.
    proc hvi_reach {width} {
        return [expr {max(0.185, [ceiling [expr {(0.84 - $width) / 2.0}]])}]
    }

    # internal units per micron
    proc internal {} {
        set saved [box values]
        box values 0 0 1um 1um
        set micron [lindex [box values] 2]
        box values {*}$saved
        return $micron
    }

    # Saves the cell in the edit window to path (.mag added).  Magic 8.3's
    # own save writes a mask hint set by the property command as an empty
    # string, so the hints are written into the file again here.
    proc write {path} {
        variable hints
        set cell [cellname list self]
        if {[file extension $path] ne ".mag"} {
            append path .mag
        }
        magic::save $path
        if {![info exists hints($cell)]} {
            return $path
        }
        set file [open $path]
        set text [read $file]
        close $file
        set micron [internal]
        set values [lmap value $hints($cell) {expr {int(round($value * $micron))}}]
        set line "string MASKHINTS_HVI [join $values]"
        if {[regsub -line {^string MASKHINTS_HVI.*$} $text $line text]} {
        } elseif {[regsub -line {^<< properties >>$} $text "&\n$line" text]} {
        } elseif {![regsub -line {^<< end >>$} $text "<< properties >>\n$line\n&" text]} {
            error "drogue::write: $path has no end line"
        }
        set file [open $path w]
        puts -nonewline $file $text
        close $file
        return $path
    }

    proc mvtype {kind what} {
        set table {
            n {diff mvndiff diffc mvndiffc}
            p {diff mvpdiff diffc mvpdiffc}
        }
        return [dict get [dict get $table $kind] $what]
    }

    # tap of a ring: p+ in the substrate or n+ in an n-well
    proc taptype {kind what} {
        set table {
            p {tap mvpsubdiff tapc mvpsubdiffcont}
            n {tap mvnsubdiff tapc mvnsubdiffcont}
        }
        return [dict get [dict get $table $kind] $what]
    }
}

source [file join $drogue::here ring.tcl]
source [file join $drogue::here mos.tcl]
source [file join $drogue::here tgate.tcl]
source [file join $drogue::here row.tcl]
source [file join $drogue::here mirror.tcl]
source [file join $drogue::here diffpair.tcl]
source [file join $drogue::here mimarray.tcl]

package provide drogue 0.1
