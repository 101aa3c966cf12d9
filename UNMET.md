# Unmet: figures and features of the statement of work not yet met

The one list. CI prints it; no release is cut while it holds a row. Each row names the
statement's words it answers to. Nothing else in the project is skipped. This page is
written from `unmet.tsv` by `./cibra study`.

A row that names figures lists gated figures of `reports/figures.tsv` whose verdict is
FAIL; the study and the tests fail on any other FAIL, and on a listed figure that passes
(its name must then go).

| # | figure or feature | statement of work | state |
|---|---|---|---|
| 0 | Kit cross-check from layout with stress terms (inv_1, inv_2, inv_4, buf_1, nand2_1, nor2_1), with the client's models (combined/sky130.lib.spice) (each both medians, signed and of the magnitude, within 10 % extracted, 25 % plain) (figures: `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_1.tt_025C_1v80.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.fall_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_fall`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_rise`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.rise_transition`, `kit_median.extracted.combined.sky130_fd_sc_hd__nor2_1.tt_025C_1v80.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v60.cell_fall`, `kit_median.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_1.tt_025C_1v80.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_2.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__inv_4.ss_n40C_1v60.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.fall_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nand2_1.tt_025C_1v80.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_fall`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.cell_rise`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.ff_n40C_1v95.rise_transition`, `kit_median_abs.extracted.combined.sky130_fd_sc_hd__nor2_1.tt_025C_1v80.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.cell_rise`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__buf_1.ss_n40C_1v60.fall_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__inv_2.ff_n40C_1v95.rise_transition`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nand2_1.ss_n40C_1v60.cell_fall`, `kit_median_abs.plain.combined.sky130_fd_sc_hd__nor2_1.ss_n40C_1v60.cell_fall`) | "median error at most 10% (extracted netlists) or 25% (plain) against the kit's shipped timing tables" | measured on inv_1, inv_2, inv_4, nand2_1, nor2_1 at three corners (reports/kit.md, reports/kit_worst.png; the layout's sa/sb now on every extracted card). Misses: at ff_n40C_1v95 the rise side of every cell (rise_transition +16.9 to +35.7 %, ours slower) and cell_fall of inv_1, nand2_1, nor2_1; at tt_025C_1v80 rise_transition of inv_1, nand2_1, nor2_1 (+11.7 to +15.6 %) and nand2_1's fall side; at ss_n40C_1v60 inv_4's four tables and inv_2's cell_fall (ours faster, -10.8 to -15.9 %); plain: cell_fall at ss of inv_1, nand2_1, nor2_1 and inv_2's rise_transition at ff (+28.4 %). `./cibra kitcheck sky130_fd_sc_hd__inv_1 --corner tt_025C_1v80 --netlist extracted` exits 1 on rise_transition +13.4 % (cell_rise +8.1, cell_fall +2.1, fall_transition +2.6 %). Causes, measured: (1) **the combined library's devices at ff and tt**: pfet_01v8_hvt Idsat (inv_1's, with its sa/sb, |Vgs| = |Vds| = VDD) 182.4 uA at ff_n40C_1v95 against 254.9 uA in the kit's per-corner library (libs.tech/ngspice/sky130.lib.spice; -28 %), 155.2 against 171.5 uA at tt (-9.5 %); nfet_01v8 433.9 against 497.9 uA at ff (-13 %), 278.5 against 318.4 uA at tt (-12.5 %) (kit_drive.*). The combined library's pfet_01v8_hvt corners move only its threshold (its mulu0/mulvsat lines are commented out). With the per-corner library the same extracted netlists are within 12 % at all three corners except inv_4 (rise side at ff -1.4 % on inv_1 against +35.7 % combined; reported as kit_median.*.percorner.*, not gated). (2) **inv_4 ours faster** with both libraries and from both netlists (extracted combined -1.5 to -3.1 % at tt, -10.8 to -15.9 % at ss; per-corner -4 to -17 %): not explained; Magic's extraction gives capacitances only, no resistance. (3) **plain netlist at ss_n40C_1v60, cell_fall** -25.5 % (inv_1), -26.7 % (nand2_1), -26.1 % (nor2_1), ours faster: the plain netlist has no parasitic capacitance and no stress terms; from the extracted netlists the same tables are -8.1, -9.5 and -9.0 %. Not widened; the client's model library is the statement's choice, so a fix needs the client's word on the per-corner library or models matching the shipped tables **buf_1** (the cross-check's buffer, so that each cross-check Liberty maps by Yosys's default flow): extracted, ours slower at ff_n40C_1v95 (cell_rise +21.7 %, rise_transition +20.8 %, cell_fall +12.8 %) and faster at ss_n40C_1v60 (-11.0 to -12.0 %); plain at ss -21.3 to -36.1 %; with the per-corner library the same extracted netlist is within 7.5 % at all three corners, as cause (1) has it. |
| 0b | Region 2 on the two stages nearest the strike at most 1 (5 % or 2 ps) (figures: `chain.load1.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.four.worst_of_limit`) | Invariants: "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." | from the third stage after the struck node on, both models are within the gate on all 18 chains (worst 0.23 of the limit, `chain.KIND.SIZE.inI.region2.*`); on the two stages nearest the strike only the x1 Load3 chain with input 0 passes (0.84); the others miss by 1.4 to 149 times the limit, the most with the x6 chains' tau_beta of 2000 ps. The struck node's trailing edge is the strike current's tau_beta tail, not a gate's edge, so tp measured with a ramp does not describe the next stage. Needs tp of the first stages measured with the strike's own edge, or a model term for it |
| 5 | Three-bit ripple adder built from the cells, with its SET widths and critical charges | Inputs: "a three-bit ripple adder built from these"; Parts: "Adder mapped by Yosys onto the project's Liberty and timed in OpenSTA" | the adder RTL (`tests/cases/adder3.v`) is mapped by Yosys onto the cell set and timed in OpenSTA (sta.cibra_tt_025C_1v80.adder3.worst_arrival, reports/sta_adder3.md), and the path the first document's inputs sensitise (cin to s2, set_case_analysis) agrees with the same path at transistor level, its side inputs held (path.adder3.*); the adder drawn from the cells (`tests/cases/cibra_adder3.sp`, Table 7's path, all 128 vectors add) is built. Not built yet: its SET widths along the path, our Table 7 with k fitted, every node's critical charge and the outputs' propagated ones, and the adder study's cost against its strikes plus 40 transients |
| 7 | Liberty at lower supplies chosen by sweep, and k refitted per supply | Outputs (1): "at lower supplies chosen by sweep"; "k is refitted per supply" | nominal 1.8 V only |
| 8 | Method comparison table with error histograms, including the model fed tp from the project's Liberty through OpenSTA report_dcalc | Outputs (4) | per-stage errors of the four-region model and the bare rule on all 18 chains, by region (reports/set.md); no histograms, no report_dcalc method (not built yet) |
| 12 | Next release: the same study on sg13g2 with the kit's .spiceinit | Next release | sky130A only: kit facts are data (`kits/sky130A.tcl`), and sg13g2 has no kit file yet |
| 13 | Next release: a latching-window term for a flip-flop at the adder output | Next release | not built |
| 14 | Next release: ngspice's built-in Monte Carlo, fixed seed, 50 samples on critical charge | Next release | not built |
