# Kit cross-check

The kit's cells characterised by Cibra from the kit's plain netlist and from Magic's extraction of their layout, against the kit's shipped tables of the same corner at our index points: median of |relative error| per cell and table type (gates 25 % plain, 10 % extracted), the signed median (+ ours slower or larger), and the pin capacitance error.

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| kit_median.extracted.sky130_fd_sc_hd__inv_1.cell_fall | 0.036314 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__inv_1.cell_rise | 0.238518 | ratio | 0.1 | FAIL |
| kit_median.extracted.sky130_fd_sc_hd__inv_1.fall_transition | 0.0375021 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__inv_1.rise_transition | 0.262234 | ratio | 0.1 | FAIL |
| kit_median.extracted.sky130_fd_sc_hd__nand2_1.cell_fall | 0.0581869 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__nand2_1.cell_rise | 0.17232 | ratio | 0.1 | FAIL |
| kit_median.extracted.sky130_fd_sc_hd__nand2_1.fall_transition | 0.0797134 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__nand2_1.rise_transition | 0.200815 | ratio | 0.1 | FAIL |
| kit_median.extracted.sky130_fd_sc_hd__nor2_1.cell_fall | 0.0153418 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__nor2_1.cell_rise | 0.191755 | ratio | 0.1 | FAIL |
| kit_median.extracted.sky130_fd_sc_hd__nor2_1.fall_transition | 0.01662 | ratio | 0.1 | PASS |
| kit_median.extracted.sky130_fd_sc_hd__nor2_1.rise_transition | 0.252164 | ratio | 0.1 | FAIL |
| kit_median.plain.sky130_fd_sc_hd__inv_1.cell_fall | 0.150567 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__inv_1.cell_rise | 0.14255 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__inv_1.fall_transition | 0.107889 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__inv_1.rise_transition | 0.152531 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nand2_1.cell_fall | 0.080572 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nand2_1.cell_rise | 0.0761212 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nand2_1.fall_transition | 0.0531431 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nand2_1.rise_transition | 0.105662 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nor2_1.cell_fall | 0.157351 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nor2_1.cell_rise | 0.0941485 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nor2_1.fall_transition | 0.14745 | ratio | 0.25 | PASS |
| kit_median.plain.sky130_fd_sc_hd__nor2_1.rise_transition | 0.135776 | ratio | 0.25 | PASS |
| kit_pin_error.extracted.sky130_fd_sc_hd__inv_1.a.fall_capacitance | 0.0944896 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__inv_1.a.rise_capacitance | 0.0140167 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nand2_1.a.fall_capacitance | 0.101952 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nand2_1.a.rise_capacitance | 0.0458947 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nand2_1.b.fall_capacitance | 0.0795495 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nand2_1.b.rise_capacitance | 0.00275947 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nor2_1.a.fall_capacitance | 0.0693725 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nor2_1.a.rise_capacitance | -0.01212 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nor2_1.b.fall_capacitance | 0.133454 | ratio | - | REPORTED |
| kit_pin_error.extracted.sky130_fd_sc_hd__nor2_1.b.rise_capacitance | -0.000279888 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__inv_1.a.fall_capacitance | -0.0711834 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__inv_1.a.rise_capacitance | -0.139456 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nand2_1.a.fall_capacitance | -0.0876664 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nand2_1.a.rise_capacitance | -0.134021 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nand2_1.b.fall_capacitance | -0.102162 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nand2_1.b.rise_capacitance | -0.163756 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nor2_1.a.fall_capacitance | -0.114041 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nor2_1.a.rise_capacitance | -0.181638 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nor2_1.b.fall_capacitance | -0.0677697 | ratio | - | REPORTED |
| kit_pin_error.plain.sky130_fd_sc_hd__nor2_1.b.rise_capacitance | -0.177609 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__inv_1.cell_fall | -0.036314 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__inv_1.cell_rise | 0.238518 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__inv_1.fall_transition | 0.00357395 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__inv_1.rise_transition | 0.262234 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nand2_1.cell_fall | 0.0581869 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nand2_1.cell_rise | 0.17232 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nand2_1.fall_transition | 0.0797134 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nand2_1.rise_transition | 0.200815 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nor2_1.cell_fall | -0.00517206 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nor2_1.cell_rise | 0.191755 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nor2_1.fall_transition | 0.0123434 | ratio | - | REPORTED |
| kit_signed.extracted.sky130_fd_sc_hd__nor2_1.rise_transition | 0.252164 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__inv_1.cell_fall | -0.150567 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__inv_1.cell_rise | 0.138469 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__inv_1.fall_transition | -0.107889 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__inv_1.rise_transition | 0.0294703 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nand2_1.cell_fall | -0.080572 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nand2_1.cell_rise | 0.0513241 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nand2_1.fall_transition | -0.0531431 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nand2_1.rise_transition | 0.00526321 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nor2_1.cell_fall | -0.157351 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nor2_1.cell_rise | -6.653e-05 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nor2_1.fall_transition | -0.14745 | ratio | - | REPORTED |
| kit_signed.plain.sky130_fd_sc_hd__nor2_1.rise_transition | -0.0393118 | ratio | - | REPORTED |

Made from reports/figures.tsv by `./cibra study`.
