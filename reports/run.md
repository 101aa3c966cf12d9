# The study's run

Wall time of the study and the ngspice analysis time inside it; their ratio is the overhead (model loading, process start, Tcl).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| study.ngspice_analysis_time | 54.5063 | sec | - | REPORTED |
| study.ngspice_runs | 60 | count | - | REPORTED |
| study.ngspice_runs_cached | 316 | count | - | REPORTED |
| study.overhead_ratio | 2.24077 | ratio | - | REPORTED |
| study.wall_time | 122.136 | sec | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
