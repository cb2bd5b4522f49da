# Draws lock_transient.png from the loop bench's lock_trace.txt (gnuplot -e "trace='...'; corner='tt'; out='...'")
set terminal pngcairo size 800,480 font "sans,10"
set output out
set termoption noenhanced
set title sprintf("Phase step at %s, settling run against the loop model", corner)
set grid
set xlabel "time after the step (us)"
set ylabel "fb_clk minus ref_clk, from the settled error (ps)"
set key bottom right
plot trace using 1:2 with linespoints pt 7 ps 0.4 lc rgb "#1f4e9c" title "settling run", \
     trace using 1:3 with lines lw 2 lc rgb "#b03a2e" title "model (build/model/step)"
