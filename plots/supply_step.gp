# Model against transistors through a 50 mV supply drop and the step back, ss 1.71 V -20 C
# (generator of plots/supply_step.png, from the runs of make loop-supply-step; -e run=... names their tree)
if (!exists("fast")) fast = "build/runs/ss_cold_-20/supply_step_200MHz.csv"
if (!exists("slow")) slow = "build/runs/ss_cold_-20/supply_step_100MHz.csv"
if (!exists("output")) output = "plots/supply_step.png"
if (!exists("run")) run = "make loop-supply-step"

set terminal pngcairo size 640,560 font "sans,10"
set output output
set datafile separator ","
set multiplot layout 2,1 title "50 mV supply drop at cycle 0, step back at cycle 80, ss 1.71 V -20 C, supply network\n".run
set grid
set key top right
set ylabel "disturbance of the sampling edge (ps)"

set title "200 MHz"
plot fast skip 1 using 2:3 with linespoints pointtype 7 pointsize 0.3 title "transistors (extracted line)", \
     fast skip 1 using 2:4 with lines linewidth 2 title "model"

set title "100 MHz"
set xlabel "reference cycle after the drop"
plot slow skip 1 using 2:3 with linespoints pointtype 7 pointsize 0.3 title "transistors (extracted line)", \
     slow skip 1 using 2:4 with lines linewidth 2 title "model"
unset multiplot
