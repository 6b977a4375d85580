set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/chirp.png"

set multiplot layout 2,1 title "chirp"
set grid
set key off
set ylabel "VTUNE (V)"
plot "/work/main/chirp.dat" using 1:2 with lines linecolor rgb "#3050c0"
set xlabel "time (us)"
set ylabel "deviation (% of span)"
plot "/work/main/chirp.dat" using 1:3 with lines linecolor rgb "#c03030"
unset multiplot

unset output
