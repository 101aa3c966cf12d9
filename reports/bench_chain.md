# Benchmark: the cost of a chain study

bench.chain: a whole chain study of the x1 Load3 chain (input 0: its pulses broaden, so every surviving strike crosses the chain) at 32, 64, 250 stages, and one full-chain 250-stage transient at the table strike, each on one core (CIBRA_JOBS=1, model loads included) in fresh run folders, in one run. The exponent is the slope of log cost over log length from 32 to 250 stages; transients_equivalent is the 250-stage study's cost in full 250-stage transients. The study simulates the chain in windows (lib/window.tcl); full_vs_windows_max_width_diff is the largest difference of a node's width between the full transient and the study's windows at the same strike.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| bench.chain.exponent | 0.686565 | ratio | 1.2 | PASS |
| bench.chain.full_vs_windows_max_width_diff | 0.149 | ps | - | REPORTED |
| bench.chain.study_L250.wall_time | 462.112 | sec | - | REPORTED |
| bench.chain.study_L32.wall_time | 112.665 | sec | - | REPORTED |
| bench.chain.study_L64.wall_time | 140.422 | sec | - | REPORTED |
| bench.chain.transient_L250.wall_time | 268.445 | sec | - | REPORTED |
| bench.chain.transients_equivalent | 1.72144 | ratio | 20 | PASS |

Made from reports/figures.tsv by `tclsh scripts/bench_chain.tcl`.
