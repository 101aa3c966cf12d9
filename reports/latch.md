# The flip-flop at the adder's output: critical charges and the latching window

The drawn flip-flop cibra_dff_1 (tests/cases/cibra_dff_1.sp) with Q at its constraint tables' load (0.43 fF). **Critical charge** (dff.qcrit.NODE.STATE, the state the value Q holds): the strike of the SET study (tau_alpha 10.0 ps, tau_beta 360.0 ps, its direction by the struck node's rest level) at the node that holds the state in each clock phase, the master's m with CLK high and the slave's s with CLK low, by bisection on I0 in one ngspice session per node and state; an upset is Q ending past VDD/2 from the state held, 5 tau_beta after the strike (spec dff_upset_tb); each charge checked by fresh single-point decks at Q x 1.02 (must upset) and x 0.98 (must not). **Latching window** (latch.window.POLARITY.WIDTH.*): a pulse of width w (50 % to 50 %, edges of 20.0 ps) at D, resting low (010) or high (101), CLK of period 2000.0 ps and transition 100.0 ps; its arrival moved over one period in 100 steps, and the fraction of arrivals that flip Q (simulated) beside the tight term max(0, w - (t_setup + t_hold)) / T and the loose (w + t_setup + t_hold) / T (both at most 1), t_setup and t_hold read from the flip-flop's Liberty at the clock's and the pulse's transitions (010: setup_rising rise_constraint, hold_rising fall_constraint; 101: the other two). Two planted widths are gated: a pulse so narrow that it peaks less than 10 % of VDD past VDD/2 (no logic level at D) must latch at no arrival, one wider than T by more than either polarity's t_setup + t_hold at every arrival; the rest are reported, with each term's worst error. **The adder's outputs** (latch.adder.OUTPUT.*): every SET the adder study struck at inv1 (every vector, every strike) whose pulse reaches the output, of the polarity of the output's rest level, latched with the simulated fraction at its width (linear between the swept widths); the probability is their mean.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| dff.qcrit.master.0.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| dff.qcrit.master.0.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| dff.qcrit.master.0.bracket_width | 0.000519725 | ratio | 0.002 | PASS |
| dff.qcrit.master.0.i0 | 90.3747 | uA | - | REPORTED |
| dff.qcrit.master.0.q | 31.6312 | fC | - | REPORTED |
| dff.qcrit.master.1.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| dff.qcrit.master.1.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| dff.qcrit.master.1.bracket_width | 0.000519779 | ratio | 0.002 | PASS |
| dff.qcrit.master.1.i0 | 136.981 | uA | - | REPORTED |
| dff.qcrit.master.1.q | 47.9434 | fC | - | REPORTED |
| dff.qcrit.slave.0.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| dff.qcrit.slave.0.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| dff.qcrit.slave.0.bracket_width | 0.000520063 | ratio | 0.002 | PASS |
| dff.qcrit.slave.0.i0 | 134.791 | uA | - | REPORTED |
| dff.qcrit.slave.0.q | 47.177 | fC | - | REPORTED |
| dff.qcrit.slave.1.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| dff.qcrit.slave.1.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| dff.qcrit.slave.1.bracket_width | 0.000519779 | ratio | 0.002 | PASS |
| dff.qcrit.slave.1.i0 | 89.6728 | uA | - | REPORTED |
| dff.qcrit.slave.1.q | 31.3855 | fC | - | REPORTED |
| latch.adder.cout.probability | 0 | ratio | - | REPORTED |
| latch.adder.cout.pulses | 0 | count | - | REPORTED |
| latch.adder.s0.probability | 0.21274 | ratio | - | REPORTED |
| latch.adder.s0.pulses | 26 | count | - | REPORTED |
| latch.adder.s1.probability | 0.212357 | ratio | - | REPORTED |
| latch.adder.s1.pulses | 26 | count | - | REPORTED |
| latch.adder.s2.probability | 0.22581 | ratio | - | REPORTED |
| latch.adder.s2.pulses | 26 | count | - | REPORTED |
| latch.window.010.1000ps.model_loose | 0.528156 | ratio | - | REPORTED |
| latch.window.010.1000ps.model_tight | 0.471844 | ratio | - | REPORTED |
| latch.window.010.1000ps.simulated | 0.49 | ratio | - | REPORTED |
| latch.window.010.100ps.model_loose | 0.0781562 | ratio | - | REPORTED |
| latch.window.010.100ps.model_tight | 0.0218438 | ratio | - | REPORTED |
| latch.window.010.100ps.simulated | 0.03 | ratio | - | REPORTED |
| latch.window.010.1500ps.model_loose | 0.778156 | ratio | - | REPORTED |
| latch.window.010.1500ps.model_tight | 0.721844 | ratio | - | REPORTED |
| latch.window.010.1500ps.simulated | 0.74 | ratio | - | REPORTED |
| latch.window.010.1ps.model_loose | 0.0286562 | ratio | - | REPORTED |
| latch.window.010.1ps.model_tight | 0 | ratio | - | REPORTED |
| latch.window.010.1ps.simulated | 0 | ratio | 0 | PASS |
| latch.window.010.200ps.model_loose | 0.128156 | ratio | - | REPORTED |
| latch.window.010.200ps.model_tight | 0.0718438 | ratio | - | REPORTED |
| latch.window.010.200ps.simulated | 0.08 | ratio | - | REPORTED |
| latch.window.010.2200ps.model_loose | 1 | ratio | - | REPORTED |
| latch.window.010.2200ps.model_tight | 1 | ratio | - | REPORTED |
| latch.window.010.2200ps.simulated | 1 | ratio | 1 | PASS |
| latch.window.010.400ps.model_loose | 0.228156 | ratio | - | REPORTED |
| latch.window.010.400ps.model_tight | 0.171844 | ratio | - | REPORTED |
| latch.window.010.400ps.simulated | 0.19 | ratio | - | REPORTED |
| latch.window.010.50ps.model_loose | 0.0531562 | ratio | - | REPORTED |
| latch.window.010.50ps.model_tight | 0 | ratio | - | REPORTED |
| latch.window.010.50ps.simulated | 0 | ratio | - | REPORTED |
| latch.window.010.700ps.model_loose | 0.378156 | ratio | - | REPORTED |
| latch.window.010.700ps.model_tight | 0.321844 | ratio | - | REPORTED |
| latch.window.010.700ps.simulated | 0.34 | ratio | - | REPORTED |
| latch.window.010.model_loose.worst_err | 0.0531562 | ratio | - | REPORTED |
| latch.window.010.model_tight.worst_err | 0.0181562 | ratio | - | REPORTED |
| latch.window.101.1000ps.model_loose | 0.499951 | ratio | - | REPORTED |
| latch.window.101.1000ps.model_tight | 0.500049 | ratio | - | REPORTED |
| latch.window.101.1000ps.simulated | 0.51 | ratio | - | REPORTED |
| latch.window.101.100ps.model_loose | 0.0499513 | ratio | - | REPORTED |
| latch.window.101.100ps.model_tight | 0.0500487 | ratio | - | REPORTED |
| latch.window.101.100ps.simulated | 0.06 | ratio | - | REPORTED |
| latch.window.101.1500ps.model_loose | 0.749951 | ratio | - | REPORTED |
| latch.window.101.1500ps.model_tight | 0.750049 | ratio | - | REPORTED |
| latch.window.101.1500ps.simulated | 0.76 | ratio | - | REPORTED |
| latch.window.101.1ps.model_loose | 0.000451349 | ratio | - | REPORTED |
| latch.window.101.1ps.model_tight | 0.000548651 | ratio | - | REPORTED |
| latch.window.101.1ps.simulated | 0 | ratio | 0 | PASS |
| latch.window.101.200ps.model_loose | 0.0999513 | ratio | - | REPORTED |
| latch.window.101.200ps.model_tight | 0.100049 | ratio | - | REPORTED |
| latch.window.101.200ps.simulated | 0.11 | ratio | - | REPORTED |
| latch.window.101.2200ps.model_loose | 1 | ratio | - | REPORTED |
| latch.window.101.2200ps.model_tight | 1 | ratio | - | REPORTED |
| latch.window.101.2200ps.simulated | 1 | ratio | 1 | PASS |
| latch.window.101.400ps.model_loose | 0.199951 | ratio | - | REPORTED |
| latch.window.101.400ps.model_tight | 0.200049 | ratio | - | REPORTED |
| latch.window.101.400ps.simulated | 0.21 | ratio | - | REPORTED |
| latch.window.101.50ps.model_loose | 0.0249513 | ratio | - | REPORTED |
| latch.window.101.50ps.model_tight | 0.0250487 | ratio | - | REPORTED |
| latch.window.101.50ps.simulated | 0 | ratio | - | REPORTED |
| latch.window.101.700ps.model_loose | 0.349951 | ratio | - | REPORTED |
| latch.window.101.700ps.model_tight | 0.350049 | ratio | - | REPORTED |
| latch.window.101.700ps.simulated | 0.36 | ratio | - | REPORTED |
| latch.window.101.model_loose.worst_err | 0.0249513 | ratio | - | REPORTED |
| latch.window.101.model_tight.worst_err | 0.0250487 | ratio | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.

## The latching window

| pulse | w (ps) | t_setup (ps) | t_hold (ps) | simulated | tight | loose | tight - simulated | loose - simulated |
|---|---|---|---|---|---|---|---|---|
| 010 | 1.0 | 25.3 | 31.0 | 0.000 (0/100) planted, must be 0 | 0.000 | 0.029 | +0.000 | +0.029 |
| 010 | 50.0 | 25.3 | 31.0 | 0.000 (0/100) | 0.000 | 0.053 | +0.000 | +0.053 |
| 010 | 100.0 | 25.3 | 31.0 | 0.030 (3/100) | 0.022 | 0.078 | -0.008 | +0.048 |
| 010 | 200.0 | 25.3 | 31.0 | 0.080 (8/100) | 0.072 | 0.128 | -0.008 | +0.048 |
| 010 | 400.0 | 25.3 | 31.0 | 0.190 (19/100) | 0.172 | 0.228 | -0.018 | +0.038 |
| 010 | 700.0 | 25.3 | 31.0 | 0.340 (34/100) | 0.322 | 0.378 | -0.018 | +0.038 |
| 010 | 1000.0 | 25.3 | 31.0 | 0.490 (49/100) | 0.472 | 0.528 | -0.018 | +0.038 |
| 010 | 1500.0 | 25.3 | 31.0 | 0.740 (74/100) | 0.722 | 0.778 | -0.018 | +0.038 |
| 010 | 2200.0 | 25.3 | 31.0 | 1.000 (100/100) planted, must be 1 | 1.000 | 1.000 | +0.000 | +0.000 |
| 101 | 1.0 | 6.0 | -6.1 | 0.000 (0/100) planted, must be 0 | 0.001 | 0.000 | +0.001 | +0.000 |
| 101 | 50.0 | 6.0 | -6.1 | 0.000 (0/100) | 0.025 | 0.025 | +0.025 | +0.025 |
| 101 | 100.0 | 6.0 | -6.1 | 0.060 (6/100) | 0.050 | 0.050 | -0.010 | -0.010 |
| 101 | 200.0 | 6.0 | -6.1 | 0.110 (11/100) | 0.100 | 0.100 | -0.010 | -0.010 |
| 101 | 400.0 | 6.0 | -6.1 | 0.210 (21/100) | 0.200 | 0.200 | -0.010 | -0.010 |
| 101 | 700.0 | 6.0 | -6.1 | 0.360 (36/100) | 0.350 | 0.350 | -0.010 | -0.010 |
| 101 | 1000.0 | 6.0 | -6.1 | 0.510 (51/100) | 0.500 | 0.500 | -0.010 | -0.010 |
| 101 | 1500.0 | 6.0 | -6.1 | 0.760 (76/100) | 0.750 | 0.750 | -0.010 | -0.010 |
| 101 | 2200.0 | 6.0 | -6.1 | 1.000 (100/100) planted, must be 1 | 1.000 | 1.000 | +0.000 | +0.000 |

Over the widths that are not planted the tight term's worst error is 0.025, the loose one's 0.053: the tight term holds (the simulated fraction's resolution is 1/100).

## The adder's outputs

| output | pulses | widths (ps) | probability |
|---|---|---|---|
| s0 | 26 | 152.5 to 716.5 | 0.213 |
| s1 | 26 | 176.0 to 692.1 | 0.212 |
| s2 | 26 | 170.8 to 698.2 | 0.226 |
| cout | 0 | - | 0.000 |

## The storage nodes' critical charges

| node | state (Q) | rests | I0 (uA) | Q (fC) | fresh decks |
|---|---|---|---|---|---|
| master (m) | 0 | 1 | 90.37 | 31.63 | PASS |
| master (m) | 1 | 0 | 136.98 | 47.94 | PASS |
| slave (s) | 0 | 0 | 134.79 | 47.18 | PASS |
| slave (s) | 1 | 1 | 89.67 | 31.39 | PASS |
