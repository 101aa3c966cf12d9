# method_hist.gp -- gnuplot script, filled by cibra::methodreport::plot: one
# method's error histogram, the count of points per bin of the model's
# error in % of the simulated width (spec methods_hist_bins).
set terminal pngcairo size 560,320 font ",8"
set output "@PNG@"
set title "@TITLE@" noenhanced
set xlabel "error, % of the simulated width"
set ylabel "points"
set logscale y
set yrange [0.8:*]
set style fill solid 0.6
set boxwidth 0.8
set xtics rotate by -40 noenhanced
set grid ytics
unset key
$data << EOD
@DATA@
EOD
plot $data using 1:($3 > 0 ? $3 : 1/0):xtic(2) with boxes
