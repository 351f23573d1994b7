# Supply current of exp_cell against the input at tt, ss and ff.
# Run by tclsh rajex.tcl datasheet: gnuplot -e "tt='F'; ss='F'; ff='F'; out='PNG'" datasheet_supply.gp

if (!exists("tt") || !exists("ss") || !exists("ff") || !exists("out")) {
    print "datasheet_supply.gp: give tt, ss, ff and out with -e"
    exit status 1
}

set terminal pngcairo size 900,420 font ",10" noenhanced
set output out

# COLUMNS
# x, iout (A), ideal (A), error (dB), supply (A), vin (V)

set title "exp_cell supply current (vdd plus vddb), RC-extracted"
set xlabel "x = Iin / I0"
set ylabel "supply current (mA)"
set xrange [-2:3.5]
set yrange [0:1.2]
set grid
set key top left box opaque
plot tt using 1:($5 * 1e3) with lines lw 2 title "tt", \
     ss using 1:($5 * 1e3) with lines lw 2 title "ss", \
     ff using 1:($5 * 1e3) with lines lw 2 title "ff", \
     1.0 with lines dt 2 lc rgb "gray40" title "1 mA limit"
