# Tuning curves of the line, from the line table of a loop or line run (generator of plots/tuning_tt.png)
if (!exists("table")) table = "build/runs/tt_27/line_table.csv"
if (!exists("output")) output = "plots/tuning_tt.png"
if (!exists("run")) run = "make loop-tt"

set terminal pngcairo size 640,420 font "sans,10"
set output output
set datafile separator ","
set key top right
set grid
set xlabel "vc (V)"
set ylabel "CKIN to sampling edge (ns)"
set title "Path delay by band, extracted line, tt 1.8 V 27 C\n".run
set logscale y
plot for [band=0:3] table skip 1 using ($1 == band ? $2 : 1/0):3 with linespoints pointtype 7 pointsize 0.6 title sprintf("band %d", band), \
     5 with lines dashtype 2 linecolor "gray40" title "200 MHz", \
     10 with lines dashtype 3 linecolor "gray40" title "100 MHz"
