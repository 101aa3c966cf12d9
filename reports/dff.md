# The flip-flop

The drawn flip-flop cibra_dff_1 (tests/cases/cibra_dff_1.sp, the topology of the kit's dfxtp_1, every transistor cibra_inv_1's) in its own Liberty (liberty/cibra_dff_CORNER.lib): ff (IQ, IQN), Q's rising_edge arc over the clock's slew and Q's load, D's setup_rising and hold_rising and CLK's min_pulse_width by bisection inside one ngspice session (the smallest data-to-clock time, or clock pulse, at which the clock-to-Q stays within 10 % of its settled value), verified against fresh runs and fresh bisections between the index values (dff.*: clock-to-Q 5 % or 2 ps, setup and hold within 2.0 ps); dff.value.* its values at the fastest ramps. The kit's own flip-flop (dfxtp_1) from its plain netlist, by the same code, against its shipped tables at their index points inside our grid (kit.dfxtp_1.*: median of the relative error's magnitude, gated at 25 %; a hold's error relative to the magnitude of the kit's value). The registered adder (tests/cases/adder3_reg.v) signed off with it is in liberty.md (sta.adder3_reg.*, path.adder3_reg.*).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| dff.clk_to_q.fall | 1.93946 | ps | 11.9632 | PASS |
| dff.clk_to_q.rise | 1.9088 | ps | 11.0322 | PASS |
| dff.hold.fall | 0.306851 | ps | 2 | PASS |
| dff.hold.rise | 0.253115 | ps | 2 | PASS |
| dff.min_pulse_width.high | 1.74052 | ps | 3.49684 | PASS |
| dff.min_pulse_width.low | 1.8582 | ps | 5.1236 | PASS |
| dff.setup.fall | 0.410216 | ps | 2 | PASS |
| dff.setup.rise | 0.726054 | ps | 2 | PASS |
| dff.value.cell_fall | 152.427 | ps | - | REPORTED |
| dff.value.cell_rise | 133.849 | ps | - | REPORTED |
| dff.value.hold_rising.fall_constraint | 5.85938 | ps | - | REPORTED |
| dff.value.hold_rising.rise_constraint | -21.6471 | ps | - | REPORTED |
| dff.value.min_pulse_width.fall_constraint | 89.8438 | ps | - | REPORTED |
| dff.value.min_pulse_width.rise_constraint | 68.5221 | ps | - | REPORTED |
| dff.value.setup_rising.fall_constraint | 32.3893 | ps | - | REPORTED |
| dff.value.setup_rising.rise_constraint | 46.224 | ps | - | REPORTED |
| kit.dfxtp_1.cell_fall.median | 0.390198 | ratio | 0.25 | FAIL |
| kit.dfxtp_1.cell_fall.signed_median | -0.390198 | ratio | - | REPORTED |
| kit.dfxtp_1.cell_rise.median | 0.328307 | ratio | 0.25 | FAIL |
| kit.dfxtp_1.cell_rise.signed_median | -0.328307 | ratio | - | REPORTED |
| kit.dfxtp_1.fall_transition.median | 0.227717 | ratio | 0.25 | PASS |
| kit.dfxtp_1.fall_transition.signed_median | -0.227717 | ratio | - | REPORTED |
| kit.dfxtp_1.hold_rising.fall_constraint.median | 0.194446 | ratio | 0.25 | PASS |
| kit.dfxtp_1.hold_rising.fall_constraint.signed_median | -0.0443572 | ratio | - | REPORTED |
| kit.dfxtp_1.hold_rising.rise_constraint.median | 0.318303 | ratio | 0.25 | FAIL |
| kit.dfxtp_1.hold_rising.rise_constraint.signed_median | 0.125802 | ratio | - | REPORTED |
| kit.dfxtp_1.rise_transition.median | 0.114629 | ratio | 0.25 | PASS |
| kit.dfxtp_1.rise_transition.signed_median | -0.0752567 | ratio | - | REPORTED |
| kit.dfxtp_1.setup_rising.fall_constraint.median | 0.147992 | ratio | 0.25 | PASS |
| kit.dfxtp_1.setup_rising.fall_constraint.signed_median | -0.00827288 | ratio | - | REPORTED |
| kit.dfxtp_1.setup_rising.rise_constraint.median | 0.283524 | ratio | 0.25 | FAIL |
| kit.dfxtp_1.setup_rising.rise_constraint.signed_median | -0.180903 | ratio | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
