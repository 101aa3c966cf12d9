# Monte Carlo: critical charge and tpLH/tpHL

ngspice's own Monte Carlo on the cells of the chain list, process variation and mismatch apart, a fixed seed per kind: per sample the critical charge of INV001 of the cell's Load1 chain with the input at 0 and at 1 (bisection on I0), tpLH/tpHL of the Load1 stage and the Load3 stage pair's dtp; mean, standard deviation, min, max and p02 (the charge all samples but one in fifty exceed); fresh batch decks of a fixed choice of samples, each drawing its sample again, must upset at Q x 1.02 and must not at Q x 0.98 (gate: the count of samples that miss, 0). Names: mc.KIND.load1.SIZE.inI.qcrit.*, mc.KIND.CELL.tplh|tphl.*, mc.KIND.load3.SIZE.pair_dtp.*; mc.nominal.* the same short chains at the corner's own models.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| mc.mismatch.cibra_inv_1.tphl.mean | 22.8187 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_1.tphl.sigma | 1.4657 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_1.tplh.mean | 22.6428 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_1.tplh.sigma | 0.564125 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_2.tphl.mean | 21.5705 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_2.tphl.sigma | 0.571457 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_2.tplh.mean | 22.1398 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_2.tplh.sigma | 0.313802 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_6.tphl.mean | 19.7523 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_6.tphl.sigma | 0.202051 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_6.tplh.mean | 21.4799 | ps | - | REPORTED |
| mc.mismatch.cibra_inv_6.tplh.sigma | 0.169275 | ps | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x1.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x1.in0.qcrit.max | 55.4275 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.mean | 53.2122 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.min | 50.4502 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.p02 | 50.4502 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in0.qcrit.sigma | 1.04931 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x1.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x1.in1.qcrit.max | 82.6893 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.mean | 70.4659 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.min | 61.183 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.p02 | 61.183 | fC | - | REPORTED |
| mc.mismatch.load1.x1.in1.qcrit.sigma | 4.80044 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x2.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x2.in0.qcrit.max | 161.729 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.mean | 156.769 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.min | 150.735 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.p02 | 150.735 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in0.qcrit.sigma | 2.30893 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x2.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x2.in1.qcrit.max | 242.961 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.mean | 227.036 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.min | 214.654 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.p02 | 214.654 | fC | - | REPORTED |
| mc.mismatch.load1.x2.in1.qcrit.sigma | 6.3585 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x6.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x6.in0.qcrit.max | 1629.33 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.mean | 1597.32 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.min | 1558.14 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.p02 | 1558.14 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in0.qcrit.sigma | 15.0909 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x6.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.mismatch.load1.x6.in1.qcrit.max | 2444.42 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.mean | 2382.9 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.min | 2334.46 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.p02 | 2334.46 | fC | - | REPORTED |
| mc.mismatch.load1.x6.in1.qcrit.sigma | 24.9214 | fC | - | REPORTED |
| mc.mismatch.load3.x1.pair_dtp.max | 18.6717 | ps | - | REPORTED |
| mc.mismatch.load3.x1.pair_dtp.mean | 6.46222 | ps | - | REPORTED |
| mc.mismatch.load3.x1.pair_dtp.min | -5.1747 | ps | - | REPORTED |
| mc.mismatch.load3.x1.pair_dtp.reversed | 5 | count | - | REPORTED |
| mc.mismatch.load3.x1.pair_dtp.sigma | 5.76718 | ps | - | REPORTED |
| mc.mismatch.load3.x2.pair_dtp.max | 13.3794 | ps | - | REPORTED |
| mc.mismatch.load3.x2.pair_dtp.mean | 8.06152 | ps | - | REPORTED |
| mc.mismatch.load3.x2.pair_dtp.min | 3.52504 | ps | - | REPORTED |
| mc.mismatch.load3.x2.pair_dtp.reversed | 0 | count | - | REPORTED |
| mc.mismatch.load3.x2.pair_dtp.sigma | 2.46895 | ps | - | REPORTED |
| mc.mismatch.load3.x6.pair_dtp.max | 9.72519 | ps | - | REPORTED |
| mc.mismatch.load3.x6.pair_dtp.mean | 7.59683 | ps | - | REPORTED |
| mc.mismatch.load3.x6.pair_dtp.min | 5.82809 | ps | - | REPORTED |
| mc.mismatch.load3.x6.pair_dtp.reversed | 0 | count | - | REPORTED |
| mc.mismatch.load3.x6.pair_dtp.sigma | 1.00279 | ps | - | REPORTED |
| mc.mismatch.samples | 50 | count | - | REPORTED |
| mc.nominal.cibra_inv_1.tphl | 22.8927 | ps | - | REPORTED |
| mc.nominal.cibra_inv_1.tplh | 22.6833 | ps | - | REPORTED |
| mc.nominal.cibra_inv_2.tphl | 21.6088 | ps | - | REPORTED |
| mc.nominal.cibra_inv_2.tplh | 22.1713 | ps | - | REPORTED |
| mc.nominal.cibra_inv_6.tphl | 19.77 | ps | - | REPORTED |
| mc.nominal.cibra_inv_6.tplh | 21.4959 | ps | - | REPORTED |
| mc.nominal.load1.x1.in0.qcrit | 53.1135 | fC | - | REPORTED |
| mc.nominal.load1.x1.in1.qcrit | 72.3663 | fC | - | REPORTED |
| mc.nominal.load1.x2.in0.qcrit | 156.559 | fC | - | REPORTED |
| mc.nominal.load1.x2.in1.qcrit | 229.532 | fC | - | REPORTED |
| mc.nominal.load1.x6.in0.qcrit | 1595.5 | fC | - | REPORTED |
| mc.nominal.load1.x6.in1.qcrit | 2392.05 | fC | - | REPORTED |
| mc.nominal.load3.x1.pair_dtp | 6.49818 | ps | - | REPORTED |
| mc.nominal.load3.x2.pair_dtp | 8.11189 | ps | - | REPORTED |
| mc.nominal.load3.x6.pair_dtp | 7.63867 | ps | - | REPORTED |
| mc.process.cibra_inv_1.tphl.mean | 22.904 | ps | - | REPORTED |
| mc.process.cibra_inv_1.tphl.sigma | 0.399249 | ps | - | REPORTED |
| mc.process.cibra_inv_1.tplh.mean | 22.6798 | ps | - | REPORTED |
| mc.process.cibra_inv_1.tplh.sigma | 0.528147 | ps | - | REPORTED |
| mc.process.cibra_inv_2.tphl.mean | 21.6306 | ps | - | REPORTED |
| mc.process.cibra_inv_2.tphl.sigma | 0.31674 | ps | - | REPORTED |
| mc.process.cibra_inv_2.tplh.mean | 22.2273 | ps | - | REPORTED |
| mc.process.cibra_inv_2.tplh.sigma | 0.450666 | ps | - | REPORTED |
| mc.process.cibra_inv_6.tphl.mean | 19.778 | ps | - | REPORTED |
| mc.process.cibra_inv_6.tphl.sigma | 0.304289 | ps | - | REPORTED |
| mc.process.cibra_inv_6.tplh.mean | 21.349 | ps | - | REPORTED |
| mc.process.cibra_inv_6.tplh.sigma | 0.551585 | ps | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x1.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x1.in0.qcrit.max | 55.1282 | fC | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.mean | 52.836 | fC | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.min | 49.8392 | fC | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.p02 | 49.8392 | fC | - | REPORTED |
| mc.process.load1.x1.in0.qcrit.sigma | 1.17627 | fC | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x1.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x1.in1.qcrit.max | 76.4967 | fC | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.mean | 72.34 | fC | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.min | 66.7657 | fC | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.p02 | 66.7657 | fC | - | REPORTED |
| mc.process.load1.x1.in1.qcrit.sigma | 1.6548 | fC | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x2.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x2.in0.qcrit.max | 159.771 | fC | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.mean | 156.175 | fC | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.min | 149.213 | fC | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.p02 | 149.213 | fC | - | REPORTED |
| mc.process.load1.x2.in0.qcrit.sigma | 2.10542 | fC | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x2.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x2.in1.qcrit.max | 237.112 | fC | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.mean | 229.835 | fC | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.min | 221.293 | fC | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.p02 | 221.293 | fC | - | REPORTED |
| mc.process.load1.x2.in1.qcrit.sigma | 3.51704 | fC | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x6.in0.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x6.in0.qcrit.max | 1663.88 | fC | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.mean | 1588.94 | fC | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.min | 1506.29 | fC | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.p02 | 1506.29 | fC | - | REPORTED |
| mc.process.load1.x6.in0.qcrit.sigma | 36.7942 | fC | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.batch_no_upset_at_q_x1.02 | 0 | count | 0 | PASS |
| mc.process.load1.x6.in1.qcrit.batch_samples | 5 | count | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| mc.process.load1.x6.in1.qcrit.max | 2471.04 | fC | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.mean | 2396.47 | fC | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.min | 2290.63 | fC | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.p02 | 2290.63 | fC | - | REPORTED |
| mc.process.load1.x6.in1.qcrit.sigma | 34.7269 | fC | - | REPORTED |
| mc.process.load3.x1.pair_dtp.max | 11.3977 | ps | - | REPORTED |
| mc.process.load3.x1.pair_dtp.mean | 7.22564 | ps | - | REPORTED |
| mc.process.load3.x1.pair_dtp.min | 3.75874 | ps | - | REPORTED |
| mc.process.load3.x1.pair_dtp.reversed | 0 | count | - | REPORTED |
| mc.process.load3.x1.pair_dtp.sigma | 1.83911 | ps | - | REPORTED |
| mc.process.load3.x2.pair_dtp.max | 12.2245 | ps | - | REPORTED |
| mc.process.load3.x2.pair_dtp.mean | 8.59399 | ps | - | REPORTED |
| mc.process.load3.x2.pair_dtp.min | 5.67279 | ps | - | REPORTED |
| mc.process.load3.x2.pair_dtp.reversed | 0 | count | - | REPORTED |
| mc.process.load3.x2.pair_dtp.sigma | 1.65124 | ps | - | REPORTED |
| mc.process.load3.x6.pair_dtp.max | 11.954 | ps | - | REPORTED |
| mc.process.load3.x6.pair_dtp.mean | 7.64266 | ps | - | REPORTED |
| mc.process.load3.x6.pair_dtp.min | 3.18448 | ps | - | REPORTED |
| mc.process.load3.x6.pair_dtp.reversed | 0 | count | - | REPORTED |
| mc.process.load3.x6.pair_dtp.sigma | 2.03796 | ps | - | REPORTED |
| mc.process.samples | 50 | count | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.

### Critical charge of INV001 (fC), 50 samples a kind

| chain | kind | nominal | mean | sigma | sigma / mean | min | max | p02 | fresh decks: samples, verdict |
|---|---|---|---|---|---|---|---|---|---|
| load1 x1 in0 | process | 53.11 | 52.84 | 1.18 | 2.23 % | 49.84 | 55.13 | 49.84 | 1, 11, 21, 31, 41: PASS |
| load1 x1 in0 | mismatch | 53.11 | 53.21 | 1.05 | 1.97 % | 50.45 | 55.43 | 50.45 | 1, 11, 21, 31, 41: PASS |
| load1 x1 in1 | process | 72.37 | 72.34 | 1.65 | 2.29 % | 66.77 | 76.50 | 66.77 | 1, 11, 21, 31, 41: PASS |
| load1 x1 in1 | mismatch | 72.37 | 70.47 | 4.80 | 6.81 % | 61.18 | 82.69 | 61.18 | 1, 11, 21, 31, 41: PASS |
| load1 x2 in0 | process | 156.56 | 156.18 | 2.11 | 1.35 % | 149.21 | 159.77 | 149.21 | 1, 11, 21, 31, 41: PASS |
| load1 x2 in0 | mismatch | 156.56 | 156.77 | 2.31 | 1.47 % | 150.74 | 161.73 | 150.74 | 1, 11, 21, 31, 41: PASS |
| load1 x2 in1 | process | 229.53 | 229.83 | 3.52 | 1.53 % | 221.29 | 237.11 | 221.29 | 1, 11, 21, 31, 41: PASS |
| load1 x2 in1 | mismatch | 229.53 | 227.04 | 6.36 | 2.80 % | 214.65 | 242.96 | 214.65 | 1, 11, 21, 31, 41: PASS |
| load1 x6 in0 | process | 1595.50 | 1588.94 | 36.79 | 2.32 % | 1506.29 | 1663.88 | 1506.29 | 1, 11, 21, 31, 41: PASS |
| load1 x6 in0 | mismatch | 1595.50 | 1597.32 | 15.09 | 0.94 % | 1558.14 | 1629.33 | 1558.14 | 1, 11, 21, 31, 41: PASS |
| load1 x6 in1 | process | 2392.05 | 2396.47 | 34.73 | 1.45 % | 2290.63 | 2471.04 | 2290.63 | 1, 11, 21, 31, 41: PASS |
| load1 x6 in1 | mismatch | 2392.05 | 2382.90 | 24.92 | 1.05 % | 2334.46 | 2444.42 | 2334.46 | 1, 11, 21, 31, 41: PASS |

![process](mc_process.png) ![mismatch](mc_mismatch.png)

### tpLH and tpHL of the Load1 stage (ps)

| cell | kind | tpLH nominal | tpLH mean | tpLH sigma | tpHL nominal | tpHL mean | tpHL sigma |
|---|---|---|---|---|---|---|---|
| cibra_inv_1 | process | 22.683 | 22.680 | 0.528 | 22.893 | 22.904 | 0.399 |
| cibra_inv_1 | mismatch | 22.683 | 22.643 | 0.564 | 22.893 | 22.819 | 1.466 |
| cibra_inv_2 | process | 22.171 | 22.227 | 0.451 | 21.609 | 21.631 | 0.317 |
| cibra_inv_2 | mismatch | 22.171 | 22.140 | 0.314 | 21.609 | 21.570 | 0.571 |
| cibra_inv_6 | process | 21.496 | 21.349 | 0.552 | 19.770 | 19.778 | 0.304 |
| cibra_inv_6 | mismatch | 21.496 | 21.480 | 0.169 | 19.770 | 19.752 | 0.202 |

### Load3: dtp per stage pair, (tpLH - tpHL)odd - (tpLH - tpHL)even (ps)

| chain | kind | nominal | mean | sigma | min | max | samples with dtp <= 0 |
|---|---|---|---|---|---|---|---|
| load3 x1 | process | 6.50 | 7.23 | 1.84 | 3.76 | 11.40 | 0 |
| load3 x1 | mismatch | 6.50 | 6.46 | 5.77 | -5.17 | 18.67 | 5 |
| load3 x2 | process | 8.11 | 8.59 | 1.65 | 5.67 | 12.22 | 0 |
| load3 x2 | mismatch | 8.11 | 8.06 | 2.47 | 3.53 | 13.38 | 0 |
| load3 x6 | process | 7.64 | 7.64 | 2.04 | 3.18 | 11.95 | 0 |
| load3 x6 | mismatch | 7.64 | 7.60 | 1.00 | 5.83 | 9.73 | 0 |

The first document predicts that Load3 broadens with the input at 0 and attenuates with it at 1: a positive dtp per stage pair with the input at 0 (reports/set.md, Direction). Samples whose stage pair has dtp <= 0, the direction turned over: mismatch x1 (5 of 50). With process variation a sample is one die, every pair of its chain alike, so such a sample would turn the whole chain over. With mismatch every device draws its own: a sample is one stage pair, and a 250-stage chain adds 125 of them; were they independent, its broadening would be 125 times the mean dtp with 11.2 times the sigma (load3 x1: 808 +- 64 ps, load3 x2: 1008 +- 28 ps, load3 x6: 950 +- 11 ps: an estimate from these figures, not a simulated chain).

How: one ngspice session per cell and variation kind (process, seed 7; mismatch, seed 8; spec mc_seed) draws every sample by mc_source after setseed; the kit's Monte Carlo sections: process variation alone and mismatch alone. The critical charge is bisected on I0 in each sample (2-stage Load1 chains, spec mc_stages: the 250-stage study's INV001 to its printed digits), both inputs' chains in the same transients, to spec bisect_bound; tpLH/tpHL in a session of its own per cell and kind on 7-stage Load1 and Load3 chains (stages 5 and 6, the chain study's). The samples listed under fresh decks (spec mc_fresh_step) are drawn again in fresh batch decks (the same deck, seed and draw index), which must upset at Q x 1.02 and must not at Q x 0.98. With process variation every device of a sample shares one draw of the process parameters; with mismatch each device draws its own, so a mismatch sample of the strike session and of the tp session are different devices.
