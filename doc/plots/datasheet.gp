# Generates the datasheet's plots in doc/plots (gain_codes.png, sfdr_spectrum.png,
# model_spectrum.png, noise_aliases.png) from the tables that `make plots`, `make codes` and
# `make l2c` write in build/plots.
set terminal pngcairo size 640,400 font "sans,10" noenhanced
set grid
set key bottom right

# GAIN AGAINST CODE
set output "doc/plots/gain_codes.png"
set xlabel "Gain code"
set ylabel "Conversion gain (dB)"
set xrange [-0.3:7.3]
set xtics 1
set yrange [-2:32]
plot for [corner=2:6] "build/plots/gain_codes.dat" using 1:corner with linespoints lc corner dt 1 title sprintf("L1, %s", columnhead(corner)), \
     for [corner=2:6] "build/plots/gain_codes_l2c.dat" using 1:corner with linespoints lc corner dt 2 title sprintf("L2C, %s", columnhead(corner))

# TRANSISTOR SPECTRUM
set output "doc/plots/sfdr_spectrum.png"
set key top right
set xlabel "Frequency (MHz)"
set ylabel "Power below the IF tone (dB)"
set xrange [0:30]
set xtics auto
set yrange [-100:5]
plot "build/plots/sfdr_spectrum.dat" using 1:(-100):(0):($2 + 100) with vectors nohead lw 2 title "128 reads, code 0, 100 mV"

# MODEL SPECTRUM
set output "doc/plots/model_spectrum.png"
plot "build/plots/model_spectrum.dat" using 1:2 with lines title "model, 4096 reads, code 0, 100 mV, 2 ps rms jitter"

# FOLDED NOISE
set output "doc/plots/noise_aliases.png"
set logscale x
set xlabel "Alias frequency (GHz)"
set ylabel "Input-referred density (nV/rtHz)"
set xrange [0.01:70]
set yrange [0:*]
plot "build/plots/noise_aliases.dat" using 1:2 with impulses lw 2 title "tracking path at each alias", \
     "" using 1:3 with lines lw 2 title "sum up to that alias"
