set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/lock.png"

set multiplot layout 2,1 title "lock"
set grid
set xrange [-20:*]
set arrow 1 from 205.49925614538645, graph 0 to 205.49925614538645, graph 1 nohead dashtype 2 linecolor rgb "black"
set ylabel "VTUNE (V)"
set key below horizontal
plot "/work/main/vtune.dat" using 1:2 with lines linecolor rgb "#7f9fcf" title "VTUNE", \
     "/work/main/averages.dat" using 1:2 with points pointtype 7 pointsize 0.4 linecolor rgb "#c03030" title "mean over each REF period", \
     1.2200004678395766 with lines dashtype 2 linecolor rgb "black" title "target"
set xlabel "time after PD falls (ns)"
set ylabel "period mean less target (mV)"
set yrange [-10:10]
set object 1 rectangle from graph 0, first -2 to graph 1, first 2 fillcolor rgb "#e0e0e0" fillstyle solid noborder behind
set key inside top left
plot "/work/main/averages.dat" using 1:3 with linespoints pointtype 7 pointsize 0.4 linecolor rgb "#c03030" title "within 2 mV from lock (205.5 ns)"
unset multiplot

unset output
