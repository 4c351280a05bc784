lappend auto_path $::env(LIB)
package require drogue

proc ports {cell} {
    load $cell
    set names {}
    for {set index [port first]} {$index >= 0} {set index [port $index next]} {
        lappend names [port $index name]
    }
    return $names
}

proc try {label command} {
    set failed [catch {uplevel #0 $command} message]
    puts "names $label: failed $failed"
    puts "message $label: [string map {\n { | }} $message]"
}

# a free name, then the same name again without and with -replace
try first {drogue::mos -type n -w 2 -l 0.5 -nf 2 -name dup}
try again {drogue::diffpair -type n -w 4 -l 1 -nf 2 -name dup}
puts "ports again: [ports dup]"
try replaced {drogue::diffpair -type n -w 4 -l 1 -nf 2 -name dup -replace 1}
puts "ports replaced: [ports dup]"

# a cell placed in a parent cannot be replaced, and is left as it was
try placed_first {drogue::mos -type n -w 2 -l 0.5 -nf 2 -name held}
cellname create parent
load parent
box values 0 0 0 0
getcell held
try placed_again {drogue::diffpair -type n -w 4 -l 1 -nf 2 -name held -replace 1}
load held
drogue::write [file join $::env(OUT) held.mag]

# leading zeros are decimal
foreach {label value} {ten 010 eight 08 half 00.5} {
    try zeros_$label "drogue::ring -kind p -box {0 0 $value $value} -width 0.3 -name zeros_$label"
    load zeros_$label
    select top cell
    puts "bbox zeros_$label: [select bbox]"
    select clear
}
foreach {label value} {ten 010 eight 08} {
    try width_$label "drogue::mos -type n -w $value -l 0.5 -nf 2 -ring 0 -name width_$label"
    drogue::write [file join $::env(OUT) width_$label.mag]
}
box values 0 0 1um 1um
puts "micron [lindex [box values] 2]"
puts "names: done"
quit -noprompt
