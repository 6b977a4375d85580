set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/gain.png"

set multiplot layout 2,1 title "loop gain"
set grid
set logscale x
set format x "%.0s%cHz"
set ylabel "loop gain (dB)"
plot "/work/main/loop_gain_low.dat" using 1:2 with lines linecolor rgb "#c03030" title "VTUNE 0.5 V", "/work/main/loop_gain_high.dat" using 1:2 with lines linecolor rgb "#3050c0" title "VTUNE 1.3 V"
set xlabel "frequency"
set ylabel "phase (deg)"
plot "/work/main/loop_gain_low.dat" using 1:3 with lines linecolor rgb "#c03030" title "VTUNE 0.5 V", "/work/main/loop_gain_high.dat" using 1:3 with lines linecolor rgb "#3050c0" title "VTUNE 1.3 V"
unset multiplot

unset output
