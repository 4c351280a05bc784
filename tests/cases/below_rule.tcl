lappend auto_path $::env(LIB)
package require drogue
set out $::env(OUT)

box values 0 0 1um 1um
puts "below_rule: micron [lindex [box values] 2]"

# transistors, through extraction
ext2spice lvs
foreach {name command} {
    short_mos   {drogue::mos -type n -w 2 -l 0.45 -nf 2}
    narrow_mos  {drogue::mos -type p -w 0.2 -l 0.5 -nf 1}
    short_tgate {drogue::tgate -wn 2 -wp 4 -l 0.45 -nf 2}
} {
    {*}$command -name $name
    load $name
    extract path $out
    extract all
    ext2spice -p $out -o [file join $out $name.spice]
    puts "below_rule: extracted $name"
}

# rings, as drawn
foreach {name command} {
    thin_ring_p {drogue::ring -kind p -box {0 0 2 2} -width 0.2}
    thin_ring_n {drogue::ring -kind n -box {0 0 2 2} -width 0.2}
} {
    {*}$command -name $name
    drogue::write [file join $out $name.mag]
    puts "below_rule: saved $name"
}
puts "below_rule: done"
quit -noprompt
