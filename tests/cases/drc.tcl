drc off
locking disable
foreach path [glob -directory $::env(OUT) *.mag] {
    set name [file rootname [file tail $path]]
    load $path
    select top cell
    expand
    drc euclidean on
    drc style drc(full)
    box grow center 10um
    drc check
    drc catchup
    set count 0
    set whys {}
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        lappend whys $why
    }
    puts "drc: $name $count [join $whys { | }]"
}
puts "drc: done"
quit -noprompt
