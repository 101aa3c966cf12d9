# Unmet: figures and features of the statement of work not yet met

The one list. CI prints it; no release is cut while it holds a row. Each row names the
statement's words it answers to. Nothing else in the project is skipped. This page is
written from `unmet.tsv` by `./cibra study`.

A row that names figures lists gated figures of `reports/figures.tsv` whose verdict is
FAIL; the study and the tests fail on any other FAIL, and on a listed figure that passes
(its name must then go).

| # | figure or feature | statement of work | state |
|---|---|---|---|
| 0 | Kit cross-check from layout with stress terms (inv_1, inv_2, inv_4, buf_1, nand2_1, nor2_1), with the client's models (combined/sky130.lib.spice), at the kit's three corners and its seven at reduced supply (each both medians, signed and of the magnitude, within 10 % extracted, 25 % plain) (figures: `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.tt_025C_1v80.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.tt_025C_1v80.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.tt_025C_1v80.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v56.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v65.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v76.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.tt_025C_1v80.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v40.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v56.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v56.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v65.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v76.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v40.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v44.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v28.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v35.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v40.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v44.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v60.cell_fall`) | "median error at most 10% (extracted netlists) or 25% (plain) against the kit's shipped timing tables" | measured on inv_1, inv_2, inv_4, nand2_1, nor2_1 at three corners (reports/kit.md, reports/kit_worst.png; the layout's sa/sb now on every extracted card). Misses: at ff_n40C_1v95 the rise side of every cell (rise_transition +16.9 to +35.7 %, ours slower) and cell_fall of inv_1, nand2_1, nor2_1; at tt_025C_1v80 rise_transition of inv_1, nand2_1, nor2_1 (+11.7 to +15.6 %) and nand2_1's fall side; at ss_n40C_1v60 inv_4's four tables and inv_2's cell_fall (ours faster, -10.8 to -15.9 %); plain: cell_fall at ss of inv_1, nand2_1, nor2_1 and inv_2's rise_transition at ff (+28.4 %). `./cibra kitcheck sky130_fd_sc_hd__inv_1 --corner tt_025C_1v80 --netlist extracted` exits 1 on rise_transition +13.4 % (cell_rise +8.1, cell_fall +2.1, fall_transition +2.6 %). Causes, measured: (1) **the combined library's devices at ff and tt**: pfet_01v8_hvt Idsat (inv_1's, with its sa/sb, |Vgs| = |Vds| = VDD) 182.4 uA at ff_n40C_1v95 against 254.9 uA in the kit's per-corner library (libs.tech/ngspice/sky130.lib.spice; -28 %), 155.2 against 171.5 uA at tt (-9.5 %); nfet_01v8 433.9 against 497.9 uA at ff (-13 %), 278.5 against 318.4 uA at tt (-12.5 %) (kit_drive.*). The combined library's pfet_01v8_hvt corners move only its threshold (its mulu0/mulvsat lines are commented out). With the per-corner library the same extracted netlists are within 12 % at all three corners except inv_4 (rise side at ff -1.4 % on inv_1 against +35.7 % combined; reported as kit_median.*.percorner.*, not gated). (2) **inv_4 ours faster** with both libraries and from both netlists (extracted combined -1.5 to -3.1 % at tt, -10.8 to -15.9 % at ss; per-corner -4 to -17 %): not explained; Magic's extraction gives capacitances only, no resistance. (3) **plain netlist at ss_n40C_1v60, cell_fall** -25.5 % (inv_1), -26.7 % (nand2_1), -26.1 % (nor2_1), ours faster: the plain netlist has no parasitic capacitance and no stress terms; from the extracted netlists the same tables are -8.1, -9.5 and -9.0 %. Not widened; the client's model library is the statement's choice, so a fix needs the client's word on the per-corner library or models matching the shipped tables **buf_1** (the cross-check's buffer, so that each cross-check Liberty maps by Yosys's default flow): extracted, ours slower at ff_n40C_1v95 (cell_rise +21.7 %, rise_transition +20.8 %, cell_fall +12.8 %) and faster at ss_n40C_1v60 (-11.0 to -12.0 %); plain at ss -21.3 to -36.1 %; with the per-corner library the same extracted netlist is within 7.5 % at all three corners, as cause (1) has it. **The kit's corners at reduced supply** (reports/kit.md, 'The kit's corners at reduced supply'; the same cells, netlists and libraries; the failing figures above at ss_n40C_1v28 to ff_n40C_1v76): of the 48 gated medians per corner ss_n40C_1v28 misses 28, ss_n40C_1v35 28, ss_n40C_1v40 27, ss_n40C_1v44 25, ff_n40C_1v56 20, ff_n40C_1v65 19, ff_n40C_1v76 18. At the slow ones ours is faster: extracted worst per table -13 to -21 % (ss_n40C_1v28: cell_rise -15.7 % buf_1, cell_fall -17.8 % nand2_1, rise_transition -13.2 % buf_1, fall_transition -21.3 % inv_1; at 1.35 to 1.44 V -13.1 to -17.8 %), plain -23 to -47 % (ss_n40C_1v28 fall_transition -46.5 % nand2_1). Cause (1) holds there the other way: the client's library gives the drive cell's nfet +15.1, +9.6, +6.4, +4.3 % and its pfet +14.3 to +15.8 % of the per-corner library's Idsat at 1.28, 1.35, 1.40, 1.44 V (kit_drive.*; its ss corner moves only delvto), so its slow corners are faster than the shipped tables'; with the per-corner library the same worst tables are nearer by a median 51 to 55 % (extracted: within 10.8 % but inv_1's rise_transition at 1.28 to 1.40 V, +12.2 to +14.6 %, now ours slower); the rest is the netlists' (the plain misses are twice the extracted ones: no parasitic capacitance, no stress terms) and inv_4's, as at ss_n40C_1v60. At the fast ones ours is slower: extracted worst +21 to +34 % (rise_transition of inv_1 +32.0, +32.6, +34.2 % at 1.56, 1.65, 1.76 V; cell_fall of nand2_1 +23.5 to +27.4 %), plain up to +27.3 % (inv_2 rise_transition); the client's library gives the nfet -18.2, -16.6, -15.0 % and the pfet -21.7, -23.3, -25.2 % of the per-corner Idsat, and the per-corner library explains a median 82 to 91 % of the worst failing tables (the same extracted netlists within 10 % but inv_4, ours faster down to -15.7 %). So a Liberty made with the client's models at a reduced supply carries its library's drive: faster than the kit's own tables at the slow corners (optimistic for setup timing, by up to 21 % extracted), slower at the fast ones (pessimistic, by up to 34 %). Not widened: the fix needs the client's word on the model library, as above. The cell sweeps there: at ss_n40C_1v28 to ss_n40C_1v44 34 of the 96 sessions (buf_1, nand2_1, nor2_1) missed a measure with the nominal settling time and were run again with it two or four times as long (spec sweep_retries). |
| 0b | Region 2 on the two stages nearest the strike at most 1 (5 % or 2 ps) (figures: `adder.region2_near_strike.bare.worst_of_limit`, `adder.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.four.worst_of_limit`, `method.d.load1.x6.in1.1v80.region2_near_strike.worst_of_limit`) | Invariants: "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." | the slew-aware model (method d, reports/methods.md: each stage's cell_rise/cell_fall from the Liberty at the transition time of each edge of the pulse, the struck node's two edges measured, its trailing one the strike current's tau_beta tail at 108 to 1348 ps 20-80 % over the 18 chains against the 15-20 ps of the x1 Load1 chain's own edges) predicts the two stages nearest the strike within the gate on 13 of the 14 chains whose cells are in the Liberty and on the adder's path (worst 0.84 of the limit; adder 0.36; `method.d.*.region2_near_strike.worst_of_limit`); the x6 Load1 chain with input 1 misses by 1.10 times (22.2 ps, 5.5 %). Strikes whose struck node never swings past both slew thresholds (near-critical: 2 to 4 of the 8 strikes of a chain, 19 of the adder's 40) are scored apart as partial swings, reported, not gated. Left: the four-region model and the bare rule on tp measured with a ramp still miss near the strike (their figures above: on the full swings up to 3.05 times, the unbalanced x6 chain with input 1); the unbalanced x2 and x6 chains' 1.2x cells (cibra_inv_2p4, cibra_inv_7p2) are not in the cell set's Liberty, so method d does not run on those 4 chains; a miss of method d on the x6 Load1 chain with input 1; the near-critical class, which no ramp describes |
| 0c | Kit cross-check of the flip-flop sky130_fd_sc_hd__dfxtp_1 from the kit's plain netlist with the client's models (median of |relative error| per table within 25 %) (figures: `kit.dfxtp_1.cell_fall.median`, `kit.dfxtp_1.cell_rise.median`, `kit.dfxtp_1.hold_rising.rise_constraint.median`, `kit.dfxtp_1.setup_rising.rise_constraint.median`) | "median error at most 10% (extracted netlists) or 25% (plain) against the kit's shipped timing tables" | measured at tt_025C_1v80 by the flip-flop's own characterisation (lib/liberty/seq.tcl) at the shipped index points inside our grid (reports/dff.md): clock-to-Q ours faster, cell_rise -32.8 %, cell_fall -39.0 % (rise_transition -7.5 %, fall_transition -22.8 % pass); setup_rising rise_constraint 28.4 % (signed -18.1 %), hold_rising rise_constraint 31.8 % (signed +12.6 %), both relative to the magnitude of the kit's value at its 4 points inside our index (0.01 and 0.5 ns), where a hold of a few ps makes a relative error large; setup and hold fall_constraint pass (14.8 %, 19.4 %). Cause, measured: the plain netlist carries no parasitic capacitance. The same clock-to-Q runs (lib/core/seqcontrol.tcl cq, clock slew 0.01 ns, Q at 0.5 fF) on Magic's extraction of the layout with its stress terms give 277.7 ps (Q rising) and 277.5 ps (falling) against the kit's 269.2 and 265.2 ps (+3.2 %, +4.6 %); on the plain netlist 168.1 and 150.0 ps. Left: the flip-flop's characterisation from the extracted netlist (its cross-check at 10 %), the other corners. Not widened |
| 7b | The SET study at each lower supply: k refitted there, the critical charges with their fresh decks, the widths, the Load3 width and direction tables, the models scored (built on the x1 chains; the x2 and x6 chains not run there) (figures: `chain.load1.x1.in0.0v55.region2.bare.worst_of_limit`, `chain.load1.x1.in0.0v55.region2.four.worst_of_limit`, `chain.load1.x1.in0.0v55.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.0v55.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in0.1v00.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.1v00.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in0.1v25.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.1v25.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.0v55.region2.bare.worst_of_limit`, `chain.load1.x1.in1.0v55.region2.four.worst_of_limit`, `chain.load1.x1.in1.0v55.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.0v55.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.1v00.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.1v00.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.1v25.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.1v25.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in0.0v55.region2.bare.worst_of_limit`, `chain.load3.x1.in0.0v55.region2.four.worst_of_limit`, `chain.load3.x1.in0.0v55.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in0.0v55.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in0.1v00.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in0.1v00.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in0.1v25.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in0.1v25.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.0v55.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.0v55.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.1v00.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.1v00.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.1v25.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.1v25.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.0v55.region2.bare.worst_of_limit`, `chain.unbal.x1.in0.0v55.region2.four.worst_of_limit`, `chain.unbal.x1.in0.0v55.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.0v55.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.1v00.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.1v00.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.1v25.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.1v25.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.0v55.region2.bare.worst_of_limit`, `chain.unbal.x1.in1.0v55.region2.four.worst_of_limit`, `chain.unbal.x1.in1.0v55.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.0v55.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.1v00.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.1v00.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.1v25.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.1v25.region2_near_strike.four.worst_of_limit`) | Invariants: "k is refitted per supply"; "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." Outputs (1): "at lower supplies chosen by sweep" | built on the x1 chains of the three kinds (tests/cases/chains_supply.txt) at 1.25, 1.00 and 0.55 V (reports/set.md, reports/supply_qcrit.png, reports/supply_k.png; chain.KIND.x1.inI.VDD.*, k.sky130A.tt_025C_VDD.*): k refitted at each on the 34 threshold points of every stage kind (1.30, 1.36, 1.44 against 1.25 at 1.80 V), each point checked by its fresh deck; every critical charge checked by fresh decks at Q x 1.02 and x 0.98; the region-2 gate from the third stage on passes at 1.25 and 1.00 V on all six (worst 0.22 of the limit) and at 0.55 V on the Load3 chain with the input at 1 (0.03). The study's times that follow the gates are stretched by each corner's measured time scale (lib/set/timescale.tcl: 2.2 at 1.25 V, 5 at 1.00 V, about 1400 at 0.55 V). Misses: (1) the two stages nearest the strike at every supply, as at nominal (row 0b: the struck node's trailing edge is the strike current's tau_beta tail, not a gate's edge), by 1.09 to 4.41 times; (2) at 0.55 V on five of the six chain-inputs no scored pulse past the second stage is wider than (k + 3) tp, region 2 (tp is 24 to 70 ns there, and a 360 ps strike leaves INV001 a pulse 1.7 to 64 ns wide, which the stages filter or carry in regions 3 and 4; only the Load3 chain with the input at 1 grows its pulses into region 2), so the region-2 gate has no point to check (reported Inf: a check that checked nothing, never a pass). Not run: the x2 and x6 chains at the lower supplies (a chain's sessions at 1.25 or 1.00 V cost two to three times its nominal ones) |
| 8 | Method comparison table with error histograms, including the model fed tp from the project's Liberty through OpenSTA report_dcalc (figures: `method.b.load3.x2.in0.1v80.region2.worst_of_limit`) | Outputs (4) | built at tt_025C_1v80 (reports/methods.md, reports/method_*.png, `method.*` figures): every scored width of the 18 chains and the adder predicted by (a) the four-region model on the chain's measured tp, (b) the same on tpLH/tpHL from the Liberty through OpenSTA report_dcalc (an 8-stage structural chain of each chain's cells, converged within 0.01 ps; the adder in place), (c) the bare rule and (d) the slew-aware model; per entry, method and region the count, median and worst error in ps and %, region 2 gated; histograms per method with the counts per bin; the first document's Table 6, Table 7 and Chain1-L3 Inv250 -13 % beside ours (ours at INV250 of Load3 x1 input 0: a -2.5 %, b -6.7 %, c -2.5 %, d -4.1 %). Misses: method b on the x2 Load3 chain with input 0 (2.84 times the region-2 limit): the Liberty's tpHL of the Load3 even stage is 1.8 to 2.7 ps under the chain's (-6 to -8 %), so a pulse the chain keeps in region 3 falls in method b's region 2. Left: the supply sweep (the step takes a corner and cibra::methods::study another supply's results and Liberty, figures named by the supply; the chain and adder studies, k and the Liberty at each supply are the sweep's); methods b and d on the unbalanced x2 and x6 chains (their 1.2x cells are not in the Liberty) |
| 12 | Next release: the same study on sg13g2 with the kit's .spiceinit | Next release | Built: the kit's facts as data (kits/ihp-sg13g2.tcl: the lv devices of cornerMOSlv.lib, corners typ/slow/fast to mos_tt/mos_ss/mos_ff, supply 0.3 to 1.65 V, nominal 1.2 V, pins VDD and VSS without wells, device minima W 0.15 um and L 0.13 um); the kit's .spiceinit copied into every run folder of its decks with the PDK_ROOT and PDK it reads, both in the run's key; the drawn set on sg13g2 (tests/cases/sg13g2, spec sg13g2_*); its Liberty liberty/cibra_sg13g2_typ_1p20V_25C.lib verified on every entry type (worst 0.62 of the limit, fall_transition of the x6 inverter; leakage by the ground's current less the inputs' gate current, kits gate_current), read by OpenSTA and Yosys with no warning, the 3-bit adder mapped and its path within 4.9 % of ngspice; the plain-netlist kit cross-check of sg13g2_inv_1, inv_2, nand2_1, nor2_1 at all six shipped corners, every median within 25 % (signed -11.2 to +0.2 %, ours faster); the critical charge of INV001 of the x1 Load1 chain on both kits (sg13g2 23.40 fC input 0, 31.09 fC input 1; sky130A 53.11 and 72.37 fC; `cibra qcrit tests/cases/sg13g2 -cell cibra_inv_1 -kit ihp-sg13g2` on the 250-stage chain gives INV001 23.40 fC too); all through tclsh scripts/sg13g2.tcl -compare 1 (reports/sg13g2.md, its figures in reports/figures.tsv). Left: the study's SET part on sg13g2 (widths, k, the four-region model and the bare rule on the 18 chains), the adder's SET study, the supply sweep (cibra::supply::label names supplies by the process tt), the Monte Carlo (no Monte Carlo sections declared for cornerMOSlv.lib), the Liberty at the other five corners, the extracted cross-check (the kit ships no Magic layout of its cells), and `cibra study -kit ihp-sg13g2` itself (the study reads tests/cases/cells.txt, sky130A's set) |
| 13b | Next release: the flip-flop at the adder output at the lower supplies | Next release | built at tt_025C_1v80 (reports/latch.md; `latch.*`, `dff.qcrit.*`; lib/set/latch.tcl, lib/study/latch.tcl): the drawn flip-flop `tests/cases/cibra_dff_1.sp` (its Liberty `liberty/cibra_dff_tt_025C_1v80.lib`) at the adder's output. Its latching window by direct simulation: a pulse at D of 1 ps to 2.2 ns, both polarities, its arrival moved over the 2 ns period in 100 steps (spec latch_steps), the fraction that flips Q beside the window terms with t_setup and t_hold from the Liberty: the tight max(0, w - (t_setup + t_hold)) / T holds within 0.025 (0.018 for a pulse 010, setup plus hold 56.3 ps; for 101, -0.1 ps, the two terms coincide), the loose (w + t_setup + t_hold) / T misses 010 by up to 0.053; the planted 1 ps pulse latches at no arrival and 2.2 ns at every one (gated). The adder's outputs' registers latch its SETs (strikes at inv1, every vector and strike, 153 to 717 ps) with probability 0.213 (s0), 0.212 (s1), 0.226 (s2); none reaches cout. The storage nodes' critical charges by bisection, each checked by fresh decks at Q x 1.02 and x 0.98: master (CLK high) 31.6 fC holding 0, 47.9 fC holding 1; slave (CLK low) 47.2 fC holding 0, 31.4 fC holding 1. Not built: the flip-flop at the lower supplies the supply sweep chooses (its Liberty, the storage nodes' charges and the window there: the flip-flop is in its own Liberty at tt_025C_1v80 only); the pulse at D with the adder outputs' own edges (the runs give it spec latch_slew, 20 ps) |
| 14 | Next release: Monte Carlo of the critical charge of the flip-flop's storage nodes | Next release | built for INV001 of the x1, x2 and x6 Load1 chains with the input at 0 and at 1, and for tpLH/tpHL and the Load3 stage pair's dtp, process variation and mismatch apart, 50 samples a fixed seed (reports/montecarlo.md, mc.* figures). Not built: the Monte Carlo of the flip-flop's storage nodes (the flip-flop is drawn and their nominal critical charges are found, 31.4 to 47.9 fC, row 13b and reports/latch.md; their 50 samples a kind are not run) |
| ci | CI ends within 60 minutes on 2 cores | "and ends within 60 minutes" | not measured since the SET study at the lower supplies, the PVT corners, the reduced-supply cross-check, the flip-flop, its latching window, the Monte Carlo and the second kit joined the tests (650 tests, all passing on a clean clone with an empty HOME). That clean clone's tests took 6224 s on an 8-core machine that two other test runs (for the first 15 minutes) and other ngspice jobs kept at a load of 9 to 13, so the figure says nothing of an idle 2-core machine; the last measure on 2 cores was before these joined |
