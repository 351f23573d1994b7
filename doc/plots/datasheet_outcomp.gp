# Output error of exp_cell against the voltage on iout, at the five mc inputs.
# Run by tclsh rajex.tcl datasheet: gnuplot -e "tt='F'; ss='F'; ff='F'; out='PNG'" datasheet_outcomp.gp

if (!exists("tt") || !exists("ss") || !exists("ff") || !exists("out")) {
    print "datasheet_outcomp.gp: give tt, ss, ff and out with -e"
    exit status 1
}

set terminal pngcairo size 1200,420 font ",10" noenhanced
set output out
set multiplot layout 1,3

# COLUMNS
# vout (V), error (dB) at the 10, 30, 50, 70 and 90% inputs

set xlabel "V(iout) (V)"
set ylabel "error against (I0/8) exp(x) (dB)"
set xrange [0:*]
set yrange [-2:2]
set grid
set key bottom center box opaque
do for [corner in "tt ss ff"] {
    set title sprintf("output compliance at %s", corner)
    file = value(corner)
    plot for [k = 1:5] file using 1:(column(k + 1)) with lines lw 2 title sprintf("input %d", k), \
         0.5 with lines dt 2 lc rgb "gray40" notitle, \
         -0.5 with lines dt 2 lc rgb "gray40" notitle
}

unset multiplot
