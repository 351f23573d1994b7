# Run by make plots: gnuplot -e "folder='DIR'; out='PNG'" doc/plots/segment_error.gp,
# where DIR holds tt/, ss/ and ff/ with the gain_error.txt that segment -check writes

if (!exists("folder") || !exists("out")) {
    print "segment_error.gp: give folder and out with -e"
    exit status 1
}

set terminal pngcairo size 900,800 font ",10" noenhanced
set output out
set multiplot layout 2,1

# COLUMNS
# x = Iin/I0, output (A), gain error (dB), supply (A)

# GAIN ERROR
set title "exp_cell (finger-form netlist) gain error against (I0/8) exp(Iin/I0)"
set xlabel "x = Iin / I0"
set ylabel "gain error (dB)"
set xrange [-2:3.5]
set yrange [-1.5:1.5]
set grid
set key bottom left box opaque
plot folder."/tt/gain_error.txt" using 1:3 skip 1 with lines lw 2 title "tt", \
     folder."/ss/gain_error.txt" using 1:3 skip 1 with lines lw 2 title "ss", \
     folder."/ff/gain_error.txt" using 1:3 skip 1 with lines lw 2 title "ff", \
     0.5 with lines dt 2 lc rgb "gray40" title "0.5 dB bound", \
     -0.5 with lines dt 2 lc rgb "gray40" notitle

# SUPPLY
set title "supply current, vdd and vddb"
set ylabel "supply (mA)"
set yrange [0:1.1]
set key top left box opaque
plot folder."/tt/gain_error.txt" using 1:($4 * 1e3) skip 1 with lines lw 2 title "tt", \
     folder."/ss/gain_error.txt" using 1:($4 * 1e3) skip 1 with lines lw 2 title "ss", \
     folder."/ff/gain_error.txt" using 1:($4 * 1e3) skip 1 with lines lw 2 title "ff", \
     0.9 with lines dt 2 lc rgb "gray40" title "0.9 mA ceiling of segment", \
     1.0 with lines dt 3 lc rgb "gray20" title "1 mA limit"

unset multiplot
