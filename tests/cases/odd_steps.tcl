lappend auto_path $::env(LIB)
package require drogue
set out $::env(OUT)

box values 0 0 1um 1um
puts "odd_steps: micron [lindex [box values] 2]"

# every generator at a gate length and a ring width of an odd number of 5 nm steps
foreach {name command} {
    mos_n       {drogue::mos -type n -w 6.3 -l 0.845 -nf 3 -dummies 2 -ringwidth 0.395}
    mos_p       {drogue::mos -type p -w 6.3 -l 1.705 -nf 3 -dummies 1 -ringwidth 0.465}
    mos_n_bare  {drogue::mos -type n -w 0.425 -l 0.995 -nf 1 -dummies 1 -ring 0}
    mos_p_bare  {drogue::mos -type p -w 4.23 -l 1.705 -nf 2 -dummies 2 -ring 0 -ends d}
    mos_n_d     {drogue::mos -type n -w 8.4 -l 0.845 -nf 4 -dummies 1 -ringwidth 0.395 -ends d}
    mos_p_s     {drogue::mos -type p -w 8.4 -l 0.705 -nf 4 -dummies 2 -ringwidth 0.465 -ends s}
    tgate       {drogue::tgate -wn 4.2 -wp 8.4 -l 0.705 -nf 3 -dummies 2 -ringwidth 0.345}
    tgate_a     {drogue::tgate -wn 4.2 -wp 8.4 -l 0.845 -nf 2 -dummies 1 -ringwidth 0.395 -ends a}
    tgate_b     {drogue::tgate -wn 4.2 -wp 8.4 -l 0.845 -nf 2 -dummies 3 -ringwidth 0.395 -ends b}
    mirror_n_bare {drogue::mirror -style cc -type n -w 4.2 -l 0.845 -nf 6 -ratio 2 -dummies 1 -ring 0}
    diffpair_p_bare {drogue::diffpair -type p -w 8.4 -l 0.865 -nf 4 -dummies 2 -ring 0}
    mirror_n    {drogue::mirror -style inter -type n -w 4.2 -l 0.845 -nf 6 -ratio 2 -dummies 2 -ringwidth 0.465}
    mirror_p    {drogue::mirror -style cc -type p -w 4.2 -l 2.765 -nf 6 -ratio 1 -dummies 3 -ringwidth 0.395}
    diffpair_n  {drogue::diffpair -type n -w 8.4 -l 0.865 -nf 4 -dummies 2 -ringwidth 0.245}
    diffpair_p  {drogue::diffpair -type p -w 8.4 -l 3.265 -nf 4 -dummies 3 -ringwidth 1.245}
    ring_p      {drogue::ring -kind p -box {0 0 3.005 2.995} -width 0.395}
    ring_n      {drogue::ring -kind n -box {0 0 3.005 2.995} -width 0.465}
    mimarray    {drogue::mimarray -unit 4.005 -rows 2 -cols 2 -split 2 -ringwidth 0.395}
} {
    {*}$command -name $name
    drogue::write [file join $out $name.mag]
    puts "odd_steps: saved $name"
}
puts "odd_steps: done"
quit -noprompt
