# The study's run

Wall time of the study and the ngspice analysis time inside it; their ratio is the overhead (model loading, process start, Tcl).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| study.ngspice_analysis_time | 0 | sec | - | REPORTED |
| study.ngspice_runs | 0 | count | - | REPORTED |
| study.ngspice_runs_cached | 673 | count | - | REPORTED |
| study.overhead_ratio | 0 | ratio | - | REPORTED |
| study.wall_time | 91.096 | sec | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
