# Benchmarks

bench.liberty: the drawn cell set's table points per second of wall time, ours (per cell one DC and one sweep session, models loaded once per session, the cells side by side) against the peers' way (one fresh ngspice process per point, a fixed sample of every 8th point, side by side), both ways on the same number of workers in one run on the same cores, fresh run folders: first all 8 of the machine's (the gated figure), then 2 (bench.liberty.workers_2). Our parallelism is one session per cell, six here, so beyond six workers ours gains nothing while the peers' gains. The sampled values equal ours (values_max_rel_diff).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| bench.liberty.jobs | 8 | count | - | REPORTED |
| bench.liberty.ours_wall_time | 8.578 | sec | - | REPORTED |
| bench.liberty.peers_sample_points | 49 | count | - | REPORTED |
| bench.liberty.peers_wall_time | 21.638 | sec | - | REPORTED |
| bench.liberty.points | 392 | count | - | REPORTED |
| bench.liberty.points_per_s_ours | 45.6983 | points/sec | - | REPORTED |
| bench.liberty.points_per_s_peers | 2.26453 | points/sec | - | REPORTED |
| bench.liberty.points_per_s_ratio | 20.18 | ratio | 20 | PASS |
| bench.liberty.values_max_rel_diff | 0 | ratio | 1e-06 | PASS |
| bench.liberty.workers_2.jobs | 2 | count | - | REPORTED |
| bench.liberty.workers_2.ours_wall_time | 30.513 | sec | - | REPORTED |
| bench.liberty.workers_2.peers_sample_points | 49 | count | - | REPORTED |
| bench.liberty.workers_2.peers_wall_time | 88.997 | sec | - | REPORTED |
| bench.liberty.workers_2.points | 392 | count | - | REPORTED |
| bench.liberty.workers_2.points_per_s_ours | 12.847 | points/sec | - | REPORTED |
| bench.liberty.workers_2.points_per_s_peers | 0.55058 | points/sec | - | REPORTED |
| bench.liberty.workers_2.points_per_s_ratio | 23.3335 | ratio | - | REPORTED |
| bench.liberty.workers_2.values_max_rel_diff | 0 | ratio | 1e-06 | PASS |

Made from reports/figures.tsv by `tclsh scripts/bench_liberty.tcl`.
