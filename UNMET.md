# Unmet: figures and features of the statement of work not yet met

The one list. CI prints it; no release is cut while it holds a row. Each row names the
statement's words it answers to. Nothing else in the project is skipped.

A row that holds figure names in backquotes (`kit_median.extracted.CELL.cell_rise`) lists gated figures
of `reports/figures.tsv` whose verdict is FAIL; the study and the tests fail on any other FAIL, and
on a listed figure that passes (its row must then go).

| # | figure or feature | statement of work | state |
|---|---|---|---|
| 0 | Kit cross-check from layout: `kit_median.extracted.sky130_fd_sc_hd__inv_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__inv_1.rise_transition`, `kit_median.extracted.sky130_fd_sc_hd__nand2_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__nand2_1.rise_transition`, `kit_median.extracted.sky130_fd_sc_hd__nor2_1.cell_rise`, `kit_median.extracted.sky130_fd_sc_hd__nor2_1.rise_transition` at most 10 % | "median error at most 10% (extracted netlists) ... against the kit's shipped timing tables" | measured at tt_025C_1v80 (reports/kit.md): inv_1 23.9 % and 26.2 %, nand2_1 17.2 % and 20.1 %, nor2_1 19.2 % and 25.2 %, all ours slower; every fall-side median passes (at most 8.0 %), and every plain-netlist median passes its 25 %. Only the rise side misses: the pull-up pfet_01v8_hvt is weak in our runs because Magic's extraction writes no `sa`/`sb`, and the sky130 models apply their layout-stress terms only when a device card carries them (issue 7 measured pfet Idsat +16 % with the layout's SA = SB = 0.26 um). Not widened; issue 7 writes the stress terms from the layout |
| 0b | Region 2 on the two stages nearest the strike: `chain.in0.region2_near_strike.four.worst_of_limit`, `chain.in0.region2_near_strike.bare.worst_of_limit`, `chain.in1.region2_near_strike.four.worst_of_limit`, `chain.in1.region2_near_strike.bare.worst_of_limit` at most 1 (5 % or 2 ps) | Invariants: "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps." | from the third stage after the struck node on, both models are within the gate (worst 0.33 of the limit); on the two stages nearest the strike the worst error is 29 times the limit with input 0 and 1.9 times with input 1. The struck node's trailing edge is the strike current's 360 ps tail, not a gate's edge, so tp measured with a ramp does not describe the next stage (8 to 58 ps of extra broadening while abs(dtp) < 0.75 ps). Needs tp of the first stages measured with the strike's own edge, or a model term for it |
| 3 | The unbalanced Load1 chain | Inputs: "an inverter whose transistors are 1.2 times wider, for the unbalanced chain" | the 1.2x inverter `cibra_inv_1p2` is drawn and characterised; the chain that uses it is issue 6 |
| 4 | Load3 chain (odd nodes fanout 3) | Chains: "Load3 (odd nodes fanout 3)" | not built |
| 5 | Three-bit ripple adder built from the cells, with its SET widths | Inputs: "a three-bit ripple adder built from these"; Parts: "Adder mapped by Yosys onto the project's Liberty and timed in OpenSTA" | the adder RTL (`tests/cases/adder3.v`) is mapped by Yosys onto the cell set and timed in OpenSTA (figure sta.cibra_tt_025C_1v80.adder3.worst_arrival, reports/sta_adder3.md); the adder drawn from the cells as a netlist, its SET widths, critical charges and the path against SPICE are issue 9 |
| 6 | Strikes with tau_beta 560 ps and 2000 ps (the other two pairs) | Strike: "τβ 360, 560 or 2000 ps" | only 360 ps, the inverter's pair |
| 7 | Liberty at lower supplies chosen by sweep, and k refitted per supply | Outputs (1): "at lower supplies chosen by sweep"; "k is refitted per supply" | nominal 1.8 V only |
| 8 | Method comparison table with error histograms, including the model fed tp from the project's Liberty through OpenSTA report_dcalc | Outputs (4) | per-stage errors of the four-region model and the bare rule on Load1 only; no histograms, no report_dcalc method |
| 9 | Fault: tpLH and tpHL swapped on the fanout-3 inverter, caught on the Load3 output width | Faults | needs Load3 |
| 10 | Fault: NMOS length doubled in one Load3 odd-stage inverter, caught on that stage's tpHL | Faults | caught on the arc's cell_fall of the inverter and of the NAND2 (tests/liberty.test); the Load3 stage form needs Load3 |
| 11 | The document's 13% at Inv250 of Chain1-L3, reported beside ours | Invariants: "The document's own model is 13% low at Inv250 of Chain1-L3." | needs Load3 |
| 12 | Next release: the same study on sg13g2 with the kit's .spiceinit | Next release | sky130A only: kit facts are data (`kits/sky130A.tcl`), and sg13g2 has no kit file yet |
| 13 | Next release: a latching-window term for a flip-flop at the adder output | Next release | not built |
| 14 | Next release: ngspice's built-in Monte Carlo, fixed seed, 50 samples on critical charge | Next release | not built |
