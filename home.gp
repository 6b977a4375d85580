set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/home.png"
plot x
unset output
