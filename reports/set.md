# SET: critical charge and propagation

Critical charges by bisection on I0 in one ngspice session, checked by fresh single-point decks; pulse widths along a Load1 chain against the four-region model and the bare rule (region 2 gated at 5 % or 2 ps; regions 3/4 and whole-chain errors reported).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| chain.in0.k | 1.02 | ratio | - | REPORTED |
| chain.in0.points_fit | 47 | count | - | REPORTED |
| chain.in0.points_scored | 49 | count | - | REPORTED |
| chain.in0.region2.bare.points | 30 | count | - | REPORTED |
| chain.in0.region2.bare.worst_of_limit | 0.327629 | ratio | 1 | PASS |
| chain.in0.region2.four.points | 30 | count | - | REPORTED |
| chain.in0.region2.four.worst_of_limit | 0.327629 | ratio | 1 | PASS |
| chain.in0.region2_near_strike.bare.points | 18 | count | - | REPORTED |
| chain.in0.region2_near_strike.bare.worst_of_limit | 29.1726 | ratio | 1 | FAIL |
| chain.in0.region2_near_strike.four.points | 18 | count | - | REPORTED |
| chain.in0.region2_near_strike.four.worst_of_limit | 29.1726 | ratio | 1 | FAIL |
| chain.in0.region3.bare.max_err | 46.11 | ps | - | REPORTED |
| chain.in0.region3.bare.points | 15 | count | - | REPORTED |
| chain.in0.region3.four.max_err | 34.877 | ps | - | REPORTED |
| chain.in0.region3.four.points | 15 | count | - | REPORTED |
| chain.in0.region4.bare.max_err | 26.9638 | ps | - | REPORTED |
| chain.in0.region4.bare.points | 4 | count | - | REPORTED |
| chain.in0.region4.four.max_err | 15.7144 | ps | - | REPORTED |
| chain.in0.region4.four.points | 4 | count | - | REPORTED |
| chain.in0.whole_chain.bare.worst_rel_err | 1.93565 | ratio | - | REPORTED |
| chain.in0.whole_chain.four.worst_rel_err | 1.93565 | ratio | - | REPORTED |
| chain.in1.k | 0.97 | ratio | - | REPORTED |
| chain.in1.points_fit | 46 | count | - | REPORTED |
| chain.in1.points_scored | 49 | count | - | REPORTED |
| chain.in1.region2.bare.points | 30 | count | - | REPORTED |
| chain.in1.region2.bare.worst_of_limit | 0.0811305 | ratio | 1 | PASS |
| chain.in1.region2.four.points | 30 | count | - | REPORTED |
| chain.in1.region2.four.worst_of_limit | 0.0811305 | ratio | 1 | PASS |
| chain.in1.region2_near_strike.bare.points | 14 | count | - | REPORTED |
| chain.in1.region2_near_strike.bare.worst_of_limit | 1.88326 | ratio | 1 | FAIL |
| chain.in1.region2_near_strike.four.points | 14 | count | - | REPORTED |
| chain.in1.region2_near_strike.four.worst_of_limit | 1.88326 | ratio | 1 | FAIL |
| chain.in1.region3.bare.max_err | 12.4036 | ps | - | REPORTED |
| chain.in1.region3.bare.points | 13 | count | - | REPORTED |
| chain.in1.region3.four.max_err | 10.0096 | ps | - | REPORTED |
| chain.in1.region3.four.points | 13 | count | - | REPORTED |
| chain.in1.region4.bare.max_err | 27.8696 | ps | - | REPORTED |
| chain.in1.region4.bare.points | 5 | count | - | REPORTED |
| chain.in1.region4.four.max_err | 15.4432 | ps | - | REPORTED |
| chain.in1.region4.four.points | 5 | count | - | REPORTED |
| chain.in1.whole_chain.bare.worst_rel_err | 1.26094 | ratio | - | REPORTED |
| chain.in1.whole_chain.four.worst_rel_err | 0.51544 | ratio | - | REPORTED |
| qcrit.in0.node.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| qcrit.in0.node.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| qcrit.in0.node.bracket_width | 1.96392e-06 | ratio | 0.002 | PASS |
| qcrit.in0.node.n1.i0 | 151.747 | uA | - | REPORTED |
| qcrit.in0.node.n1.q | 53.1116 | fC | - | REPORTED |
| qcrit.in0.out.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| qcrit.in0.out.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| qcrit.in0.out.bracket_width | 1.75303e-06 | ratio | 0.002 | PASS |
| qcrit.in0.out.n8.i0 | 170.003 | uA | - | REPORTED |
| qcrit.in0.out.n8.q | 59.5009 | fC | - | REPORTED |
| qcrit.in1.node.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| qcrit.in1.node.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| qcrit.in1.node.bracket_width | 1.4416e-06 | ratio | 0.002 | PASS |
| qcrit.in1.node.n1.i0 | 206.729 | uA | - | REPORTED |
| qcrit.in1.node.n1.q | 72.355 | fC | - | REPORTED |
| qcrit.in1.out.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| qcrit.in1.out.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| qcrit.in1.out.bracket_width | 1.36074e-06 | ratio | 0.002 | PASS |
| qcrit.in1.out.n8.i0 | 219.021 | uA | - | REPORTED |
| qcrit.in1.out.n8.q | 76.6573 | fC | - | REPORTED |
| seegen.swing_rel_err | 0.000100177 | ratio | 0.05 | PASS |
| seegen.width_err | 0.0063 | ps | 8.30462 | PASS |

Made from reports/figures.tsv by `./cibra study`.
