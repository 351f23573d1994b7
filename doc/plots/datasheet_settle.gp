# Output current of exp_cell for input steps across segment 1's threshold.
# Run by tclsh rajex.tcl datasheet: gnuplot -e "tt='F'; ss='F'; ff='F'; out='PNG'" datasheet_settle.gp

if (!exists("tt") || !exists("ss") || !exists("ff") || !exists("out")) {
    print "datasheet_settle.gp: give tt, ss, ff and out with -e"
    exit status 1
}

set terminal pngcairo size 900,640 font ",10" noenhanced
set output out
set multiplot layout 2,1

# COLUMNS
# time (ns), iin (uA), iout (uA)

set xlabel "time (ns)"
set grid
set key top right box opaque

# INPUT
set title "input current, drawn out of iin"
set ylabel "Iin (uA)"
plot tt using 1:2 with lines lw 2 title "tt", \
     ss using 1:2 with lines lw 2 title "ss", \
     ff using 1:2 with lines lw 2 title "ff"

# OUTPUT
set title "output current, RC-extracted"
set ylabel "Iout (uA)"
plot tt using 1:3 with lines lw 2 title "tt", \
     ss using 1:3 with lines lw 2 title "ss", \
     ff using 1:3 with lines lw 2 title "ff"

unset multiplot
