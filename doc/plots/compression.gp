set terminal pngcairo size 720,360 font ",10"
set output "doc/plots/compression_tt.png"
load "build/plots/compression_point.gp"
set title sprintf("geltrimlna at tt, extracted core, mid codes, 2.44 GHz (make plots)\nV(RFOUT)/V(RFIN) 1 dB down at %.1f dBm available", p1db)
set grid
set xrange [-40:-10]
set xlabel "available input power (dBm)"
set ylabel "V(RFOUT)/V(RFIN) (dB)"
set key bottom left
set arrow 1 from p1db, graph 0 to p1db, graph 1 nohead dashtype 2
plot "build/plots/compression.dat" using 1:2 with linespoints pointtype 7 pointsize 0.6 title "gain of the fundamental, transient", \
     reference - 1 with lines dashtype 3 title "1 dB under the gain at -40 dBm"
