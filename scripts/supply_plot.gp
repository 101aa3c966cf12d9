# supply_plot.gp -- gnuplot script, filled by cibra::study::Supplyplot: one
# quantity of the supply sweep (delay, noise margin or leakage) of every
# drawn cell against the supply.  Data blocks are separated by two blank
# lines, one block a cell.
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
