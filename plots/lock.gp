# Lock transient of the transistor loop run at 200 MHz (generator of plots/lock_tt.png)
if (!exists("errors")) errors = "build/runs/tt_27/loop_error.csv"
if (!exists("output")) output = "plots/lock_tt.png"
if (!exists("run")) run = "make loop-tt"

set terminal pngcairo size 640,480 font "sans,10"
set output output
set datafile separator ","
set multiplot layout 2,1 title "Transistor loop run, extracted line, tt 1.8 V 27 C, 200 MHz\n".run
set grid
set key off

set ylabel "sampling edge - reference edge (ps)"
plot errors skip 1 using 1:3 with linespoints pointtype 7 pointsize 0.4

set xlabel "reference cycle"
set ylabel "vc (V)"
plot errors skip 1 using 1:4 with lines linewidth 2
unset multiplot
