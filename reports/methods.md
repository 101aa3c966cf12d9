# Four ways to predict a SET's width, against direct simulation

At tt_025C_1v80. Every point is a strike's width at node n and at node n+1, both simulated (tests/cases/chains.txt, each chain with input 0 and 1, every strike of spec chain_strikes scored; the adder's path under its vectors). Each method predicts the width at n+1 from the simulated width at n; the error is prediction - simulation. k = 1.249 is the corner's, fitted on threshold points (lib/set/kinject.tcl), never on a strike.

- **a**: four-region, tp measured in the chain
- **b**: four-region, tp from the Liberty by OpenSTA report_dcalc
- **c**: bare rule, tp measured in the chain
- **d**: slew-aware (ours), tp per edge from the Liberty's tables

Method b times a chain of 8 stages of each chain's cells and fanouts (and its load stage) in OpenSTA on the project's Liberty (report_dcalc of every stage, slews propagated from the SDC's input transition) and takes the last odd and even stage for all 250 (spec methods_sta_stages; the change from two stages before is in the last column below). Method d takes each stage's cell_rise/cell_fall at the input transition of each edge of the pulse apart, the struck node's two edges measured (its trailing edge is the strike current's tau_beta tail) and every later node's from the Liberty's rise_transition/fall_transition tables.

Classes: region 1-4 by each method's own tp (the bare rule by method a's), from the third stage after the struck node on; **near strike**: the two stages nearest it; **partial swing**: those two stages for a strike whose struck node never swings past both slew thresholds (20 and 80 % of VDD), a near-critical pulse, scored apart. Region 2 is gated at 5 % or 2 ps (limit region2) for every method from the third stage on, and for method d near the strike too; a gate in parentheses is reported (methods a and c near the strike are gated as chain.*.region2_near_strike.*, UNMET row 0b). Errors: median and worst magnitude in ps and, in parentheses, in % of the simulated width (over the points whose pulse the simulation kept: where it lost one, the % is undefined).

## The comparison

| entry | method | region 2: n | median ps (%) | worst ps (%) | gate | near strike: n | median | worst | gate | region 3: n | median | worst | region 4: n | median | worst | region 1: n | median | worst | partial swing: n | median | worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| load1.x1.in0 | a | 1235 | 0.00 (0.0) | 0.51 (0.3) | PASS 0.07 | 8 | 13.44 (4.5) | 30.09 (7.2) | (FAIL 1.44) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 22.42 (3.4) | 58.13 (115.2) |
| load1.x1.in0 | b | 1235 | 0.74 (0.2) | 1.23 (0.7) | PASS 0.13 | 8 | 13.44 (4.4) | 30.84 (7.5) | (FAIL 1.51) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 23.37 (3.9) | 57.67 (126.2) |
| load1.x1.in0 | c | 1235 | 0.00 (0.0) | 0.51 (0.3) | PASS 0.07 | 8 | 13.44 (4.5) | 30.09 (7.2) | (FAIL 1.44) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 41.57 (3.4) | 65.95 (127.9) |
| load1.x1.in0 | d | 1235 | 0.74 (0.2) | 1.01 (0.7) | PASS 0.13 | 8 | 3.43 (1.0) | 7.37 (3.1) | PASS 0.63 | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 10.51 (2.1) | 45.63 (108.4) |
| load1.x1.in1 | a | 1482 | 0.00 (0.0) | 0.59 (0.4) | PASS 0.08 | 10 | 11.24 (3.6) | 29.99 (8.7) | (FAIL 1.74) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 15.89 (8.3) | 47.08 (28.4) |
| load1.x1.in1 | b | 1482 | 0.74 (0.2) | 1.02 (0.8) | PASS 0.17 | 10 | 11.24 (3.6) | 29.24 (8.3) | (FAIL 1.66) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 17.29 (7.8) | 46.67 (30.8) |
| load1.x1.in1 | c | 1482 | 0.00 (0.0) | 0.59 (0.4) | PASS 0.08 | 10 | 11.24 (3.6) | 29.99 (8.7) | (FAIL 1.74) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 22.54 (8.3) | 56.26 (40.2) |
| load1.x1.in1 | d | 1482 | 0.74 (0.3) | 1.53 (1.1) | PASS 0.22 | 10 | 1.16 (0.3) | 6.70 (3.6) | PASS 0.72 | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 4.03 (2.8) | 37.02 (15.7) |
| load3.x1.in0 | a | 1235 | 0.00 (0.0) | 1.08 (0.5) | PASS 0.10 | 8 | 8.53 (2.0) | 27.54 (4.2) | (PASS 0.84) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 48.21 (2.6) | 91.60 (70.8) |
| load3.x1.in0 | b | 1235 | 0.83 (0.1) | 1.54 (0.5) | PASS 0.09 | 8 | 8.77 (2.1) | 28.56 (4.3) | (PASS 0.87) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 48.73 (2.1) | 91.64 (69.6) |
| load3.x1.in0 | c | 1235 | 0.00 (0.0) | 1.08 (0.5) | PASS 0.10 | 8 | 8.53 (2.0) | 27.54 (4.2) | (PASS 0.84) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 62.35 (2.6) | 101.82 (70.8) |
| load3.x1.in0 | d | 1235 | 0.73 (0.1) | 1.54 (0.5) | PASS 0.09 | 8 | 2.51 (0.5) | 4.16 (1.3) | PASS 0.26 | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 31.98 (7.2) | 60.45 (54.7) |
| load3.x1.in1 | a | 448 | 0.00 (0.0) | 0.59 (0.4) | PASS 0.08 | 10 | 13.08 (3.4) | 35.63 (6.8) | (FAIL 1.35) | 102 | 11.90 (8.5) | 14.35 (19.2) | 22 | 25.61 (40.7) | 30.73 (90.7) | 5 | 0.00 (0.0) | 0.00 (0.0) | 5 | 9.92 (5.6) | 53.72 (10.2) |
| load3.x1.in1 | b | 455 | 1.02 (0.2) | 1.89 (1.5) | PASS 0.29 | 10 | 12.83 (3.4) | 34.61 (6.4) | (FAIL 1.27) | 96 | 12.64 (8.9) | 15.43 (16.7) | 21 | 26.29 (38.1) | 31.62 (102.7) | 5 | 0.00 (0.0) | 0.00 (0.0) | 5 | 12.28 (5.9) | 58.32 (12.9) |
| load3.x1.in1 | c | 448 | 0.00 (0.0) | 0.59 (0.4) | PASS 0.08 | 10 | 13.08 (3.4) | 35.63 (6.8) | (FAIL 1.35) | 102 | 0.87 (0.7) | 5.60 (6.1) | 22 | 10.81 (17.0) | 41.14 (178.5) | 5 | 32.64 (-) | 35.76 (-) | 5 | 19.35 (5.6) | 90.22 (20.3) |
| load3.x1.in1 | d | 455 | 1.02 (0.2) | 1.89 (1.5) | PASS 0.29 | 10 | 1.06 (0.2) | 3.06 (1.2) | PASS 0.24 | 96 | 12.59 (8.9) | 15.42 (16.7) | 21 | 26.29 (38.1) | 31.62 (102.6) | 5 | 0.00 (0.0) | 0.00 (0.0) | 5 | 22.73 (2.8) | 52.72 (23.8) |
| unbal.x1.in0 | a | 1099 | 0.00 (0.0) | 0.78 (0.3) | PASS 0.06 | 8 | 15.41 (5.1) | 34.46 (9.0) | (FAIL 1.80) | 50 | 6.19 (7.4) | 9.48 (19.0) | 7 | 17.06 (39.7) | 18.79 (64.3) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 17.29 (3.6) | 85.79 (4.3) |
| unbal.x1.in0 | b | 1103 | 0.83 (0.3) | 1.74 (1.0) | PASS 0.20 | 8 | 15.56 (5.0) | 35.42 (9.4) | (FAIL 1.88) | 46 | 6.90 (7.7) | 8.59 (15.7) | 7 | 16.56 (40.3) | 17.97 (53.7) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 16.53 (3.7) | 84.89 (5.0) |
| unbal.x1.in0 | c | 1099 | 0.00 (0.0) | 0.78 (0.3) | PASS 0.06 | 8 | 15.41 (5.1) | 34.46 (9.0) | (FAIL 1.80) | 50 | 0.37 (0.4) | 2.42 (4.4) | 7 | 3.46 (7.5) | 6.49 (19.5) | 1 | 28.60 (-) | 28.60 (-) | 5 | 39.34 (3.6) | 92.12 (4.3) |
| unbal.x1.in0 | d | 1103 | 0.82 (0.3) | 1.17 (1.0) | PASS 0.20 | 8 | 2.78 (0.9) | 8.12 (3.5) | PASS 0.71 | 46 | 6.91 (7.7) | 8.60 (15.7) | 7 | 16.56 (40.3) | 17.97 (53.8) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 2.50 (0.9) | 68.42 (3.2) |
| unbal.x1.in1 | a | 1482 | 0.00 (0.0) | 0.72 (0.4) | PASS 0.08 | 10 | 12.42 (4.0) | 32.85 (10.2) | (FAIL 2.03) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 13.52 (8.7) | 33.12 (97.2) |
| unbal.x1.in1 | b | 1482 | 0.67 (0.2) | 1.17 (0.8) | PASS 0.16 | 10 | 12.27 (4.1) | 31.89 (9.6) | (FAIL 1.93) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 13.84 (7.9) | 34.76 (102.0) |
| unbal.x1.in1 | c | 1482 | 0.00 (0.0) | 0.72 (0.4) | PASS 0.08 | 10 | 12.42 (4.0) | 32.85 (10.2) | (FAIL 2.03) | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 34.54 (8.7) | 47.35 (119.6) |
| unbal.x1.in1 | d | 1482 | 0.96 (0.2) | 1.77 (1.4) | PASS 0.28 | 10 | 1.44 (0.4) | 7.60 (4.2) | PASS 0.84 | 0 | - | - | 0 | - | - | 0 | - | - | 5 | 4.01 (3.0) | 25.20 (74.0) |
| load1.x2.in0 | a | 1235 | 0.00 (0.0) | 0.72 (0.1) | PASS 0.03 | 8 | 15.90 (3.8) | 32.84 (5.9) | (FAIL 1.17) | 41 | 6.35 (9.3) | 8.66 (17.3) | 10 | 16.47 (38.9) | 18.27 (61.4) | 0 | - | - | 6 | 22.59 (3.3) | 80.60 (42.4) |
| load1.x2.in0 | b | 1235 | 0.66 (0.1) | 1.38 (0.4) | PASS 0.09 | 8 | 15.90 (3.8) | 33.50 (6.1) | (FAIL 1.22) | 42 | 6.57 (9.2) | 8.21 (17.3) | 9 | 15.58 (38.7) | 16.21 (51.8) | 0 | - | - | 6 | 22.29 (4.3) | 80.11 (41.6) |
| load1.x2.in0 | c | 1235 | 0.00 (0.0) | 0.72 (0.1) | PASS 0.03 | 8 | 15.90 (3.8) | 32.84 (5.9) | (FAIL 1.17) | 41 | 0.69 (1.0) | 8.12 (10.4) | 10 | 2.53 (5.1) | 27.88 (16.5) | 0 | - | - | 6 | 22.59 (3.8) | 86.26 (42.4) |
| load1.x2.in0 | d | 1235 | 0.66 (0.1) | 1.72 (0.6) | PASS 0.11 | 8 | 4.51 (0.9) | 7.60 (2.4) | PASS 0.48 | 42 | 6.57 (9.2) | 8.21 (17.3) | 9 | 15.58 (38.7) | 16.22 (51.8) | 0 | - | - | 6 | 8.54 (5.0) | 42.80 (37.3) |
| load1.x2.in1 | a | 1542 | 0.00 (0.0) | 1.01 (1.0) | PASS 0.21 | 10 | 14.70 (3.1) | 35.83 (8.8) | (FAIL 1.77) | 129 | 5.48 (6.5) | 8.77 (17.7) | 10 | 16.35 (39.1) | 18.38 (66.6) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 7.28 (5.1) | 57.28 (10.3) |
| load1.x2.in1 | b | 1568 | 0.66 (0.2) | 1.68 (1.7) | PASS 0.34 | 10 | 14.70 (3.2) | 35.17 (8.6) | (FAIL 1.71) | 105 | 5.90 (6.9) | 8.24 (17.5) | 8 | 15.66 (39.3) | 16.24 (54.8) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 6.62 (4.4) | 58.61 (9.9) |
| load1.x2.in1 | c | 1542 | 0.00 (0.0) | 1.01 (1.0) | PASS 0.21 | 10 | 14.70 (3.1) | 35.83 (8.8) | (FAIL 1.77) | 129 | 0.20 (0.2) | 1.79 (3.6) | 10 | 2.18 (4.8) | 6.59 (26.7) | 1 | 24.12 (-) | 24.12 (-) | 5 | 7.28 (5.1) | 64.57 (10.3) |
| load1.x2.in1 | d | 1568 | 0.66 (0.2) | 3.47 (3.5) | PASS 0.71 | 10 | 2.46 (0.6) | 7.26 (2.9) | PASS 0.59 | 105 | 5.90 (6.9) | 8.24 (17.5) | 8 | 15.66 (39.3) | 16.24 (54.8) | 1 | 0.00 (0.0) | 0.00 (0.0) | 5 | 3.89 (3.0) | 40.62 (5.2) |
| load3.x2.in0 | a | 1471 | 0.00 (0.0) | 1.05 (0.4) | PASS 0.07 | 8 | 11.17 (1.7) | 28.97 (3.2) | (PASS 0.64) | 11 | 9.11 (7.0) | 11.81 (9.9) | 0 | - | - | 0 | - | - | 6 | 34.99 (8.5) | 136.33 (35.7) |
| load3.x2.in0 | b | 1472 | 0.58 (0.1) | 15.62 (14.2) | FAIL 2.84 | 8 | 10.66 (1.8) | 29.72 (3.3) | (PASS 0.67) | 10 | 8.93 (6.6) | 11.41 (9.6) | 0 | - | - | 0 | - | - | 6 | 34.83 (8.5) | 135.58 (35.2) |
| load3.x2.in0 | c | 1471 | 0.00 (0.0) | 1.05 (0.4) | PASS 0.07 | 8 | 11.17 (1.7) | 28.97 (3.2) | (PASS 0.64) | 11 | 0.28 (0.2) | 16.37 (14.9) | 0 | - | - | 0 | - | - | 6 | 39.75 (12.3) | 136.33 (35.7) |
| load3.x2.in0 | d | 1471 | 0.67 (0.1) | 1.27 (0.4) | PASS 0.09 | 8 | 4.18 (0.6) | 5.18 (1.2) | PASS 0.24 | 11 | 8.69 (6.8) | 11.41 (9.6) | 0 | - | - | 0 | - | - | 6 | 19.96 (5.7) | 75.55 (24.8) |
| load3.x2.in1 | a | 574 | 0.00 (0.0) | 0.93 (0.6) | PASS 0.13 | 10 | 16.94 (3.0) | 41.47 (6.8) | (FAIL 1.36) | 96 | 11.65 (8.7) | 14.66 (18.4) | 27 | 25.70 (40.0) | 31.46 (72.0) | 6 | 0.00 (0.0) | 0.00 (0.0) | 6 | 5.96 (3.5) | 32.03 (58.6) |
| load3.x2.in1 | b | 582 | 0.75 (0.2) | 1.68 (1.3) | PASS 0.26 | 10 | 16.81 (3.0) | 40.72 (6.6) | (FAIL 1.32) | 91 | 12.50 (9.2) | 15.70 (17.3) | 25 | 27.50 (39.8) | 32.28 (77.8) | 5 | 0.00 (0.0) | 0.00 (0.0) | 6 | 5.84 (3.4) | 34.31 (62.8) |
| load3.x2.in1 | c | 574 | 0.00 (0.0) | 0.93 (0.6) | PASS 0.13 | 10 | 16.94 (3.0) | 41.47 (6.8) | (FAIL 1.36) | 96 | 0.85 (0.7) | 4.83 (5.3) | 27 | 9.34 (13.7) | 39.78 (277.4) | 6 | 35.16 (-) | 38.94 (-) | 6 | 16.52 (8.3) | 47.29 (77.5) |
| load3.x2.in1 | d | 582 | 0.75 (0.2) | 3.76 (2.6) | PASS 0.53 | 10 | 1.51 (0.2) | 3.02 (0.9) | PASS 0.18 | 91 | 12.49 (9.2) | 15.70 (17.3) | 25 | 27.49 (39.8) | 32.27 (77.8) | 5 | 0.00 (0.0) | 0.00 (0.0) | 6 | 5.11 (2.6) | 30.47 (55.8) |
| unbal.x2.in0 | a | 1190 | 0.00 (0.0) | 1.17 (0.3) | PASS 0.05 | 8 | 18.50 (4.3) | 38.22 (7.6) | (FAIL 1.51) | 43 | 6.06 (7.5) | 8.73 (18.1) | 3 | 16.66 (35.9) | 31.67 (37.3) | 0 | - | - | 6 | 20.50 (12.3) | 74.59 (75.5) |
| unbal.x2.in0 | c | 1190 | 0.00 (0.0) | 1.17 (0.3) | PASS 0.05 | 8 | 18.50 (4.3) | 38.22 (7.6) | (FAIL 1.51) | 43 | 0.34 (0.4) | 2.28 (4.3) | 3 | 2.74 (5.5) | 51.04 (5.7) | 0 | - | - | 6 | 33.29 (18.4) | 81.31 (75.5) |
| unbal.x2.in1 | a | 1706 | 0.00 (0.0) | 0.87 (0.5) | PASS 0.09 | 10 | 15.62 (3.3) | 38.20 (9.9) | (FAIL 1.98) | 23 | 5.27 (5.9) | 5.67 (6.7) | 0 | - | - | 0 | - | - | 5 | 9.64 (7.5) | 54.28 (11.3) |
| unbal.x2.in1 | c | 1706 | 0.00 (0.0) | 0.87 (0.5) | PASS 0.09 | 10 | 15.62 (3.3) | 38.20 (9.9) | (FAIL 1.98) | 23 | 0.14 (0.2) | 2.38 (2.8) | 0 | - | - | 0 | - | - | 5 | 9.64 (7.5) | 62.42 (11.3) |
| load1.x6.in0 | a | 1482 | 0.00 (0.0) | 2.86 (0.4) | PASS 0.08 | 8 | 25.13 (1.2) | 28.51 (3.1) | (PASS 0.62) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 28.77 (5.0) | 192.55 (12.9) |
| load1.x6.in0 | b | 1482 | 0.18 (0.0) | 3.04 (0.4) | PASS 0.08 | 8 | 25.13 (1.3) | 28.33 (3.1) | (PASS 0.62) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 28.59 (5.0) | 192.37 (12.8) |
| load1.x6.in0 | c | 1482 | 0.00 (0.0) | 2.86 (0.4) | PASS 0.08 | 8 | 25.13 (1.2) | 28.51 (3.1) | (PASS 0.62) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 28.77 (5.0) | 192.55 (12.9) |
| load1.x6.in0 | d | 1482 | 0.18 (0.0) | 5.81 (2.0) | PASS 0.40 | 8 | 11.95 (0.9) | 17.77 (2.2) | PASS 0.43 | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 16.76 (3.9) | 166.90 (14.3) |
| load1.x6.in1 | a | 1976 | 0.00 (0.0) | 2.99 (1.0) | PASS 0.19 | 12 | 34.26 (2.3) | 75.26 (13.7) | (FAIL 2.74) | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 28.28 (12.3) | 52.59 (25.2) |
| load1.x6.in1 | b | 1976 | 0.18 (0.0) | 2.81 (0.9) | PASS 0.18 | 12 | 34.26 (2.3) | 75.08 (13.7) | (FAIL 2.73) | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 28.09 (12.3) | 52.41 (25.2) |
| load1.x6.in1 | c | 1976 | 0.00 (0.0) | 2.99 (1.0) | PASS 0.19 | 12 | 34.26 (2.3) | 75.26 (13.7) | (FAIL 2.74) | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 28.28 (12.3) | 52.59 (25.2) |
| load1.x6.in1 | d | 1976 | 0.18 (0.0) | 3.44 (2.0) | PASS 0.40 | 12 | 10.82 (0.7) | 22.21 (5.5) | FAIL 1.10 | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 3.63 (1.6) | 13.04 (7.7) |
| load3.x6.in0 | a | 1482 | 0.00 (0.0) | 5.21 (1.4) | PASS 0.27 | 8 | 20.92 (1.4) | 32.36 (2.7) | (PASS 0.53) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 56.95 (4.6) | 297.33 (20.8) |
| load3.x6.in0 | b | 1482 | 0.33 (0.0) | 5.49 (1.4) | PASS 0.29 | 8 | 21.32 (1.4) | 32.87 (2.7) | (PASS 0.54) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 57.23 (4.6) | 297.61 (20.9) |
| load3.x6.in0 | c | 1482 | 0.00 (0.0) | 5.21 (1.4) | PASS 0.27 | 8 | 20.92 (1.4) | 32.36 (2.7) | (PASS 0.53) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 56.95 (4.6) | 297.33 (20.8) |
| load3.x6.in0 | d | 1482 | 0.51 (0.0) | 6.64 (1.7) | PASS 0.35 | 8 | 18.48 (1.2) | 24.36 (2.5) | PASS 0.50 | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 32.85 (4.6) | 240.99 (15.8) |
| load3.x6.in1 | a | 1367 | 0.00 (0.0) | 2.32 (0.7) | PASS 0.13 | 10 | 40.21 (2.3) | 79.36 (7.8) | (FAIL 1.55) | 59 | 11.56 (9.3) | 14.87 (17.5) | 13 | 26.39 (45.6) | 29.65 (93.2) | 4 | 0.00 (0.0) | 0.00 (0.0) | 6 | 35.73 (7.3) | 78.20 (25.9) |
| load3.x6.in1 | b | 1368 | 0.29 (0.0) | 2.60 (0.8) | PASS 0.15 | 10 | 40.10 (2.3) | 79.64 (7.8) | (FAIL 1.56) | 58 | 11.16 (8.9) | 14.53 (17.1) | 13 | 26.26 (40.2) | 29.28 (93.1) | 4 | 0.00 (0.0) | 0.00 (0.0) | 6 | 36.13 (7.5) | 78.48 (26.0) |
| load3.x6.in1 | c | 1367 | 0.00 (0.0) | 2.32 (0.7) | PASS 0.13 | 10 | 40.21 (2.3) | 79.36 (7.8) | (FAIL 1.55) | 59 | 0.75 (0.7) | 4.43 (5.2) | 13 | 7.63 (17.4) | 23.61 (88.6) | 4 | 30.79 (-) | 32.98 (-) | 6 | 35.73 (7.3) | 78.20 (25.9) |
| load3.x6.in1 | d | 1368 | 0.28 (0.0) | 3.81 (1.3) | PASS 0.27 | 10 | 5.54 (0.3) | 6.50 (0.8) | PASS 0.17 | 58 | 11.15 (8.9) | 14.52 (17.1) | 13 | 26.25 (40.2) | 29.27 (93.1) | 4 | 0.00 (0.0) | 0.00 (0.0) | 6 | 7.37 (1.8) | 20.06 (7.1) |
| unbal.x6.in0 | a | 1482 | 0.00 (0.0) | 3.57 (0.5) | PASS 0.10 | 8 | 26.57 (2.0) | 33.42 (3.0) | (PASS 0.61) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 26.48 (5.1) | 182.43 (11.9) |
| unbal.x6.in0 | c | 1482 | 0.00 (0.0) | 3.57 (0.5) | PASS 0.10 | 8 | 26.57 (2.0) | 33.42 (3.0) | (PASS 0.61) | 0 | - | - | 0 | - | - | 0 | - | - | 6 | 26.48 (5.1) | 182.43 (11.9) |
| unbal.x6.in1 | a | 1976 | 0.00 (0.0) | 3.31 (1.0) | PASS 0.20 | 12 | 36.04 (2.4) | 81.90 (15.3) | (FAIL 3.05) | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 23.80 (14.4) | 55.07 (21.1) |
| unbal.x6.in1 | c | 1976 | 0.00 (0.0) | 3.31 (1.0) | PASS 0.20 | 12 | 36.04 (2.4) | 81.90 (15.3) | (FAIL 3.05) | 0 | - | - | 0 | - | - | 0 | - | - | 4 | 23.80 (14.4) | 55.07 (21.1) |
| adder | a | 174 | 0.01 (0.0) | 1.36 (0.6) | PASS 0.13 | 42 | 7.67 (1.5) | 33.94 (6.8) | (FAIL 1.37) | 8 | 17.01 (7.9) | 23.27 (13.6) | 1 | 6.06 (14.4) | 6.06 (14.4) | 1 | 0.00 (0.0) | 0.00 (0.0) | 29 | 32.53 (5.4) | 87.44 (135.4) |
| adder | b | 174 | 2.83 (0.7) | 9.21 (3.6) | PASS 0.71 | 42 | 12.39 (2.7) | 34.26 (6.9) | (FAIL 1.39) | 9 | 22.70 (12.7) | 27.92 (24.6) | 0 | - | - | 1 | 0.00 (0.0) | 0.00 (0.0) | 29 | 23.56 (5.6) | 87.68 (135.9) |
| adder | c | 174 | 0.01 (0.0) | 1.36 (0.6) | PASS 0.13 | 42 | 7.67 (1.5) | 33.94 (6.8) | (FAIL 1.37) | 8 | 0.09 (0.0) | 1.05 (0.6) | 1 | 20.81 (49.4) | 20.81 (49.4) | 1 | 38.57 (-) | 38.57 (-) | 29 | 61.48 (5.4) | 100.14 (150.9) |
| adder | d | 173 | 1.53 (0.4) | 6.79 (2.0) | PASS 0.39 | 42 | 1.90 (0.4) | 5.74 (1.8) | PASS 0.36 | 9 | 11.60 (6.4) | 29.85 (17.5) | 1 | 0.51 (1.2) | 0.51 (1.2) | 1 | 0.00 (0.0) | 0.00 (0.0) | 29 | 10.32 (3.9) | 55.59 (96.9) |

Methods b and d need every cell of a chain in the Liberty: unbal.x2.in0 (cibra_inv_2p4 not in cibra_tt_025C_1v80.lib); unbal.x2.in1 (cibra_inv_2p4 not in cibra_tt_025C_1v80.lib); unbal.x6.in0 (cibra_inv_7p2 not in cibra_tt_025C_1v80.lib); unbal.x6.in1 (cibra_inv_7p2 not in cibra_tt_025C_1v80.lib).

## Method b: OpenSTA's stage kinds against the chain's own

The chain's tpLH/tpHL are measured on the transistor netlist in the chain (its ramp run, stages 5 and 6); OpenSTA's from report_dcalc on the Liberty. Where they differ by more than 5 % or 2 ps the Liberty's tables at the chain's own slew and load do not give the chain's delay; the difference is reported here, and method b's region-2 errors carry it.

| chain | kind | tpLH chain | tpLH OpenSTA | diff | tpHL chain | tpHL OpenSTA | diff | within 5 % or 2 ps | converged (ps) |
|---|---|---|---|---|---|---|---|---|---|
| load1.x1.in0 | odd | 22.68 | 22.27 | -0.41 (-1.8 %) | 22.89 | 21.74 | -1.15 (-5.0 %) | PASS | 0.00 |
| load1.x1.in0 | even | 22.68 | 22.27 | -0.41 (-1.8 %) | 22.89 | 21.74 | -1.15 (-5.0 %) | PASS | 0.00 |
| load1.x1.in1 | odd | 22.68 | 22.27 | -0.41 (-1.8 %) | 22.89 | 21.74 | -1.15 (-5.0 %) | PASS | 0.00 |
| load1.x1.in1 | even | 22.68 | 22.27 | -0.41 (-1.8 %) | 22.89 | 21.74 | -1.15 (-5.0 %) | PASS | 0.00 |
| load3.x1.in0 | odd | 44.94 | 45.62 | 0.68 (+1.5 %) | 39.79 | 39.94 | 0.14 (+0.4 %) | PASS | 0.00 |
| load3.x1.in0 | even | 32.05 | 30.34 | -1.71 (-5.3 %) | 33.40 | 30.67 | -2.73 (-8.2 %) | FAIL | 0.00 |
| load3.x1.in1 | odd | 44.94 | 45.62 | 0.68 (+1.5 %) | 39.79 | 39.94 | 0.14 (+0.4 %) | PASS | 0.00 |
| load3.x1.in1 | even | 32.05 | 30.34 | -1.71 (-5.3 %) | 33.40 | 30.67 | -2.73 (-8.2 %) | FAIL | 0.00 |
| unbal.x1.in0 | odd | 21.88 | 21.38 | -0.51 (-2.3 %) | 22.36 | 21.19 | -1.17 (-5.2 %) | PASS | 0.00 |
| unbal.x1.in0 | even | 24.19 | 24.08 | -0.11 (-0.5 %) | 23.85 | 22.78 | -1.08 (-4.5 %) | PASS | 0.00 |
| unbal.x1.in1 | odd | 21.88 | 21.38 | -0.51 (-2.3 %) | 22.36 | 21.19 | -1.17 (-5.2 %) | PASS | 0.00 |
| unbal.x1.in1 | even | 24.19 | 24.08 | -0.11 (-0.5 %) | 23.85 | 22.78 | -1.08 (-4.5 %) | PASS | 0.00 |
| load1.x2.in0 | odd | 22.17 | 21.83 | -0.34 (-1.6 %) | 21.61 | 20.60 | -1.00 (-4.6 %) | PASS | 0.00 |
| load1.x2.in0 | even | 22.17 | 21.83 | -0.34 (-1.6 %) | 21.61 | 20.60 | -1.01 (-4.7 %) | PASS | 0.00 |
| load1.x2.in1 | odd | 22.17 | 21.83 | -0.34 (-1.6 %) | 21.61 | 20.60 | -1.00 (-4.6 %) | PASS | 0.00 |
| load1.x2.in1 | even | 22.17 | 21.83 | -0.34 (-1.6 %) | 21.61 | 20.60 | -1.01 (-4.7 %) | PASS | 0.00 |
| load3.x2.in0 | odd | 44.58 | 45.24 | 0.67 (+1.5 %) | 37.24 | 37.40 | 0.16 (+0.4 %) | PASS | 0.00 |
| load3.x2.in0 | even | 30.96 | 29.24 | -1.72 (-5.5 %) | 31.73 | 29.26 | -2.46 (-7.8 %) | FAIL | 0.00 |
| load3.x2.in1 | odd | 44.58 | 45.24 | 0.67 (+1.5 %) | 37.24 | 37.40 | 0.16 (+0.4 %) | PASS | 0.00 |
| load3.x2.in1 | even | 30.96 | 29.24 | -1.72 (-5.5 %) | 31.73 | 29.26 | -2.46 (-7.8 %) | FAIL | 0.00 |
| load1.x6.in0 | odd | 21.50 | 21.09 | -0.41 (-1.9 %) | 19.77 | 19.18 | -0.59 (-3.0 %) | PASS | 0.00 |
| load1.x6.in0 | even | 21.50 | 21.09 | -0.41 (-1.9 %) | 19.77 | 19.18 | -0.59 (-3.0 %) | PASS | 0.00 |
| load1.x6.in1 | odd | 21.50 | 21.09 | -0.41 (-1.9 %) | 19.77 | 19.18 | -0.59 (-3.0 %) | PASS | 0.00 |
| load1.x6.in1 | even | 21.50 | 21.09 | -0.41 (-1.9 %) | 19.77 | 19.18 | -0.59 (-3.0 %) | PASS | 0.00 |
| load3.x6.in0 | odd | 43.56 | 43.76 | 0.20 (+0.5 %) | 34.12 | 34.82 | 0.70 (+2.1 %) | PASS | 0.00 |
| load3.x6.in0 | even | 30.24 | 28.21 | -2.03 (-6.7 %) | 28.44 | 26.69 | -1.75 (-6.1 %) | FAIL | 0.00 |
| load3.x6.in1 | odd | 43.56 | 43.76 | 0.20 (+0.5 %) | 34.12 | 34.82 | 0.70 (+2.1 %) | PASS | 0.00 |
| load3.x6.in1 | even | 30.24 | 28.21 | -2.03 (-6.7 %) | 28.44 | 26.69 | -1.75 (-6.1 %) | FAIL | 0.00 |

## Method d: the struck node's edges

| entry | strikes swinging fully | leading edge 20-80 % (ps) | trailing edge 20-80 % (ps) | partial swings |
|---|---|---|---|---|
| load1.x1.in0 | 4 of 8 | 10.5 to 34.7 | 230.9 to 243.2 | 4 |
| load1.x1.in1 | 5 of 8 | 8.6 to 44.6 | 108.6 to 127.6 | 3 |
| load3.x1.in0 | 4 of 8 | 18.1 to 75.4 | 211.0 to 253.4 | 4 |
| load3.x1.in1 | 5 of 8 | 14.9 to 97.9 | 125.8 to 174.2 | 3 |
| unbal.x1.in0 | 4 of 8 | 9.7 to 31.7 | 229.0 to 238.7 | 4 |
| unbal.x1.in1 | 5 of 8 | 8.1 to 40.6 | 110.7 to 128.1 | 3 |
| load1.x2.in0 | 4 of 8 | 10.9 to 36.9 | 358.3 to 365.5 | 4 |
| load1.x2.in1 | 5 of 8 | 8.6 to 45.0 | 153.3 to 165.5 | 3 |
| load3.x2.in0 | 4 of 8 | 19.4 to 81.4 | 313.6 to 350.9 | 4 |
| load3.x2.in1 | 5 of 8 | 15.1 to 94.9 | 159.5 to 195.0 | 3 |
| unbal.x2.in0 | 4 of 8 | 10.0 to 33.4 | 361.7 to 366.8 | 4 |
| unbal.x2.in1 | 5 of 8 | 7.9 to 39.9 | 148.5 to 158.1 | 3 |
| load1.x6.in0 | 4 of 8 | 11.4 to 41.5 | 1347.3 to 1347.5 | 4 |
| load1.x6.in1 | 6 of 8 | 9.0 to 120.9 | 590.4 to 631.0 | 2 |
| load3.x6.in0 | 4 of 8 | 21.7 to 98.3 | 1273.0 to 1282.2 | 4 |
| load3.x6.in1 | 5 of 8 | 16.4 to 111.2 | 513.0 to 528.0 | 3 |
| unbal.x6.in0 | 4 of 8 | 10.5 to 37.0 | 1345.5 to 1345.5 | 4 |
| unbal.x6.in1 | 6 of 8 | 8.3 to 108.7 | 597.2 to 629.9 | 2 |
| adder | 21 of 40 | 15.5 to 115.0 | 125.4 to 258.8 | 19 |

## Error histograms

Every scored point of every entry and class, the error in % of the simulated width (spec methods_hist_bins; a pulse the simulation lost but the method keeps counts in the top bin).

| method | < -50 % | -50 to -20 % | -20 to -10 % | -10 to -5 % | -5 to -2 % | -2 to 0 % | 0 to 2 % | 2 to 5 % | 5 to 10 % | 10 to 20 % | 20 to 50 % | >= 50 % |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| a | 20 | 71 | 162 | 469 | 67 | 12076 | 12701 | 5 | 9 | 6 | 5 | 55 |
| b | 20 | 60 | 151 | 332 | 105 | 9188 | 9229 | 13 | 7 | 4 | 6 | 49 |
| c | 0 | 3 | 11 | 59 | 65 | 12076 | 13211 | 48 | 33 | 32 | 27 | 81 |
| d | 20 | 58 | 141 | 281 | 39 | 9063 | 9469 | 37 | 10 | 5 | 4 | 37 |

![method a](method_a.png)
![method b](method_b.png)
![method c](method_c.png)
![method d](method_d.png)

## The first document's claims beside ours

Its Table 6 (model against Hspice on Load3, input 0) and its Chain1-L3 Inv250 "13% low", against ours at the table strike (spec chain_table_strike), each method propagating the whole chain from INV001's simulated width:

| chain | tp from | INV002 | INV068 | INV128 | INV250 |
|---|---|---|---|---|---|
| document's Chain1-L3 (Hspice, its quarter-micron process) | its gates' tp, k 1.1 | -2.7 % | -10.2 % | -11.4 % | -13.1 % |
| ours, load3 x1 in0, method a | the chain's, measured | -4.2 % | -4.2 % | -3.4 % | -2.5 % |
| ours, load3 x1 in0, method b | the Liberty's, OpenSTA | -4.3 % | -6.1 % | -6.3 % | -6.7 % |
| ours, load3 x1 in0, method c | the chain's (bare rule) | -4.2 % | -4.2 % | -3.4 % | -2.5 % |
| ours, load3 x1 in0, method d | the Liberty's tables per edge | -0.2 % | -1.7 % | -2.8 % | -4.1 % |
| document's Chain2-L3 (Hspice, its quarter-micron process) | its gates' tp, k 1.1 | -1.2 % | -9.1 % | -13.2 % | -13.6 % |
| ours, load3 x2 in0, method a | the chain's, measured | -3.2 % | -3.5 % | -2.9 % | -2.2 % |
| ours, load3 x2 in0, method b | the Liberty's, OpenSTA | -3.3 % | -4.2 % | -4.0 % | -3.8 % |
| ours, load3 x2 in0, method c | the chain's (bare rule) | -3.2 % | -3.5 % | -2.9 % | -2.2 % |
| ours, load3 x2 in0, method d | the Liberty's tables per edge | +0.1 % | -0.3 % | -0.8 % | -1.4 % |
| document's Chain3-L3 (Hspice, its quarter-micron process) | its gates' tp, k 1.1 | -2.1 % | -7.4 % | -9.0 % | -11.5 % |
| ours, load3 x6 in0, method a | the chain's, measured | -0.5 % | -1.6 % | -1.5 % | -1.3 % |
| ours, load3 x6 in0, method b | the Liberty's, OpenSTA | -0.5 % | -1.9 % | -1.9 % | -2.1 % |
| ours, load3 x6 in0, method c | the chain's (bare rule) | -0.5 % | -1.6 % | -1.5 % | -1.3 % |
| ours, load3 x6 in0, method d | the Liberty's tables per edge | +0.7 % | +1.2 % | +0.9 % | +0.4 % |

Its Table 7 (the three-bit adder, its model against Hspice: within 2.44 ps at every node) against ours at the table strike under its inputs:

| node | document: model - Hspice (ps) | ours: a | b | c | d (ps) | our simulated width (ps) |
|---|---|---|---|---|---|---|
| nand1 | +0.01 | -25.15 | -24.82 | -25.15 | -0.28 | 671.84 |
| inv2 | +0.01 | -33.30 | -38.24 | -33.30 | +0.30 | 684.09 |
| nor1 | +0.01 | -33.42 | -41.54 | -33.42 | -1.40 | 690.27 |
| inv3 | +0.01 | -33.42 | -36.37 | -33.42 | +0.07 | 693.86 |
| nand2 | +0.00 | -33.36 | -34.26 | -33.36 | +2.07 | 690.17 |
| nor2 | +0.01 | -33.36 | -33.61 | -33.36 | +4.68 | 685.39 |
| inv4 | +0.01 | -33.36 | -38.60 | -33.36 | +3.58 | 686.89 |
| nand3 | +1.02 | -33.35 | -37.25 | -33.35 | +5.01 | 693.90 |
| s2 | +2.44 | -33.34 | -44.93 | -33.34 | +10.90 | 696.82 |

On the adder, methods a and c take a step's tp and dtp from its tpLH and tpHL by eqs. (2)-(3), written for one inverting cell; the step nand3 to s2 (Xsc2 and Xs2) does not invert, so its pulse is named as an inverting gate's input would be (the opposite of its output's rest): tp is its leading edge's delay and dtp +2.92 ps where the simulated width changes by +2.91 ps (the document's inputs, the table strike). Methods b and d take the leading and trailing edges through each cell.

## What the models cannot see

A pulse that swings only part of the way (the partial class: strikes near the critical charge) is no ramp: its edges are not the Liberty's, and a pulse may die while still wider than k tp because its amplitude, not its width, is short; eqs. (4)-(7) see only its width. Method d gives such a pulse the ramp of its mean slope next to VDD/2 and is scored apart.

## Other supplies

This comparison is at tt_025C_1v80. The step takes the corner, and the comparison (cibra::methods::study) takes another supply's chain and adder results and that supply's Liberty unchanged, naming its figures by the supply (method.M.ENTRY.VDD.*); what is left is the sweep itself: the chain and adder studies at each supply, k fitted there on its own threshold points, and the Liberty characterised there.

