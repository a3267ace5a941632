# pins, motional current and clk_out of the start-up run
# gnuplot -e "datafile='...startup.dat'" bench/startup/startup_plot.gp

set terminal pngcairo size 800,600 font ",9" noenhanced
set output 'doc/startup_tt.png'
set multiplot layout 3,1
set lmargin 10
set grid
set xrange [0:5]
set format x "%.1f"

set ylabel "pins (V)"
unset xlabel
plot datafile using ($1*1e6):2 every 4 with lines title "XP", \
     datafile using ($1*1e6):3 every 4 with lines title "XN"

set ylabel "Im (mA)"
plot datafile using ($1*1e6):($4*1e3) every 4 with lines title "motional current"

set ylabel "CLK_OUT (V)"
set xlabel "time from start of run (us)"
plot datafile using ($1*1e6):6 every 4 with lines title "CLK_OUT"
unset multiplot
