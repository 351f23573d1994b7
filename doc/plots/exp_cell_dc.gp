# Gain error and output of exp_cell against the input, from the dc bench's sweep.
# Run by make plots: gnuplot -e "sweep='DC.TXT'; out='PNG'" doc/plots/exp_cell_dc.gp

if (!exists("sweep") || !exists("out")) {
    print "exp_cell_dc.gp: give sweep and out with -e"
    exit status 1
}

set terminal pngcairo size 900,700 font ",10" noenhanced
set output out
set multiplot layout 2,1

# COLUMNS
# scale, iin (A, drawn out of iin), i0 (A), iout (A), supply (A), vin (V)
x(i0, iin) = iin / i0
ideal(i0, iin) = i0 / 8.0 * exp(iin / i0)
error(i0, iin, iout) = iout > 0 ? 20.0 * log10(iout / ideal(i0, iin)) : NaN

# GAIN ERROR
set title "exp_cell gain error against (I0/8) exp(Iin/I0)"
set xlabel "x = Iin / I0"
set ylabel "gain error (dB)"
set xrange [-2:3.5]
set yrange [-2:2]
set grid
set key bottom center box opaque
plot sweep using (x($3, $2)):(error($3, $2, $4)) skip 1 with lines lw 2 title "extracted exp_cell", \
     0.5 with lines dt 2 lc rgb "gray40" title "0.5 dB bound", \
     -0.5 with lines dt 2 lc rgb "gray40" notitle

# OUTPUT
set title "exp_cell output"
set ylabel "output current (uA)"
set logscale y
set xrange [-4:8]
set yrange [*:*]
set format y "%g"
plot sweep using (x($3, $2)):($4 > 0 ? $4 * 1e6 : NaN) skip 1 with lines lw 2 title "Iout", \
     sweep using (x($3, $2)):(ideal($3, $2) * 1e6) skip 1 with lines dt 2 title "(I0/8) exp(Iin/I0)"

unset multiplot
