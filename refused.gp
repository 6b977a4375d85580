set terminal png size 800,560 font ",10" noenhanced notruecolor
set output "/work/main/refused.png"
plot nothing_at_all(x)
unset output
