# Unmet: figures and features of the statement of work not yet met

The one list. CI prints it; no release is cut while it holds a row. Each row names the
statement's words it answers to. Nothing else in the project is skipped.

A row that holds figure names in backquotes (`kit_median.extracted.CELL.cell_rise`) lists gated figures
of `reports/figures.tsv` whose verdict is FAIL; the study and the tests fail on any other FAIL, and
on a listed figure that passes (its row must then go).

| # | figure or feature | statement of work | state |
|---|---|---|---|
| 0 | Kit cross-check from layout: `kit_median.extracted.sky130_fd_sc_hd__inv_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__inv_1.rise_transition`, `kit_median.extracted.sky130_fd_sc_hd__nand2_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__nand2_1.rise_transition`, `kit_median.extracted.sky130_fd_sc_hd__nor2_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__nor2_1.rise_transition` at most 10 % | "median error at most 10% (extracted netlists) ... against the kit's shipped timing tables" | measured at tt_025C_1v80 (reports/kit.md): inv_1 23.9 % and 26.2 %, nand2_1 17.2 % and 20.1 %, nor2_1 19.2 % and 25.2 %, all ours slower; every fall-side median passes (at most 8.0 %), and every plain-netlist median passes its 25 %. Only the rise side misses: the pull-up pfet_01v8_hvt is weak in our runs because Magic's extraction writes no `sa`/`sb`, and the sky130 models apply their layout-stress terms only when a device card carries them (issue 7 measured pfet Idsat +16 % with the layout's SA = SB = 0.26 um). Not widened; issue 7 writes the stress terms from the layout |
| 0b | Region 2 on the two stages nearest the strike: `chain.load1.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load1.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.load3.x6.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x1.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x2.in1.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in0.region2_near_strike.four.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.bare.worst_of_limit`, `chain.unbal.x6.in1.region2_near_strike.four.worst_of_limit` at most 1 (5 % or 2 ps) | Invariants: "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." | from the third stage after the struck node on, both models are within the gate on all 18 chains (worst 0.23 of the limit, `chain.KIND.SIZE.inI.region2.*`); on the two stages nearest the strike only the x1 Load3 chain with input 0 passes (0.84); the others miss by 1.4 to 149 times the limit, the most with the x6 chains' tau_beta of 2000 ps. The struck node's trailing edge is the strike current's tau_beta tail, not a gate's edge, so tp measured with a ramp does not describe the next stage. Needs tp of the first stages measured with the strike's own edge, or a model term for it |
| 5 | Three-bit ripple adder built from the cells, with its SET widths | Inputs: "a three-bit ripple adder built from these"; Parts: "Adder mapped by Yosys onto the project's Liberty and timed in OpenSTA" | the adder RTL (`tests/cases/adder3.v`) is mapped by Yosys onto the cell set and timed in OpenSTA (figure sta.cibra_tt_025C_1v80.adder3.worst_arrival, reports/sta_adder3.md); the adder drawn from the cells as a netlist, its SET widths, critical charges and the path against SPICE are issue 9 |
| 7 | Liberty at lower supplies chosen by sweep, and k refitted per supply | Outputs (1): "at lower supplies chosen by sweep"; "k is refitted per supply" | nominal 1.8 V only |
| 8 | Method comparison table with error histograms, including the model fed tp from the project's Liberty through OpenSTA report_dcalc | Outputs (4) | per-stage errors of the four-region model and the bare rule on all 18 chains, by region (reports/set.md); no histograms, no report_dcalc method (issue 11) |
| 12 | Next release: the same study on sg13g2 with the kit's .spiceinit | Next release | sky130A only: kit facts are data (`kits/sky130A.tcl`), and sg13g2 has no kit file yet |
| 13 | Next release: a latching-window term for a flip-flop at the adder output | Next release | not built |
| 14 | Next release: ngspice's built-in Monte Carlo, fixed seed, 50 samples on critical charge | Next release | not built |
