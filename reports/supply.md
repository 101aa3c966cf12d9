# Reduced supply: the sweep and the lower supplies' Liberty

The drawn cells swept from the nominal supply down to the kit's lowest rated supply in fixed steps (spec supply_step), one ngspice session per cell, at tt and 25 C: each cell's DC noise margins (spec noise_margin), the delay of each arc at its sweep point (spec supply_point) and its leakage; every value is in reports/figures.tsv (sweep.CELL.SUPPLY.*). The chosen supplies (supply.chosen.N) each have the set's Liberty, its grid stretched with each cell's drive (spec supply_grid), signed off as the nominal one: verify against transistor runs (supply.CORNER.verify.*), OpenSTA's and Yosys's read, the adder mapped and timed.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| supply.chosen.1 | 1.25 | V | - | REPORTED |
| supply.chosen.2 | 1 | V | - | REPORTED |
| supply.chosen.3 | 0.55 | V | - | REPORTED |
| supply.tt_025C_0v55.power.cibra_tt_025C_0v55.adder3.internal | 90.2247 | nW | - | REPORTED |
| supply.tt_025C_0v55.power.cibra_tt_025C_0v55.adder3.leakage | 0.106147 | nW | - | REPORTED |
| supply.tt_025C_0v55.power.cibra_tt_025C_0v55.adder3.switching | 197.746 | nW | - | REPORTED |
| supply.tt_025C_0v55.power.cibra_tt_025C_0v55.adder3.total | 288.076 | nW | - | REPORTED |
| supply.tt_025C_0v55.sta.cibra_tt_025C_0v55.adder3.worst_arrival | 791624 | ps | - | REPORTED |
| supply.tt_025C_0v55.sta.read_liberty.cibra_tt_025C_0v55.warnings | 0 | count | 0 | PASS |
| supply.tt_025C_0v55.yosys.cibra_tt_025C_0v55.adder3.cells | 38 | count | - | REPORTED |
| supply.tt_025C_0v55.yosys.cibra_tt_025C_0v55.adder3.foreign_cells | 0 | count | 0 | PASS |
| supply.tt_025C_0v55.yosys.read_liberty.cibra_tt_025C_0v55.warnings | 0 | count | 0 | PASS |
| supply.tt_025C_1v00.power.cibra_tt_025C_1v00.adder3.internal | 431.07 | nW | - | REPORTED |
| supply.tt_025C_1v00.power.cibra_tt_025C_1v00.adder3.leakage | 0.664517 | nW | - | REPORTED |
| supply.tt_025C_1v00.power.cibra_tt_025C_1v00.adder3.switching | 1096.82 | nW | - | REPORTED |
| supply.tt_025C_1v00.power.cibra_tt_025C_1v00.adder3.total | 1528.55 | nW | - | REPORTED |
| supply.tt_025C_1v00.sta.cibra_tt_025C_1v00.adder3.worst_arrival | 2619.73 | ps | - | REPORTED |
| supply.tt_025C_1v00.sta.read_liberty.cibra_tt_025C_1v00.warnings | 0 | count | 0 | PASS |
| supply.tt_025C_1v00.yosys.cibra_tt_025C_1v00.adder3.cells | 38 | count | - | REPORTED |
| supply.tt_025C_1v00.yosys.cibra_tt_025C_1v00.adder3.foreign_cells | 0 | count | 0 | PASS |
| supply.tt_025C_1v00.yosys.read_liberty.cibra_tt_025C_1v00.warnings | 0 | count | 0 | PASS |
| supply.tt_025C_1v25.power.cibra_tt_025C_1v25.adder3.internal | 723.597 | nW | - | REPORTED |
| supply.tt_025C_1v25.power.cibra_tt_025C_1v25.adder3.leakage | 1.59029 | nW | - | REPORTED |
| supply.tt_025C_1v25.power.cibra_tt_025C_1v25.adder3.switching | 1799.4 | nW | - | REPORTED |
| supply.tt_025C_1v25.power.cibra_tt_025C_1v25.adder3.total | 2524.59 | nW | - | REPORTED |
| supply.tt_025C_1v25.sta.cibra_tt_025C_1v25.adder3.worst_arrival | 1096.69 | ps | - | REPORTED |
| supply.tt_025C_1v25.sta.read_liberty.cibra_tt_025C_1v25.warnings | 0 | count | 0 | PASS |
| supply.tt_025C_1v25.yosys.cibra_tt_025C_1v25.adder3.cells | 38 | count | - | REPORTED |
| supply.tt_025C_1v25.yosys.cibra_tt_025C_1v25.adder3.foreign_cells | 0 | count | 0 | PASS |
| supply.tt_025C_1v25.yosys.read_liberty.cibra_tt_025C_1v25.warnings | 0 | count | 0 | PASS |

Made from reports/figures.tsv by `./cibra study`.

The rule (spec/spec.tcl supply_delay_ratios, supply_margin_min, supply_timing): the highest swept supply at which the set's worst slowdown at the sweep's point is at least 2 and at least 4 times its nominal value, and the lowest swept supply down to which every cell works (its DC noise margin at least 10 % of VDD) and every arc's delay at its grid's smallest load grows with input_net_transition.

- slowdown 2: 1.25 V
- slowdown 4: 1.0 V
- the lowest whose delays grow with slew: 0.55 V
- the lowest working supply: 0.45 V

Under 0.55 V no Liberty is signed off: at 0.5 V the delay of an arc of cibra_inv_1, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1 at the smallest load of its grid is shorter at the largest input_net_transition than at the smallest: it turns down with slew toward zero inside the grid, past it at lower supplies, where a relative tolerance loses its meaning (spec supply_timing).

Under 0.45 V a request is refused (LOWSUPPLY): at 0.4 V cibra_nor2_1's DC noise margin is 8.05 % of VDD, under the specification's 10 % (supply_margin_min): A -> Y (B=0): NMH 0.03219 V, NML 0.2681 V (VIL 0.2842, VIH 0.3516, VOL 0.01607, VOH 0.3838 V).

| supply (V) | worst slowdown | worst margin (% of VDD) | its cell | delays fall with slew |
|---|---|---|---|---|
| 1.80 | 1 | 36 | cibra_nand2_1 | - |
| 1.75 | 1.047 | 36.8 | cibra_nand2_1 | - |
| 1.70 | 1.099 | 37.5 | cibra_nand2_1 | - |
| 1.65 | 1.157 | 38.2 | cibra_inv_6 | - |
| 1.60 | 1.222 | 38.8 | cibra_inv_6 | - |
| 1.55 | 1.296 | 39.4 | cibra_inv_6 | - |
| 1.50 | 1.38 | 39.8 | cibra_inv_6 | - |
| 1.45 | 1.478 | 40.3 | cibra_inv_6 | - |
| 1.40 | 1.593 | 40.4 | cibra_nor2_1 | - |
| 1.35 | 1.73 | 40.3 | cibra_nor2_1 | - |
| 1.30 | 1.897 | 40.2 | cibra_nor2_1 | - |
| 1.25 | 2.102 | 39.9 | cibra_nor2_1 | - |
| 1.20 | 2.363 | 39.5 | cibra_nor2_1 | - |
| 1.15 | 2.703 | 39 | cibra_nor2_1 | - |
| 1.10 | 3.177 | 38.3 | cibra_nor2_1 | - |
| 1.05 | 3.867 | 37.4 | cibra_nor2_1 | - |
| 1.00 | 4.898 | 36.4 | cibra_nor2_1 | - |
| 0.95 | 6.538 | 35.3 | cibra_nor2_1 | - |
| 0.90 | 9.336 | 33.9 | cibra_nor2_1 | - |
| 0.85 | 14.48 | 32.4 | cibra_nor2_1 | - |
| 0.80 | 24.59 | 30.7 | cibra_nor2_1 | - |
| 0.75 | 45.24 | 28.9 | cibra_nor2_1 | - |
| 0.70 | 87.2 | 26.8 | cibra_nor2_1 | - |
| 0.65 | 205.5 | 24.5 | cibra_nor2_1 | - |
| 0.60 | 580.2 | 22.1 | cibra_nor2_1 | - |
| 0.55 | 1788 | 19.3 | cibra_nor2_1 | - |
| 0.50 | 5851 | 16.2 | cibra_nor2_1 | cibra_inv_1, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1 |
| 0.45 | 19860.0 | 12.5 | cibra_nor2_1 | cibra_inv_1, cibra_inv_2, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1, cibra_buf_1 |
| 0.40 | 68970.0 | 8.05 | cibra_nor2_1 | cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1, cibra_buf_1 |
| 0.35 | 246700.0 | 2.42 | cibra_inv_1 | cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1, cibra_buf_1 |
| 0.30 | 997000.0 | -5.13 | cibra_inv_1 | cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_inv_1p2, cibra_nand2_1, cibra_nor2_1, cibra_buf_1 |

![delay](supply_delay.png) ![margin](supply_margin.png) ![leakage](supply_leakage.png)

liberty/cibra_tt_025C_1v25.lib: 110 verify figures, 0 out of tolerance.
liberty/cibra_tt_025C_1v00.lib: 110 verify figures, 0 out of tolerance.
liberty/cibra_tt_025C_0v55.lib: 110 verify figures, 0 out of tolerance.
