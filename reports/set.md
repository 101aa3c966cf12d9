# SET: critical charge and propagation

Chains (tests/cases/chains.txt) struck at INV001: critical charges by bisection on I0 in one ngspice session, checked by fresh single-point decks; pulse widths at every node against the four-region model (its k fitted at the corner on threshold points, the first section below) and the bare rule, every strike scored (region 2 gated at 5 % or 2 ps; regions 3/4 and whole-chain errors reported); the seegen cross-check of the strike. Every chain figure is in reports/figures.tsv (chain.KIND.SIZE.inI.*, and chain.KIND.SIZE.inI.VDD.* at each lower supply the supply step signed off, reports/supply.md, where k is refitted: k.KIT.CORNER.*); the gated summaries are below, the tables after them, each lower supply's at the end, with the critical charge and k against the supply in supply_qcrit.png and supply_k.png.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| k.sky130A.tt_025C_0v55 | 1.43775 | ratio | - | REPORTED |
| k.sky130A.tt_025C_0v55.analysis_time | 38.4907 | sec | - | REPORTED |
| k.sky130A.tt_025C_0v55.bracket_width | 0.00078555 | ratio | 0.002 | PASS |
| k.sky130A.tt_025C_0v55.fresh_dn_swings | 0 | count | 0 | PASS |
| k.sky130A.tt_025C_0v55.fresh_up_swings | 34 | count | 34 | PASS |
| k.sky130A.tt_025C_0v55.max | 2.52969 | ratio | - | REPORTED |
| k.sky130A.tt_025C_0v55.min | 1.08346 | ratio | - | REPORTED |
| k.sky130A.tt_025C_0v55.points | 34 | count | - | REPORTED |
| k.sky130A.tt_025C_0v55.pulse_width_err | 0.00498038 | ps | - | REPORTED |
| k.sky130A.tt_025C_0v55.ramp_moved | 0.000299007 | ratio | - | REPORTED |
| k.sky130A.tt_025C_0v55.sessions | 4 | count | - | REPORTED |
| k.sky130A.tt_025C_0v55.spread | 1.44624 | ratio | - | REPORTED |
| k.sky130A.tt_025C_0v55.transients | 68 | count | - | REPORTED |
| k.sky130A.tt_025C_1v00 | 1.35811 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v00.analysis_time | 24.6217 | sec | - | REPORTED |
| k.sky130A.tt_025C_1v00.bracket_width | 0.00078555 | ratio | 0.002 | PASS |
| k.sky130A.tt_025C_1v00.fresh_dn_swings | 0 | count | 0 | PASS |
| k.sky130A.tt_025C_1v00.fresh_up_swings | 34 | count | 34 | PASS |
| k.sky130A.tt_025C_1v00.max | 2.16687 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v00.min | 1.20567 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v00.points | 34 | count | - | REPORTED |
| k.sky130A.tt_025C_1v00.pulse_width_err | 4.75024e-05 | ps | - | REPORTED |
| k.sky130A.tt_025C_1v00.ramp_moved | 0.000370333 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v00.sessions | 4 | count | - | REPORTED |
| k.sky130A.tt_025C_1v00.spread | 0.961203 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v00.transients | 68 | count | - | REPORTED |
| k.sky130A.tt_025C_1v25 | 1.29759 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v25.analysis_time | 88.0147 | sec | - | REPORTED |
| k.sky130A.tt_025C_1v25.bracket_width | 0.00078555 | ratio | 0.002 | PASS |
| k.sky130A.tt_025C_1v25.fresh_dn_swings | 0 | count | 0 | PASS |
| k.sky130A.tt_025C_1v25.fresh_up_swings | 34 | count | 34 | PASS |
| k.sky130A.tt_025C_1v25.max | 1.8459 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v25.min | 1.18221 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v25.points | 34 | count | - | REPORTED |
| k.sky130A.tt_025C_1v25.pulse_width_err | 4.13258e-05 | ps | - | REPORTED |
| k.sky130A.tt_025C_1v25.ramp_moved | 0.000145182 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v25.sessions | 4 | count | - | REPORTED |
| k.sky130A.tt_025C_1v25.spread | 0.663692 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v25.transients | 68 | count | - | REPORTED |
| k.sky130A.tt_025C_1v80 | 1.24868 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v80.analysis_time | 26.0536 | sec | - | REPORTED |
| k.sky130A.tt_025C_1v80.bracket_width | 0.00078555 | ratio | 0.002 | PASS |
| k.sky130A.tt_025C_1v80.fresh_dn_swings | 0 | count | 0 | PASS |
| k.sky130A.tt_025C_1v80.fresh_up_swings | 34 | count | 34 | PASS |
| k.sky130A.tt_025C_1v80.max | 1.493 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v80.min | 1.10062 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v80.points | 34 | count | - | REPORTED |
| k.sky130A.tt_025C_1v80.pulse_width_err | 4.9824e-06 | ps | - | REPORTED |
| k.sky130A.tt_025C_1v80.ramp_moved | 0.000176787 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v80.sessions | 4 | count | - | REPORTED |
| k.sky130A.tt_025C_1v80.spread | 0.392379 | ratio | - | REPORTED |
| k.sky130A.tt_025C_1v80.transients | 68 | count | - | REPORTED |
| seegen.swing_rel_err | 1.36485e-05 | ratio | 0.05 | PASS |
| seegen.width_err | 0.0048 | ps | 8.30497 | PASS |

Made from reports/figures.tsv by `./cibra study`.

## k at tt_025C_1v80 (sky130A)

k = **1.249** (median of 34 threshold points; spread 0.392, from 1.101 to 1.493), within the project's band 0.5 to 3 (spec k_band; a k outside is an error, never a result). The first document's 1.1 is a starting value only: each corner gets its own.

How (lib/set/kinject.tcl): at each stage kind of the study (the chains' stages, a Load3 or unbalanced chain's odd and even stage apart, and the adder's cells as Load1 stages) a pulse of width w at VDD/2 is injected at the stage's input, both ways (0-1-0 and 1-0-1), the stage's output node loaded as in the chain. Its ramps are the chain's own edges at that input: the rise and fall times (10 % to 90 % of VDD, scaled to 0-100 %) of node k+1 in a wide-pulse run, 3 runs in all. A bisection on w in the same session, from 0.2 tp to 5 tp (both ends checked), finds w_min, the narrowest pulse whose output still crosses VDD/2 (eq. 4's edge); the point's k is w_min / tp, tp the stage's tpLH for a 1-0-1 pulse and its tpHL for a 0-1-0 pulse (section IV), measured on the same deck. These threshold points are the fitted ones and are never scored; no strike point fits k, so every strike of the chains and the adder is scored.

By polarity, the median and range of the points' k: 0-1-0 pulses 1.161 (1.101 to 1.232); 1-0-1 pulses 1.366 (1.265 to 1.493).

Each w_min is checked by one fresh deck, its own ngspice process: at w_min x 1.02 every output must cross VDD/2, at w_min x 0.98 none may.

| stage kind | pulse | tpLH (ps) | tpHL (ps) | tp (ps) | w_min (ps) | k | ramps lead / trail (ps) | fresh x1.02 / x0.98 |
|---|---|---|---|---|---|---|---|---|
| load1.cibra_inv_1 | 0-1-0 | 22.35 | 22.40 | 22.40 | 26.00 | 1.161 | 43.07 / 30.08 | crosses / does not cross |
| load1.cibra_inv_1 | 1-0-1 | 22.34 | 22.40 | 22.34 | 30.19 | 1.351 | 30.09 / 43.08 | crosses / does not cross |
| load3.cibra_inv_1.odd | 0-1-0 | 45.68 | 39.37 | 39.37 | 48.53 | 1.232 | 52.87 / 43.90 | crosses / does not cross |
| load3.cibra_inv_1.odd | 1-0-1 | 45.68 | 39.37 | 45.68 | 58.33 | 1.277 | 43.90 / 52.86 | crosses / does not cross |
| load3.cibra_inv_1.even | 0-1-0 | 32.17 | 31.39 | 31.39 | 37.17 | 1.184 | 99.58 / 71.00 | crosses / does not cross |
| load3.cibra_inv_1.even | 1-0-1 | 32.17 | 31.39 | 32.17 | 45.46 | 1.413 | 71.00 / 99.57 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 0-1-0 | 21.74 | 22.10 | 22.10 | 25.32 | 1.146 | 48.26 / 33.39 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 1-0-1 | 21.74 | 22.10 | 21.74 | 29.69 | 1.366 | 33.40 / 48.27 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 0-1-0 | 23.75 | 23.12 | 23.12 | 27.10 | 1.172 | 39.26 / 27.81 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 1-0-1 | 23.75 | 23.13 | 23.75 | 31.22 | 1.315 | 27.80 / 39.27 | crosses / does not cross |
| load1.cibra_inv_2 | 0-1-0 | 21.74 | 21.23 | 21.23 | 24.34 | 1.147 | 41.61 / 27.41 | crosses / does not cross |
| load1.cibra_inv_2 | 1-0-1 | 21.73 | 21.23 | 21.73 | 29.50 | 1.358 | 27.41 / 41.61 | crosses / does not cross |
| load3.cibra_inv_2.odd | 0-1-0 | 45.26 | 36.90 | 36.90 | 45.48 | 1.232 | 50.20 / 41.05 | crosses / does not cross |
| load3.cibra_inv_2.odd | 1-0-1 | 45.26 | 36.91 | 45.26 | 57.29 | 1.266 | 41.06 / 50.22 | crosses / does not cross |
| load3.cibra_inv_2.even | 0-1-0 | 31.01 | 29.86 | 29.86 | 34.75 | 1.164 | 97.35 / 64.87 | crosses / does not cross |
| load3.cibra_inv_2.even | 1-0-1 | 31.01 | 29.87 | 31.01 | 44.93 | 1.449 | 64.88 / 97.35 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 0-1-0 | 20.78 | 20.74 | 20.74 | 23.46 | 1.131 | 46.53 / 30.21 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 1-0-1 | 20.78 | 20.74 | 20.78 | 28.90 | 1.391 | 30.22 / 46.54 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 0-1-0 | 23.10 | 21.69 | 21.69 | 25.10 | 1.157 | 37.46 / 24.98 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 1-0-1 | 23.10 | 21.68 | 23.10 | 30.27 | 1.310 | 24.96 / 37.47 | crosses / does not cross |
| load1.cibra_inv_6 | 0-1-0 | 21.00 | 19.56 | 19.56 | 21.92 | 1.121 | 39.37 / 25.61 | crosses / does not cross |
| load1.cibra_inv_6 | 1-0-1 | 21.00 | 19.56 | 21.00 | 28.85 | 1.374 | 25.61 / 39.36 | crosses / does not cross |
| load3.cibra_inv_6.odd | 0-1-0 | 44.13 | 33.94 | 33.94 | 41.44 | 1.221 | 47.18 / 38.49 | crosses / does not cross |
| load3.cibra_inv_6.odd | 1-0-1 | 44.13 | 33.94 | 44.13 | 55.82 | 1.265 | 38.51 / 47.17 | crosses / does not cross |
| load3.cibra_inv_6.even | 0-1-0 | 30.05 | 26.83 | 26.83 | 30.33 | 1.130 | 92.43 / 60.61 | crosses / does not cross |
| load3.cibra_inv_6.even | 1-0-1 | 30.05 | 26.83 | 30.05 | 44.86 | 1.493 | 60.61 / 92.43 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 0-1-0 | 19.91 | 19.06 | 19.06 | 20.98 | 1.101 | 44.23 / 28.12 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 1-0-1 | 19.91 | 19.06 | 19.91 | 28.22 | 1.418 | 28.12 / 44.23 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 0-1-0 | 22.46 | 20.01 | 20.01 | 22.87 | 1.143 | 35.20 / 23.73 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 1-0-1 | 22.46 | 20.01 | 22.46 | 29.53 | 1.315 | 23.74 / 35.20 | crosses / does not cross |
| load1.cibra_nand2_1 | 0-1-0 | 30.21 | 29.19 | 29.19 | 34.27 | 1.174 | 59.61 / 43.99 | crosses / does not cross |
| load1.cibra_nand2_1 | 1-0-1 | 30.21 | 29.19 | 30.21 | 41.56 | 1.376 | 44.00 / 59.60 | crosses / does not cross |
| load1.cibra_nor2_1 | 0-1-0 | 35.23 | 38.90 | 38.90 | 45.73 | 1.176 | 77.88 / 49.82 | crosses / does not cross |
| load1.cibra_nor2_1 | 1-0-1 | 35.23 | 38.90 | 35.23 | 50.02 | 1.420 | 49.82 / 77.89 | crosses / does not cross |

Cost: 4 sessions side by side (one per chain cell, the adder's other cells in one: cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_adder3), 68 transients of a few stages each, 26.1 s of ngspice analysis (the sessions' own count, cached or not); in this run 0.6 s from the first session's start to the fresh deck's end (a run found in the cache takes none), the models loaded once a session and once for the fresh deck.

The adder's NAND2 and NOR2 are measured as Load1 stages (each driving one like it, the side input tied to the level that sensitises the chain pin), not in place on Table 7's path: in place each gate rests at one level under a vector, so one polarity each, and a source forcing a path node overrides that node's own driver and load.

The dying stages of the chains whose pulses attenuate are not fitted on: each gives one pair of widths (tau at the last node the pulse crosses, 0 at the next), which bounds k from one side only (k tp above that tau), at a pulse whose shape the strike and the stages before set, not a width bisected to the threshold; and those pairs are the chains' own strike points, which are scored (region 1 and 4 of the model tables), never fitted.

## Chains

Each chain is 250 stages, struck at INV001 (tb per size: x1 360 ps, x2 560 ps, x6 2000 ps), simulated in windows of 24 stages (lib/set/window.tcl). Strikes are factors on INV001's own critical I0, every one scored (k is the corner's, fitted on threshold points: section k); the tables show strike 3 x. Widths in ps, 0 where the pulse is gone.

### Width at the document's nodes (ps)

| node | load1 x1 in0 | load1 x1 in1 | load3 x1 in0 | load3 x1 in1 | unbal x1 in0 | unbal x1 in1 | load1 x2 in0 | load1 x2 in1 | load3 x2 in0 | load3 x2 in1 | unbal x2 in0 | unbal x2 in1 | load1 x6 in0 | load1 x6 in1 | load3 x6 in0 | load3 x6 in1 | unbal x6 in0 | unbal x6 in1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| INV001 | 510.0 | 532.9 | 628.3 | 640.7 | 500.7 | 520.6 | 741.9 | 767.8 | 879.9 | 895.7 | 729.3 | 755.1 | 2358.9 | 2397.0 | 2552.2 | 2605.8 | 2342.5 | 2376.7 |
| INV002 | 540.3 | 562.7 | 657.2 | 675.0 | 534.8 | 553.8 | 774.2 | 804.2 | 909.7 | 936.4 | 766.3 | 794.5 | 2381.0 | 2474.0 | 2563.3 | 2687.0 | 2373.4 | 2461.1 |
| INV003 | 550.1 | 569.2 | 671.3 | 678.6 | 544.5 | 560.8 | 788.0 | 811.2 | 928.9 | 939.7 | 780.0 | 801.7 | 2411.3 | 2485.4 | 2605.1 | 2697.3 | 2401.8 | 2471.9 |
| INV004 | 550.8 | 569.5 | 672.9 | 677.5 | 544.9 | 561.8 | 788.2 | 812.4 | 929.8 | 939.4 | 780.0 | 803.8 | 2412.4 | 2490.0 | 2603.7 | 2701.0 | 2402.9 | 2477.7 |
| INV067 | 550.6 | 569.7 | 879.4 | 471.1 | 519.3 | 587.6 | 788.8 | 811.9 | 1188.8 | 680.6 | 747.3 | 836.6 | 2414.5 | 2488.3 | 2850.2 | 2454.8 | 2364.4 | 2516.6 |
| INV068 | 550.8 | 569.5 | 880.8 | 469.7 | 518.9 | 587.9 | 788.2 | 812.4 | 1189.5 | 679.8 | 746.0 | 837.9 | 2412.8 | 2490.0 | 2848.4 | 2456.6 | 2361.9 | 2519.1 |
| INV128 | 550.9 | 569.5 | 1075.7 | 274.8 | 494.6 | 612.3 | 788.3 | 812.4 | 1433.0 | 436.4 | 714.1 | 869.8 | 2412.8 | 2490.0 | 3077.6 | 2227.4 | 2323.1 | 2557.9 |
| INV129 | 550.6 | 569.7 | 1080.8 | 269.7 | 494.1 | 612.8 | 788.8 | 811.9 | 1440.3 | 429.0 | 714.3 | 869.6 | 2414.5 | 2488.3 | 3087.1 | 2217.9 | 2324.3 | 2556.7 |
| INV249 | 550.7 | 569.7 | 1470.6 | 0.0 | 445.3 | 661.6 | 788.8 | 811.8 | 1927.1 | 0.0 | 650.5 | 933.5 | 2414.6 | 2488.2 | 3545.5 | 1759.5 | 2246.7 | 2634.3 |
| INV250 | 551.2 | 569.3 | 1472.4 | 0.0 | 445.2 | 661.8 | 788.5 | 812.1 | 1928.4 | 0.0 | 649.4 | 934.5 | 2413.1 | 2489.7 | 3544.1 | 1760.9 | 2244.4 | 2636.6 |

### Table 6 of our own: Load3, input 0, simulation against the four-region model (ps)

| chain | INV002 sim | INV002 model | INV068 sim | INV068 model | INV128 sim | INV128 model | INV250 sim | INV250 model | INV250 model error |
|---|---|---|---|---|---|---|---|---|---|
| load3 x1 in0 | 657.2 | 629.7 | 880.8 | 844.2 | 1075.7 | 1039.1 | 1472.4 | 1435.5 | -2.5 % |
| load3 x2 in0 | 909.7 | 880.7 | 1189.5 | 1148.4 | 1433.0 | 1391.8 | 1928.4 | 1886.6 | -2.2 % |
| load3 x6 in0 | 2563.3 | 2550.4 | 2848.4 | 2802.5 | 3077.6 | 3031.7 | 3544.1 | 3497.7 | -1.3 % |

The first document's Chain1-L3 (its quarter-micron bulk process, Hspice): INV250 2.74 ns simulated, 2.38 ns by its model: -13 % ("13% low"). Our x1 Load3 input-0 row above is the same chain on sky130A.

### Direction: width at INV250 over width at INV004

| chain | INV004 (ps) | INV250 (ps) | ratio | ours | document | tpLH/tpHL odd (ps) | tpLH/tpHL even (ps) | dtp per stage pair (ps) |
|---|---|---|---|---|---|---|---|---|
| load1 x1 in0 | 550.8 | 551.2 | 1.001 | neither | neither | 22.7 / 22.9 | 22.7 / 22.9 | +0.00 |
| load1 x1 in1 | 569.5 | 569.3 | 1.000 | neither | neither | 22.7 / 22.9 | 22.7 / 22.9 | -0.00 |
| load3 x1 in0 | 672.9 | 1472.4 | 2.188 | broadens | broadens | 44.9 / 39.8 | 32.0 / 33.4 | +6.50 |
| load3 x1 in1 | 677.5 | 0.0 | 0.000 | gone | attenuates | 44.9 / 39.8 | 32.0 / 33.4 | -6.50 |
| unbal x1 in0 | 544.9 | 445.2 | 0.817 | attenuates | broadens (differs) | 21.9 / 22.4 | 24.2 / 23.9 | -0.81 |
| unbal x1 in1 | 561.8 | 661.8 | 1.178 | broadens | attenuates (differs) | 21.9 / 22.4 | 24.2 / 23.9 | +0.81 |
| load1 x2 in0 | 788.2 | 788.5 | 1.000 | neither | neither | 22.2 / 21.6 | 22.2 / 21.6 | +0.00 |
| load1 x2 in1 | 812.4 | 812.1 | 1.000 | neither | neither | 22.2 / 21.6 | 22.2 / 21.6 | -0.00 |
| load3 x2 in0 | 929.8 | 1928.4 | 2.074 | broadens | broadens | 44.6 / 37.2 | 31.0 / 31.7 | +8.11 |
| load3 x2 in1 | 939.4 | 0.0 | 0.000 | gone | attenuates | 44.6 / 37.2 | 31.0 / 31.7 | -8.11 |
| unbal x2 in0 | 780.0 | 649.4 | 0.833 | attenuates | broadens (differs) | 21.1 / 20.9 | 23.5 / 22.3 | -1.07 |
| unbal x2 in1 | 803.8 | 934.5 | 1.163 | broadens | attenuates (differs) | 21.1 / 20.9 | 23.5 / 22.3 | +1.07 |
| load1 x6 in0 | 2412.4 | 2413.1 | 1.000 | neither | neither | 21.5 / 19.8 | 21.5 / 19.8 | -0.00 |
| load1 x6 in1 | 2490.0 | 2489.7 | 1.000 | neither | neither | 21.5 / 19.8 | 21.5 / 19.8 | +0.00 |
| load3 x6 in0 | 2603.7 | 3544.1 | 1.361 | broadens | broadens | 43.6 / 34.1 | 30.2 / 28.4 | +7.64 |
| load3 x6 in1 | 2701.0 | 1760.9 | 0.652 | attenuates | attenuates | 43.6 / 34.1 | 30.2 / 28.4 | -7.64 |
| unbal x6 in0 | 2402.9 | 2244.4 | 0.934 | attenuates | broadens (differs) | 20.3 / 19.1 | 23.0 / 20.5 | -1.30 |
| unbal x6 in1 | 2477.7 | 2636.6 | 1.064 | broadens | attenuates (differs) | 20.3 / 19.1 | 23.0 / 20.5 | +1.30 |

Where sky130A agrees with the document: load1 x1 in0, load1 x1 in1, load3 x1 in0, load3 x1 in1, load1 x2 in0, load1 x2 in1, load3 x2 in0, load3 x2 in1, load1 x6 in0, load1 x6 in1, load3 x6 in0, load3 x6 in1. Where it does not: unbal x1 in0 (attenuates, pair dtp -0.81 ps), unbal x1 in1 (broadens, pair dtp +0.81 ps), unbal x2 in0 (attenuates, pair dtp -1.07 ps), unbal x2 in1 (broadens, pair dtp +1.07 ps), unbal x6 in0 (attenuates, pair dtp -1.30 ps), unbal x6 in1 (broadens, pair dtp +1.30 ps).

Why: a pulse at node n meets stage n+1's delays: for a 1-0-1 pulse dtp = tpHL - tpLH (eq. 2), for 0-1-0 dtp = tpLH - tpHL (eq. 3). With the input at 0 even nodes rest low, so an odd stage sees 0-1-0 and adds (tpLH - tpHL) of the odd kind, and an even stage sees 1-0-1 and adds (tpHL - tpLH) of the even kind: a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even, the last column; with the input at 1 the sign flips. Where the pair's dtp is positive the pulse broadens, where negative it attenuates and, once narrower than about k tp, is filtered. In the unbalanced chains the document's 1.2x odd stages give its pair a positive dtp with the input at 0; on sky130A the odd (1.2x) stage's tpLH - tpHL is below the even stage's (the table's tpLH/tpHL columns), so the pair's dtp and the direction turn over. Both differences are under 1.5 ps a pair, yet over 250 stages they move the width by the ratios above.

### Critical charges (fC)

Q = I0 (tb - ta) at the smallest I0 that moves the node by VDD/2 (the last node: whose pulse, struck at INV001, still crosses VDD/2 there), by bisection on I0 in one session; each checked by fresh single-point decks at Q x 1.02 (must upset) and Q x 0.98 (must not).

| chain | INV001 | INV067 | INV068 | INV250 (propagated) | fresh decks |
|---|---|---|---|---|---|
| load1 x1 in0 | 53.11 | 53.33 | 72.97 | 60.90 | PASS |
| load1 x1 in1 | 72.37 | 72.93 | 53.33 | 78.28 | PASS |
| load3 x1 in0 | 60.58 | 60.74 | 72.74 | 68.15 | PASS |
| load3 x1 in1 | 82.07 | 82.45 | 53.28 | 440.07 | PASS |
| unbal x1 in0 | 61.95 | 62.27 | 73.89 | 77.63 | PASS |
| unbal x1 in1 | 85.60 | 86.54 | 54.12 | 92.06 | PASS |
| load1 x2 in0 | 156.56 | 156.97 | 230.97 | 173.51 | PASS |
| load1 x2 in1 | 229.53 | 230.97 | 156.97 | 241.36 | PASS |
| load3 x2 in0 | 173.80 | 174.07 | 230.73 | 190.77 | PASS |
| load3 x2 in1 | 253.49 | 254.42 | 156.80 | 978.90 | PASS |
| unbal x2 in0 | 186.15 | 186.73 | 233.14 | 222.77 | PASS |
| unbal x2 in1 | 277.35 | 279.66 | 158.69 | 290.42 | PASS |
| load1 x6 in0 | 1595.50 | 1597.16 | 2399.52 | 1694.87 | PASS |
| load1 x6 in1 | 2392.05 | 2399.52 | 1597.16 | 2421.36 | PASS |
| load3 x6 in0 | 1673.66 | 1674.53 | 2397.02 | 1777.90 | PASS |
| load3 x6 in1 | 2522.31 | 2526.24 | 1596.33 | 3359.08 | PASS |
| unbal x6 in0 | 1920.86 | 1922.86 | 2412.02 | 2083.97 | PASS |
| unbal x6 in1 | 2866.40 | 2876.85 | 1606.32 | 2905.22 | PASS |

### Models (every strike scored; region 2 gated at 5 % or 2 ps from the third stage after the strike)

| chain | k (the corner's) | threshold points of k / scored points | region 2 worst of limit (four, bare) | near strike (four, bare) | region 3 max error (ps) | region 4 max error (ps) |
|---|---|---|---|---|---|---|
| load1 x1 in0 | 1.25 | 34 / 1235 | 0.07, 0.07 | 1.44, 1.44 | 0.0 | 0.0 |
| load1 x1 in1 | 1.25 | 34 / 1482 | 0.08, 0.08 | 1.74, 1.74 | 0.0 | 0.0 |
| load3 x1 in0 | 1.25 | 34 / 1235 | 0.10, 0.10 | 14.15, 14.15 | 0.0 | 0.0 |
| load3 x1 in1 | 1.25 | 34 / 577 | 0.08, 0.08 | 1.35, 1.35 | 14.4 | 30.7 |
| unbal x1 in0 | 1.25 | 34 / 1157 | 0.06, 0.06 | 1.80, 1.80 | 9.5 | 18.8 |
| unbal x1 in1 | 1.25 | 34 / 1482 | 0.08, 0.08 | 2.03, 2.03 | 0.0 | 0.0 |
| load1 x2 in0 | 1.25 | 34 / 1286 | 0.03, 0.03 | 8.47, 8.47 | 8.7 | 18.3 |
| load1 x2 in1 | 1.25 | 34 / 1682 | 0.21, 0.21 | 2.06, 2.06 | 8.8 | 18.4 |
| load3 x2 in0 | 1.25 | 34 / 1482 | 0.07, 0.07 | 68.17, 68.17 | 11.8 | 0.0 |
| load3 x2 in1 | 1.25 | 34 / 703 | 0.13, 0.13 | 1.66, 1.66 | 14.7 | 31.5 |
| unbal x2 in0 | 1.25 | 34 / 1236 | 0.05, 0.05 | 15.10, 15.10 | 8.7 | 31.7 |
| unbal x2 in1 | 1.25 | 34 / 1729 | 0.09, 0.09 | 2.25, 2.25 | 5.7 | 0.0 |
| load1 x6 in0 | 1.25 | 34 / 1482 | 0.08, 0.08 | 96.28, 96.28 | 0.0 | 0.0 |
| load1 x6 in1 | 1.25 | 34 / 1976 | 0.19, 0.19 | 5.05, 5.05 | 0.0 | 0.0 |
| load3 x6 in0 | 1.25 | 34 / 1482 | 0.27, 0.27 | 148.66, 148.66 | 0.0 | 0.0 |
| load3 x6 in1 | 1.25 | 34 / 1443 | 0.13, 0.13 | 5.18, 5.18 | 14.9 | 29.6 |
| unbal x6 in0 | 1.25 | 34 / 1482 | 0.10, 0.10 | 91.21, 91.21 | 0.0 | 0.0 |
| unbal x6 in1 | 1.25 | 34 / 1976 | 0.20, 0.20 | 4.22, 4.22 | 0.0 | 0.0 |

## The three-bit adder

The adder of the project's x1 cells (tests/cases/cibra_adder3.sp), struck at inv1 (tb 360.0 ps) under the first document's inputs (a0a1a2 b0b1b2 Cin) = (010 100 1) and 4 other vectors that sensitise the path of its Table 7 (spec adder_vector_flips). tpLH and tpHL are each gate's in place, its path input toggled; strikes are factors on inv1's own critical I0; the table shows strike 3 x. k (1.25) is the corner's, fitted on 34 threshold points (section k of this report), on no strike: every strike is scored.

### Table 7 of our own, and the document's (ps)

| node | gate | tpLH | tpHL | width sim | four-region | bare rule | document: tpLH | tpHL | width (model) |
|---|---|---|---|---|---|---|---|---|---|
| inv1 | struck | - | - | 648.5 | 648.5 | 648.5 | - | - | 752.1 |
| nand1 | Xnand1 | 36.0 | 34.2 | 671.8 | 646.7 | 646.7 | 157.2 | 178.3 | 773.2 |
| inv2 | Xinv2 | 33.5 | 29.4 | 684.1 | 650.8 | 650.8 | 117.3 | 79.6 | 810.9 |
| nor1 | Xnor1 | 27.1 | 33.2 | 690.3 | 656.9 | 656.9 | 151.3 | 86.1 | 745.7 |
| inv3 | Xinv3 | 49.5 | 45.9 | 693.9 | 660.4 | 660.4 | 174.4 | 171.4 | 748.8 |
| nand2 | Xnand2 | 44.6 | 41.0 | 690.2 | 656.8 | 656.8 | 112.7 | 170.2 | 806.4 |
| nor2 | Xnor2 | 29.3 | 34.1 | 685.4 | 652.0 | 652.0 | 240.7 | 109.4 | 937.7 |
| inv4 | Xinv4 | 26.3 | 27.8 | 686.9 | 653.5 | 653.5 | 93.5 | 93.5 | 937.7 |
| nand3 | Xnand3 | 53.5 | 46.5 | 693.9 | 660.6 | 660.6 | 130.0 | 142.2 | 925.5 |
| s2 | Xsc2+Xs2 | 64.3 | 61.4 | 696.8 | 663.5 | 663.5 | 154.5 | 152.3 | 927.6 |

The document's column is its quarter-micron process; its widths are its model's. Ours: the gates from nor1 on are gated; nand1 and inv2, the first two after the strike, see the strike's own tau_beta tail and are scored apart, as on the chains.

### Widths along the path for every vector (ps, strike 3 x)

| inputs | toggle | inv1 rests | inv1 | nand1 | inv2 | nor1 | inv3 | nand2 | nor2 | inv4 | nand3 | s2 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 010_100_1 | b0 | 1 | 648.5 | 671.8 | 684.1 | 690.3 | 693.9 | 690.2 | 685.4 | 686.9 | 693.9 | 696.8 |
| 010_000_1 | a0 | 0 | 662.0 | 697.7 | 699.4 | 693.8 | 690.3 | 693.7 | 698.5 | 697.0 | 689.9 | 685.6 |
| 110_000_1 | a0 | 1 | 648.5 | 671.8 | 684.1 | 690.3 | 693.9 | 690.2 | 685.4 | 686.9 | 693.9 | 696.8 |
| 000_110_1 | b0 | 1 | 648.5 | 671.8 | 684.1 | 690.3 | 693.9 | 690.2 | 685.4 | 686.9 | 693.9 | 696.8 |
| 011_101_1 | b0 | 1 | 648.5 | 671.8 | 684.1 | 690.3 | 693.9 | 690.2 | 685.4 | 686.9 | 696.2 | 698.2 |

### Critical charges under (010 100 1) (fC)

Each node struck at its own rest level; each output's charge is the propagated one of a strike at inv1 (its pulse still crosses VDD/2 there). Fresh single-point decks at Q x 1.02 (must upset) and Q x 0.98 (must not).

| node | rests | Q | I0 (uA) | fresh decks |
|---|---|---|---|---|
| gn0 | 1 | 58.48 | 167.07 | PASS |
| tn0 | 0 | 75.09 | 214.53 | PASS |
| or0 | 1 | 54.26 | 155.02 | PASS |
| xn0 | 0 | 75.95 | 217.00 | PASS |
| inv1 | 1 | 61.66 | 176.17 | PASS |
| sa0 | 0 | 81.98 | 234.24 | PASS |
| sb0 | 1 | 56.53 | 161.52 | PASS |
| sc0 | 1 | 56.33 | 160.93 | PASS |
| s0 | 0 | 71.17 | 203.35 | PASS |
| nand1 | 0 | 76.11 | 217.45 | PASS |
| inv2 | 1 | 55.54 | 158.69 | PASS |
| g0 | 0 | 76.15 | 217.57 | PASS |
| nor1 | 0 | 73.85 | 211.00 | PASS |
| inv3 | 1 | 61.44 | 175.53 | PASS |
| gn1 | 1 | 64.04 | 182.98 | PASS |
| tn1 | 0 | 81.09 | 231.69 | PASS |
| or1 | 1 | 54.31 | 155.18 | PASS |
| xn1 | 0 | 76.23 | 217.79 | PASS |
| p1 | 1 | 57.48 | 164.23 | PASS |
| sa1 | 0 | 81.73 | 233.51 | PASS |
| sb1 | 1 | 56.53 | 161.52 | PASS |
| sc1 | 1 | 56.15 | 160.43 | PASS |
| s1 | 0 | 71.17 | 203.35 | PASS |
| nand2 | 0 | 80.25 | 229.30 | PASS |
| nor2 | 1 | 61.95 | 177.00 | PASS |
| inv4 | 0 | 73.31 | 209.47 | PASS |
| nand3 | 1 | 63.35 | 181.00 | PASS |
| gn2 | 1 | 111.18 | 317.65 | PASS |
| tn2 | 1 | 66.38 | 189.67 | PASS |
| or2 | 0 | 74.27 | 212.21 | PASS |
| xn2 | 1 | 55.14 | 157.54 | PASS |
| p2 | 0 | 79.01 | 225.75 | PASS |
| sa2 | 1 | 59.18 | 169.08 | PASS |
| sb2 | 1 | 53.58 | 153.10 | PASS |
| sc2 | 0 | 77.87 | 222.49 | PASS |
| s2 | 1 | 51.40 | 146.86 | PASS |
| cn2 | 0 | 75.44 | 215.54 | PASS |
| cr2 | 0 | 75.44 | 215.54 | PASS |
| ci2 | 1 | 54.71 | 156.32 | PASS |
| cout | 0 | 71.02 | 202.93 | PASS |
| s0 (from inv1) | 0 | 71.52 | 204.34 | PASS |
| s1 (from inv1) | 0 | 69.22 | 197.78 | PASS |
| s2 (from inv1) | 1 | 69.22 | 197.78 | PASS |
| cout (from inv1) | 0 | > 1750.00 | - | - |

Cost: 880 transients, 875 of them strikes (each bisection step, width run and fresh deck), 5 without a strike (limit 40: spec adder_quiet_max); counted from ngspice's output.

## k at tt_025C_1v25 (sky130A)

k = **1.298** (median of 34 threshold points; spread 0.664, from 1.182 to 1.846), within the project's band 0.5 to 3 (spec k_band; a k outside is an error, never a result). The first document's 1.1 is a starting value only: each corner gets its own.

How (lib/set/kinject.tcl): at each stage kind of the study (the chains' stages, a Load3 or unbalanced chain's odd and even stage apart, and the adder's cells as Load1 stages) a pulse of width w at VDD/2 is injected at the stage's input, both ways (0-1-0 and 1-0-1), the stage's output node loaded as in the chain. Its ramps are the chain's own edges at that input: the rise and fall times (10 % to 90 % of VDD, scaled to 0-100 %) of node k+1 in a wide-pulse run, 3 runs in all. A bisection on w in the same session, from 0.2 tp to 5 tp (both ends checked), finds w_min, the narrowest pulse whose output still crosses VDD/2 (eq. 4's edge); the point's k is w_min / tp, tp the stage's tpLH for a 1-0-1 pulse and its tpHL for a 0-1-0 pulse (section IV), measured on the same deck. These threshold points are the fitted ones and are never scored; no strike point fits k, so every strike of the chains and the adder is scored.

By polarity, the median and range of the points' k: 0-1-0 pulses 1.240 (1.182 to 1.308); 1-0-1 pulses 1.456 (1.291 to 1.846).

Each w_min is checked by one fresh deck, its own ngspice process: at w_min x 1.02 every output must cross VDD/2, at w_min x 0.98 none may.

| stage kind | pulse | tpLH (ps) | tpHL (ps) | tp (ps) | w_min (ps) | k | ramps lead / trail (ps) | fresh x1.02 / x0.98 |
|---|---|---|---|---|---|---|---|---|
| load1.cibra_inv_1 | 0-1-0 | 47.39 | 48.26 | 48.26 | 60.05 | 1.244 | 84.43 / 51.22 | crosses / does not cross |
| load1.cibra_inv_1 | 1-0-1 | 47.35 | 48.27 | 47.35 | 67.92 | 1.434 | 51.20 / 84.42 | crosses / does not cross |
| load3.cibra_inv_1.odd | 0-1-0 | 92.94 | 76.40 | 76.40 | 99.17 | 1.298 | 99.40 / 78.08 | crosses / does not cross |
| load3.cibra_inv_1.odd | 1-0-1 | 92.95 | 76.41 | 92.95 | 120.47 | 1.296 | 78.09 / 99.42 | crosses / does not cross |
| load3.cibra_inv_1.even | 0-1-0 | 70.03 | 80.78 | 80.78 | 105.69 | 1.308 | 194.54 / 121.72 | crosses / does not cross |
| load3.cibra_inv_1.even | 1-0-1 | 70.03 | 80.78 | 70.03 | 117.36 | 1.676 | 121.73 / 194.54 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 0-1-0 | 45.98 | 49.63 | 49.63 | 61.56 | 1.240 | 95.09 / 55.95 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 1-0-1 | 46.00 | 49.65 | 46.00 | 69.43 | 1.510 | 55.96 / 95.09 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 0-1-0 | 50.35 | 48.38 | 48.38 | 60.00 | 1.240 | 76.60 / 48.70 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 1-0-1 | 50.32 | 48.37 | 50.32 | 68.36 | 1.359 | 48.70 / 76.58 | crosses / does not cross |
| load1.cibra_inv_2 | 0-1-0 | 46.93 | 46.64 | 46.64 | 57.48 | 1.232 | 83.75 / 48.21 | crosses / does not cross |
| load1.cibra_inv_2 | 1-0-1 | 46.93 | 46.64 | 46.93 | 67.69 | 1.442 | 48.22 / 83.75 | crosses / does not cross |
| load3.cibra_inv_2.odd | 0-1-0 | 92.84 | 72.62 | 72.62 | 94.49 | 1.301 | 97.03 / 75.32 | crosses / does not cross |
| load3.cibra_inv_2.odd | 1-0-1 | 92.85 | 72.62 | 92.85 | 119.96 | 1.292 | 75.32 / 97.02 | crosses / does not cross |
| load3.cibra_inv_2.even | 0-1-0 | 67.58 | 78.93 | 78.93 | 100.62 | 1.275 | 195.11 / 111.58 | crosses / does not cross |
| load3.cibra_inv_2.even | 1-0-1 | 67.58 | 78.92 | 67.58 | 117.98 | 1.746 | 111.58 / 195.11 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 0-1-0 | 45.08 | 47.82 | 47.82 | 58.52 | 1.224 | 94.04 / 52.02 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 1-0-1 | 45.13 | 47.81 | 45.13 | 69.14 | 1.532 | 52.06 / 94.04 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 0-1-0 | 49.61 | 46.18 | 46.18 | 56.65 | 1.227 | 75.30 / 44.90 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 1-0-1 | 49.63 | 46.19 | 49.63 | 67.58 | 1.362 | 44.92 / 75.30 | crosses / does not cross |
| load1.cibra_inv_6 | 0-1-0 | 46.07 | 42.94 | 42.94 | 51.53 | 1.200 | 81.80 / 43.26 | crosses / does not cross |
| load1.cibra_inv_6 | 1-0-1 | 46.07 | 42.98 | 46.07 | 67.08 | 1.456 | 43.22 / 81.83 | crosses / does not cross |
| load3.cibra_inv_6.odd | 0-1-0 | 91.95 | 65.38 | 65.38 | 84.80 | 1.297 | 93.01 / 69.45 | crosses / does not cross |
| load3.cibra_inv_6.odd | 1-0-1 | 91.97 | 65.38 | 91.97 | 118.73 | 1.291 | 69.47 / 93.00 | crosses / does not cross |
| load3.cibra_inv_6.even | 0-1-0 | 64.35 | 72.61 | 72.61 | 89.07 | 1.227 | 192.88 / 97.52 | crosses / does not cross |
| load3.cibra_inv_6.even | 1-0-1 | 64.36 | 72.61 | 64.36 | 118.80 | 1.846 | 97.52 / 192.86 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 0-1-0 | 43.46 | 44.09 | 44.09 | 52.13 | 1.182 | 92.33 / 46.52 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 1-0-1 | 43.39 | 44.08 | 43.39 | 67.96 | 1.566 | 46.44 / 92.31 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 0-1-0 | 49.11 | 42.09 | 42.09 | 50.86 | 1.209 | 72.40 / 40.84 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 1-0-1 | 49.10 | 42.09 | 49.10 | 66.86 | 1.362 | 40.81 / 72.39 | crosses / does not cross |
| load1.cibra_nand2_1 | 0-1-0 | 65.93 | 68.41 | 68.41 | 85.99 | 1.257 | 117.74 / 79.10 | crosses / does not cross |
| load1.cibra_nand2_1 | 1-0-1 | 65.93 | 68.42 | 65.93 | 96.22 | 1.459 | 79.11 / 117.74 | crosses / does not cross |
| load1.cibra_nor2_1 | 0-1-0 | 85.51 | 86.86 | 86.86 | 108.59 | 1.250 | 160.34 / 87.38 | crosses / does not cross |
| load1.cibra_nor2_1 | 1-0-1 | 85.51 | 86.86 | 85.51 | 124.79 | 1.459 | 87.39 / 160.33 | crosses / does not cross |

Cost: 4 sessions side by side (one per chain cell, the adder's other cells in one: cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_adder3), 68 transients of a few stages each, 88.0 s of ngspice analysis (the sessions' own count, cached or not); in this run 0.9 s from the first session's start to the fresh deck's end (a run found in the cache takes none), the models loaded once a session and once for the fresh deck.

The adder's NAND2 and NOR2 are measured as Load1 stages (each driving one like it, the side input tied to the level that sensitises the chain pin), not in place on Table 7's path: in place each gate rests at one level under a vector, so one polarity each, and a source forcing a path node overrides that node's own driver and load.

The dying stages of the chains whose pulses attenuate are not fitted on: each gives one pair of widths (tau at the last node the pulse crosses, 0 at the next), which bounds k from one side only (k tp above that tau), at a pulse whose shape the strike and the stages before set, not a width bisected to the threshold; and those pairs are the chains' own strike points, which are scored (region 1 and 4 of the model tables), never fitted.

## Chains at 1.25 V (tt_025C_1v25)

Each chain is 250 stages, struck at INV001 (tb per size: x1 360 ps, x2 560 ps, x6 2000 ps), simulated in windows of 24 stages (lib/set/window.tcl). Strikes are factors on INV001's own critical I0, every one scored (k is the corner's, fitted on threshold points: section k); the tables show strike 3 x. Widths in ps, 0 where the pulse is gone.

### Width at the document's nodes (ps)

| node | load1 x1 in0 | load1 x1 in1 | load3 x1 in0 | load3 x1 in1 | unbal x1 in0 | unbal x1 in1 |
|---|---|---|---|---|---|---|
| INV001 | 583.4 | 570.6 | 766.1 | 714.1 | 564.5 | 555.3 |
| INV002 | 669.8 | 649.3 | 862.6 | 802.8 | 658.7 | 642.0 |
| INV003 | 700.3 | 672.7 | 901.4 | 812.0 | 690.3 | 669.9 |
| INV004 | 702.1 | 675.1 | 914.8 | 801.2 | 690.5 | 675.0 |
| INV067 | 702.7 | 674.8 | 1782.5 | 0.0 | 557.2 | 808.5 |
| INV068 | 702.3 | 675.2 | 1794.4 | 0.0 | 554.5 | 811.2 |
| INV128 | 702.3 | 675.2 | 2619.0 | 0.0 | 426.9 | 938.9 |
| INV129 | 702.7 | 674.8 | 2634.5 | 0.0 | 425.3 | 940.4 |
| INV249 | 702.9 | 674.9 | 4283.6 | 0.0 | 155.6 | 1195.7 |
| INV250 | 703.1 | 674.6 | 4296.9 | 0.0 | 152.4 | 1197.8 |

### Table 6 of our own: Load3, input 0, simulation against the four-region model (ps)

| chain | INV002 sim | INV002 model | INV068 sim | INV068 model | INV128 sim | INV128 model | INV250 sim | INV250 model | INV250 model error |
|---|---|---|---|---|---|---|---|---|---|
| load3 x1 in0 | 862.6 | 778.1 | 1794.4 | 1685.0 | 2619.0 | 2509.6 | 4296.9 | 4186.1 | -2.6 % |

The first document's Chain1-L3 (its quarter-micron bulk process, Hspice): INV250 2.74 ns simulated, 2.38 ns by its model: -13 % ("13% low"). Our x1 Load3 input-0 row above is the same chain on sky130A.

### Direction: width at INV250 over width at INV004

| chain | INV004 (ps) | INV250 (ps) | ratio | ours | document | tpLH/tpHL odd (ps) | tpLH/tpHL even (ps) | dtp per stage pair (ps) |
|---|---|---|---|---|---|---|---|---|
| load1 x1 in0 | 702.1 | 703.1 | 1.001 | neither | neither | 50.1 / 49.7 | 50.1 / 49.6 | +0.00 |
| load1 x1 in1 | 675.1 | 674.6 | 0.999 | neither | neither | 50.1 / 49.7 | 50.1 / 49.6 | -0.00 |
| load3 x1 in0 | 914.8 | 4296.9 | 4.697 | broadens | broadens | 92.6 / 77.1 | 74.4 / 86.4 | +27.48 |
| load3 x1 in1 | 801.2 | 0.0 | 0.000 | gone | attenuates | 92.6 / 77.1 | 74.4 / 86.4 | -27.48 |
| unbal x1 in0 | 690.5 | 152.4 | 0.221 | attenuates | broadens (differs) | 48.8 / 50.3 | 52.9 / 50.2 | -4.25 |
| unbal x1 in1 | 675.0 | 1197.8 | 1.775 | broadens | attenuates (differs) | 48.8 / 50.3 | 52.9 / 50.2 | +4.25 |

Where sky130A agrees with the document: load1 x1 in0, load1 x1 in1, load3 x1 in0, load3 x1 in1. Where it does not: unbal x1 in0 (attenuates, pair dtp -4.25 ps), unbal x1 in1 (broadens, pair dtp +4.25 ps).

Why: as at the nominal supply (its section above), a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even with the input at 0 and by its negative with the input at 1, the last column, here from this supply's own tpLH and tpHL: positive broadens, negative attenuates until the pulse is filtered.

### Critical charges (fC)

Q = I0 (tb - ta) at the smallest I0 that moves the node by VDD/2 (the last node: whose pulse, struck at INV001, still crosses VDD/2 there), by bisection on I0 in one session; each checked by fresh single-point decks at Q x 1.02 (must upset) and Q x 0.98 (must not).

| chain | INV001 | INV067 | INV068 | INV250 (propagated) | fresh decks |
|---|---|---|---|---|---|
| load1 x1 in0 | 18.31 | 18.45 | 28.51 | 23.22 | PASS |
| load1 x1 in1 | 27.91 | 28.51 | 18.45 | 32.99 | PASS |
| load3 x1 in0 | 22.02 | 22.11 | 28.57 | 28.64 | PASS |
| load3 x1 in1 | 32.53 | 32.92 | 18.49 | > 1750.00 | PASS |
| unbal x1 in0 | 21.17 | 21.37 | 28.88 | 56.10 | PASS |
| unbal x1 in1 | 32.67 | 33.56 | 18.85 | 38.80 | PASS |

### Models (every strike scored; region 2 gated at 5 % or 2 ps from the third stage after the strike)

| chain | k (the corner's) | threshold points of k / scored points | region 2 worst of limit (four, bare) | near strike (four, bare) | region 3 max error (ps) | region 4 max error (ps) |
|---|---|---|---|---|---|---|
| load1 x1 in0 | 1.30 | 34 / 988 | 0.07, 0.07 | 3.30, 3.30 | 0.0 | 0.0 |
| load1 x1 in1 | 1.30 | 34 / 1235 | 0.11, 0.11 | 3.49, 3.49 | 21.7 | 43.8 |
| load3 x1 in0 | 1.30 | 34 / 988 | 0.07, 0.07 | 1.96, 1.96 | 0.0 | 0.0 |
| load3 x1 in1 | 1.30 | 34 / 134 | 0.06, 0.06 | 3.05, 3.05 | 34.3 | 78.5 |
| unbal x1 in0 | 1.30 | 34 / 694 | 0.10, 0.10 | 3.82, 3.82 | 22.5 | 51.0 |
| unbal x1 in1 | 1.30 | 34 / 1235 | 0.13, 0.13 | 3.89, 3.89 | 12.4 | 0.0 |

## k at tt_025C_1v00 (sky130A)

k = **1.358** (median of 34 threshold points; spread 0.961, from 1.206 to 2.167), within the project's band 0.5 to 3 (spec k_band; a k outside is an error, never a result). The first document's 1.1 is a starting value only: each corner gets its own.

How (lib/set/kinject.tcl): at each stage kind of the study (the chains' stages, a Load3 or unbalanced chain's odd and even stage apart, and the adder's cells as Load1 stages) a pulse of width w at VDD/2 is injected at the stage's input, both ways (0-1-0 and 1-0-1), the stage's output node loaded as in the chain. Its ramps are the chain's own edges at that input: the rise and fall times (10 % to 90 % of VDD, scaled to 0-100 %) of node k+1 in a wide-pulse run, 3 runs in all. A bisection on w in the same session, from 0.2 tp to 5 tp (both ends checked), finds w_min, the narrowest pulse whose output still crosses VDD/2 (eq. 4's edge); the point's k is w_min / tp, tp the stage's tpLH for a 1-0-1 pulse and its tpHL for a 0-1-0 pulse (section IV), measured on the same deck. These threshold points are the fitted ones and are never scored; no strike point fits k, so every strike of the chains and the adder is scored.

By polarity, the median and range of the points' k: 0-1-0 pulses 1.291 (1.206 to 1.377); 1-0-1 pulses 1.450 (1.305 to 2.167).

Each w_min is checked by one fresh deck, its own ngspice process: at w_min x 1.02 every output must cross VDD/2, at w_min x 0.98 none may.

| stage kind | pulse | tpLH (ps) | tpHL (ps) | tp (ps) | w_min (ps) | k | ramps lead / trail (ps) | fresh x1.02 / x0.98 |
|---|---|---|---|---|---|---|---|---|
| load1.cibra_inv_1 | 0-1-0 | 106.19 | 109.53 | 109.53 | 142.18 | 1.298 | 174.06 / 109.68 | crosses / does not cross |
| load1.cibra_inv_1 | 1-0-1 | 106.29 | 109.53 | 106.29 | 154.15 | 1.450 | 109.74 / 174.06 | crosses / does not cross |
| load3.cibra_inv_1.odd | 0-1-0 | 205.47 | 167.62 | 167.62 | 227.73 | 1.359 | 205.61 / 174.71 | crosses / does not cross |
| load3.cibra_inv_1.odd | 1-0-1 | 205.46 | 167.61 | 205.46 | 268.18 | 1.305 | 174.71 / 205.61 | crosses / does not cross |
| load3.cibra_inv_1.even | 0-1-0 | 155.78 | 203.93 | 203.93 | 276.85 | 1.358 | 425.59 / 245.46 | crosses / does not cross |
| load3.cibra_inv_1.even | 1-0-1 | 155.78 | 203.96 | 155.78 | 288.46 | 1.852 | 245.48 / 425.63 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 0-1-0 | 103.77 | 116.21 | 116.21 | 151.45 | 1.303 | 203.21 / 118.79 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 1-0-1 | 103.73 | 116.30 | 103.73 | 162.35 | 1.565 | 118.78 / 203.33 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 0-1-0 | 112.45 | 107.93 | 107.93 | 138.90 | 1.287 | 155.81 / 105.43 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 1-0-1 | 112.44 | 107.93 | 112.44 | 153.49 | 1.365 | 105.43 / 155.82 | crosses / does not cross |
| load1.cibra_inv_2 | 0-1-0 | 109.24 | 112.83 | 112.83 | 143.85 | 1.275 | 191.45 / 105.63 | crosses / does not cross |
| load1.cibra_inv_2 | 1-0-1 | 109.21 | 112.82 | 109.21 | 164.08 | 1.502 | 105.59 / 191.43 | crosses / does not cross |
| load3.cibra_inv_2.odd | 0-1-0 | 214.74 | 166.05 | 166.05 | 226.67 | 1.365 | 219.16 / 176.57 | crosses / does not cross |
| load3.cibra_inv_2.odd | 1-0-1 | 214.72 | 166.06 | 214.72 | 283.36 | 1.320 | 176.53 / 219.20 | crosses / does not cross |
| load3.cibra_inv_2.even | 0-1-0 | 154.27 | 211.47 | 211.47 | 274.73 | 1.299 | 458.65 / 226.59 | crosses / does not cross |
| load3.cibra_inv_2.even | 1-0-1 | 154.20 | 211.48 | 154.20 | 304.30 | 1.973 | 226.57 / 458.64 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 0-1-0 | 105.94 | 119.44 | 119.44 | 151.67 | 1.270 | 219.45 / 112.25 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 1-0-1 | 105.91 | 119.44 | 105.91 | 171.59 | 1.620 | 112.27 / 219.52 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 0-1-0 | 115.66 | 109.15 | 109.15 | 138.94 | 1.273 | 169.95 / 101.54 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 1-0-1 | 115.55 | 109.16 | 115.55 | 162.13 | 1.403 | 101.41 / 169.99 | crosses / does not cross |
| load1.cibra_inv_6 | 0-1-0 | 112.33 | 110.78 | 110.78 | 136.00 | 1.228 | 209.08 / 92.07 | crosses / does not cross |
| load1.cibra_inv_6 | 1-0-1 | 112.49 | 110.69 | 112.49 | 174.95 | 1.555 | 91.94 / 209.11 | crosses / does not cross |
| load3.cibra_inv_6.odd | 0-1-0 | 227.59 | 152.67 | 152.67 | 210.21 | 1.377 | 229.60 / 168.03 | crosses / does not cross |
| load3.cibra_inv_6.odd | 1-0-1 | 227.62 | 152.70 | 227.62 | 301.33 | 1.324 | 168.19 / 229.56 | crosses / does not cross |
| load3.cibra_inv_6.even | 0-1-0 | 148.50 | 210.80 | 210.80 | 255.35 | 1.211 | 498.32 / 185.43 | crosses / does not cross |
| load3.cibra_inv_6.even | 1-0-1 | 148.53 | 210.80 | 148.53 | 321.84 | 2.167 | 185.46 / 498.33 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 0-1-0 | 104.70 | 117.26 | 117.26 | 141.38 | 1.206 | 237.20 / 96.23 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 1-0-1 | 104.93 | 117.23 | 104.93 | 178.76 | 1.704 | 96.30 / 237.19 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 0-1-0 | 120.41 | 104.93 | 104.93 | 130.65 | 1.245 | 183.71 / 89.31 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 1-0-1 | 120.36 | 104.99 | 120.36 | 172.91 | 1.437 | 89.45 / 183.70 | crosses / does not cross |
| load1.cibra_nand2_1 | 0-1-0 | 151.53 | 158.40 | 158.40 | 205.62 | 1.298 | 224.74 / 174.46 | crosses / does not cross |
| load1.cibra_nand2_1 | 1-0-1 | 151.56 | 158.37 | 151.56 | 214.84 | 1.418 | 174.52 / 224.73 | crosses / does not cross |
| load1.cibra_nor2_1 | 0-1-0 | 223.07 | 215.31 | 215.31 | 277.96 | 1.291 | 374.04 / 196.46 | crosses / does not cross |
| load1.cibra_nor2_1 | 1-0-1 | 223.11 | 215.25 | 223.11 | 323.30 | 1.449 | 196.46 / 374.00 | crosses / does not cross |

Cost: 4 sessions side by side (one per chain cell, the adder's other cells in one: cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_adder3), 68 transients of a few stages each, 24.6 s of ngspice analysis (the sessions' own count, cached or not); in this run 75.2 s from the first session's start to the fresh deck's end (a run found in the cache takes none), the models loaded once a session and once for the fresh deck.

The adder's NAND2 and NOR2 are measured as Load1 stages (each driving one like it, the side input tied to the level that sensitises the chain pin), not in place on Table 7's path: in place each gate rests at one level under a vector, so one polarity each, and a source forcing a path node overrides that node's own driver and load.

The dying stages of the chains whose pulses attenuate are not fitted on: each gives one pair of widths (tau at the last node the pulse crosses, 0 at the next), which bounds k from one side only (k tp above that tau), at a pulse whose shape the strike and the stages before set, not a width bisected to the threshold; and those pairs are the chains' own strike points, which are scored (region 1 and 4 of the model tables), never fitted.

## Chains at 1.00 V (tt_025C_1v00)

Each chain is 250 stages, struck at INV001 (tb per size: x1 360 ps, x2 560 ps, x6 2000 ps), simulated in windows of 24 stages (lib/set/window.tcl). Strikes are factors on INV001's own critical I0, every one scored (k is the corner's, fitted on threshold points: section k); the tables show strike 3 x. Widths in ps, 0 where the pulse is gone.

### Width at the document's nodes (ps)

| node | load1 x1 in0 | load1 x1 in1 | load3 x1 in0 | load3 x1 in1 | unbal x1 in0 | unbal x1 in1 |
|---|---|---|---|---|---|---|
| INV001 | 704.1 | 659.3 | 995.2 | 879.2 | 670.9 | 636.6 |
| INV002 | 878.8 | 817.6 | 1211.8 | 1064.3 | 861.4 | 808.4 |
| INV003 | 948.7 | 882.5 | 1299.9 | 1094.4 | 936.0 | 884.6 |
| INV004 | 962.3 | 881.0 | 1356.1 | 1047.3 | 946.2 | 889.2 |
| INV067 | 956.6 | 887.0 | 3847.2 | 0.0 | 611.0 | 1224.5 |
| INV068 | 962.4 | 881.2 | 3897.2 | 0.0 | 611.6 | 1223.8 |
| INV128 | 962.4 | 881.1 | 6280.6 | 0.0 | 282.6 | 1537.2 |
| INV129 | 956.5 | 886.9 | 6310.2 | 0.0 | 278.6 | 1548.3 |
| INV249 | 956.5 | 886.6 | 11078.1 | 0.0 | 270.9 | 2175.2 |
| INV250 | 963.7 | 879.4 | 11130.4 | 0.0 | 277.5 | 2173.1 |

### Table 6 of our own: Load3, input 0, simulation against the four-region model (ps)

| chain | INV002 sim | INV002 model | INV068 sim | INV068 model | INV128 sim | INV128 model | INV250 sim | INV250 model | INV250 model error |
|---|---|---|---|---|---|---|---|---|---|
| load3 x1 in0 | 1211.8 | 1045.2 | 3897.2 | 3668.8 | 6280.6 | 6053.9 | 11130.4 | 10903.6 | -2.0 % |

The first document's Chain1-L3 (its quarter-micron bulk process, Hspice): INV250 2.74 ns simulated, 2.38 ns by its model: -13 % ("13% low"). Our x1 Load3 input-0 row above is the same chain on sky130A.

### Direction: width at INV250 over width at INV004

| chain | INV004 (ps) | INV250 (ps) | ratio | ours | document | tpLH/tpHL odd (ps) | tpLH/tpHL even (ps) | dtp per stage pair (ps) |
|---|---|---|---|---|---|---|---|---|
| load1 x1 in0 | 962.3 | 963.7 | 1.001 | neither | neither | 115.1 / 121.0 | 115.1 / 120.9 | -0.01 |
| load1 x1 in1 | 881.0 | 879.4 | 0.998 | neither | neither | 115.1 / 121.0 | 115.1 / 120.9 | +0.01 |
| load3 x1 in0 | 1356.1 | 11130.4 | 8.208 | broadens | broadens | 205.7 / 176.1 | 177.6 / 227.6 | +79.50 |
| load3 x1 in1 | 1047.3 | 0.0 | 0.000 | gone | attenuates | 205.7 / 176.1 | 177.6 / 227.6 | -79.50 |
| unbal x1 in0 | 946.2 | 277.5 | 0.293 | attenuates | broadens (differs) | 113.4 / 124.5 | 120.7 / 121.4 | -10.45 |
| unbal x1 in1 | 889.2 | 2173.1 | 2.444 | broadens | attenuates (differs) | 113.4 / 124.5 | 120.7 / 121.4 | +10.45 |

Where sky130A agrees with the document: load1 x1 in0, load1 x1 in1, load3 x1 in0, load3 x1 in1. Where it does not: unbal x1 in0 (attenuates, pair dtp -10.45 ps), unbal x1 in1 (broadens, pair dtp +10.45 ps).

Why: as at the nominal supply (its section above), a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even with the input at 0 and by its negative with the input at 1, the last column, here from this supply's own tpLH and tpHL: positive broadens, negative attenuates until the pulse is filtered.

### Critical charges (fC)

Q = I0 (tb - ta) at the smallest I0 that moves the node by VDD/2 (the last node: whose pulse, struck at INV001, still crosses VDD/2 there), by bisection on I0 in one session; each checked by fresh single-point decks at Q x 1.02 (must upset) and Q x 0.98 (must not).

| chain | INV001 | INV067 | INV068 | INV250 (propagated) | fresh decks |
|---|---|---|---|---|---|
| load1 x1 in0 | 7.25 | 7.34 | 11.47 | 10.66 | PASS |
| load1 x1 in1 | 10.96 | 11.47 | 7.34 | 14.67 | PASS |
| load3 x1 in0 | 9.34 | 9.41 | 11.49 | 14.48 | PASS |
| load3 x1 in1 | 13.58 | 13.95 | 7.37 | > 1750.00 | PASS |
| unbal x1 in0 | 8.22 | 8.36 | 11.66 | 12.38 | PASS |
| unbal x1 in1 | 12.77 | 13.53 | 7.57 | 17.15 | PASS |

### Models (every strike scored; region 2 gated at 5 % or 2 ps from the third stage after the strike)

| chain | k (the corner's) | threshold points of k / scored points | region 2 worst of limit (four, bare) | near strike (four, bare) | region 3 max error (ps) | region 4 max error (ps) |
|---|---|---|---|---|---|---|
| load1 x1 in0 | 1.36 | 34 / 741 | 0.16, 0.16 | 4.18, 4.18 | 0.0 | 0.0 |
| load1 x1 in1 | 1.36 | 34 / 988 | 0.13, 0.13 | 4.02, 4.02 | 45.4 | 0.0 |
| load3 x1 in0 | 1.36 | 34 / 741 | 0.09, 0.09 | 2.75, 2.75 | 0.0 | 0.0 |
| load3 x1 in1 | 1.36 | 34 / 48 | 0.06, 0.06 | 1.09, 1.09 | 89.7 | 253.2 |
| unbal x1 in0 | 1.36 | 34 / 741 | 0.22, 0.22 | 4.41, 4.41 | 56.8 | 116.3 |
| unbal x1 in1 | 1.36 | 34 / 988 | 0.16, 0.16 | 4.27, 4.27 | 35.1 | 0.0 |

## k at tt_025C_0v55 (sky130A)

k = **1.438** (median of 34 threshold points; spread 1.446, from 1.083 to 2.530), within the project's band 0.5 to 3 (spec k_band; a k outside is an error, never a result). The first document's 1.1 is a starting value only: each corner gets its own.

How (lib/set/kinject.tcl): at each stage kind of the study (the chains' stages, a Load3 or unbalanced chain's odd and even stage apart, and the adder's cells as Load1 stages) a pulse of width w at VDD/2 is injected at the stage's input, both ways (0-1-0 and 1-0-1), the stage's output node loaded as in the chain. Its ramps are the chain's own edges at that input: the rise and fall times (10 % to 90 % of VDD, scaled to 0-100 %) of node k+1 in a wide-pulse run, 3 runs in all. A bisection on w in the same session, from 0.2 tp to 5 tp (both ends checked), finds w_min, the narrowest pulse whose output still crosses VDD/2 (eq. 4's edge); the point's k is w_min / tp, tp the stage's tpLH for a 1-0-1 pulse and its tpHL for a 0-1-0 pulse (section IV), measured on the same deck. These threshold points are the fitted ones and are never scored; no strike point fits k, so every strike of the chains and the adder is scored.

By polarity, the median and range of the points' k: 0-1-0 pulses 1.565 (1.376 to 2.530); 1-0-1 pulses 1.313 (1.083 to 1.709).

Each w_min is checked by one fresh deck, its own ngspice process: at w_min x 1.02 every output must cross VDD/2, at w_min x 0.98 none may.

| stage kind | pulse | tpLH (ps) | tpHL (ps) | tp (ps) | w_min (ps) | k | ramps lead / trail (ps) | fresh x1.02 / x0.98 |
|---|---|---|---|---|---|---|---|---|
| load1.cibra_inv_1 | 0-1-0 | 28018.78 | 31744.58 | 31744.58 | 54725.07 | 1.724 | 26295.36 / 58656.84 | crosses / does not cross |
| load1.cibra_inv_1 | 1-0-1 | 28032.84 | 31862.73 | 28032.84 | 33878.09 | 1.209 | 58661.61 / 26365.46 | crosses / does not cross |
| load3.cibra_inv_1.odd | 0-1-0 | 36785.95 | 70183.70 | 70183.70 | 97017.34 | 1.382 | 60110.61 / 62928.69 | crosses / does not cross |
| load3.cibra_inv_1.odd | 1-0-1 | 36786.32 | 70209.63 | 36786.32 | 57754.93 | 1.570 | 62928.25 / 60161.20 | crosses / does not cross |
| load3.cibra_inv_1.even | 0-1-0 | 50732.19 | 38099.51 | 38099.51 | 96380.14 | 2.530 | 41203.47 / 139371.75 | crosses / does not cross |
| load3.cibra_inv_1.even | 1-0-1 | 50693.58 | 38098.10 | 50693.58 | 54924.35 | 1.083 | 139208.38 / 41200.11 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 0-1-0 | 30905.17 | 26025.64 | 26025.64 | 52791.74 | 2.028 | 23353.49 / 67120.14 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.odd | 1-0-1 | 30910.40 | 26080.16 | 30910.40 | 35024.37 | 1.133 | 67115.27 / 23327.27 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 0-1-0 | 23774.80 | 35671.65 | 35671.65 | 52468.49 | 1.471 | 29426.45 / 44869.45 | crosses / does not cross |
| unbal.cibra_inv_1_cibra_inv_1p2.even | 1-0-1 | 23757.59 | 35715.35 | 23757.59 | 32151.45 | 1.353 | 44878.62 / 29439.74 | crosses / does not cross |
| load1.cibra_inv_2 | 0-1-0 | 24901.63 | 26758.19 | 26758.19 | 42575.67 | 1.591 | 26875.69 / 42160.59 | crosses / does not cross |
| load1.cibra_inv_2 | 1-0-1 | 24885.41 | 26728.89 | 24885.41 | 32686.90 | 1.313 | 42139.15 / 26876.64 | crosses / does not cross |
| load3.cibra_inv_2.odd | 0-1-0 | 38364.53 | 54561.50 | 54561.50 | 75067.45 | 1.376 | 51379.25 / 50437.39 | crosses / does not cross |
| load3.cibra_inv_2.odd | 1-0-1 | 38358.36 | 54582.32 | 38358.36 | 55846.83 | 1.456 | 50456.11 / 51368.46 | crosses / does not cross |
| load3.cibra_inv_2.even | 0-1-0 | 47490.44 | 38442.42 | 38442.42 | 81743.44 | 2.126 | 54716.29 / 105394.40 | crosses / does not cross |
| load3.cibra_inv_2.even | 1-0-1 | 47488.33 | 38454.95 | 47488.33 | 59083.55 | 1.244 | 105384.71 / 54715.17 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 0-1-0 | 26775.07 | 26287.64 | 26287.64 | 44401.20 | 1.689 | 28143.69 / 47699.66 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.odd | 1-0-1 | 26772.93 | 26287.88 | 26772.93 | 34482.01 | 1.288 | 47699.20 / 28150.77 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 0-1-0 | 24687.19 | 28833.01 | 28833.01 | 43251.15 | 1.500 | 27869.74 / 39007.81 | crosses / does not cross |
| unbal.cibra_inv_2_cibra_inv_2p4.even | 1-0-1 | 24687.43 | 28826.72 | 24687.43 | 33018.29 | 1.337 | 39009.88 / 27875.81 | crosses / does not cross |
| load1.cibra_inv_6 | 0-1-0 | 25769.38 | 25469.01 | 25469.01 | 36416.72 | 1.430 | 35576.45 / 30038.62 | crosses / does not cross |
| load1.cibra_inv_6 | 1-0-1 | 25804.73 | 25504.37 | 25804.73 | 36065.38 | 1.398 | 30053.50 / 35559.88 | crosses / does not cross |
| load3.cibra_inv_6.odd | 0-1-0 | 48619.56 | 42302.77 | 42302.77 | 61155.52 | 1.446 | 47556.22 / 47121.57 | crosses / does not cross |
| load3.cibra_inv_6.odd | 1-0-1 | 48635.08 | 42333.13 | 48635.08 | 63831.84 | 1.312 | 47127.22 / 47554.86 | crosses / does not cross |
| load3.cibra_inv_6.even | 0-1-0 | 41068.53 | 49262.46 | 49262.46 | 77099.87 | 1.565 | 91763.16 / 70652.41 | crosses / does not cross |
| load3.cibra_inv_6.even | 1-0-1 | 41066.34 | 49262.07 | 41066.34 | 70185.67 | 1.709 | 70652.05 / 91762.99 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 0-1-0 | 25555.36 | 25918.13 | 25918.13 | 38062.42 | 1.469 | 39862.31 / 32848.24 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.odd | 1-0-1 | 25507.01 | 25977.24 | 25507.01 | 37429.24 | 1.467 | 32824.92 / 39887.22 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 0-1-0 | 26571.43 | 25794.99 | 25794.99 | 35657.30 | 1.382 | 33196.58 / 27686.91 | crosses / does not cross |
| unbal.cibra_inv_6_cibra_inv_7p2.even | 1-0-1 | 26556.43 | 25790.66 | 26556.43 | 35910.92 | 1.352 | 27681.12 / 33185.68 | crosses / does not cross |
| load1.cibra_nand2_1 | 0-1-0 | 41405.67 | 53945.43 | 53945.43 | 84828.15 | 1.572 | 37476.65 / 88874.71 | crosses / does not cross |
| load1.cibra_nand2_1 | 1-0-1 | 41407.83 | 53936.90 | 41407.83 | 49572.27 | 1.197 | 88875.05 / 37469.91 | crosses / does not cross |
| load1.cibra_nor2_1 | 0-1-0 | 49720.90 | 59170.43 | 59170.43 | 100493.24 | 1.698 | 53674.78 / 102459.66 | crosses / does not cross |
| load1.cibra_nor2_1 | 1-0-1 | 49718.95 | 59213.23 | 49718.95 | 60086.07 | 1.209 | 102462.73 / 53718.00 | crosses / does not cross |

Cost: 4 sessions side by side (one per chain cell, the adder's other cells in one: cibra_inv_1, cibra_inv_2, cibra_inv_6, cibra_adder3), 68 transients of a few stages each, 38.5 s of ngspice analysis (the sessions' own count, cached or not); in this run 1.6 s from the first session's start to the fresh deck's end (a run found in the cache takes none), the models loaded once a session and once for the fresh deck.

The adder's NAND2 and NOR2 are measured as Load1 stages (each driving one like it, the side input tied to the level that sensitises the chain pin), not in place on Table 7's path: in place each gate rests at one level under a vector, so one polarity each, and a source forcing a path node overrides that node's own driver and load.

The dying stages of the chains whose pulses attenuate are not fitted on: each gives one pair of widths (tau at the last node the pulse crosses, 0 at the next), which bounds k from one side only (k tp above that tau), at a pulse whose shape the strike and the stages before set, not a width bisected to the threshold; and those pairs are the chains' own strike points, which are scored (region 1 and 4 of the model tables), never fitted.

## Chains at 0.55 V (tt_025C_0v55)

Each chain is 250 stages, struck at INV001 (tb per size: x1 360 ps, x2 560 ps, x6 2000 ps), simulated in windows of 24 stages (lib/set/window.tcl). Strikes are factors on INV001's own critical I0, every one scored (k is the corner's, fitted on threshold points: section k); the tables show strike 3 x. Widths in ps, 0 where the pulse is gone.

### Width at the document's nodes (ps)

| node | load1 x1 in0 | load1 x1 in1 | load3 x1 in0 | load3 x1 in1 | unbal x1 in0 | unbal x1 in1 |
|---|---|---|---|---|---|---|
| INV001 | 10461.1 | 30828.5 | 20363.1 | 64048.0 | 10215.1 | 24724.0 |
| INV002 | 35709.4 | 58158.4 | 60270.0 | 117955.9 | 36361.2 | 48054.1 |
| INV003 | 38105.9 | 84024.7 | 50938.9 | 172409.3 | 11044.0 | 69191.8 |
| INV004 | 0.0 | 83588.8 | 0.0 | 186127.5 | 0.0 | 60914.1 |
| INV067 | 0.0 | 113956.8 | 0.0 | 1468798.0 | 0.0 | 0.0 |
| INV068 | 0.0 | 110641.2 | 0.0 | 1480522.0 | 0.0 | 0.0 |
| INV128 | 0.0 | 113074.8 | 0.0 | 2694911.0 | 0.0 | 0.0 |
| INV129 | 0.0 | 116486.0 | 0.0 | 2723614.0 | 0.0 | 0.0 |
| INV249 | 0.0 | 117562.4 | 0.0 | 5151534.0 | 0.0 | 0.0 |
| INV250 | 0.0 | 114369.5 | 0.0 | 5163473.0 | 0.0 | 0.0 |

### Table 6 of our own: Load3, input 0, simulation against the four-region model (ps)

| chain | INV002 sim | INV002 model | INV068 sim | INV068 model | INV128 sim | INV128 model | INV250 sim | INV250 model | INV250 model error |
|---|---|---|---|---|---|---|---|---|---|
| load3 x1 in0 | 60270.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | - |

The first document's Chain1-L3 (its quarter-micron bulk process, Hspice): INV250 2.74 ns simulated, 2.38 ns by its model: -13 % ("13% low"). Our x1 Load3 input-0 row above is the same chain on sky130A.

### Direction: width at INV250 over width at INV004

| chain | INV004 (ps) | INV250 (ps) | ratio | ours | document | tpLH/tpHL odd (ps) | tpLH/tpHL even (ps) | dtp per stage pair (ps) |
|---|---|---|---|---|---|---|---|---|
| load1 x1 in0 | 0.0 | 0.0 | 0.000 | gone | neither (differs) | 29847.1 / 33420.8 | 29852.7 / 33421.7 | -4.70 |
| load1 x1 in1 | 83588.8 | 114369.5 | 1.368 | broadens | neither (differs) | 29847.1 / 33420.8 | 29852.7 / 33421.7 | +4.70 |
| load3 x1 in0 | 0.0 | 0.0 | 0.000 | gone | broadens (differs) | 39125.9 / 67831.7 | 57609.3 / 45880.4 | -40434.73 |
| load3 x1 in1 | 186127.5 | 5163473.0 | 27.742 | broadens | attenuates (differs) | 39125.9 / 67831.7 | 57609.3 / 45880.4 | +40434.73 |
| unbal x1 in0 | 0.0 | 0.0 | 0.000 | gone | broadens (differs) | 32630.2 / 28369.7 | 26216.1 / 37285.7 | +15330.08 |
| unbal x1 in1 | 60914.1 | 0.0 | 0.000 | gone | attenuates | 32630.2 / 28369.7 | 26216.1 / 37285.7 | -15330.08 |

Where sky130A agrees with the document: unbal x1 in1. Where it does not: load1 x1 in0 (gone, pair dtp -4.70 ps), load1 x1 in1 (broadens, pair dtp +4.70 ps), load3 x1 in0 (gone, pair dtp -40434.73 ps), load3 x1 in1 (broadens, pair dtp +40434.73 ps), unbal x1 in0 (gone, pair dtp +15330.08 ps).

Why: as at the nominal supply (its section above), a pair of stages changes the width by (tpLH - tpHL)odd - (tpLH - tpHL)even with the input at 0 and by its negative with the input at 1, the last column, here from this supply's own tpLH and tpHL: positive broadens, negative attenuates until the pulse is filtered.

### Critical charges (fC)

Q = I0 (tb - ta) at the smallest I0 that moves the node by VDD/2 (the last node: whose pulse, struck at INV001, still crosses VDD/2 there), by bisection on I0 in one session; each checked by fresh single-point decks at Q x 1.02 (must upset) and Q x 0.98 (must not).

| chain | INV001 | INV067 | INV068 | INV250 (propagated) | fresh decks |
|---|---|---|---|---|---|
| load1 x1 in0 | 0.47 | 0.49 | 0.43 | 17.75 | PASS |
| load1 x1 in1 | 0.41 | 0.43 | 0.49 | 1.03 | PASS |
| load3 x1 in0 | 0.98 | 1.00 | 0.43 | > 1750.00 | PASS |
| load3 x1 in1 | 0.91 | 0.92 | 0.48 | 2.38 | PASS |
| unbal x1 in0 | 0.50 | 0.52 | 0.48 | 2.25 | PASS |
| unbal x1 in1 | 0.45 | 0.47 | 0.54 | > 1750.00 | PASS |

### Models (every strike scored; region 2 gated at 5 % or 2 ps from the third stage after the strike)

| chain | k (the corner's) | threshold points of k / scored points | region 2 worst of limit (four, bare) | near strike (four, bare) | region 3 max error (ps) | region 4 max error (ps) |
|---|---|---|---|---|---|---|
| load1 x1 in0 | 1.44 | 34 / 1 | inf, inf | inf, inf | 0.0 | 0.0 |
| load1 x1 in1 | 1.44 | 34 / 247 | inf, inf | inf, inf | 16426.9 | 0.0 |
| load3 x1 in0 | 1.44 | 34 / 1 | inf, inf | inf, inf | 0.0 | 0.0 |
| load3 x1 in1 | 1.44 | 34 / 247 | 0.03, 0.03 | inf, inf | 14198.7 | 0.0 |
| unbal x1 in0 | 1.44 | 34 / 1 | inf, inf | inf, inf | 0.0 | 0.0 |
| unbal x1 in1 | 1.44 | 34 / 6 | inf, inf | inf, inf | 0.0 | 45597.5 |
