# valid time, energy and current at handover of the model sweeps, from doc/sweeps/*.csv
# gnuplot bench/sweep/sweep_plot.gp

set terminal pngcairo size 800,700 font ",9" noenhanced
set datafile separator ","
set datafile missing "none"
set key top left
set grid
set lmargin 10

# drive cycles at each corner
set output 'doc/sweeps/cycles.png'
set multiplot layout 3,1
unset xlabel
set ylabel "valid clock (us)"
plot for [corner in "tt ss_cold ss_hot ff_hot"] 'doc/sweeps/cycles.csv' \
     using 2:(strcol(1) eq corner ? $3 : NaN) with linespoints title corner
set ylabel "energy to handover (nJ)"
plot for [corner in "tt ss_cold ss_hot ff_hot"] 'doc/sweeps/cycles.csv' \
     using 2:(strcol(1) eq corner ? $4 : NaN) with linespoints title corner
set ylabel "Im at handover (uA)"
set xlabel "drive cycles (NCYC)"
plot for [corner in "tt ss_cold ss_hot ff_hot"] 'doc/sweeps/cycles.csv' \
     using 2:(strcol(1) eq corner ? $5 : NaN) with linespoints title corner
unset multiplot

# temperature at 96 cycles for each process corner
set output 'doc/sweeps/temperature.png'
set multiplot layout 3,1
unset xlabel
set ylabel "valid clock (us)"
plot for [process in "tt ss ff"] 'doc/sweeps/temperature.csv' \
     using 2:(strcol(1) eq process ? $3 : NaN) with linespoints title process
set ylabel "energy to handover (nJ)"
plot for [process in "tt ss ff"] 'doc/sweeps/temperature.csv' \
     using 2:(strcol(1) eq process ? $4 : NaN) with linespoints title process
set ylabel "Im at handover (uA)"
set xlabel "temperature (C)"
plot for [process in "tt ss ff"] 'doc/sweeps/temperature.csv' \
     using 2:(strcol(1) eq process ? $5 : NaN) with linespoints title process
unset multiplot
