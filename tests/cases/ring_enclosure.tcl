lappend auto_path $::env(LIB)
package require drogue
set out $::env(OUT)

box values 0 0 1um 1um
set micron [lindex [box values] 2]

proc extent {} {
    select top cell
    set box [lmap value [select bbox] {expr {$value / double($::micron)}}]
    select clear
    return $box
}

proc write {name} {
    drogue::write [file join $::out $name.mag]
    puts "cases: wrote $name"
}

# devices with no ring, or a ring of the other kind
drogue::mos -type n -w 2 -l 0.5 -nf 2 -ring 0 -name nmos_bare
write nmos_bare

drogue::mos -type n -w 2 -l 0.5 -nf 2 -ring 0 -name nmos_in_n_ring
drogue::place 0 0
drogue::draw_ring n [drogue::grow [extent] [drogue::ring_clearance]] 0.4
write nmos_in_n_ring

# The p+ ring is kept clear of the pfet's n-well, which the generator paints
# around the diffusion when it draws no ring of its own.
drogue::mos -type p -w 2 -l 0.5 -nf 2 -ring 0 -name pmos_in_p_ring
drogue::place 0 0
drogue::draw_ring p [drogue::grow [extent] [drogue::rule ptap.nwell.space]] 0.4
write pmos_in_p_ring

# capacitors
drogue::newcell test mim_in_p_ring 1
drogue::place 0 0
drogue::rect mimcap 0 0 4 4
drogue::draw_ring p {-1 -1 5 5} 0.4
write mim_in_p_ring

drogue::newcell test mim_bare 1
drogue::place 0 0
drogue::rect mimcap 0 0 4 4
write mim_bare

# subcells
drogue::mos -type n -w 2 -l 0.5 -nf 2 -name ringed_n
write ringed_n
drogue::mos -type p -w 2 -l 0.5 -nf 2 -name ringed_p
write ringed_p
drogue::tgate -wn 2 -wp 4 -l 0.5 -nf 2 -name ringed_tgate
write ringed_tgate

drogue::newcell test ringed_instances 1
foreach {cell x} {ringed_n 0 ringed_p 10 ringed_tgate 20} {
    box values ${x}um 0 ${x}um 0
    getcell $cell
}
write ringed_instances

drogue::newcell test arrayed_instance 1
box values 0 0 0 0
getcell ringed_n
select cell ringed_n_0
array 2 2
select clear
write arrayed_instance

drogue::newcell test bare_instance 1
box values 0 0 0 0
getcell nmos_bare
write bare_instance

drogue::newcell test instance_in_ring 1
box values 0 0 0 0
getcell nmos_bare
drogue::place 0 0
drogue::draw_ring p [drogue::grow [extent] [drogue::ring_clearance]] 0.4
write instance_in_ring

quit -noprompt
