# mc_hist.gp -- gnuplot script, filled by cibra::mcreport::plot: one
# variation kind's Monte Carlo samples of the critical charge, per struck
# node the count of samples per bin of its deviation from the nominal (%).
# Data blocks are separated by two blank lines, one block a node.
set terminal pngcairo size 640,360 font ",9"
set output "@PNG@"
set title "@TITLE@" noenhanced
set xlabel "critical charge, % from the nominal"
set ylabel "samples"
set key outside right noenhanced
set grid
set style fill transparent solid 0.35
bw = @BIN@
bin(x) = bw * floor(x / bw) + bw / 2
set boxwidth bw absolute
$data << EOD
@DATA@
EOD
plot @PLOTS@
