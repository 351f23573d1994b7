# Bandwidth of exp_cell's output current against the input at tt, ss and ff.
# Run by tclsh rajex.tcl datasheet: gnuplot -e "tt='F'; mid_tt='F'; ...; out='PNG'" datasheet_bandwidth.gp

if (!exists("tt") || !exists("ss") || !exists("ff") || !exists("mid_tt") || !exists("mid_ss") || !exists("mid_ff") || !exists("out")) {
    print "datasheet_bandwidth.gp: give tt, ss, ff, mid_tt, mid_ss, mid_ff and out with -e"
    exit status 1
}

set terminal pngcairo size 900,460 font ",10" noenhanced
set output out

# COLUMNS
# x, bandwidth (MHz); points where the response never falls 3 dB are left out

set title "exp_cell -3 dB bandwidth of the output current, RC-extracted"
set xlabel "x = Iin / I0"
set ylabel "bandwidth (MHz)"
set logscale y
set format y "%g"
set xrange [-1.5:3.1]
set grid
set key top right box opaque
plot tt using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc 1 title "tt", \
     ss using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc 2 title "ss", \
     ff using 1:2 with linespoints pt 7 ps 0.5 lw 2 lc 3 title "ff", \
     mid_tt using 1:2 with points pt 5 ps 1.5 lc 1 title "mid-range (ac bench)", \
     mid_ss using 1:2 with points pt 5 ps 1.5 lc 2 notitle, \
     mid_ff using 1:2 with points pt 5 ps 1.5 lc 3 notitle, \
     20 with lines dt 2 lc rgb "gray40" title "20 MHz limit at mid-range"
