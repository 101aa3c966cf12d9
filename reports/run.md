# The study's run

Wall time of the study and the ngspice analysis time inside it; their ratio is the overhead (model loading, process start, Tcl).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| study.ngspice_analysis_time | 48.1951 | sec | - | REPORTED |
| study.ngspice_runs | 46 | count | - | REPORTED |
| study.ngspice_runs_cached | 9 | count | - | REPORTED |
| study.overhead_ratio | 2.16777 | ratio | - | REPORTED |
| study.wall_time | 104.476 | sec | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
