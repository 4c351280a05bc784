drc off

# The check only reads the layout; with locking on, a second Magic reading
# the same cell (make -j, signoff) would get it read-only and unnamed.
locking disable

namespace eval ring_lvs {
    variable cell ?
    variable findings {}
    variable micron 1

    proc report {text} {
        variable cell
        variable findings
        lappend findings $text
        puts "ring_lvs $cell: $text"
    }

    proc finish {} {
        variable cell
        variable findings
        if {[llength $findings]} {
            puts "ring_lvs $cell: mismatch"
            exit 1
        }
        puts "ring_lvs $cell: match"
        quit -noprompt
    }

    proc at {x y} {
        variable micron
        return [format "(%g, %g)" [expr {$x / double($micron)}] [expr {$y / double($micron)}]]
    }

    proc lines {path} {
        set file [open $path]
        set text [read $file]
        close $file
        return [split $text \n]
    }

    # extracted cell
    proc read_ext {path} {
        set result [dict create ports {} nodes {} aliases {} devices {} subcells {}]
        foreach line [lines $path] {
            if {$line eq ""} {
                continue
            }
            switch -regexp -matchvar match -- $line {
                {^timestamp [0-9]+$} -
                {^version \S+$} -
                {^tech \S+$} -
                {^style \S+$} -
                {^scale [0-9.]+ [0-9.]+ [0-9.]+$} -
                {^resistclasses( [0-9]+)*$} -
                {^parameters \S+( \S+=\S+)*$} -
                {^cap "[^"]+" "[^"]+" [-0-9.e]+$} {}
                {^port "([^"]+)" ([0-9]+) (-?[0-9]+ ){4}\S+$} {
                    dict lappend result ports [list [lindex $match 2] [lindex $match 1]]
                }
                {^(node|substrate) "([^"]+)" [-0-9.e]+ [-0-9.e]+ (-?[0-9]+) (-?[0-9]+) (\S+)( -?[0-9]+)*$} {
                    lassign $match - - name x y layer
                    dict lappend result nodes [list $name $x $y $layer]
                }
                {^equiv "([^"]+)" "([^"]+)"$} {
                    dict lappend result aliases [lrange $match 1 2]
                }
                {^device \S+ (\S+) (-?[0-9]+) (-?[0-9]+) } -
                {^fet (\S+) (-?[0-9]+) (-?[0-9]+) } {
                    dict lappend result devices [lrange $match 1 3]
                }
                {^use (\S+) (\S+) } {
                    dict lappend result subcells [lrange $match 1 2]
                }
                default {
                    error "unparsed line in [file tail $path]: $line"
                }
            }
        }
        return $result
    }

    # xschem netlist, by subcircuit
    proc read_netlist {path} {
        set subcircuits [dict create]
        set joined {}
        foreach line [lines $path] {
            if {[regexp {^\+(.*)$} $line - more]} {
                if {![llength $joined]} {
                    error "unparsed line in [file tail $path]: $line"
                }
                lset joined end "[lindex $joined end] $more"
                continue
            }
            lappend joined $line
        }

        set current {}
        foreach line $joined {
            set words [regexp -all -inline {\S+} $line]
            if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
                continue
            }
            set nets {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] < 0} {
                    lappend nets $word
                }
            }

            set entry {}
            switch -regexp -- [string tolower [lindex $words 0]]/[expr {$current ne {}}] {
                {^\.subckt/0$} {
                    if {![llength $nets]} {
                        error "unparsed line in [file tail $path]: $line"
                    }
                    set current [string tolower [lindex $nets 0]]
                    dict set subcircuits $current \
                        [dict create name [lindex $nets 0] ports [lrange $nets 1 end] body {}]
                }
                {^\.ends/1$} {
                    set current {}
                }
                {^\.end/0$} {}
                {^x[^/]*/1$} {
                    if {![llength $nets]} {
                        error "unparsed line in [file tail $path]: $line"
                    }
                    set entry [list call [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end]]
                }
                {^[mrcdq][^/]*/1$} {
                    set entry [list device [lindex $words 0]]
                }
                default {
                    error "unparsed line in [file tail $path]: $line"
                }
            }
            if {[llength $entry]} {
                set body [dict get $subcircuits $current body]
                dict set subcircuits $current body [linsert $body end $entry]
            }
        }
        if {$current ne {}} {
            error "[file tail $path] ends inside .subckt [dict get $subcircuits $current name]"
        }
        return $subcircuits
    }

    # devices of a subcircuit, through the subcircuits it calls
    proc devices {subcircuits key path {stack {}}} {
        lappend stack $key
        set found {}
        foreach entry [dict get $subcircuits $key body] {
            lassign $entry kind name nets callee
            if {$kind eq "device"} {
                lappend found "$path$name"
                continue
            }
            set inner [string tolower $callee]
            if {![dict exists $subcircuits $inner]} {
                lappend found "$path$name ($callee, not defined in the netlist)"
                continue
            }
            if {$inner in $stack} {
                error "subcircuit $callee calls itself"
            }
            set ports [dict get $subcircuits $inner ports]
            if {[llength $nets] != [llength $ports]} {
                report "schematic $path$name passes [llength $nets] nets to $callee, which has [llength $ports] ports"
            }
            lappend found {*}[devices $subcircuits $inner "$path$name/" $stack]
        }
        return $found
    }

    proc extract_into {folder cell} {
        file mkdir $folder
        extract path $folder
        extract all
        set path [file join $folder $cell.ext]
        if {![file exists $path]} {
            error "extraction wrote no [file tail $path]"
        }
        return $path
    }

    proc check {layout schematic scratch} {
        variable cell
        variable micron

        # kit extraction: ports and devices
        load $layout
        if {[cellname list self] ne $cell} {
            report "layout [file tail $layout] holds cell [cellname list self], not $cell"
            return
        }
        box values 0 0 1um 1um
        set micron [lindex [box values] 2]
        set kit [read_ext [extract_into [file join $scratch kit] $cell]]

        set layout_ports {}
        foreach port [lsort -integer -index 0 [dict get $kit ports]] {
            lappend layout_ports [lindex $port 1]
        }
        if {![llength $layout_ports]} {
            report "layout has no port"
        }
        foreach device [dict get $kit devices] {
            lassign $device name x y
            report "layout device $name at [at $x $y] um"
        }
        foreach subcell [dict get $kit subcells] {
            report "layout holds subcell [lindex $subcell 0], and the ring check reads flat cells only"
        }

        # Taps join through the substrate and the n-well in the kit's
        # extraction, which would hide a ring cut in two.  The second pass
        # extracts with the substrate statement taken out of a copy of the
        # tech file and the wells erased, so the ring holds together through
        # its own tap, li and metal only.
        set techfile [tech filename]
        set file [open $techfile]
        set text [read $file]
        close $file
        if {![regsub -all -line {^\s*substrate\s.*$} $text {} text]} {
            error "no substrate statement in $techfile"
        }
        set conductors [file join $scratch conductors.tech]
        set file [open $conductors w]
        puts -nonewline $file $text
        close $file

        cellname delete $cell
        tech load $conductors
        load $layout
        select top cell
        foreach layer {nwell pwell dnwell isosub} {
            erase $layer
        }
        select clear
        set own [read_ext [extract_into [file join $scratch conductors] $cell]]

        # one node, carrying the ports
        set names [dict create]
        foreach node [dict get $own nodes] {
            dict set names [lindex $node 0] [lindex $node 0]
        }
        foreach alias [dict get $own aliases] {
            lassign $alias first second
            foreach name [list $first $second] {
                if {![dict exists $names $name]} {
                    dict set names $name [expr {$name eq $first ? $second : $first}]
                }
            }
        }
        set ring {}
        foreach port $layout_ports {
            if {![dict exists $names $port]} {
                report "port $port is on no piece of the ring"
            } elseif {$ring eq {}} {
                set ring [dict get $names $port]
            } elseif {[dict get $names $port] ne $ring} {
                report "ports $port and [lindex $layout_ports 0] are on separate pieces"
            }
        }
        if {![llength [dict get $own nodes]]} {
            report "layout has no conductor"
        }
        foreach node [dict get $own nodes] {
            lassign $node name x y layer
            if {$name ne $ring && $name ni $layout_ports} {
                report "piece $name at [at $x $y] um on $layer is not joined to [join $layout_ports {, }]"
            }
        }

        # schematic
        set subcircuits [read_netlist $schematic]
        set key [string tolower $cell]
        if {![dict exists $subcircuits $key]} {
            report "schematic [file tail $schematic] has no .subckt $cell"
            return
        }
        set schematic_ports [dict get $subcircuits $key ports]
        if {$schematic_ports ne $layout_ports} {
            report "ports differ: layout [join $layout_ports { }], schematic [join $schematic_ports { }]"
        }
        foreach device [devices $subcircuits $key {}] {
            report "schematic device $device"
        }
    }

    proc main {} {
        variable cell
        variable findings
        if {[info exists ::env(CELL)] && $::env(CELL) ne ""} {
            set cell $::env(CELL)
        }
        foreach name {CELL LAYOUT SCHEMATIC} {
            if {![info exists ::env($name)] || $::env($name) eq ""} {
                report "$name is not set"
            } elseif {$name ne "CELL" && ![file readable $::env($name)]} {
                report "[string tolower $name] $::env($name) is missing"
            }
        }
        if {[llength $findings]} {
            return
        }

        set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
        set scratch [file join $base ring_lvs.[pid].$cell]
        file delete -force $scratch
        file mkdir $scratch
        set failed [catch {
            check [file normalize $::env(LAYOUT)] [file normalize $::env(SCHEMATIC)] $scratch
        } message]
        file delete -force $scratch
        if {$failed} {
            error $message
        }
    }
}

if {[catch ring_lvs::main message]} {
    ring_lvs::report "check failed: [lindex [split $message \n] 0]"
}
ring_lvs::finish
