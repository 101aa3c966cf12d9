# Kit cross-check

The kit's cells characterised by Cibra (the same code as `cibra liberty`) from the kit's plain netlist and from Magic's extraction of their layout with the layout's stress terms (sa, sb), at each corner with each of the kit's model libraries, against the kit's shipped Liberty of that corner. Errors are taken at the shipped table's own index points that lie inside our grid (listed below), our table interpolated there; nothing is fitted to the shipped tables. Per cell, corner, netlist and table type over all arcs: the signed median of the relative error in % (+ ours slower or larger) and the median of its magnitude (|e|). The client's library (combined) is gated, both medians within 25 % (plain) or 10 % (extracted); the per-corner library is reported beside it.

| cell | corner | netlist | table | combined signed % | combined \|e\| % | percorner signed % | percorner \|e\| % | limit % | verdict |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | cell_fall | +17.6 | 17.6 | +0.8 | 1.6 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | cell_rise | +19.8 | 19.8 | -1.8 | 1.8 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | fall_transition | +15.6 | 15.6 | -5.7 | 5.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | rise_transition | +18.7 | 18.7 | -1.6 | 1.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | cell_fall | +15.9 | 15.9 | +0.4 | 1.2 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | cell_rise | +19.1 | 19.1 | -2.2 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | fall_transition | +12.3 | 12.3 | -6.7 | 6.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | rise_transition | +18.4 | 18.4 | -2.1 | 2.1 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | cell_fall | +14.3 | 14.3 | -0.2 | 1.1 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | cell_rise | +19.5 | 19.5 | -2.8 | 2.8 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | fall_transition | +9.8 | 9.8 | -7.2 | 7.2 | 10 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | rise_transition | +18.8 | 18.8 | -3.1 | 3.1 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | cell_fall | +12.8 | 12.8 | -1.3 | 1.3 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | cell_rise | +21.7 | 21.7 | -3.7 | 3.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | fall_transition | +8.0 | 8.0 | -7.4 | 7.4 | 10 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | rise_transition | +20.8 | 20.8 | -4.3 | 4.3 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | cell_fall | -16.4 | 16.4 | +9.5 | 9.5 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | cell_rise | -15.7 | 15.7 | +4.6 | 4.6 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | fall_transition | -19.0 | 19.0 | +1.8 | 1.8 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | rise_transition | -13.2 | 13.2 | +9.4 | 9.4 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | cell_fall | -15.3 | 15.3 | +7.7 | 7.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | cell_rise | -15.0 | 15.0 | +3.4 | 3.4 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | fall_transition | -16.9 | 16.9 | +0.3 | 3.2 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | rise_transition | -13.1 | 13.1 | +7.9 | 7.9 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | cell_fall | -14.6 | 14.6 | +6.9 | 6.9 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | cell_rise | -14.5 | 14.5 | +2.9 | 2.9 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | fall_transition | -16.0 | 16.0 | -0.8 | 2.3 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | rise_transition | -13.1 | 13.1 | +7.0 | 7.0 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | cell_fall | -14.8 | 14.8 | +5.8 | 5.8 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | cell_rise | -14.4 | 14.4 | +2.5 | 2.5 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | fall_transition | -15.7 | 15.7 | -2.6 | 3.2 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | rise_transition | -13.6 | 13.6 | +5.7 | 5.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | cell_fall | -11.4 | 11.4 | +3.7 | 3.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | cell_rise | -12.0 | 12.0 | +0.9 | 0.9 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | fall_transition | -11.9 | 11.9 | -4.7 | 4.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | rise_transition | -11.0 | 11.0 | +3.7 | 3.7 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | cell_fall | +6.0 | 6.0 | +0.3 | 1.5 | 10 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | cell_rise | +7.5 | 7.5 | -2.0 | 2.0 | 10 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | fall_transition | +4.4 | 4.4 | -7.4 | 7.4 | 10 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | rise_transition | +8.4 | 8.4 | -1.8 | 1.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | cell_fall | +13.7 | 13.7 | -7.3 | 7.3 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | cell_rise | +18.8 | 18.8 | +1.5 | 1.5 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | fall_transition | +4.0 | 4.0 | -5.7 | 5.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | rise_transition | +32.0 | 32.0 | +2.2 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | cell_fall | +13.5 | 13.5 | -7.9 | 7.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | cell_rise | +18.6 | 18.6 | +1.0 | 1.0 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | fall_transition | +5.0 | 5.0 | -5.9 | 5.9 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | rise_transition | +32.6 | 32.6 | +1.1 | 1.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | cell_fall | +12.6 | 12.6 | -8.6 | 8.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | cell_rise | +17.5 | 17.5 | +0.2 | 0.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | fall_transition | +4.0 | 4.0 | -5.7 | 5.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | rise_transition | +34.2 | 34.2 | -0.4 | 1.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | cell_fall | +11.4 | 11.4 | -8.9 | 8.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | cell_rise | +17.9 | 17.9 | -1.0 | 1.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | fall_transition | +3.4 | 3.4 | -5.6 | 5.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | rise_transition | +35.7 | 35.7 | -1.4 | 1.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | cell_fall | -17.6 | 17.6 | -6.7 | 6.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | cell_rise | -2.2 | 2.2 | +9.8 | 9.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | fall_transition | -21.3 | 21.3 | -9.8 | 9.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | rise_transition | +0.1 | 1.9 | +14.6 | 14.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | cell_fall | -13.8 | 13.8 | -3.8 | 3.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | cell_rise | -1.6 | 1.6 | +10.8 | 10.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | fall_transition | -17.8 | 17.8 | -8.8 | 8.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | rise_transition | -2.2 | 2.2 | +12.6 | 12.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | cell_fall | -12.8 | 12.8 | -3.7 | 3.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | cell_rise | -2.2 | 2.2 | +10.1 | 10.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | fall_transition | -15.0 | 15.0 | -8.6 | 8.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | rise_transition | -2.5 | 2.5 | +12.2 | 12.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | cell_fall | -13.5 | 13.5 | -6.2 | 6.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | cell_rise | -4.8 | 4.8 | +7.0 | 7.0 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | fall_transition | -11.5 | 11.5 | -8.9 | 8.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | rise_transition | -3.1 | 3.1 | +10.1 | 10.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | cell_fall | -8.1 | 8.1 | -4.0 | 4.0 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | cell_rise | -2.4 | 2.4 | +8.4 | 8.4 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | fall_transition | -3.9 | 3.9 | -7.5 | 7.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | rise_transition | -2.5 | 2.5 | +10.5 | 10.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | cell_fall | +2.1 | 2.1 | -7.7 | 7.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | cell_rise | +8.1 | 8.1 | +1.2 | 1.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | fall_transition | +2.6 | 2.6 | -6.5 | 6.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | rise_transition | +13.4 | 13.4 | +1.2 | 1.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | cell_fall | +12.6 | 12.6 | -8.1 | 8.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | cell_rise | +14.7 | 14.7 | -1.4 | 1.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | fall_transition | +5.2 | 5.2 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | rise_transition | +26.5 | 26.5 | -0.9 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | cell_fall | +12.4 | 12.4 | -8.8 | 8.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | cell_rise | +14.7 | 14.7 | -1.8 | 2.0 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | fall_transition | +5.1 | 5.1 | -4.9 | 4.9 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | rise_transition | +27.1 | 27.1 | -1.2 | 2.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | cell_fall | +11.8 | 11.8 | -9.9 | 9.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | cell_rise | +14.7 | 14.7 | -2.4 | 2.4 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | fall_transition | +3.8 | 3.8 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | rise_transition | +28.6 | 28.6 | -2.2 | 2.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | cell_fall | +9.7 | 9.7 | -11.3 | 11.3 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | cell_rise | +15.2 | 15.2 | -3.8 | 3.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | fall_transition | +2.8 | 3.0 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | rise_transition | +32.1 | 32.1 | -3.6 | 3.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | cell_fall | -14.7 | 14.7 | -4.5 | 4.5 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | cell_rise | -5.5 | 5.5 | +6.1 | 6.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | fall_transition | -15.6 | 15.6 | -4.0 | 4.0 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | rise_transition | -2.5 | 3.4 | +11.4 | 11.4 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | cell_fall | -13.7 | 13.7 | -4.6 | 4.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | cell_rise | -6.3 | 6.3 | +4.5 | 4.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | fall_transition | -9.5 | 9.5 | -4.6 | 4.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | rise_transition | -3.7 | 3.7 | +9.3 | 9.3 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | cell_fall | -13.5 | 13.5 | -4.6 | 4.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | cell_rise | -7.0 | 7.0 | +3.7 | 3.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | fall_transition | -6.3 | 7.1 | -4.7 | 4.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | rise_transition | -4.5 | 4.5 | +7.0 | 7.0 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | cell_fall | -12.6 | 12.6 | -4.7 | 4.7 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | cell_rise | -7.6 | 7.6 | +3.1 | 3.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | fall_transition | -4.7 | 6.8 | -4.7 | 4.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | rise_transition | -4.9 | 4.9 | +7.2 | 7.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | cell_fall | -11.5 | 11.5 | -5.4 | 5.4 | 10 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | cell_rise | -8.0 | 8.0 | +1.6 | 1.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | fall_transition | +0.7 | 3.9 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | rise_transition | -4.9 | 4.9 | +3.7 | 3.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | cell_fall | +2.6 | 2.6 | -8.2 | 8.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | cell_rise | +3.6 | 3.6 | -1.9 | 2.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | fall_transition | +3.8 | 3.8 | -5.5 | 5.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | rise_transition | +8.6 | 8.6 | -1.5 | 2.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | cell_fall | +9.0 | 9.0 | -12.9 | 12.9 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | cell_rise | +6.2 | 6.2 | -7.0 | 7.0 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | fall_transition | -2.1 | 2.9 | -10.1 | 10.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | rise_transition | +13.0 | 13.0 | -9.1 | 9.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | cell_fall | +8.6 | 8.6 | -14.3 | 14.3 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | cell_rise | +6.3 | 6.3 | -8.2 | 8.2 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | fall_transition | -3.1 | 3.1 | -11.1 | 11.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | rise_transition | +13.1 | 13.1 | -11.8 | 11.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | cell_fall | +7.3 | 7.3 | -15.7 | 15.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | cell_rise | +6.5 | 6.5 | -10.6 | 10.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | fall_transition | -4.3 | 4.3 | -14.6 | 14.6 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | rise_transition | +14.1 | 14.1 | -14.6 | 14.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | cell_fall | +3.7 | 4.1 | -16.9 | 16.9 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | cell_rise | +8.5 | 8.5 | -11.5 | 11.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | fall_transition | -6.8 | 6.8 | -14.5 | 14.5 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | rise_transition | +16.9 | 16.9 | -15.8 | 15.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | cell_fall | -15.5 | 15.5 | -6.3 | 6.3 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | cell_rise | -11.0 | 11.0 | +0.4 | 0.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | fall_transition | -19.7 | 19.7 | -8.5 | 8.5 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | rise_transition | -9.8 | 9.8 | +2.7 | 2.7 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | cell_fall | -15.7 | 15.7 | -6.1 | 6.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | cell_rise | -12.0 | 12.0 | -0.9 | 0.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | fall_transition | -15.8 | 15.8 | -9.6 | 9.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | rise_transition | -11.1 | 11.1 | +1.7 | 2.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | cell_fall | -15.5 | 15.5 | -6.3 | 6.3 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | cell_rise | -12.9 | 12.9 | -1.6 | 1.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | fall_transition | -11.2 | 11.2 | -9.5 | 9.5 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | rise_transition | -12.0 | 12.0 | +0.8 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | cell_fall | -15.1 | 15.1 | -6.8 | 6.8 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | cell_rise | -13.7 | 13.7 | -2.1 | 2.1 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | fall_transition | -12.9 | 12.9 | -9.6 | 9.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | rise_transition | -14.4 | 14.4 | +0.4 | 2.3 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | cell_fall | -14.2 | 14.2 | -7.6 | 7.6 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | cell_rise | -14.6 | 14.6 | -4.4 | 4.4 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | fall_transition | -10.8 | 10.8 | -11.9 | 11.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | rise_transition | -15.9 | 15.9 | -4.9 | 4.9 | 10 | FAIL |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | cell_fall | -2.4 | 3.6 | -11.8 | 11.8 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | cell_rise | -3.1 | 3.1 | -8.1 | 8.1 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | fall_transition | -3.0 | 3.0 | -10.9 | 10.9 | 10 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | rise_transition | -1.5 | 2.0 | -11.8 | 11.8 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | cell_fall | +27.4 | 27.4 | -4.1 | 4.1 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | cell_rise | +19.8 | 19.8 | +1.2 | 1.2 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | fall_transition | +28.3 | 28.3 | -3.6 | 3.6 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | rise_transition | +29.4 | 29.4 | +1.0 | 1.5 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | cell_fall | +25.5 | 25.5 | -4.4 | 4.4 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | cell_rise | +20.9 | 20.9 | +0.5 | 1.0 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | fall_transition | +25.8 | 25.8 | -3.7 | 3.7 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | rise_transition | +30.5 | 30.5 | +1.1 | 1.6 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | cell_fall | +23.5 | 23.5 | -5.6 | 5.6 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | cell_rise | +21.7 | 21.7 | -0.4 | 0.9 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | fall_transition | +22.7 | 22.7 | -5.1 | 5.1 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | rise_transition | +32.1 | 32.1 | -0.8 | 1.9 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | cell_fall | +21.3 | 21.3 | -6.2 | 6.2 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | cell_rise | +22.5 | 22.5 | -1.4 | 1.6 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | fall_transition | +18.6 | 18.6 | -5.2 | 5.2 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | rise_transition | +35.3 | 35.3 | -2.1 | 2.3 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | cell_fall | -17.8 | 17.8 | -1.7 | 1.7 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | cell_rise | -2.7 | 2.7 | +8.5 | 8.5 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | fall_transition | -19.5 | 19.5 | -2.1 | 2.6 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | rise_transition | -1.7 | 3.0 | +12.3 | 12.3 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | cell_fall | -14.4 | 14.4 | -1.5 | 1.5 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | cell_rise | -3.7 | 3.7 | +7.3 | 7.3 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | fall_transition | -13.4 | 13.4 | -2.0 | 2.0 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | rise_transition | -1.8 | 1.9 | +12.1 | 12.1 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | cell_fall | -13.3 | 13.3 | -1.8 | 1.8 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | cell_rise | -5.2 | 5.2 | +6.6 | 6.6 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | fall_transition | -13.3 | 13.3 | -2.0 | 2.1 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | rise_transition | -4.4 | 4.4 | +11.6 | 11.6 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | cell_fall | -12.2 | 12.2 | -2.3 | 2.3 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | cell_rise | -5.4 | 5.4 | +5.7 | 5.7 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | fall_transition | -11.4 | 11.4 | -2.2 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | rise_transition | -5.0 | 5.0 | +9.0 | 9.0 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | cell_fall | -9.5 | 9.5 | -2.9 | 2.9 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | cell_rise | -5.6 | 5.6 | +4.1 | 4.1 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | fall_transition | -5.6 | 5.6 | -3.5 | 3.5 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | rise_transition | -3.9 | 3.9 | +5.8 | 5.8 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | cell_fall | +10.2 | 10.2 | -4.4 | 4.4 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | cell_rise | +7.6 | 7.6 | +0.6 | 0.9 | 10 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | fall_transition | +12.3 | 12.3 | -4.0 | 4.0 | 10 | FAIL |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | rise_transition | +11.7 | 11.7 | +1.0 | 1.9 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | cell_fall | +13.1 | 13.1 | -6.6 | 6.6 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | cell_rise | +21.3 | 21.3 | +2.0 | 2.0 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | fall_transition | +5.9 | 5.9 | -4.9 | 4.9 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | rise_transition | +32.0 | 32.0 | +4.8 | 4.8 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | cell_fall | +12.5 | 12.5 | -7.3 | 7.3 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | cell_rise | +21.1 | 21.1 | +1.4 | 1.6 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | fall_transition | +4.3 | 4.3 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | rise_transition | +31.9 | 31.9 | +4.1 | 4.1 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | cell_fall | +11.8 | 11.8 | -7.8 | 7.8 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | cell_rise | +21.4 | 21.4 | +0.9 | 1.8 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | fall_transition | +3.6 | 3.6 | -5.1 | 5.1 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | rise_transition | +32.6 | 32.6 | +3.1 | 3.1 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | cell_fall | +10.1 | 10.1 | -8.4 | 8.4 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | cell_rise | +23.2 | 23.2 | +1.2 | 1.5 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | fall_transition | +2.0 | 2.6 | -4.8 | 4.8 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | rise_transition | +35.2 | 35.2 | +2.2 | 2.2 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | cell_fall | -14.6 | 14.6 | -4.4 | 4.4 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | cell_rise | -6.3 | 6.3 | +6.6 | 6.6 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | fall_transition | -17.8 | 17.8 | -5.6 | 5.6 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | rise_transition | -2.1 | 2.1 | +12.4 | 12.4 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | cell_fall | -13.6 | 13.6 | -3.6 | 3.6 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | cell_rise | -6.6 | 6.6 | +5.6 | 5.6 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | fall_transition | -12.9 | 12.9 | -5.7 | 5.7 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | rise_transition | -3.5 | 3.5 | +11.3 | 11.3 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | cell_fall | -13.0 | 13.0 | -3.6 | 3.6 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | cell_rise | -6.9 | 6.9 | +5.1 | 5.1 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | fall_transition | -10.3 | 10.3 | -5.8 | 5.8 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | rise_transition | -3.9 | 3.9 | +10.8 | 10.8 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | cell_fall | -12.1 | 12.1 | -4.0 | 4.0 | 10 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | cell_rise | -7.4 | 7.4 | +5.0 | 5.0 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | fall_transition | -8.6 | 8.6 | -6.1 | 6.1 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | rise_transition | -4.1 | 4.1 | +10.4 | 10.4 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | cell_fall | -9.0 | 9.0 | -5.0 | 5.0 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | cell_rise | -7.3 | 7.3 | +4.2 | 4.2 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | fall_transition | -3.5 | 4.4 | -6.7 | 6.7 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | rise_transition | -4.4 | 4.4 | +8.4 | 8.4 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | cell_fall | +2.8 | 2.8 | -6.5 | 6.5 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | cell_rise | +8.7 | 8.7 | +2.0 | 2.0 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | fall_transition | +4.0 | 4.0 | -5.9 | 5.9 | 10 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | rise_transition | +15.6 | 15.6 | +3.9 | 3.9 | 10 | FAIL |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | cell_fall | -4.1 | 4.1 | -17.3 | 17.3 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | cell_rise | +2.1 | 10.2 | -17.4 | 17.4 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | fall_transition | -11.4 | 11.4 | -25.4 | 25.4 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | rise_transition | +8.8 | 18.8 | -8.7 | 8.7 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | cell_fall | -4.6 | 4.6 | -17.1 | 17.1 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | cell_rise | +1.4 | 10.3 | -18.9 | 18.9 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | fall_transition | -12.3 | 12.3 | -24.7 | 24.7 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | rise_transition | +9.0 | 18.3 | -9.8 | 9.8 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | cell_fall | -5.1 | 5.1 | -17.2 | 17.2 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | cell_rise | +0.9 | 10.9 | -21.7 | 21.7 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | fall_transition | -13.0 | 13.0 | -24.2 | 24.2 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | rise_transition | +9.5 | 19.1 | -11.0 | 11.0 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | cell_fall | -6.1 | 6.1 | -16.8 | 16.8 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | cell_rise | +0.2 | 12.7 | -25.7 | 25.7 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | fall_transition | -13.6 | 13.6 | -25.1 | 25.1 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | rise_transition | +11.8 | 21.6 | -12.4 | 12.4 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | cell_fall | -34.9 | 34.9 | -14.4 | 14.4 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | cell_rise | -28.9 | 28.9 | -14.0 | 14.0 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | fall_transition | -41.7 | 41.7 | -28.4 | 28.4 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | rise_transition | -21.2 | 21.2 | -2.8 | 13.8 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | cell_fall | -35.0 | 35.0 | -17.0 | 17.0 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | cell_rise | -29.1 | 29.1 | -15.1 | 15.1 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | fall_transition | -42.5 | 42.5 | -31.0 | 31.0 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | rise_transition | -23.5 | 23.5 | -5.7 | 12.5 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | cell_fall | -34.7 | 34.7 | -18.3 | 18.3 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | cell_rise | -29.8 | 29.8 | -16.4 | 16.4 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | fall_transition | -42.7 | 42.7 | -32.3 | 32.3 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | rise_transition | -25.0 | 25.0 | -8.5 | 9.4 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | cell_fall | -34.5 | 34.5 | -19.7 | 19.7 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | cell_rise | -26.8 | 26.8 | -18.7 | 18.7 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | fall_transition | -39.9 | 39.9 | -33.5 | 33.5 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | rise_transition | -21.2 | 21.2 | -12.5 | 12.5 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | cell_fall | -30.7 | 30.7 | -20.2 | 20.2 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | cell_rise | -27.6 | 27.6 | -15.7 | 15.7 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | fall_transition | -36.1 | 36.1 | -31.8 | 31.8 | 25 | FAIL |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | rise_transition | -21.3 | 21.3 | -9.4 | 12.9 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | cell_fall | -13.8 | 13.8 | -18.6 | 18.6 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | cell_rise | -13.1 | 13.1 | -20.7 | 20.7 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | fall_transition | -19.6 | 19.6 | -26.9 | 26.9 | 25 | PASS |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | rise_transition | -2.5 | 11.8 | -12.4 | 12.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | cell_fall | +0.1 | 5.1 | -23.9 | 23.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | cell_rise | +17.7 | 17.7 | +8.4 | 10.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | fall_transition | -10.2 | 10.2 | -17.9 | 17.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | rise_transition | +25.1 | 25.1 | +2.2 | 12.5 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | cell_fall | -2.7 | 5.1 | -23.6 | 23.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | cell_rise | +18.4 | 18.4 | +8.3 | 9.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | fall_transition | -10.1 | 10.1 | -18.2 | 18.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | rise_transition | +22.6 | 22.6 | -0.1 | 11.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | cell_fall | -3.5 | 5.5 | -24.8 | 24.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | cell_rise | +18.4 | 18.4 | +7.3 | 8.3 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | fall_transition | -9.0 | 9.0 | -17.9 | 17.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | rise_transition | +21.0 | 21.0 | -1.9 | 11.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | cell_fall | -6.6 | 6.6 | -22.5 | 22.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | cell_rise | +17.8 | 17.8 | +5.8 | 7.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | fall_transition | -10.8 | 10.8 | -15.2 | 15.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | rise_transition | +20.5 | 20.5 | -2.7 | 6.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | cell_fall | -33.7 | 33.7 | -24.3 | 24.3 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | cell_rise | +10.1 | 10.1 | +21.9 | 21.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | fall_transition | -44.9 | 44.9 | -40.0 | 40.0 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | rise_transition | +13.2 | 13.2 | +26.5 | 26.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | cell_fall | -31.2 | 31.2 | -21.7 | 21.7 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | cell_rise | +5.6 | 7.0 | +16.5 | 16.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | fall_transition | -34.8 | 34.8 | -31.9 | 31.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | rise_transition | +2.0 | 19.9 | +15.4 | 15.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | cell_fall | -30.8 | 30.8 | -21.6 | 21.6 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | cell_rise | +2.5 | 7.7 | +12.7 | 12.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | fall_transition | -31.2 | 31.2 | -30.7 | 30.7 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | rise_transition | -2.3 | 18.4 | +10.9 | 15.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | cell_fall | -30.0 | 30.0 | -22.1 | 22.1 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | cell_rise | +4.6 | 7.2 | +10.6 | 10.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | fall_transition | -30.0 | 30.0 | -27.9 | 27.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | rise_transition | +0.8 | 15.0 | +14.5 | 21.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | cell_fall | -25.5 | 25.5 | -20.1 | 20.1 | 25 | FAIL |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | cell_rise | +3.1 | 7.0 | +8.2 | 11.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | fall_transition | -21.1 | 21.1 | -24.2 | 24.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | rise_transition | -5.7 | 15.4 | +4.5 | 20.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | cell_fall | -15.2 | 15.2 | -23.8 | 23.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | cell_rise | +7.4 | 10.3 | +4.1 | 8.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | fall_transition | -10.9 | 10.9 | -19.6 | 19.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | rise_transition | +4.8 | 17.4 | -3.0 | 11.3 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | cell_fall | +4.1 | 5.7 | -18.7 | 18.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | cell_rise | +14.9 | 14.9 | +3.1 | 4.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | fall_transition | -4.7 | 4.9 | -12.7 | 12.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | rise_transition | +25.4 | 25.4 | -1.8 | 5.7 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | cell_fall | +3.0 | 5.7 | -19.8 | 19.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | cell_rise | +14.2 | 14.2 | +2.0 | 4.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | fall_transition | -4.0 | 4.2 | -12.1 | 12.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | rise_transition | +25.8 | 25.8 | -3.8 | 4.5 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | cell_fall | +2.2 | 6.0 | -20.3 | 20.3 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | cell_rise | +14.2 | 14.2 | +1.5 | 3.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | fall_transition | -3.9 | 3.9 | -11.6 | 11.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | rise_transition | +27.3 | 27.3 | -4.9 | 4.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | cell_fall | +0.5 | 6.0 | -21.0 | 21.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | cell_rise | +14.6 | 14.6 | -0.0 | 3.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | fall_transition | -5.2 | 5.2 | -11.4 | 11.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | rise_transition | +28.4 | 28.4 | -5.7 | 5.7 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | cell_fall | -27.3 | 27.3 | -15.9 | 15.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | cell_rise | +4.0 | 7.1 | +11.7 | 11.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | fall_transition | -32.0 | 32.0 | -24.2 | 24.2 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | rise_transition | +6.5 | 10.0 | +18.9 | 18.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | cell_fall | -25.9 | 25.9 | -16.1 | 16.1 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | cell_rise | +1.6 | 5.8 | +5.3 | 5.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | fall_transition | -26.3 | 26.3 | -23.4 | 23.4 | 25 | FAIL |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | rise_transition | +0.1 | 10.0 | +7.1 | 7.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | cell_fall | -24.3 | 24.3 | -15.7 | 15.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | cell_rise | -0.5 | 5.9 | +5.4 | 8.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | fall_transition | -23.4 | 23.4 | -19.2 | 19.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | rise_transition | -3.4 | 9.1 | +9.6 | 15.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | cell_fall | -24.4 | 24.4 | -15.9 | 15.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | cell_rise | -3.1 | 3.8 | +4.1 | 6.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | fall_transition | -22.2 | 22.2 | -19.4 | 19.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | rise_transition | -6.7 | 8.1 | +4.8 | 12.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | cell_fall | -24.2 | 24.2 | -16.5 | 16.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | cell_rise | -5.2 | 5.2 | +2.4 | 3.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | fall_transition | -14.7 | 14.7 | -18.5 | 18.5 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | rise_transition | -10.8 | 10.8 | -1.9 | 10.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | cell_fall | -9.5 | 9.5 | -17.8 | 17.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | cell_rise | +5.9 | 6.3 | +0.6 | 3.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | fall_transition | -5.0 | 5.0 | -14.2 | 14.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | rise_transition | +5.8 | 7.0 | -5.0 | 5.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | cell_fall | -0.4 | 8.6 | -24.3 | 24.3 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | cell_rise | +0.2 | 4.9 | -10.1 | 10.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | fall_transition | -10.5 | 10.5 | -19.0 | 19.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | rise_transition | +0.9 | 8.9 | -15.1 | 15.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | cell_fall | -1.3 | 9.6 | -26.2 | 26.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | cell_rise | -0.6 | 5.2 | -11.2 | 11.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | fall_transition | -10.7 | 10.7 | -19.1 | 19.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | rise_transition | +1.7 | 8.7 | -15.2 | 15.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | cell_fall | -2.4 | 10.3 | -23.6 | 23.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | cell_rise | -1.2 | 6.2 | -10.7 | 10.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | fall_transition | -11.3 | 11.3 | -17.1 | 17.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | rise_transition | +2.1 | 9.5 | -14.8 | 14.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | cell_fall | -5.7 | 11.8 | -22.4 | 22.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | cell_rise | -1.5 | 9.1 | -11.9 | 11.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | fall_transition | -12.5 | 12.5 | -19.1 | 19.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | rise_transition | +5.3 | 8.4 | -15.7 | 15.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | cell_fall | -28.4 | 28.4 | -17.9 | 17.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | cell_rise | -16.7 | 16.7 | -8.7 | 8.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | fall_transition | -34.4 | 34.4 | -26.6 | 26.6 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | rise_transition | -24.0 | 24.0 | -15.4 | 15.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | cell_fall | -27.5 | 27.5 | -17.1 | 17.1 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | cell_rise | -14.9 | 14.9 | -7.9 | 7.9 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | fall_transition | -28.4 | 28.4 | -23.4 | 23.4 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | rise_transition | -21.4 | 21.4 | -13.2 | 13.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | cell_fall | -27.3 | 27.3 | -17.8 | 17.8 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | cell_rise | -15.5 | 15.5 | -8.6 | 8.6 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | fall_transition | -25.4 | 25.4 | -23.0 | 23.0 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | rise_transition | -22.2 | 22.2 | -14.0 | 14.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | cell_fall | -27.6 | 27.6 | -18.3 | 18.3 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | cell_rise | -17.7 | 17.7 | -10.4 | 10.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | fall_transition | -25.1 | 25.1 | -24.9 | 24.9 | 25 | FAIL |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | rise_transition | -24.7 | 24.7 | -16.8 | 16.8 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | cell_fall | -23.2 | 23.2 | -18.2 | 18.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | cell_rise | -14.8 | 14.8 | -9.0 | 9.0 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | fall_transition | -20.3 | 20.3 | -23.1 | 23.1 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | rise_transition | -18.0 | 18.0 | -17.7 | 17.7 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | cell_fall | -16.0 | 16.0 | -23.3 | 23.3 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | cell_rise | -8.4 | 8.4 | -12.4 | 12.4 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | fall_transition | -12.0 | 12.0 | -20.2 | 20.2 | 25 | PASS |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | rise_transition | -8.7 | 8.7 | -16.8 | 16.8 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | cell_fall | +9.5 | 9.8 | -19.5 | 19.5 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | cell_rise | +11.5 | 11.5 | +1.3 | 4.4 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | fall_transition | +0.1 | 11.5 | -17.2 | 17.2 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | rise_transition | +21.4 | 21.4 | -5.0 | 7.4 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | cell_fall | +8.6 | 10.3 | -20.2 | 20.2 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | cell_rise | +11.3 | 11.3 | +0.3 | 4.1 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | fall_transition | -0.1 | 10.7 | -15.9 | 15.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | rise_transition | +19.8 | 19.8 | -6.0 | 6.0 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | cell_fall | +7.5 | 9.5 | -20.9 | 20.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | cell_rise | +11.9 | 11.9 | -1.0 | 3.8 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | fall_transition | -0.3 | 10.8 | -15.4 | 15.4 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | rise_transition | +18.3 | 18.3 | -7.1 | 7.1 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | cell_fall | +6.4 | 9.0 | -19.5 | 19.5 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | cell_rise | +12.5 | 12.5 | -1.0 | 2.4 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | fall_transition | -1.2 | 9.2 | -13.9 | 13.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | rise_transition | +18.2 | 18.2 | -6.2 | 6.2 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | cell_fall | -36.5 | 36.5 | -25.1 | 25.1 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | cell_rise | +0.3 | 4.1 | +6.9 | 6.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | fall_transition | -46.5 | 46.5 | -37.7 | 37.7 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | rise_transition | -3.7 | 8.1 | +6.7 | 7.8 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | cell_fall | -32.1 | 32.1 | -21.7 | 21.7 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | cell_rise | -3.2 | 4.1 | +3.6 | 5.8 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | fall_transition | -38.4 | 38.4 | -31.9 | 31.9 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | rise_transition | -8.8 | 8.8 | +2.0 | 11.6 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | cell_fall | -31.5 | 31.5 | -20.7 | 20.7 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | cell_rise | -4.3 | 4.3 | +2.3 | 3.6 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | fall_transition | -34.8 | 34.8 | -28.9 | 28.9 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | rise_transition | -11.9 | 11.9 | -1.7 | 12.5 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | cell_fall | -29.2 | 29.2 | -20.1 | 20.1 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | cell_rise | -5.3 | 5.3 | +3.5 | 5.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | fall_transition | -34.5 | 34.5 | -27.3 | 27.3 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | rise_transition | -10.0 | 10.0 | +1.2 | 11.2 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | cell_fall | -26.7 | 26.7 | -18.8 | 18.8 | 25 | FAIL |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | cell_rise | -7.3 | 7.3 | +0.9 | 5.3 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | fall_transition | -23.9 | 23.9 | -24.9 | 24.9 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | rise_transition | -12.8 | 12.8 | -4.7 | 10.5 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | cell_fall | -9.5 | 9.5 | -20.3 | 20.3 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | cell_rise | +1.7 | 6.7 | -1.7 | 4.0 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | fall_transition | -5.8 | 5.8 | -18.5 | 18.5 | 25 | PASS |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | rise_transition | +2.8 | 11.6 | -8.1 | 8.1 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | cell_fall | -1.5 | 7.3 | -22.4 | 22.4 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | cell_rise | +8.9 | 8.9 | -0.4 | 6.3 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | fall_transition | -12.4 | 12.4 | -18.5 | 18.5 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | rise_transition | +8.5 | 8.5 | -3.9 | 11.2 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | cell_fall | -2.2 | 7.2 | -23.3 | 23.3 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | cell_rise | +8.6 | 8.6 | -0.8 | 6.4 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | fall_transition | -13.0 | 13.0 | -18.0 | 18.0 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | rise_transition | +8.0 | 8.0 | -5.0 | 8.9 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | cell_fall | -0.8 | 6.6 | -24.4 | 24.4 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | cell_rise | +13.8 | 13.8 | -1.3 | 6.3 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | fall_transition | -11.2 | 11.2 | -17.7 | 17.7 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | rise_transition | +21.3 | 21.3 | -6.4 | 7.2 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | cell_fall | -2.7 | 8.3 | -26.0 | 26.0 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | cell_rise | +14.8 | 14.8 | -2.1 | 5.6 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | fall_transition | -10.7 | 10.7 | -16.8 | 16.8 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | rise_transition | +23.2 | 23.2 | -7.1 | 7.1 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | cell_fall | -30.9 | 30.9 | -23.3 | 23.3 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | cell_rise | -4.9 | 5.2 | +3.8 | 3.8 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | fall_transition | -44.4 | 44.4 | -42.4 | 42.4 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | rise_transition | -6.2 | 6.2 | -0.6 | 6.0 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | cell_fall | -29.8 | 29.8 | -21.2 | 21.2 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | cell_rise | -8.6 | 8.6 | -0.3 | 3.9 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | fall_transition | -34.3 | 34.3 | -36.9 | 36.9 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | rise_transition | -11.4 | 11.4 | -6.7 | 7.0 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | cell_fall | -29.0 | 29.0 | -19.9 | 19.9 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | cell_rise | -10.0 | 10.0 | +0.6 | 8.1 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | fall_transition | -30.4 | 30.4 | -29.5 | 29.5 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | rise_transition | -14.6 | 14.6 | -3.1 | 12.8 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | cell_fall | -28.6 | 28.6 | -20.7 | 20.7 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | cell_rise | -12.7 | 12.7 | -2.6 | 5.4 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | fall_transition | -31.4 | 31.4 | -31.8 | 31.8 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | rise_transition | -18.3 | 18.3 | -7.4 | 7.4 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | cell_fall | -26.1 | 26.1 | -21.3 | 21.3 | 25 | FAIL |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | cell_rise | -10.2 | 10.2 | -5.3 | 5.3 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | fall_transition | -21.0 | 21.0 | -28.2 | 28.2 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | rise_transition | -14.4 | 14.4 | -12.1 | 12.1 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | cell_fall | -14.6 | 14.6 | -21.8 | 21.8 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | cell_rise | +1.4 | 8.0 | -3.7 | 6.9 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | fall_transition | -11.2 | 11.2 | -19.7 | 19.7 | 25 | PASS |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | rise_transition | +2.6 | 11.9 | -8.3 | 8.3 | 25 | PASS |

## Drive of the transistors with and without their stress terms

Idsat (|Vgs| = |Vds| = VDD) of the extracted cell's two transistors, each alone, with the sa/sb its layout gives (stress) and without (nostress).

| figure | value | unit |
|---|---|---|
| kit_drive.combined.nfet.tt_025C_1v80.stress.idsat | 278.46 | uA |
| kit_drive.combined.nfet.tt_025C_1v80.nostress.idsat | 296.153 | uA |
| kit_drive.combined.pfet.tt_025C_1v80.stress.idsat | 155.191 | uA |
| kit_drive.combined.pfet.tt_025C_1v80.nostress.idsat | 133.734 | uA |
| kit_drive.combined.nfet.ss_n40C_1v60.stress.idsat | 193.604 | uA |
| kit_drive.combined.nfet.ss_n40C_1v60.nostress.idsat | 209.311 | uA |
| kit_drive.combined.pfet.ss_n40C_1v60.stress.idsat | 79.7492 | uA |
| kit_drive.combined.pfet.ss_n40C_1v60.nostress.idsat | 62.1589 | uA |
| kit_drive.combined.nfet.ff_n40C_1v95.stress.idsat | 433.937 | uA |
| kit_drive.combined.nfet.ff_n40C_1v95.nostress.idsat | 457.389 | uA |
| kit_drive.combined.pfet.ff_n40C_1v95.stress.idsat | 182.448 | uA |
| kit_drive.combined.pfet.ff_n40C_1v95.nostress.idsat | 159.802 | uA |
| kit_drive.percorner.nfet.tt_025C_1v80.stress.idsat | 318.442 | uA |
| kit_drive.percorner.nfet.tt_025C_1v80.nostress.idsat | 335.684 | uA |
| kit_drive.percorner.pfet.tt_025C_1v80.stress.idsat | 171.458 | uA |
| kit_drive.percorner.pfet.tt_025C_1v80.nostress.idsat | 148.294 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v60.stress.idsat | 197.743 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v60.nostress.idsat | 212.733 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v60.stress.idsat | 69.5866 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v60.nostress.idsat | 55.0224 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v95.stress.idsat | 497.946 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v95.nostress.idsat | 520.432 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v95.stress.idsat | 254.871 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v95.nostress.idsat | 222.72 | uA |
| kit_drive.combined.nfet.ss_n40C_1v28.stress.idsat | 91.2346 | uA |
| kit_drive.combined.nfet.ss_n40C_1v28.nostress.idsat | 103.523 | uA |
| kit_drive.combined.pfet.ss_n40C_1v28.stress.idsat | 24.0753 | uA |
| kit_drive.combined.pfet.ss_n40C_1v28.nostress.idsat | 14.602 | uA |
| kit_drive.combined.nfet.ss_n40C_1v35.stress.idsat | 112.656 | uA |
| kit_drive.combined.nfet.ss_n40C_1v35.nostress.idsat | 125.781 | uA |
| kit_drive.combined.pfet.ss_n40C_1v35.stress.idsat | 34.1062 | uA |
| kit_drive.combined.pfet.ss_n40C_1v35.nostress.idsat | 22.7631 | uA |
| kit_drive.combined.nfet.ss_n40C_1v40.stress.idsat | 128.385 | uA |
| kit_drive.combined.nfet.ss_n40C_1v40.nostress.idsat | 142.067 | uA |
| kit_drive.combined.pfet.ss_n40C_1v40.stress.idsat | 42.136 | uA |
| kit_drive.combined.pfet.ss_n40C_1v40.nostress.idsat | 29.5057 | uA |
| kit_drive.combined.nfet.ss_n40C_1v44.stress.idsat | 141.172 | uA |
| kit_drive.combined.nfet.ss_n40C_1v44.nostress.idsat | 155.281 | uA |
| kit_drive.combined.pfet.ss_n40C_1v44.stress.idsat | 49.0185 | uA |
| kit_drive.combined.pfet.ss_n40C_1v44.nostress.idsat | 35.3772 | uA |
| kit_drive.combined.nfet.ff_n40C_1v56.stress.idsat | 268.832 | uA |
| kit_drive.combined.nfet.ff_n40C_1v56.nostress.idsat | 288.258 | uA |
| kit_drive.combined.pfet.ff_n40C_1v56.stress.idsat | 105.285 | uA |
| kit_drive.combined.pfet.ff_n40C_1v56.nostress.idsat | 89.0045 | uA |
| kit_drive.combined.nfet.ff_n40C_1v65.stress.idsat | 306.8 | uA |
| kit_drive.combined.nfet.ff_n40C_1v65.nostress.idsat | 327.177 | uA |
| kit_drive.combined.pfet.ff_n40C_1v65.stress.idsat | 123.409 | uA |
| kit_drive.combined.pfet.ff_n40C_1v65.nostress.idsat | 105.667 | uA |
| kit_drive.combined.nfet.ff_n40C_1v76.stress.idsat | 353.376 | uA |
| kit_drive.combined.nfet.ff_n40C_1v76.nostress.idsat | 374.895 | uA |
| kit_drive.combined.pfet.ff_n40C_1v76.stress.idsat | 145.479 | uA |
| kit_drive.combined.pfet.ff_n40C_1v76.nostress.idsat | 125.921 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v28.stress.idsat | 79.2372 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v28.nostress.idsat | 89.9506 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v28.stress.idsat | 21.0603 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v28.nostress.idsat | 13.1666 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v35.stress.idsat | 102.802 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v35.nostress.idsat | 114.576 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v35.stress.idsat | 29.5424 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v35.nostress.idsat | 20.1316 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v40.stress.idsat | 120.614 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v40.nostress.idsat | 133.09 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v40.stress.idsat | 36.3915 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v40.nostress.idsat | 25.9244 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v44.stress.idsat | 135.358 | uA |
| kit_drive.percorner.nfet.ss_n40C_1v44.nostress.idsat | 148.37 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v44.stress.idsat | 42.3183 | uA |
| kit_drive.percorner.pfet.ss_n40C_1v44.nostress.idsat | 31.0182 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v56.stress.idsat | 328.561 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v56.nostress.idsat | 347.435 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v56.stress.idsat | 134.389 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v56.nostress.idsat | 111.172 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v65.stress.idsat | 367.758 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v65.nostress.idsat | 387.475 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v65.stress.idsat | 160.859 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v65.nostress.idsat | 135.526 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v76.stress.idsat | 415.587 | uA |
| kit_drive.percorner.nfet.ff_n40C_1v76.nostress.idsat | 436.327 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v76.stress.idsat | 194.55 | uA |
| kit_drive.percorner.pfet.ff_n40C_1v76.nostress.idsat | 166.679 | uA |

Pin capacitance errors are in reports/figures.tsv (kit_pin_error.*), reported.

## The kit's corners at reduced supply

Per corner and netlist, for each table type the cell whose signed median with the gated library (the client's) is largest, beside the same cell's with the kit's per-corner library, and the share of the miss the model libraries explain there (1 - |per-corner| / |client's|; 0 where the per-corner one is no nearer). The drive figures are the drive cell's extracted transistors with their stress terms, |Vgs| = |Vds| = VDD.

| corner | netlist | table | cell | client's signed % | per-corner signed % | explained % | verdict |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | extracted | cell_fall | sky130_fd_sc_hd__nand2_1 | -17.8 | -1.7 | 90 | FAIL |
| ss_n40C_1v28 | extracted | cell_rise | sky130_fd_sc_hd__buf_1 | -15.7 | +4.6 | 70 | FAIL |
| ss_n40C_1v28 | extracted | fall_transition | sky130_fd_sc_hd__inv_1 | -21.3 | -9.8 | 54 | FAIL |
| ss_n40C_1v28 | extracted | rise_transition | sky130_fd_sc_hd__buf_1 | -13.2 | +9.4 | 29 | FAIL |
| ss_n40C_1v28 | plain | cell_fall | sky130_fd_sc_hd__nand2_1 | -36.5 | -25.1 | 31 | FAIL |
| ss_n40C_1v28 | plain | cell_rise | sky130_fd_sc_hd__buf_1 | -28.9 | -14.0 | 52 | FAIL |
| ss_n40C_1v28 | plain | fall_transition | sky130_fd_sc_hd__nand2_1 | -46.5 | -37.7 | 19 | FAIL |
| ss_n40C_1v28 | plain | rise_transition | sky130_fd_sc_hd__inv_4 | -24.0 | -15.4 | 36 | PASS |
| ss_n40C_1v35 | extracted | cell_fall | sky130_fd_sc_hd__inv_4 | -15.7 | -6.1 | 61 | FAIL |
| ss_n40C_1v35 | extracted | cell_rise | sky130_fd_sc_hd__buf_1 | -15.0 | +3.4 | 77 | FAIL |
| ss_n40C_1v35 | extracted | fall_transition | sky130_fd_sc_hd__inv_1 | -17.8 | -8.8 | 51 | FAIL |
| ss_n40C_1v35 | extracted | rise_transition | sky130_fd_sc_hd__buf_1 | -13.1 | +7.9 | 40 | FAIL |
| ss_n40C_1v35 | plain | cell_fall | sky130_fd_sc_hd__buf_1 | -35.0 | -17.0 | 51 | FAIL |
| ss_n40C_1v35 | plain | cell_rise | sky130_fd_sc_hd__buf_1 | -29.1 | -15.1 | 48 | FAIL |
| ss_n40C_1v35 | plain | fall_transition | sky130_fd_sc_hd__buf_1 | -42.5 | -31.0 | 27 | FAIL |
| ss_n40C_1v35 | plain | rise_transition | sky130_fd_sc_hd__buf_1 | -23.5 | -5.7 | 76 | PASS |
| ss_n40C_1v40 | extracted | cell_fall | sky130_fd_sc_hd__inv_4 | -15.5 | -6.3 | 59 | FAIL |
| ss_n40C_1v40 | extracted | cell_rise | sky130_fd_sc_hd__buf_1 | -14.5 | +2.9 | 80 | FAIL |
| ss_n40C_1v40 | extracted | fall_transition | sky130_fd_sc_hd__buf_1 | -16.0 | -0.8 | 95 | FAIL |
| ss_n40C_1v40 | extracted | rise_transition | sky130_fd_sc_hd__buf_1 | -13.1 | +7.0 | 47 | FAIL |
| ss_n40C_1v40 | plain | cell_fall | sky130_fd_sc_hd__buf_1 | -34.7 | -18.3 | 47 | FAIL |
| ss_n40C_1v40 | plain | cell_rise | sky130_fd_sc_hd__buf_1 | -29.8 | -16.4 | 45 | FAIL |
| ss_n40C_1v40 | plain | fall_transition | sky130_fd_sc_hd__buf_1 | -42.7 | -32.3 | 24 | FAIL |
| ss_n40C_1v40 | plain | rise_transition | sky130_fd_sc_hd__buf_1 | -25.0 | -8.5 | 66 | FAIL |
| ss_n40C_1v44 | extracted | cell_fall | sky130_fd_sc_hd__inv_4 | -15.1 | -6.8 | 55 | FAIL |
| ss_n40C_1v44 | extracted | cell_rise | sky130_fd_sc_hd__buf_1 | -14.4 | +2.5 | 83 | FAIL |
| ss_n40C_1v44 | extracted | fall_transition | sky130_fd_sc_hd__buf_1 | -15.7 | -2.6 | 83 | FAIL |
| ss_n40C_1v44 | extracted | rise_transition | sky130_fd_sc_hd__inv_4 | -14.4 | +0.4 | 97 | FAIL |
| ss_n40C_1v44 | plain | cell_fall | sky130_fd_sc_hd__buf_1 | -34.5 | -19.7 | 43 | FAIL |
| ss_n40C_1v44 | plain | cell_rise | sky130_fd_sc_hd__buf_1 | -26.8 | -18.7 | 30 | FAIL |
| ss_n40C_1v44 | plain | fall_transition | sky130_fd_sc_hd__buf_1 | -39.9 | -33.5 | 16 | FAIL |
| ss_n40C_1v44 | plain | rise_transition | sky130_fd_sc_hd__inv_4 | -24.7 | -16.8 | 32 | PASS |
| ff_n40C_1v56 | extracted | cell_fall | sky130_fd_sc_hd__nand2_1 | +27.4 | -4.1 | 85 | FAIL |
| ff_n40C_1v56 | extracted | cell_rise | sky130_fd_sc_hd__nor2_1 | +21.3 | +2.0 | 91 | FAIL |
| ff_n40C_1v56 | extracted | fall_transition | sky130_fd_sc_hd__nand2_1 | +28.3 | -3.6 | 87 | FAIL |
| ff_n40C_1v56 | extracted | rise_transition | sky130_fd_sc_hd__inv_1 | +32.0 | +2.2 | 93 | FAIL |
| ff_n40C_1v56 | plain | cell_fall | sky130_fd_sc_hd__nand2_1 | +9.5 | -19.5 | 0 | PASS |
| ff_n40C_1v56 | plain | cell_rise | sky130_fd_sc_hd__inv_1 | +17.7 | +8.4 | 52 | PASS |
| ff_n40C_1v56 | plain | fall_transition | sky130_fd_sc_hd__nor2_1 | -12.4 | -18.5 | 0 | PASS |
| ff_n40C_1v56 | plain | rise_transition | sky130_fd_sc_hd__inv_2 | +25.4 | -1.8 | 93 | FAIL |
| ff_n40C_1v65 | extracted | cell_fall | sky130_fd_sc_hd__nand2_1 | +25.5 | -4.4 | 83 | FAIL |
| ff_n40C_1v65 | extracted | cell_rise | sky130_fd_sc_hd__nor2_1 | +21.1 | +1.4 | 93 | FAIL |
| ff_n40C_1v65 | extracted | fall_transition | sky130_fd_sc_hd__nand2_1 | +25.8 | -3.7 | 86 | FAIL |
| ff_n40C_1v65 | extracted | rise_transition | sky130_fd_sc_hd__inv_1 | +32.6 | +1.1 | 97 | FAIL |
| ff_n40C_1v65 | plain | cell_fall | sky130_fd_sc_hd__nand2_1 | +8.6 | -20.2 | 0 | PASS |
| ff_n40C_1v65 | plain | cell_rise | sky130_fd_sc_hd__inv_1 | +18.4 | +8.3 | 55 | PASS |
| ff_n40C_1v65 | plain | fall_transition | sky130_fd_sc_hd__nor2_1 | -13.0 | -18.0 | 0 | PASS |
| ff_n40C_1v65 | plain | rise_transition | sky130_fd_sc_hd__inv_2 | +25.8 | -3.8 | 85 | FAIL |
| ff_n40C_1v76 | extracted | cell_fall | sky130_fd_sc_hd__nand2_1 | +23.5 | -5.6 | 76 | FAIL |
| ff_n40C_1v76 | extracted | cell_rise | sky130_fd_sc_hd__nand2_1 | +21.7 | -0.4 | 98 | FAIL |
| ff_n40C_1v76 | extracted | fall_transition | sky130_fd_sc_hd__nand2_1 | +22.7 | -5.1 | 78 | FAIL |
| ff_n40C_1v76 | extracted | rise_transition | sky130_fd_sc_hd__inv_1 | +34.2 | -0.4 | 99 | FAIL |
| ff_n40C_1v76 | plain | cell_fall | sky130_fd_sc_hd__nand2_1 | +7.5 | -20.9 | 0 | PASS |
| ff_n40C_1v76 | plain | cell_rise | sky130_fd_sc_hd__inv_1 | +18.4 | +7.3 | 60 | PASS |
| ff_n40C_1v76 | plain | fall_transition | sky130_fd_sc_hd__buf_1 | -13.0 | -24.2 | 0 | PASS |
| ff_n40C_1v76 | plain | rise_transition | sky130_fd_sc_hd__inv_2 | +27.3 | -4.9 | 82 | FAIL |

- **ss_n40C_1v28**: 28 of the client's 48 gated medians miss, most with ours faster; of the worst failing tables the model libraries explain a median 52 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet +15.1 %, pfet +14.3 %). A Liberty made with the client's models at this supply is faster than the kit's own tables, by up to 46 % on a table's median (optimistic for setup timing); what the models do not explain is the netlist's and the characterisation's.
- **ss_n40C_1v35**: 28 of the client's 48 gated medians miss, most with ours faster; of the worst failing tables the model libraries explain a median 51 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet +9.6 %, pfet +15.4 %). A Liberty made with the client's models at this supply is faster than the kit's own tables, by up to 43 % on a table's median (optimistic for setup timing); what the models do not explain is the netlist's and the characterisation's.
- **ss_n40C_1v40**: 27 of the client's 48 gated medians miss, most with ours faster; of the worst failing tables the model libraries explain a median 53 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet +6.4 %, pfet +15.8 %). A Liberty made with the client's models at this supply is faster than the kit's own tables, by up to 43 % on a table's median (optimistic for setup timing); what the models do not explain is the netlist's and the characterisation's.
- **ss_n40C_1v44**: 25 of the client's 48 gated medians miss, most with ours faster; of the worst failing tables the model libraries explain a median 55 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet +4.3 %, pfet +15.8 %). A Liberty made with the client's models at this supply is faster than the kit's own tables, by up to 40 % on a table's median (optimistic for setup timing); what the models do not explain is the netlist's and the characterisation's.
- **ff_n40C_1v56**: 20 of the client's 48 gated medians miss, most with ours slower; of the worst failing tables the model libraries explain a median 91 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet -18.2 %, pfet -21.7 %). A Liberty made with the client's models at this supply is slower than the kit's own tables, by up to 32 % on a table's median (pessimistic for setup timing, optimistic for hold); what the models do not explain is the netlist's and the characterisation's.
- **ff_n40C_1v65**: 19 of the client's 48 gated medians miss, most with ours slower; of the worst failing tables the model libraries explain a median 86 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet -16.6 %, pfet -23.3 %). A Liberty made with the client's models at this supply is slower than the kit's own tables, by up to 33 % on a table's median (pessimistic for setup timing, optimistic for hold); what the models do not explain is the netlist's and the characterisation's.
- **ff_n40C_1v76**: 18 of the client's 48 gated medians miss, most with ours slower; of the worst failing tables the model libraries explain a median 82 % (the drive cell's Idsat with the client's library against the per-corner one's: nfet -15.0 %, pfet -25.2 %). A Liberty made with the client's models at this supply is slower than the kit's own tables, by up to 34 % on a table's median (pessimistic for setup timing, optimistic for hold); what the models do not explain is the netlist's and the characterisation's.

## The worst table

Of the gated extracted comparisons, rise_transition of sky130_fd_sc_hd__inv_1 at ff_n40C_1v95 (combined models) has the largest signed median, +35.7 %: ours against the shipped table along total_output_net_capacitance at one input_net_transition of the shipped index inside our grid (first arc).

![sky130_fd_sc_hd__inv_1 rise_transition at ff_n40C_1v95](kit_worst.png)

## Comparison points

The shipped table's own index values inside our grid (ours spans input_net_transition 0.01 to 0.5 ns and a load range set by the cell's own drive), the same for the four table types; in the shipped Liberty's units (ns, pF).

| cell | corner | netlist | models | input_net_transition (ns) | total_output_net_capacitance (pF) | points per arc |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00124, 0.003075, 0.007625, 0.01891 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001313, 0.003447, 0.009052, 0.02377 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001449, 0.004197, 0.01216, 0.03523 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001578, 0.004978, 0.01571, 0.04956 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00129, 0.003328, 0.008585, 0.02215 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001155, 0.002668, 0.006164, 0.01424 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001266, 0.003206, 0.008119, 0.02056 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001339, 0.003583, 0.009592, 0.02568 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001611, 0.005193, 0.01674, 0.05394 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001318, 0.003473, 0.009153, 0.02412 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001183, 0.002801, 0.006629, 0.01569 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001291, 0.003335, 0.008612, 0.02224 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001364, 0.003721, 0.01015, 0.02768 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001507, 0.004544, 0.0137, 0.0413 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001644, 0.005403, 0.01776, 0.05838 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001344, 0.003613, 0.009711, 0.0261 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001209, 0.002922, 0.007064, 0.01708 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001327, 0.003523, 0.009351, 0.02482 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001396, 0.003899, 0.01089, 0.03041 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001544, 0.004769, 0.01473, 0.04549 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005683, 0.01916, 0.0646 | 15 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001381, 0.003812, 0.01053, 0.02906 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001248, 0.003115, 0.007774, 0.0194 | 25 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001129, 0.002551, 0.005761 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001246, 0.003105, 0.007739 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001348, 0.003636, 0.009805 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001453, 0.004224, 0.01228 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001198, 0.002871, 0.006878 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001043, 0.002176 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001343, 0.003607 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001476, 0.004358, 0.01287 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001598, 0.005106, 0.01632 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00173, 0.005983, 0.0207 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001422, 0.004045 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001247, 0.003112 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001387, 0.003849 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00152, 0.004623, 0.01406 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001648, 0.005429, 0.01789 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00179, 0.00641, 0.02295 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001468, 0.004311, 0.01266 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001291, 0.003332 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001263, 0.003189, 0.008053 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001371, 0.003757, 0.0103 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001499, 0.004495, 0.01348 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.001631, 0.005319, 0.01735 | 12 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001336, 0.003567, 0.009529 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001176, 0.002767 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001357, 0.003683, 0.009997 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001472, 0.004335, 0.01276 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001605, 0.00515, 0.01653 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.001751, 0.006132, 0.02148, 0.07521 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.00143, 0.004091, 0.0117 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001268, 0.003214, 0.008147 | 16 |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001263, 0.003191, 0.008063, 0.02037 | 25 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542 | 25 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001613, 0.005202, 0.01678, 0.05412 | 20 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001317, 0.003467, 0.009128, 0.02403 | 25 |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001179, 0.002781, 0.00656, 0.01547 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00124, 0.003075, 0.007625, 0.01891 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001313, 0.003447, 0.009052, 0.02377 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001449, 0.004197, 0.01216, 0.03523 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001578, 0.004978, 0.01571, 0.04956 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00129, 0.003328, 0.008585, 0.02215 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001155, 0.002668, 0.006164, 0.01424 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001266, 0.003206, 0.008119, 0.02056 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001339, 0.003583, 0.009592, 0.02568 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005193, 0.01674, 0.05394 | 15 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001318, 0.003473, 0.009153, 0.02412 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001183, 0.002801, 0.006629, 0.01569 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001291, 0.003335, 0.008612, 0.02224 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001364, 0.003721, 0.01015, 0.02768 | 20 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001507, 0.004544, 0.0137, 0.0413 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005403, 0.01776, 0.05838, 0.1919 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001344, 0.003613, 0.009711, 0.0261 | 20 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001209, 0.002922, 0.007064, 0.01708 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001327, 0.003523, 0.009351, 0.02482 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001396, 0.003899, 0.01089, 0.03041 | 20 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001544, 0.004769, 0.01473, 0.04549 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005683, 0.01916, 0.0646, 0.2178 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001381, 0.003812, 0.01053, 0.02906 | 20 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001248, 0.003115, 0.007774, 0.0194 | 25 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001129, 0.002551 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001246, 0.003105, 0.007739 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001348, 0.003636, 0.009805 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001453, 0.004224, 0.01228 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001198, 0.002871, 0.006878 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001043, 0.002176 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001343, 0.003607 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001476, 0.004358 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001598, 0.005106, 0.01632 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00173, 0.005983, 0.0207 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001422, 0.004045 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001247, 0.003112 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001387, 0.003849 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00152, 0.004623 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001648, 0.005429, 0.01789 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00179, 0.00641, 0.02295 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001468, 0.004311 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | extracted | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001291, 0.003332 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001263, 0.003189, 0.008053 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001371, 0.003757, 0.0103 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001499, 0.004495, 0.01348 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001631, 0.005319, 0.01735 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001336, 0.003567, 0.009529 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001176, 0.002767 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001357, 0.003683, 0.009997 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001472, 0.004335, 0.01276 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001605, 0.00515, 0.01653 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.001751, 0.006132, 0.02148 | 12 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.00143, 0.004091, 0.0117 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | extracted | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001268, 0.003214, 0.008147 | 16 |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001263, 0.003191, 0.008063, 0.02037 | 25 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542 | 25 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005202, 0.01678, 0.05412 | 15 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001317, 0.003467, 0.009128, 0.02403 | 25 |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | extracted | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001179, 0.002781, 0.00656, 0.01547 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00124, 0.003075, 0.007625, 0.01891 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001313, 0.003447, 0.009052, 0.02377 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001449, 0.004197, 0.01216, 0.03523 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001578, 0.004978, 0.01571, 0.04956 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00129, 0.003328, 0.008585, 0.02215 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001155, 0.002668, 0.006164 | 20 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001266, 0.003206, 0.008119, 0.02056 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001339, 0.003583, 0.009592, 0.02568 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001611, 0.005193, 0.01674, 0.05394 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001318, 0.003473, 0.009153, 0.02412 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001183, 0.002801, 0.006629 | 20 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001291, 0.003335, 0.008612, 0.02224 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001364, 0.003721, 0.01015, 0.02768 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001507, 0.004544, 0.0137, 0.0413 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001644, 0.005403, 0.01776, 0.05838 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001344, 0.003613, 0.009711, 0.0261 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001209, 0.002922, 0.007064, 0.01708 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001327, 0.003523, 0.009351, 0.02482 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001396, 0.003899, 0.01089, 0.03041 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001544, 0.004769, 0.01473, 0.04549 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001686, 0.005683, 0.01916, 0.0646 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001381, 0.003812, 0.01053, 0.02906 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001248, 0.003115, 0.007774, 0.0194 | 25 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001129, 0.002551 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001246, 0.003105 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001348, 0.003636, 0.009805 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001453, 0.004224, 0.01228 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001198, 0.002871 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001043, 0.002176 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001343, 0.003607 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001476, 0.004358 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001598, 0.005106, 0.01632 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00173, 0.005983, 0.0207 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001422, 0.004045 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001247, 0.003112 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001387, 0.003849 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00152, 0.004623 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001648, 0.005429, 0.01789 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00179, 0.00641, 0.02295 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001468, 0.004311 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | combined | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001291, 0.003332 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001263, 0.003189, 0.008053 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001371, 0.003757, 0.0103 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001499, 0.004495, 0.01348 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001631, 0.005319, 0.01735 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001336, 0.003567, 0.009529 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001176, 0.002767 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001357, 0.003683, 0.009997 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001472, 0.004335, 0.01276 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001605, 0.00515, 0.01653 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.001751, 0.006132, 0.02148, 0.07521 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.00143, 0.004091, 0.0117 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | combined | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001268, 0.003214, 0.008147 | 16 |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001263, 0.003191, 0.008063, 0.02037 | 25 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542 | 25 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001613, 0.005202, 0.01678, 0.05412 | 20 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001317, 0.003467, 0.009128, 0.02403 | 25 |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | combined | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001179, 0.002781, 0.00656, 0.01547 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00124, 0.003075, 0.007625, 0.01891 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001313, 0.003447, 0.009052, 0.02377 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001449, 0.004197, 0.01216, 0.03523 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001578, 0.004978, 0.01571, 0.04956 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.00129, 0.003328, 0.008585, 0.02215 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v56 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001155, 0.002668, 0.006164, 0.01424 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001266, 0.003206, 0.008119, 0.02056 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001339, 0.003583, 0.009592, 0.02568 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001611, 0.005193, 0.01674, 0.05394 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001318, 0.003473, 0.009153, 0.02412 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v65 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001183, 0.002801, 0.006629, 0.01569 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001291, 0.003335, 0.008612, 0.02224 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001364, 0.003721, 0.01015, 0.02768 | 25 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001507, 0.004544, 0.0137, 0.0413 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005403, 0.01776, 0.05838 | 15 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001344, 0.003613, 0.009711, 0.0261 | 25 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v76 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001209, 0.002922, 0.007064, 0.01708 | 25 |
| sky130_fd_sc_hd__buf_1 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001327, 0.003523, 0.009351, 0.02482 | 25 |
| sky130_fd_sc_hd__inv_1 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001396, 0.003899, 0.01089, 0.03041 | 20 |
| sky130_fd_sc_hd__inv_2 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001544, 0.004769, 0.01473, 0.04549 | 20 |
| sky130_fd_sc_hd__inv_4 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.005683, 0.01916, 0.0646, 0.2178 | 20 |
| sky130_fd_sc_hd__nand2_1 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001381, 0.003812, 0.01053, 0.02906 | 20 |
| sky130_fd_sc_hd__nor2_1 | ff_n40C_1v95 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001248, 0.003115, 0.007774, 0.0194 | 25 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001129, 0.002551 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001246, 0.003105 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001348, 0.003636, 0.009805 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001453, 0.004224, 0.01228 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001198, 0.002871 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v28 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001043 | 8 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001343, 0.003607 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001476, 0.004358 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001598, 0.005106 | 12 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00173, 0.005983, 0.0207 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001422, 0.004045 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v35 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001247 | 8 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001387, 0.003849 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00152, 0.004623 | 12 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001648, 0.005429, 0.01789 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.00179, 0.00641, 0.02295 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001468, 0.004311 | 12 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v40 | plain | percorner | 0.01, 0.03162, 0.1, 0.3162 | 0.0005, 0.001291, 0.003332 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001263, 0.003189 | 12 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001371, 0.003757, 0.0103 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001499, 0.004495, 0.01348 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001631, 0.005319, 0.01735 | 16 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001336, 0.003567, 0.009529 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v44 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001176, 0.002767 | 12 |
| sky130_fd_sc_hd__buf_1 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001357, 0.003683, 0.009997 | 16 |
| sky130_fd_sc_hd__inv_1 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001472, 0.004335, 0.01276 | 16 |
| sky130_fd_sc_hd__inv_2 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001605, 0.00515, 0.01653 | 16 |
| sky130_fd_sc_hd__inv_4 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.001751, 0.006132, 0.02148 | 12 |
| sky130_fd_sc_hd__nand2_1 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.00143, 0.004091, 0.0117 | 16 |
| sky130_fd_sc_hd__nor2_1 | ss_n40C_1v60 | plain | percorner | 0.01, 0.02817, 0.07937, 0.2236 | 0.0005, 0.001268, 0.003214 | 12 |
| sky130_fd_sc_hd__buf_1 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001263, 0.003191, 0.008063, 0.02037 | 25 |
| sky130_fd_sc_hd__inv_1 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001335, 0.003565, 0.009521, 0.02542 | 25 |
| sky130_fd_sc_hd__inv_2 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001476, 0.00436, 0.01287, 0.03801 | 20 |
| sky130_fd_sc_hd__inv_4 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.001613, 0.005202, 0.01678, 0.05412 | 20 |
| sky130_fd_sc_hd__nand2_1 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001317, 0.003467, 0.009128, 0.02403 | 25 |
| sky130_fd_sc_hd__nor2_1 | tt_025C_1v80 | plain | percorner | 0.01, 0.02305, 0.05313, 0.1225, 0.2823 | 0.0005, 0.001179, 0.002781, 0.00656, 0.01547 | 25 |

Left out (the shipped value is not positive, so no relative error; in the shipped units):

- sky130_fd_sc_hd__inv_2 ff_n40C_1v95 extracted combined cell_fall, arc from A: (0.282311, 0.00154425) shipped -0.0056407 (ns)
- sky130_fd_sc_hd__nor2_1 ff_n40C_1v95 extracted combined cell_fall, arc from B: (0.282311, 0.0005) shipped -0.0022016 (ns)
- sky130_fd_sc_hd__inv_2 ff_n40C_1v95 extracted percorner cell_fall, arc from A: (0.282311, 0.00154425) shipped -0.0056407 (ns)
- sky130_fd_sc_hd__nor2_1 ff_n40C_1v95 extracted percorner cell_fall, arc from B: (0.282311, 0.0005) shipped -0.0022016 (ns)
- sky130_fd_sc_hd__inv_2 ff_n40C_1v95 plain combined cell_fall, arc from A: (0.282311, 0.00154425) shipped -0.0056407 (ns)
- sky130_fd_sc_hd__inv_4 ff_n40C_1v95 plain combined cell_fall, arc from A: (0.282311, 0.00168571) shipped -0.0118296 (ns)
- sky130_fd_sc_hd__nor2_1 ff_n40C_1v95 plain combined cell_fall, arc from B: (0.282311, 0.0005) shipped -0.0022016 (ns)
- sky130_fd_sc_hd__inv_2 ff_n40C_1v95 plain percorner cell_fall, arc from A: (0.282311, 0.00154425) shipped -0.0056407 (ns)
- sky130_fd_sc_hd__nor2_1 ff_n40C_1v95 plain percorner cell_fall, arc from B: (0.282311, 0.0005) shipped -0.0022016 (ns)

The drive figures are of sky130_fd_sc_hd__inv_1's extracted netlist.

Made by `./cibra study`.
