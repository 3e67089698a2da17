# Phase noise at 100 MHz by block, from the rj bench's CSV (generator of plots/phase_noise_ss.png, the worst corner)
if (!exists("noise")) noise = "build/runs/ss_85/rj_phase_noise.csv"
if (!exists("output")) output = "plots/phase_noise_ss.png"
if (!exists("corner")) corner = "ss 1.71 V 85 C"
if (!exists("run")) run = "make rj, extracted line, schematic blocks"

set terminal pngcairo size 640,420 font "sans,10"
set output output
set datafile separator ","
set datafile columnheaders
set key bottom right
set grid
set logscale x
set format x "10^{%T}"
set xlabel "offset from 100 MHz (Hz)"
set ylabel "phase noise (dBc/Hz)"
set title sprintf("Estimate from simulated sensitivities and device noise, %s\n(%s)", corner, run)

# Blocks with more than one source are summed in ps^2/Hz before the conversion
dbc(ps2) = 10 * log10((2 * pi * 1e8)**2 * ps2 * 1e-24 / 2)
plot noise using 1:(column("total_dbc_hz")) with lines linewidth 2 linecolor "black" title "total", \
     noise using 1:(dbc(column("rx_ps2_hz") + column("rx_replica_ps2_hz"))) with lines linecolor "dark-green" title "receiver and replica", \
     noise using 1:(dbc(column("stage_fall_ps2_hz") + column("stage_rise_ps2_hz"))) with lines linecolor "royalblue" title "line stages", \
     noise using 1:(dbc(column("vn_ps2_hz") + column("vp_ps2_hz"))) with lines linecolor "orange" title "line bias", \
     noise using 1:(column("drv_dbc_hz")) with lines linecolor "purple" title "phase generator (CK\\_DATA)", \
     noise using 1:(column("pump_dbc_hz")) with lines linecolor "red" title "pump"
