# producers.tcl -- the figures other producers than the main job write into
# reports/figures.tsv, by producer: their prefixes.  The main job keeps
# these rows as they are (cibra::study::kept, read by
# cibra::spec::readdict: comment lines dropped, the rest one Tcl dict);
# tests/study.test leaves them out of its comparison with the CI study.
scripts/bench_*.tcl {bench.}
scripts/sg13g2.tcl {sg13g2. sky130A. kit_median.plain.lv. kit_median_abs.plain.lv. kit_pin_error.plain.lv.}
