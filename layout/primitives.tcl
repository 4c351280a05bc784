set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require drogue

set out [file join $root build mag]
file mkdir $out

set cells {
    mos_n_s   {drogue::mos -type n -w 2 -l 0.5 -nf 2}
    mos_n_m   {drogue::mos -type n -w 8 -l 1 -nf 4}
    mos_n_l   {drogue::mos -type n -w 32 -l 2 -nf 8}
    mos_p_s   {drogue::mos -type p -w 2 -l 0.5 -nf 2}
    mos_p_m   {drogue::mos -type p -w 8 -l 1 -nf 4}
    mos_p_l   {drogue::mos -type p -w 32 -l 2 -nf 8}
    mos_n_m_d {drogue::mos -type n -w 8 -l 1 -nf 4 -ends d}
    tgate_s   {drogue::tgate -wn 2 -wp 4 -l 0.5 -nf 2}
    tgate_m   {drogue::tgate -wn 20 -wp 40 -l 0.7 -nf 4}
    tgate_l   {drogue::tgate -wn 75 -wp 150 -l 0.5 -nf 15}
    tgate_m_b {drogue::tgate -wn 20 -wp 40 -l 0.7 -nf 4 -ends b}
    mirror_inter_n_s  {drogue::mirror -style inter -type n -w 2 -l 1 -nf 2 -ratio 1}
    mirror_inter_n_m  {drogue::mirror -style inter -type n -w 8 -l 2 -nf 4 -ratio 2}
    mirror_inter_n_l  {drogue::mirror -style inter -type n -w 24 -l 4 -nf 6 -ratio 4}
    mirror_cc_n_s     {drogue::mirror -style cc -type n -w 4 -l 1 -nf 4 -ratio 1}
    mirror_cc_n_m     {drogue::mirror -style cc -type n -w 8 -l 2 -nf 4 -ratio 2}
    mirror_cc_n_l     {drogue::mirror -style cc -type n -w 16 -l 4 -nf 8 -ratio 1}
    diffpair_cc_n_s   {drogue::diffpair -type n -w 4 -l 2 -nf 4}
    diffpair_cc_n_m   {drogue::diffpair -type n -w 16 -l 1 -nf 8}
    diffpair_cc_n_l   {drogue::diffpair -type n -w 64 -l 0.5 -nf 16}
    mirror_inter_p_s  {drogue::mirror -style inter -type p -w 2 -l 1 -nf 2 -ratio 1}
    mirror_inter_p_m  {drogue::mirror -style inter -type p -w 8 -l 2 -nf 4 -ratio 2}
    mirror_inter_p_l  {drogue::mirror -style inter -type p -w 24 -l 4 -nf 6 -ratio 4}
    mirror_cc_p_s     {drogue::mirror -style cc -type p -w 4 -l 1 -nf 4 -ratio 1}
    mirror_cc_p_m     {drogue::mirror -style cc -type p -w 8 -l 2 -nf 4 -ratio 2}
    mirror_cc_p_l     {drogue::mirror -style cc -type p -w 16 -l 4 -nf 8 -ratio 1}
    diffpair_cc_p_s   {drogue::diffpair -type p -w 4 -l 2 -nf 4}
    diffpair_cc_p_m   {drogue::diffpair -type p -w 16 -l 1 -nf 8}
    diffpair_cc_p_l   {drogue::diffpair -type p -w 64 -l 0.5 -nf 16}
    ring_p_s  {drogue::ring -kind p -box {0 0 2 2} -width 0.3}
    ring_p_m  {drogue::ring -kind p -box {0 0 6 4} -width 0.5}
    ring_p_l  {drogue::ring -kind p -box {0 0 20 10} -width 1}
    ring_n_s  {drogue::ring -kind n -box {0 0 2 2} -width 0.3}
    ring_n_m  {drogue::ring -kind n -box {0 0 6 4} -width 0.5}
    ring_n_l  {drogue::ring -kind n -box {0 0 20 10} -width 1}
    mimarray_s  {drogue::mimarray -unit 4 -rows 2 -cols 2 -split 1}
    mimarray_m  {drogue::mimarray -unit 6 -rows 2 -cols 4 -split 2}
    mimarray_l  {drogue::mimarray -unit 7.9 -rows 4 -cols 4 -split 2}
}

# legal calls that once drew unclean cells, kept as signed-off cells
set file [open [file join $root tests cases legal_calls.tcl]]
set cells [dict merge $cells [read $file]]
close $file

if {[info exists ::env(CELLS)] && $::env(CELLS) ne ""} {
    set wanted $::env(CELLS)
} else {
    set wanted [dict keys $cells]
}

foreach cell $wanted {
    if {![dict exists $cells $cell]} {
        puts stderr "layout: no cell named $cell"
        exit 1
    }
    if {[catch {{*}[dict get $cells $cell] -name $cell} message]} {
        puts stderr "layout: $cell: $message"
        exit 1
    }
    drogue::write [file join $out $cell.mag]
    puts "layout: wrote $cell"
}
quit -noprompt
