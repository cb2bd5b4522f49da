# Lock transient from the loop bench's trace (gnuplot -e "trace='...'; out='...'")
set terminal pngcairo size 800,520 font "sans,10"
set output out
set termoption noenhanced
set multiplot layout 2,1 title "Settling run at tt: Verilog-A oscillator and dividers, every other block on transistors"
set grid
set ylabel "ref to fb_clk error (ps)"
set format x ""
plot trace using 1:2 with linespoints pt 7 ps 0.4 lc rgb "#1f4e9c" notitle
set xlabel "time (us)"
set ylabel "vctrl (V)"
set format x "%g"
plot trace using 1:3 with lines lw 2 lc rgb "#b03a2e" notitle
unset multiplot
