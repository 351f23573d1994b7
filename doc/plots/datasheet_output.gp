# Output and gain error of exp_cell against the input at tt, ss and ff.
# Run by tclsh rajex.tcl datasheet: gnuplot -e "tt='F'; ss='F'; ff='F'; out='PNG'" datasheet_output.gp

if (!exists("tt") || !exists("ss") || !exists("ff") || !exists("out")) {
    print "datasheet_output.gp: give tt, ss, ff and out with -e"
    exit status 1
}

set terminal pngcairo size 900,760 font ",10" noenhanced
set output out
set multiplot layout 2,1

# COLUMNS
# x, iout (A), ideal (A), error (dB), supply (A), vin (V)

# OUTPUT
set title "exp_cell output, RC-extracted"
set xlabel "x = Iin / I0"
set ylabel "output current (uA)"
set logscale y
set format y "%g"
set xrange [-2:3.5]
set grid
set key top left box opaque
plot tt using 1:($2 > 0 ? $2 * 1e6 : NaN) with lines lw 2 title "tt", \
     ss using 1:($2 > 0 ? $2 * 1e6 : NaN) with lines lw 2 title "ss", \
     ff using 1:($2 > 0 ? $2 * 1e6 : NaN) with lines lw 2 title "ff", \
     tt using 1:($3 * 1e6) with lines dt 2 lc rgb "gray30" title "(I0/8) exp(x), I0 of tt"

# GAIN ERROR
set title "exp_cell gain error against (I0/8) exp(x), I0 of each corner"
set ylabel "gain error (dB)"
unset logscale y
set yrange [-2:2]
set key bottom center box opaque
plot tt using 1:4 with lines lw 2 title "tt", \
     ss using 1:4 with lines lw 2 title "ss", \
     ff using 1:4 with lines lw 2 title "ff", \
     0.5 with lines dt 2 lc rgb "gray40" title "0.5 dB bound", \
     -0.5 with lines dt 2 lc rgb "gray40" notitle

unset multiplot
