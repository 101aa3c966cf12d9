# kit_plot.gp -- gnuplot script, filled by cibra::kitreport::plot: one of
# our tables against the kit's shipped one along total_output_net_capacitance
# at one input_net_transition.  Data blocks are separated by two blank lines.
set terminal pngcairo size 640,420 font ",9"
set output "@PNG@"
set title "@TITLE@" noenhanced
set xlabel "total\\_output\\_net\\_capacitance (fF)"
set ylabel "@YLABEL@" noenhanced
set logscale xy
set key top left noenhanced
set grid
$data << EOD
@DATA@
EOD
plot @PLOTS@
