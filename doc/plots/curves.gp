set terminal pngcairo size 720,480 font ",10"
set output "curves_tt.png"
set multiplot layout 2,1 title "geltrimlna at tt, extracted core, bias code 8 (make plots)"
set grid
set xrange [2.0:2.9]
set object 1 rect from 2.40, graph 0 to 2.48, graph 1 fillcolor rgb "#e8e8e8" behind
set ylabel "gain (dB)"
set key bottom center horizontal
plot "gain_2" using ($1/1e9):2 with lines title "tank 2", \
     "gain_4" using ($1/1e9):2 with lines title "tank 4", \
     "gain_6" using ($1/1e9):2 with lines title "tank 6"
set xlabel "frequency (GHz)"
set ylabel "dB"
set key top center horizontal
set yrange [-35:10]
plot "s11_nf.dat" using ($1/1e9):2 with lines title "S11, tank 4", \
     "s11_nf.dat" using ($1/1e9):3 with lines title "noise figure, tank 4"
unset multiplot
