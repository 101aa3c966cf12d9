# The second kit: ihp-sg13g2

The drawn cell set of tests/cases/sg13g2/cells.txt on ihp-sg13g2 at typ_1p20V_25C (kits/ihp-sg13g2.tcl): its Liberty (liberty/cibra_sg13g2_typ_1p20V_25C.lib), verified against fresh transistor runs and signed off in OpenSTA and Yosys; the kit cross-check of the kit's own cells from their plain netlist at every corner the kit ships a Liberty for (kit_median.plain.lv.CELL.CORNER.TABLE: the signed median of the relative error, + ours slower, gated at 25 %); the two kits side by side: the critical charge of INV001 of the x1 Load1 chain (spec qcrit_length stages) with the chain's tpLH and tpHL, and each drawn cell's cell_rise - cell_fall at the middle of its grid.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| kit_median.plain.lv.sg13g2_inv_1.fast_1p32V_m40C.cell_fall | -0.0891034 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p32V_m40C.cell_rise | -0.0750023 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p32V_m40C.fall_transition | -0.109557 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p32V_m40C.rise_transition | -0.0774743 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p65V_m40C.cell_fall | -0.0727888 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p65V_m40C.cell_rise | -0.0575021 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p65V_m40C.fall_transition | -0.0785094 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.fast_1p65V_m40C.rise_transition | -0.0583343 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p08V_125C.cell_fall | -0.0922007 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p08V_125C.cell_rise | -0.0547947 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p08V_125C.fall_transition | -0.0693451 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p08V_125C.rise_transition | -0.0559575 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p35V_125C.cell_fall | -0.0707257 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p35V_125C.cell_rise | -0.0485157 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p35V_125C.fall_transition | -0.0583624 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.slow_1p35V_125C.rise_transition | -0.0310688 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p20V_25C.cell_fall | -0.0902803 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p20V_25C.cell_rise | -0.0557947 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p20V_25C.fall_transition | -0.0738383 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p20V_25C.rise_transition | -0.0459967 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p50V_25C.cell_fall | -0.0684366 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p50V_25C.cell_rise | -0.062964 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p50V_25C.fall_transition | -0.0899926 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_1.typ_1p50V_25C.rise_transition | -0.0566964 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p32V_m40C.cell_fall | -0.0926517 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p32V_m40C.cell_rise | -0.0805783 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p32V_m40C.fall_transition | -0.112301 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p32V_m40C.rise_transition | -0.0814748 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p65V_m40C.cell_fall | -0.0768907 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p65V_m40C.cell_rise | -0.0639593 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p65V_m40C.fall_transition | -0.0790505 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.fast_1p65V_m40C.rise_transition | -0.0618831 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p08V_125C.cell_fall | -0.101611 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p08V_125C.cell_rise | -0.0720723 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p08V_125C.fall_transition | -0.0469105 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p08V_125C.rise_transition | -0.0219824 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p35V_125C.cell_fall | -0.0915666 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p35V_125C.cell_rise | -0.070089 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p35V_125C.fall_transition | -0.0891939 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.slow_1p35V_125C.rise_transition | -0.044379 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p20V_25C.cell_fall | -0.101117 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p20V_25C.cell_rise | -0.0814644 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p20V_25C.fall_transition | -0.109414 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p20V_25C.rise_transition | -0.056119 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p50V_25C.cell_fall | -0.0736559 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p50V_25C.cell_rise | -0.0670319 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p50V_25C.fall_transition | -0.0929799 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_inv_2.typ_1p50V_25C.rise_transition | -0.0606528 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p32V_m40C.cell_fall | -0.0429423 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p32V_m40C.cell_rise | -0.0434576 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p32V_m40C.fall_transition | -0.0244202 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p32V_m40C.rise_transition | -0.0625886 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p65V_m40C.cell_fall | -0.0443976 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p65V_m40C.cell_rise | -0.0513386 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p65V_m40C.fall_transition | -0.0392353 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.fast_1p65V_m40C.rise_transition | -0.0613385 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p08V_125C.cell_fall | -0.0194016 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p08V_125C.cell_rise | -0.0249875 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p08V_125C.fall_transition | -0.0095864 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p08V_125C.rise_transition | -0.017861 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p35V_125C.cell_fall | -0.0195067 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p35V_125C.cell_rise | -0.0286383 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p35V_125C.fall_transition | -0.0106275 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.slow_1p35V_125C.rise_transition | -0.00867467 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p20V_25C.cell_fall | -0.0365518 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p20V_25C.cell_rise | -0.039334 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p20V_25C.fall_transition | -0.0246306 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p20V_25C.rise_transition | -0.0228465 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p50V_25C.cell_fall | -0.0322367 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p50V_25C.cell_rise | -0.0369881 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p50V_25C.fall_transition | -0.024349 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nand2_1.typ_1p50V_25C.rise_transition | -0.0404002 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p32V_m40C.cell_fall | -0.0631857 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p32V_m40C.cell_rise | -0.0312431 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p32V_m40C.fall_transition | -0.101511 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p32V_m40C.rise_transition | -0.00859047 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p65V_m40C.cell_fall | -0.0512038 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p65V_m40C.cell_rise | -0.0194349 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p65V_m40C.fall_transition | -0.0683239 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.fast_1p65V_m40C.rise_transition | -0.0165141 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p08V_125C.cell_fall | -0.0395239 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p08V_125C.cell_rise | -0.00628799 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p08V_125C.fall_transition | -0.0450021 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p08V_125C.rise_transition | -0.00147991 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p35V_125C.cell_fall | -0.0516028 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p35V_125C.cell_rise | -0.00599418 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p35V_125C.fall_transition | -0.0428894 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.slow_1p35V_125C.rise_transition | 0.00202165 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p20V_25C.cell_fall | -0.0661623 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p20V_25C.cell_rise | -0.0127358 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p20V_25C.fall_transition | -0.0697067 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p20V_25C.rise_transition | 0.00042116 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p50V_25C.cell_fall | -0.050957 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p50V_25C.cell_rise | -0.0188686 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p50V_25C.fall_transition | -0.0786935 | ratio | 0.25 | PASS |
| kit_median.plain.lv.sg13g2_nor2_1.typ_1p50V_25C.rise_transition | -0.00200388 | ratio | 0.25 | PASS |
| sg13g2.chain.load1.x1.in0.len32.qcrit.INV001.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| sg13g2.chain.load1.x1.in0.len32.qcrit.INV001.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| sg13g2.chain.load1.x1.in0.len32.qcrit.INV001.i0 | 66.8501 | uA | - | REPORTED |
| sg13g2.chain.load1.x1.in0.len32.qcrit.INV001.q | 23.3975 | fC | - | REPORTED |
| sg13g2.chain.load1.x1.in0.len32.tphl | 21.0216 | ps | - | REPORTED |
| sg13g2.chain.load1.x1.in0.len32.tplh | 22.7159 | ps | - | REPORTED |
| sg13g2.chain.load1.x1.in0.len32.tplh_minus_tphl | 1.69434 | ps | - | REPORTED |
| sg13g2.chain.load1.x1.in1.len32.qcrit.INV001.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| sg13g2.chain.load1.x1.in1.len32.qcrit.INV001.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| sg13g2.chain.load1.x1.in1.len32.qcrit.INV001.i0 | 88.8376 | uA | - | REPORTED |
| sg13g2.chain.load1.x1.in1.len32.qcrit.INV001.q | 31.0932 | fC | - | REPORTED |
| sg13g2.chain.load1.x1.in1.len32.tphl | 21.0216 | ps | - | REPORTED |
| sg13g2.chain.load1.x1.in1.len32.tplh | 22.7159 | ps | - | REPORTED |
| sg13g2.chain.load1.x1.in1.len32.tplh_minus_tphl | 1.69434 | ps | - | REPORTED |
| sg13g2.compare.cibra_buf_1.A_to_X.rise_minus_fall | -2.87378 | ps | - | REPORTED |
| sg13g2.compare.cibra_inv_1.A_to_Y.rise_minus_fall | 10.6128 | ps | - | REPORTED |
| sg13g2.compare.cibra_inv_1p2.A_to_Y.rise_minus_fall | 4.01074 | ps | - | REPORTED |
| sg13g2.compare.cibra_inv_2.A_to_Y.rise_minus_fall | -3.87282 | ps | - | REPORTED |
| sg13g2.compare.cibra_inv_6.A_to_Y.rise_minus_fall | -2.93161 | ps | - | REPORTED |
| sg13g2.compare.cibra_nand2_1.A_to_Y.rise_minus_fall | 12.7283 | ps | - | REPORTED |
| sg13g2.compare.cibra_nand2_1.B_to_Y.rise_minus_fall | 15.8524 | ps | - | REPORTED |
| sg13g2.compare.cibra_nor2_1.A_to_Y.rise_minus_fall | 3.2209 | ps | - | REPORTED |
| sg13g2.compare.cibra_nor2_1.B_to_Y.rise_minus_fall | 5.22872 | ps | - | REPORTED |
| sg13g2.path.adder3.fall_err | 0.0278436 | ratio | 0.1 | PASS |
| sg13g2.path.adder3.fall_simulated | 389.385 | ps | - | REPORTED |
| sg13g2.path.adder3.fall_timed | 400.227 | ps | - | REPORTED |
| sg13g2.path.adder3.rise_err | 0.0487017 | ratio | 0.1 | PASS |
| sg13g2.path.adder3.rise_simulated | 410.325 | ps | - | REPORTED |
| sg13g2.path.adder3.rise_timed | 430.308 | ps | - | REPORTED |
| sg13g2.path.two_stage.fall_err | 0.016939 | ratio | 0.1 | PASS |
| sg13g2.path.two_stage.fall_simulated | 150.145 | ps | - | REPORTED |
| sg13g2.path.two_stage.fall_timed | 152.688 | ps | - | REPORTED |
| sg13g2.path.two_stage.rise_err | 0.0241184 | ratio | 0.1 | PASS |
| sg13g2.path.two_stage.rise_simulated | 161.159 | ps | - | REPORTED |
| sg13g2.path.two_stage.rise_timed | 165.046 | ps | - | REPORTED |
| sg13g2.power.two_stage.err | 7.93316e-05 | ratio | 0.1 | PASS |
| sg13g2.power.two_stage.simulated | 87.0775 | nW | - | REPORTED |
| sg13g2.power.two_stage.timed | 87.0706 | nW | - | REPORTED |
| sg13g2.sta.read_liberty.cibra_sg13g2_typ_1p20V_25C.warnings | 0 | count | 0 | PASS |
| sg13g2.yosys.cibra_sg13g2_typ_1p20V_25C.adder3.foreign_cells | 0 | count | 0 | PASS |
| sg13g2.yosys.read_liberty.cibra_sg13g2_typ_1p20V_25C.warnings | 0 | count | 0 | PASS |
| sky130A.chain.load1.x1.in0.len32.qcrit.INV001.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| sky130A.chain.load1.x1.in0.len32.qcrit.INV001.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| sky130A.chain.load1.x1.in0.len32.qcrit.INV001.i0 | 151.753 | uA | - | REPORTED |
| sky130A.chain.load1.x1.in0.len32.qcrit.INV001.q | 53.1135 | fC | - | REPORTED |
| sky130A.chain.load1.x1.in0.len32.tphl | 22.8928 | ps | - | REPORTED |
| sky130A.chain.load1.x1.in0.len32.tplh | 22.681 | ps | - | REPORTED |
| sky130A.chain.load1.x1.in0.len32.tplh_minus_tphl | -0.21174 | ps | - | REPORTED |
| sky130A.chain.load1.x1.in1.len32.qcrit.INV001.batch_upsets_at_q_x0.98 | 0 | count | 0 | PASS |
| sky130A.chain.load1.x1.in1.len32.qcrit.INV001.batch_upsets_at_q_x1.02 | 1 | count | 1 | PASS |
| sky130A.chain.load1.x1.in1.len32.qcrit.INV001.i0 | 206.761 | uA | - | REPORTED |
| sky130A.chain.load1.x1.in1.len32.qcrit.INV001.q | 72.3663 | fC | - | REPORTED |
| sky130A.chain.load1.x1.in1.len32.tphl | 22.8928 | ps | - | REPORTED |
| sky130A.chain.load1.x1.in1.len32.tplh | 22.681 | ps | - | REPORTED |
| sky130A.chain.load1.x1.in1.len32.tplh_minus_tphl | -0.21174 | ps | - | REPORTED |
| sky130A.compare.cibra_buf_1.A_to_X.rise_minus_fall | -4.07511 | ps | - | REPORTED |
| sky130A.compare.cibra_inv_1.A_to_Y.rise_minus_fall | 7.68803 | ps | - | REPORTED |
| sky130A.compare.cibra_inv_1p2.A_to_Y.rise_minus_fall | 7.9313 | ps | - | REPORTED |
| sky130A.compare.cibra_inv_2.A_to_Y.rise_minus_fall | 9.76359 | ps | - | REPORTED |
| sky130A.compare.cibra_inv_6.A_to_Y.rise_minus_fall | 12.7376 | ps | - | REPORTED |
| sky130A.compare.cibra_nand2_1.A_to_Y.rise_minus_fall | 10.3507 | ps | - | REPORTED |
| sky130A.compare.cibra_nand2_1.B_to_Y.rise_minus_fall | 16.9279 | ps | - | REPORTED |
| sky130A.compare.cibra_nor2_1.A_to_Y.rise_minus_fall | 1.09906 | ps | - | REPORTED |
| sky130A.compare.cibra_nor2_1.B_to_Y.rise_minus_fall | -2.93433 | ps | - | REPORTED |

Made by `tclsh scripts/sg13g2.tcl -compare 1`; every figure (the verify, drive and sign-off rows too) is in figures.tsv.

Verify against fresh transistor runs, the worst figure of each entry type as a share of its limit (5 % or 2 ps; internal power 5 % or 2 fJ; capacitance and leakage 5 %):

| entry | worst share of limit | figure |
|---|---|---|
| cell_fall | 0.536 | sg13g2.verify.cibra_inv_1.A_to_Y.cell_fall |
| cell_leakage_power | 5.99e-05 | sg13g2.verify.cibra_inv_1p2.VDD.cell_leakage_power |
| cell_rise | 0.555 | sg13g2.verify.cibra_inv_6.A_to_Y.cell_rise |
| fall_capacitance | 0.0402 | sg13g2.verify.cibra_nor2_1.A.fall_capacitance |
| fall_power | 0.016 | sg13g2.internal_power.cibra_inv_6.A_to_Y.fall_power |
| fall_transition | 0.621 | sg13g2.verify.cibra_inv_6.A_to_Y.fall_transition |
| function | 2.14e-06 | sg13g2.verify.cibra_nand2_1.Y.function |
| leakage_power | 0.000112 | sg13g2.verify.cibra_nand2_1.VDD.leakage_power |
| rise_capacitance | 0.0426 | sg13g2.verify.cibra_nor2_1.A.rise_capacitance |
| rise_power | 0.0147 | sg13g2.internal_power.cibra_inv_6.A_to_Y.rise_power |
| rise_transition | 0.588 | sg13g2.verify.cibra_inv_2.A_to_Y.rise_transition |
| timing_sense | 0.0302 | sg13g2.verify.cibra_nand2_1.B_to_Y.timing_sense |
