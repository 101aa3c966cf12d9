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
| 0b | Region 2 on the two stages nearest the strike at most 1 (5 % or 2 ps) (figures: `adder.region2_near_strike.bare.worst_of_limit`, `adder.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.four.worst_of_limit`, `method.d.load1.x6.in1.1v80.region2_near_strike.worst_of_limit`) | Invariants: "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." | the slew-aware model (method d, reports/methods.md: each stage's cell_rise/cell_fall from the Liberty at the transition time of each edge of the pulse, the struck node's two edges measured, its trailing one the strike current's tau_beta tail at 108 to 1348 ps 20-80 % over the 18 chains against the 15-20 ps of the x1 Load1 chain's own edges) predicts the two stages nearest the strike within the gate on 13 of the 14 chains whose cells are in the Liberty and on the adder's path (worst 0.84 of the limit; adder 0.36; `method.d.*.region2_near_strike.worst_of_limit`); the x6 Load1 chain with input 1 misses by 1.10 times (22.2 ps, 5.5 %). Strikes whose struck node never swings past both slew thresholds (near-critical: 2 to 4 of the 8 strikes of a chain, 19 of the adder's 40) are scored apart as partial swings, reported, not gated. Left: the four-region model and the bare rule on tp measured with a ramp still miss near the strike (their figures above: on the full swings up to 3.05 times, the unbalanced x6 chain with input 1); the unbalanced x2 and x6 chains' 1.2x cells (cibra_inv_2p4, cibra_inv_7p2) are not in the cell set's Liberty, so method d does not run on those 4 chains; a miss of method d on the x6 Load1 chain with input 1; the near-critical class, which no ramp describes |
| 7 | k refitted per supply and critical charge per supply; the kit's own corners as the reference of the lower supplies | Outputs (1): "at lower supplies chosen by sweep"; "k is refitted per supply" | the supply sweep, the lower supplies it chooses and the set's Liberty at each, signed off, are built (reports/supply.md, sweep.*, supply.*). Not built yet: k refitted at each chosen supply and the critical charges there; the lower supplies' Liberty set against the kit's own corners as the reference |
| 8 | Method comparison table with error histograms, including the model fed tp from the project's Liberty through OpenSTA report_dcalc (figures: `method.b.load3.x2.in0.1v80.region2.worst_of_limit`) | Outputs (4) | built at tt_025C_1v80 (reports/methods.md, reports/method_*.png, `method.*` figures): every scored width of the 18 chains and the adder predicted by (a) the four-region model on the chain's measured tp, (b) the same on tpLH/tpHL from the Liberty through OpenSTA report_dcalc (an 8-stage structural chain of each chain's cells, converged within 0.01 ps; the adder in place), (c) the bare rule and (d) the slew-aware model; per entry, method and region the count, median and worst error in ps and %, region 2 gated; histograms per method with the counts per bin; the first document's Table 6, Table 7 and Chain1-L3 Inv250 -13 % beside ours (ours at INV250 of Load3 x1 input 0: a -2.5 %, b -6.7 %, c -2.5 %, d -4.1 %). Misses: method b on the x2 Load3 chain with input 0 (2.84 times the region-2 limit): the Liberty's tpHL of the Load3 even stage is 1.8 to 2.7 ps under the chain's (-6 to -8 %), so a pulse the chain keeps in region 3 falls in method b's region 2. Left: the supply sweep (the step takes a corner and cibra::methods::study another supply's results and Liberty, figures named by the supply; the chain and adder studies, k and the Liberty at each supply are the sweep's); methods b and d on the unbalanced x2 and x6 chains (their 1.2x cells are not in the Liberty) |
| 12 | Next release: the same study on sg13g2 with the kit's .spiceinit | Next release | Built: the kit's facts as data (kits/ihp-sg13g2.tcl: the lv devices of cornerMOSlv.lib, corners typ/slow/fast to mos_tt/mos_ss/mos_ff, supply 0.3 to 1.65 V, nominal 1.2 V, pins VDD and VSS without wells, device minima W 0.15 um and L 0.13 um); the kit's .spiceinit copied into every run folder of its decks with the PDK_ROOT and PDK it reads, both in the run's key; the drawn set on sg13g2 (tests/cases/sg13g2, spec sg13g2_*); its Liberty liberty/cibra_sg13g2_typ_1p20V_25C.lib verified on every entry type (worst 0.62 of the limit, fall_transition of the x6 inverter; leakage by the ground's current less the inputs' gate current, kits gate_current), read by OpenSTA and Yosys with no warning, the 3-bit adder mapped and its path within 4.9 % of ngspice; the plain-netlist kit cross-check of sg13g2_inv_1, inv_2, nand2_1, nor2_1 at all six shipped corners, every median within 25 % (signed -11.2 to +0.2 %, ours faster); the critical charge of INV001 of the x1 Load1 chain on both kits (sg13g2 23.40 fC input 0, 31.09 fC input 1; sky130A 53.11 and 72.37 fC; `cibra qcrit tests/cases/sg13g2 -cell cibra_inv_1 -kit ihp-sg13g2` on the 250-stage chain gives INV001 23.40 fC too); all through tclsh scripts/sg13g2.tcl -compare 1 (reports/sg13g2.md, reports/sg13g2_figures.tsv). Left: the study's SET part on sg13g2 (widths, k, the four-region model and the bare rule on the 18 chains), the adder's SET study, the supply sweep (cibra::supply::label names supplies by the process tt), the Monte Carlo (no Monte Carlo sections declared for cornerMOSlv.lib), the Liberty at the other five corners, the extracted cross-check (the kit ships no Magic layout of its cells), and `cibra study -kit ihp-sg13g2` itself (the study reads tests/cases/cells.txt, sky130A's set) |
| 13 | Next release: a latching-window term for a flip-flop at the adder output | Next release | not built |
| 14 | Next release: Monte Carlo of the critical charge of the flip-flop's storage nodes | Next release | built for INV001 of the x1, x2 and x6 Load1 chains with the input at 0 and at 1, and for tpLH/tpHL and the Load3 stage pair's dtp, process variation and mismatch apart, 50 samples a fixed seed (reports/montecarlo.md, mc.* figures). Not built: the flip-flop at the adder output is not drawn yet (row 13), so its storage nodes have no Monte Carlo |
