# Tuning curves of the 64 bands (gnuplot -e "table='...'; out='...'")
set terminal pngcairo size 800,520 font "sans,10"
set output out
set termoption noenhanced
set grid
set xlabel "vctrl (V)"
set ylabel "oscillator frequency (GHz)"
set key off
set title "Band tuning curves at tt, schematic transistor netlist (osc bench)"
set object 1 rect from graph 0, first 3.12 to graph 1, first 3.28 fc rgb "#e8f0e0" behind
plot table using 2:3 with linespoints lw 1 pt 7 ps 0.3 lc rgb "#1f4e9c"
