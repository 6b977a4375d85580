set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/pump.png"

set title "pump"
set grid
set xlabel "FILT (V)"
set ylabel "net pump current, main less assist (uA)"
set key outside right top vertical
plot "/work/main/pump_up.dat" using 1:2 with lines linecolor rgb "#c03030" title "UP", \
     "/work/main/pump_dn.dat" using 1:2 with lines linecolor rgb "#3050c0" title "DN", \
     "/work/main/pump_both.dat" using 1:2 with lines linecolor rgb "#30a040" title "UP and DN"

unset output
