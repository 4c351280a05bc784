lappend auto_path $env(DROGUE)/lib
package require drogue

drogue::mirror -style cc -type n -w 6 -l 1.5 -nf 6 -ratio 3 -name my_mirror
drogue::write my_mirror.mag
quit -noprompt
