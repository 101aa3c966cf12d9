# The study's run

Wall time of the study and the ngspice analysis time inside it; their ratio is the overhead (model loading, process start, Tcl).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| study.ngspice_analysis_time | 29.635 | sec | - | REPORTED |
| study.ngspice_runs | 5 | count | - | REPORTED |
| study.ngspice_runs_cached | 526 | count | - | REPORTED |
| study.overhead_ratio | 3.43712 | ratio | - | REPORTED |
| study.wall_time | 101.859 | sec | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
