# supply_plot.gp -- gnuplot script, filled by cibra::study::Supplyplot and
# Supplysetplot: one quantity against the supply, one data block a series
# (the sweep's delay, noise margin or leakage of every drawn cell; each
# chain's critical charge; k).  Data blocks are separated by two blank
# lines.
set terminal pngcairo size 640,420 font ",9"
set output "@PNG@"
set title "@TITLE@" noenhanced
set xlabel "supply VDD (V)"
set ylabel "@YLABEL@" noenhanced
@LOG@
set key outside right noenhanced
set grid
$data << EOD
@DATA@
EOD
plot @PLOTS@
