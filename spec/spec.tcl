# spec.tcl -- every number of the statement of work that Cibra uses, and
# every fixed choice the project made, in one place.
#
# Each entry: NAME {value V unit U says S sentence T}  -- a number of the
# client's: T stands verbatim in shared/statement-of-work.txt and holds S,
# the number as the client wrote it (tests/spec.test checks both).
# Or:         NAME {value V unit U reason R}  -- the project's own choice, with
# its reason.
#
# Read through cibra::spec::get NAME; nothing else in lib/ writes these numbers.

# ---- gates against transistor-level runs --------------------------------------
tol_rel {value 0.05 unit ratio says "5%"
    sentence "against direct transistor-level runs the worst error, not the median, is at most 5% or 2 ps, whichever is larger"}
tol_abs {value 2e-12 unit s says "2 ps"
    sentence "against direct transistor-level runs the worst error, not the median, is at most 5% or 2 ps, whichever is larger"}
tol_path {value 0.10 unit ratio says "10%"
    sentence "and 10% over whole timed paths"}
tol_wide_max {value 2 unit factor says "twice"
    sentence "a wider bound needs a measured reason, and is one figure for a class of arcs, twice this brief's at most, never a point's"}
kit_median_extracted {value 0.10 unit ratio says "10%"
    sentence "median error at most 10% (extracted netlists) or 25% (plain) against the kit's shipped timing tables"}
kit_median_plain {value 0.25 unit ratio says "25%"
    sentence "median error at most 10% (extracted netlists) or 25% (plain) against the kit's shipped timing tables"}

# ---- SET study --------------------------------------------------------------------
region2_rel {value 0.05 unit ratio says "5%"
    sentence "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps."}
region2_abs {value 2e-12 unit s says "2 ps"
    sentence "In region 2, the per-stage pulse width from either model matches direct simulation within 5% or 2 ps."}
qcrit_agree {value 0.02 unit ratio says "2%"
    sentence "Critical charge from the in-session bisection matches a fresh single-point batch deck within 2%."}
tau_alpha {value 10e-12 unit s says "10 ps"
    sentence "with τα 10 ps and τβ 360, 560 or 2000 ps taken from the document's pairs"}
tau_beta_1 {value 360e-12 unit s says "360" in ps
    sentence "with τα 10 ps and τβ 360, 560 or 2000 ps taken from the document's pairs"}
tau_beta_2 {value 560e-12 unit s says "560" in ps
    sentence "with τα 10 ps and τβ 360, 560 or 2000 ps taken from the document's pairs"}
tau_beta_3 {value 2000e-12 unit s says "2000 ps"
    sentence "with τα 10 ps and τβ 360, 560 or 2000 ps taken from the document's pairs"}
upset_fraction {value 0.5 unit ratio says "VDD/2"
    sentence "the smallest charge giving a voltage change of at least VDD/2, found by bisection on I0"}
k_start {value 1.1 unit ratio says "1.1"
    sentence "The document's 1.1 is a starting value only."}
temp_min {value -40 unit C says "-40"
    sentence "Temperature stays within -40 to 125 C."}
temp_max {value 125 unit C says "125"
    sentence "Temperature stays within -40 to 125 C."}
unit_fault {value 1000 unit factor says "1000"
    sentence "I0 read in mA instead of µA, so Q is off by 1000"}
pmos_ratio {value 2 unit ratio says "twice"
    sentence "inverters at three NMOS widths with PMOS twice NMOS"}
vdd_nominal {value 1.8 unit V says "1.8 V"
    sentence "Kit: sky130A, sky130_fd_pr 1.8 V devices through combined/sky130.lib.spice."}
ci_minutes {value 60 unit min says "60 minutes"
    sentence "each caught by a value outside its tolerance on that arc and not by a simulator error, and ends within 60 minutes"}
mc_samples {value 50 unit count says "50 samples"
    sentence "ngspice's built-in Monte Carlo with a fixed seed and 50 samples on critical charge"}

# ---- project choices ---------------------------------------------------------------
nmos_w {value 0.42 unit um
    reason "the kit's minimum nfet_01v8 width; the first document's 0.3 um does not exist in sky130_fd_pr"}
nmos_l {value 0.15 unit um
    reason "the kit's minimum channel length for the 1.8 V devices"}
bisect_bound {value 0.002 unit ratio
    reason "the bracket must end narrower than a tenth of the 2% agreement it is checked against; the count of geometric halvings is the least that takes the bracket there (cibra::rounds::iterations): a limit by count, never by time"}
prop_probe_step {value 1.02 unit ratio
    reason "the propagated critical I0 of a chain where no strike reached the last node is first probed at its estimate from the widths (lib/set/rounds.tcl Reach3) divided and multiplied by this; a candidate or halving whose I0 a probe already decides (at or under one that did not reach, at or over one that did) is not simulated, so the bracket at the end is the plain bisection's. On the x1 Load3 chain with input 1 the estimate was 1.8 % under the bisection's result: the two probes bracket the result and decide five of the bisection's eleven trials (its first candidate and four halvings): eight runs instead of eleven"}
run_points_max {value 500000 unit count
    reason "every ngspice analysis stops after this many time points (ngspice's own stop after, set by the runner for every run): a deck that never settles ends as RUNFAIL instead of running on, a limit by count, never by time. ngspice 45 has no other limit on a transient's time points (itl1, itl2 and the gmin and source steps bound the DC points already, at ngspice's defaults). The largest count the project's own decks use is 36050 (the two-stage path's power transient), then 12659 (a 250-stage chain's transient) and 1771 (a cell sweep's): 500000 is 13.9 times the largest, so no figure comes near it"}
strike_delay {value 200e-12 unit s
    reason "strike time: the circuit rests at its DC point well before it"}
strike_i0_hi {value 5e-3 unit A
    reason "upper end of the I0 bracket: 5 mA upsets any node of these cells; the bracket is checked, not assumed"}
grid_points {value 7 unit count
    reason "a 7 x 7 grid of input_net_transition x total_output_net_capacitance, as the kit's del_1_7_7"}
slew_min {value 0.01e-9 unit s
    reason "smallest input_net_transition: the kit header's driver waveform starts at 0.01 ns"}
slew_max {value 0.5e-9 unit s
    reason "largest input_net_transition and max_transition. Measured: with the kit's 1.5 ns (and 0.18 pF), bilinear interpolation of our 7 x 7 cell_rise/cell_fall missed the 5% or 2 ps gate by up to 5.5% at mid-grid points; 0.5 ns and 0.05 pF keep every off-grid point within it"}
load_span {value 100 unit ratio
    reason "each cell's total_output_net_capacitance index spans this ratio, smallest to largest, 7 points geometric as the kit's (0.0005 to 0.05 pF for the x1 inverter, the same span, was chosen by hand before)"}
load_rule {value {idrive x slew_max / VDD} unit F
    reason "a cell's largest total_output_net_capacitance (and max_capacitance) is the load its weakest drive current (measured in the DC session, |Vgs| = |Vds| = VDD, the weaker of pull-up and pull-down over all input states) swings through VDD in max_transition, rounded to two significant digits; the smallest is load_span times less. The x6 inverter so gets six times the load of the x1; measured on cibra_inv_1 (pull-up 156.6 uA at tt_025C_1v80) it gives 0.044 pF, beside the 0.05 pF chosen by hand before, and its output transition reaches max_transition there"}
settle_charge {value 5 unit count
    reason "after an input edge's ramp a timing tran waits 5 times C x VDD / idrive (the time the cell's weakest drive current takes to swing the load through VDD), then settle_fixed, before the next edge. Measured on cibra_inv_1: table values equal to the last digit with a longer wait (4 ramps + load x 2e5 + 2 ns)"}
settle_fixed {value 0.1e-9 unit s
    reason "the fixed part of the settling time (settle_charge). Measured on cibra_nand2_1's 392 table values: 0.1 ns against 0.5 ns moves none by more than 0.02 % (the time steps fall elsewhere) and cuts the sweep's analysis time by 30 %"}
sweep_tmax_ramp {value 0.005 unit ratio
    reason "the largest time step of a timing tran is (ramp + C x VDD / idrive) x 0.005 + sweep_tmax_floor: in proportion to the slower of the input's ramp and the output's swing. Measured against a fixed 0.25 ps step: cibra_inv_1's 196 table values within 0.3 % or 0.13 ps (ramp term alone; a fixed 1 ps step: 0.7 % or 0.04 ps), cibra_nand2_1's 392 within 0.22 % at half the analysis time of the ramp term alone; ramp/40 missed by 4.2 % and ramp/10 by 81 % (fall_transition at the slowest ramp and smallest load)"}
sweep_retries {value 3 unit count
    reason "a cell's sweep session whose output misses a measure (an edge that did not cross its thresholds before the next input edge) is run again with the fixed part of its settling time (settle_fixed) twice as long, at most this many times (8 times at most): a limit by count. Measured at the kit's slow corners at reduced supply (ss_n40C_1v28 to ss_n40C_1v44): the sessions of sky130_fd_sc_hd__buf_1 (its first stage), nand2_1 and nor2_1 (their stacks' inner node), whose delay the load term does not hold, missed a measure at the smallest loads with the 0.1 ns fixed part (34 of the 96 sessions there); twice as long found every measure on 23 of them, four times as long on the other 11 (buf_1 and nor2_1 at 1.28 and 1.35 V). The extracted buf_1 at ss_n40C_1v28 (the client's models): its timing tables at four times agree with sixteen times within 0.002 % (its fall_power within 1.2 %). A session that settles the first time is the same deck as before, so no other table moves"}
sweep_tmax_floor {value 0.5e-12 unit s
    reason "the floor of the largest time step (sweep_tmax_ramp)"}
leak_gmin {value 1e-18 unit S
    reason "gmin of every cell deck. ngspice's default 1e-12 S adds 1.8 pA per junction at 1.8 V: cibra_inv_1's output-high leakage read 1.84 pA with it, 43.8 fA with 1e-15 and 42.0 fA with 1e-18; delays do not move"}
dc_open {value 1e18 unit ohm
    reason "RF_OUT in the cell deck when the output is free: 1.8e-18 A at most. Measured: at 1e15 ohm its 1.8 fA made the supply and ground leakage of cibra_inv_1's output-high state (42 fA) differ by 4.3 %"}
dc_short {value 1e-3 unit ohm
    reason "RF_OUT when the forcing source holds the output at a rail to measure the drive current"}
inv_nmos_w {value {0.42 0.84 2.52} unit um
    reason "the three inverters x1, x2, x6 (cibra_inv_1, _2, _6): the first document's NMOS 0.3, 0.6 and 1.8 um in the same ratios 1:2:6, from the kit's minimum 0.42 um; PMOS twice NMOS (pmos_ratio)"}
inv_wide_factor {value 1.2 unit ratio
    reason "the unbalanced chain's inverter cibra_inv_1p2 has both transistors 1.2 times cibra_inv_1's: NMOS 0.504 um, PMOS 1.008 um (the statement's words; not a number the spec test checks, since 1.2 stands in the statement as prose: 'an inverter whose transistors are 1.2 times wider')"}
nand2_nmos_w {value 0.68 unit um
    reason "the NAND2's two series NMOS, sized so the stack's current at |Vgs| = |Vds| = VDD matches cibra_inv_1's pull-down (185.4 uA at tt_025C_1v80) on a 0.01 um grid: 186.2 uA (+0.4 %). The textbook 2 x 0.42 = 0.84 um gives 239.4 uA (+29 %): velocity saturation makes a stack stronger than half. Its PMOS are 0.84 um each, cibra_inv_1's, since one alone is the worst-case pull-up"}
nor2_pmos_w {value 1.83 unit um
    reason "the NOR2's two series PMOS, sized so the stack's current matches cibra_inv_1's pull-up (156.6 uA at tt_025C_1v80) on a 0.01 um grid: 156.9 uA (+0.2 %). The textbook 2 x 0.84 = 1.68 um gives 143.9 uA (-8 %): the upper device's body effect weakens the stack. Its NMOS are 0.42 um each, cibra_inv_1's, since one alone is the worst-case pull-down"}
sg13g2_inv_nmos_w {value {0.15 0.30 0.90} unit um
    reason "the three inverters x1, x2, x6 on ihp-sg13g2 (tests/cases/sg13g2/cibra_inv_1, _2, _6): the first document's NMOS 0.3, 0.6 and 1.8 um in the same ratios 1:2:6, from the kit's minimum sg13_lv_nmos width 0.15 um (kits/ihp-sg13g2.tcl devices); PMOS twice NMOS (pmos_ratio); the 1.2x inverter 0.18 and 0.36 um (inv_wide_factor)"}
sg13g2_nmos_l {value 0.13 unit um
    reason "the channel length of every drawn ihp-sg13g2 device: the length of every device of the kit's standard cells, its shortest low-voltage gate"}
sg13g2_nand2_nmos_w {value 0.41 unit um
    reason "the ihp-sg13g2 NAND2's two series NMOS, sized so the stack's current at |Vgs| = |Vds| = VDD matches cibra_inv_1's pull-down there (82.33 uA at typ_1p20V_25C) on a 0.01 um grid: 81.82 uA (-0.6 %; 0.42 um gives +1.8 %). The textbook 2 x 0.15 = 0.30 um gives 60.95 uA (-26 %): the minimum-width device is weak for its width, so the stack needs more than twice it. Its PMOS are 0.30 um each, cibra_inv_1's"}
sg13g2_nor2_pmos_w {value 0.65 unit um
    reason "the ihp-sg13g2 NOR2's two series PMOS, sized so the stack's current matches cibra_inv_1's pull-up (64.42 uA at typ_1p20V_25C) on a 0.01 um grid: 64.40 uA (-0.03 %). The textbook 2 x 0.30 = 0.60 um gives 59.51 uA (-7.6 %). Its NMOS are 0.15 um each, cibra_inv_1's"}
qcrit_length {value 32 unit count
    reason "the length of the x1 Load1 chain on which scripts/sg13g2.tcl compares the two kits' critical charge of INV001: the charge there does not depend on the stages past it (sky130A's INV001, input 0: 53.11 fC on 16 stages and on the study's 250), and 32 stages keep the comparison a minute's run"}
drive_match {value 0.02 unit ratio
    reason "the NAND2's and NOR2's worst-case pull-up and pull-down currents, measured in their DC sessions, match cibra_inv_1's within 2 % (the 0.01 um sizing grid moves the current by about 1 %)"}
logic_margin {value 0.1 unit ratio
    reason "a DC output level is a logic 1 above 90% of the supply and a 0 below 10%; between, the truth table is an error, never a guess"}
verify_points {value 3 unit count
    reason "at least 3 points per arc and edge between index values, none of them a fitted point"}
sdc_period {value 10e-9 unit s
    reason "virtual clock period of the timed two-stage path: long enough that no path is short of it"}
sdc_input_transition {value 0.1e-9 unit s
    reason "set_input_transition on the timed path's input: a mid-grid slew, not an index value"}
sdc_load {value 0.01e-12 unit F
    reason "set_load on the timed path's output: a mid-grid load, not an index value"}
sdc_derate {value none unit -
    reason "no set_timing_derate: the statement of work names no derate, so none is applied and none is written"}
corner_rc {value {tt_025C_1v80 none ss_n40C_1v80 none ss_125C_1v80 none ff_n40C_1v80 none ff_125C_1v80 none tt_025C_1v80@layout extracted ss_n40C_1v60@layout extracted ff_n40C_1v95@layout extracted ss_n40C_1v28@layout extracted ss_n40C_1v35@layout extracted ss_n40C_1v40@layout extracted ss_n40C_1v44@layout extracted ff_n40C_1v56@layout extracted ff_n40C_1v65@layout extracted ff_n40C_1v76@layout extracted} unit -
    reason "corner-RC pairs: the project's drawn cells have no layout, so no RC, at the study's corner and at the PVT corners (pvt_process); the kit cells taken from their layout use Magic's extracted RC at each corner of the kit cross-check (kits/sky130A.tcl stdcells crosscheck: typical, and the 1.8 V devices' slow and fast ends at -40 C, then the kit's corners at reduced supply)"}
pvt_process {value {ss ff} unit -
    reason "the PVT corners of the set's Liberty: each of these processes (the kit's slow and fast ends) at temp_min and at temp_max, the statement's 'Temperature stays within -40 to 125 C', at vdd_nominal (sky130A: ss_n40C_1v80, ss_125C_1v80, ff_n40C_1v80, ff_125C_1v80), so the Liberty covers process and temperature as the lower supplies cover supply; each is signed off as they are (verify against transistor runs, OpenSTA's and Yosys's read, the adder mapped and timed)"}
pvt_sample {value {ff 125} unit {- C}
    reason "the PVT corner whose committed Liberty CI signs off afresh (tests/pvt.test: every entry of every cell against transistor runs, OpenSTA's and Yosys's read, the adder mapped and timed, and planted faults caught; cibra study -corners sample characterises no PVT corner, as the set's characterisation there costs 14 sessions more than CI's time allows; the full study characterises and signs off all four): the fast process at 125 C, the farthest from the nominal 25 C of the four and the one the kit ships no Liberty near at 1.8 V, and the one with the most leakage, where leakage_power and internal_power (the supply's energy less C x VDD^2 / 2) are likeliest to break"}
chain_length {value 250 unit count says "250"
    sentence "The document's own model is 13% low at Inv250 of Chain1-L3."}
# ---- SET study: project choices (lib/set/strike.tcl, lib/set/model.tcl) ------------------------
strike_tstop_tb {value 8 unit count
    reason "the seegen cross-check runs strike_delay + 8 tau_beta: the strike current is below 0.04% of I0 by then and the struck node's pulse has ended"}
qcrit_tstop_tb {value 2 unit count
    reason "a run that decides whether a struck node is upset lasts strike_delay + 2 tau_beta: the node's extreme comes while the strike current is near its peak (about 50 ps after the strike), long before"}
set_tmax {value 1e-12 unit s
    reason "largest time step of every SET tran; widths come from interpolated VDD/2 crossings. Measured on a 64-stage Load3 chain of cibra_inv_1: widths move by at most 0.08 ps from a 2 ps to a 1 ps step and 0.055 ps from 1 ps to 0.5 ps, and windows match the full chain within 0.042 ps at 1 ps against 0.097 ps at 2 ps"}
window_stages {value 24 unit stages
    reason "a window advances by 24 stages: its cost is (24 + lookahead) stages x (pulse + 24 stage delays); from 16 to 40 the total changes little, fewer windows mean fewer boundaries"}
window_lookahead {value 6 unit stages
    reason "stages after a window's last measured node, so that node and the recorded waveform see the chain's load: with 4 the 64-stage Load3 chain missed the full run by 0.12 ps, with 6 by 0.04 ps (1 ps step)"}
window_eps {value 0.5e-3 unit V
    reason "the recorded waveform's PWL points lie within 0.5 mV of it (0.1 mV changed no width by more than the step's own noise); each PWL corner is a breakpoint that cuts the time step"}
window_pwl_max {value 990 unit count
    reason "ngspice 45 refuses a command of more than about 1000 words ('too many args'): 998 numbers passed, 1998 did not; a window whose waveform needs more raises RUNFAIL"}
window_start_dev {value 1e-3 unit V
    reason "a window starts where its input first leaves rest by 1 mV (less window_margin): before that the chain downstream is at rest"}
window_margin {value 50e-12 unit s
    reason "time of rest kept before the pulse at a window's input"}
window_rest_tol {value 2e-3 unit V
    reason "a window ends only when its last measured node is back within 2 mV of rest; the next window's input holds the last recorded value"}
window_dead {value 0.2 unit ratio
    reason "a pulse whose swing stays under 0.2 VDD at a window's last measured node is gone: an inverter at a rail has gain far below 1 there; the later nodes get width 0"}
window_retries {value 4 unit count
    reason "a window's time is doubled at most 4 times (16x) before the run fails"}
window_first_tb {value 2 unit count
    reason "the first window lasts strike_delay + 2 tau_beta + 24 stage allowances before any doubling"}
window_stage_allow {value 45e-12 unit s
    reason "time allowed per stage for a pulse to cross a window: the slowest stage measured (Load3 odd stage of cibra_inv_1) takes 37 ps"}
timescale_t0 {value 2e-9 unit s
    reason "the first run of a time-scale session (lib/set/timescale.tcl) lasts 2 ns: a three-stage chain of any drawn cell settles within it at the default corner (cibra_inv_6, the slowest, about 0.1 ns); each later run lasts ten times the one before"}
timescale_tries {value 6 unit count
    reason "at most 6 runs of a time-scale session, 2 ns to 200 us: at the kit's lowest rated supply (0.3 V, reports/supply.md) a stage of the drawn cells switches in under 10 us. A cell that has not switched by then fails its measure (MEASFAIL), never a default"}
chain_probe_stage {value 5 unit stage
    reason "tpLH/tpHL of the odd and even stage kinds are measured at stages 5 and 6 of the ramp run, where each stage sees the chain's own edges; the inner strikes (an odd and an even node down the chain) sit at the same place in their window"}
chain_doc_nodes {value {INV001 INV002 INV003 INV004 INV067 INV068 INV128 INV129 INV249 INV250} unit nodes
    reason "the first document's nodes of Tables 3 to 6; the table of widths reports these, the scores use every node"}
chain_table_strike {value 3 unit factor
    reason "the strike of the width table, Table 6 of our own and the direction ratio: the largest strike, whose pulse travels farthest"}
strike_i0_lo {value 1e-6 unit A
    reason "lower end of the I0 bracket of a struck node: 1 uA upsets no node of these cells (checked in the session); the bisection is geometric between the ends"}
tp_ramp {value 30e-12 unit s
    reason "0-100% ramp at the chain input for tpLH/tpHL; stages past the first see the chain's own edges"}
seegen_i0 {value 190e-6 unit A
    reason "I0 of the seegen cross-check: the first document's Table 2 value for Chain1 (tb 360 ps), above this inverter's critical I0 so the pulse has a width"}
seegen_tperiod {value 10e-9 unit s
    reason "seegen fires one pulse per tperiod; it must exceed (tstop - tdelay)/0.9 or the pulse is cut (tperiod 0 fired none)"}
chain_strikes {value {1.02 1.05 1.1 1.2 1.4 1.7 2 3} unit factor
    reason "strikes of a chain study, factors on the struck node's critical I0, every one scored (k is fitted on threshold points, lib/set/kinject.tcl, never on a strike): near 1 the pulses fade through regions 4 and 3, at 2 and 3 they stay in region 2"}
k_band {value {0.5 3} unit {lo hi}
    reason "the project's check of a corner's k (cibra::model::kband, KFIT outside): below 0.5 a pulse half a gate delay wide would still swing the next gate past VDD/2, which no gate does (its output must first leave its rail, a delay of about tp); above 3 the region-2 bound (k+3) tp would reach six gate delays, where every chain of the study carries its pulses unchanged. A k outside is an error of the fit, never a result"}
k_fit {value median unit -
    reason "the corner's k is the median of its threshold points' w_min / tp (cibra::model::kfit), one k for every stage kind and both polarities as the four-region model has one; the median, so that one stage kind far off moves it least; the spread (max - min) is reported beside it"}
kinject_t0 {value 20e-12 unit s
    reason "a threshold run's pulse leaves rest at 20 ps: the segment rests at its DC point before (the source holds its rest level from time 0)"}
kinject_wide {value 300e-12 unit s
    reason "the wide pulse of a threshold session's edge and tp runs: longer than the settling of two stages after its leading edge (the slowest stage kind, Load3's odd x1 stage, takes about 45 ps a stage), so its trailing edge meets nodes at rest"}
kinject_settle {value 200e-12 unit s
    reason "a wide-pulse pass of a threshold session lasts t0 + the widest pulse's ramps and width + 200 ps: node k+1's trailing edge (the next ramp) completes within two stage delays and its own 10 % to 90 % time (at most about 160 ps at tt_025C_1v80, the Load3 even kind's). A corner whose stages are slower fails that pass's measures (MEASFAIL), never a width: raise it there"}
kinject_settle_tp {value 5 unit count
    reason "a bisection run and the fresh deck last t0 + the widest pulse's ramps and width + 5 times the largest tp of the session's stages: a stage's output reaches its extreme within one tp of the pulse's trailing edge; counted in tp, the time follows the corner's speed (228 ps for cibra_inv_1's session at tt_025C_1v80)"}
kinject_passes {value 3 unit count
    reason "the wide-pulse runs of a threshold session: the first with spec tp_ramp, each later one with the rise and fall times the one before measured at node k+1 (the input's parity); the last pass's tpLH/tpHL and ramps are the bisection's. The count is fixed: ramp_moved (the last pass's change of a ramp) is reported; measured at tt_025C_1v80 it is at most 0.018 % over the 34 points (the second pass had already moved the first's by under 0.5 %)"}
kinject_edge {value {0.1 0.9} unit ratio
    reason "a threshold pulse's ramps are the chain's own edges at the stage's input: the 10 % to 90 % of VDD time of node k+1 (the input's parity, driven and loaded as in the chain) over 0.8, the 0 to 100 % time of a straight ramp through the edge's middle 80 %. Measured on cibra_inv_1 at tt_025C_1v80, tp of the injected stage against the chain's own (its ramp run, stages 5 and 6): Load1 -1.5 % (tpLH) and -2.1 % (tpHL), Load3 odd +1.6 % and -1.1 %, Load3 even +0.4 % and -6.0 %; with 20 % to 80 % over 0.6 they were -5.2 %, -5.9 %, -0.6 %, -3.4 %, -3.5 % and -7.7 %. A point's k moved by at most 0.03 between 10-90, 20-80, 30-70 and 40-60"}
kinject_bracket {value {0.2 5} unit {lo hi}
    reason "the bisection on w runs from 0.2 tp to 5 tp (checked in the session: at 0.2 tp the output must not cross VDD/2, at 5 tp it must): wider than spec k_band on both sides, so a k outside the band is found and refused, not cut by the bracket; geometric halvings to spec bisect_bound"}
kinject_agree {value 0.02 unit ratio
    reason "the fresh-deck check of each w_min, at w_min x 1.02 (the output must cross VDD/2) and w_min x 0.98 (it must not): the statement's 2 % of the critical charge's fresh decks, applied to the other bisection of the SET study"}
region2_first_stage {value 2 unit stages
    reason "the region-2 gate is reported as two figures, each gated at 5% or 2 ps: the stages from the second after the struck node on (chain.*.region2.*) and the two stages nearest the strike (chain.*.region2_near_strike.*). Measured on the Load1 chain of cibra_inv_1 (tt_025C_1v80, tb 360 ps): the struck node's trailing edge is the strike current's tau_beta tail, not a gate's edge, giving 8 to 58 ps of extra broadening on the next stage while |dtp| < 0.75 ps; the stage after it still carries that slow edge; from there on every region-2 error is under 2 ps. The near-strike figure is unmet and stands in UNMET.md"}

edge_stages {value 4 unit stages
    reason "the edge session of a chain study (lib/set/edges.tcl) simulates the chain's first 4 stages and the stage that loads the fourth: INV001 is loaded as in the chain (stage 2 and its extra loads), and only INV001's edges are measured there"}
edge_tstop_tb {value 5 unit count
    reason "an edge session's strike run lasts strike_delay + 5 tau_beta: the widest strike of the study (3 x the critical I0) is back under 3 x e^-5 = 2 % of the critical current by then, so INV001's trailing edge has ended"}
edge_near_dev {value 0.05 unit ratio
    reason "the time an edge of the struck node takes between VDD/2 and 5 % of VDD from it on the rest side, which every pulse that crosses VDD/2 has: over 0.05 and times the slew thresholds' span (0.6) it gives the ramp of the same mean slope, the transition the slew-aware model takes for a pulse that never swings past both slew thresholds (ngspice's deriv measure fails in these control scripts)"}
methods_sta_stages {value 8 unit stages
    reason "method (b) times a chain of 8 stages and its load stage in OpenSTA (report_dcalc, slews propagated from the SDC's input transition): the stage kinds repeat with period 2, and on every chain of the study the 7th and 8th stages' tpLH and tpHL are those of the 5th and 6th within 0.005 ps (reported as method.b.CHAIN.VDD.sta_converged), so the last odd and even stage are the chain's own for all 250"}
methods_hist_bins {value {-50 -20 -10 -5 -2 0 2 5 10 20 50} unit %
    reason "the bin edges of the method comparison's error histograms, in % of the simulated width: below -50 % and above 50 % are bins of their own; 5 % is the region-2 limit's relative limb"}

# ---- the adder's SET study (lib/set/adderset.tcl) ---------------------------------
adder_vector_flips {value 2 unit count
    reason "besides the first document's inputs (010 100 1), the adder study strikes every vector within 2 input flips of them that sensitises Table 7's path: 4 of the 28, each changing one thing: inv1's rest level (010 000 1: a 0->1->0 SET), which bit-0 input carries the path (110 000 1), the bit-1 pair (000 110 1) and bit 2's generate (011 101 1: cout 1)"}
adder_nodes_per_session {value 5 unit count
    reason "the critical charges of the adder's nodes are found 5 nodes a session: 8 sessions side by side for its 40 nets, each loading the models once for about 80 bisection runs"}
adder_run_tb {value 8 unit count
    reason "a strike run of the adder that follows the pulse to the outputs lasts strike_delay + 8 tau_beta (3.08 ns at 360 ps): the strike current is below 0.04% of I0 by then, and Table 7's path delay is about 1.3 ns"}
adder_tp_hold {value 3e-9 unit s
    reason "the tp run of the adder holds its toggle input 3 ns at each level: Table 7's path delay is about 1.3 ns (the sum of its gates' tpLH and tpHL halves), so every node settles before the next edge"}
adder_quiet_max {value 40 unit count
    reason "the adder study's cost: at most its strikes plus 40 transients without a strike (its tp runs; nothing run twice)"}

# ---- Monte Carlo on critical charge (lib/set/montecarlo.tcl) ------------------------
mc_seed {value {process 7 mismatch 8} unit seed
    reason "the fixed seeds of ngspice's random draws (setseed, in the control script before the first mc_source; every sample is drawn by an mc_source after it, never the parse before it, which ngspice draws before a control script can set a seed), one per variation kind; the same seed gives the same samples run after run (tests/montecarlo.test) and a fresh deck draws sample j again by setseed and j mc_source"}
mc_stages {value 2 unit stages
    reason "the Load1 chains of a Monte Carlo strike session (cibra::montecarlo: input 0 and input 1, struck at INV001): INV001 loaded by stage 2, stage 2 by the stage that loads the last node, as in the chain. Measured at tt_025C_1v80, nominal models: with 2 stages the critical charge of INV001 of the x1, x2 and x6 Load1 chains with the input at 0 and at 1 is the 250-stage chain study's to its printed digits (53.1135, 72.3663, 156.559, 229.532, 1595.50, 2392.05 fC: the same end of the geometric bisection's bracket, whose step is 0.05 %), inside the 0.5 % allowed; the x1 chains give the same with 3 and 4 stages. Every stage more is simulated in each of a session's transients"}
mc_tp_stages {value 7 unit stages
    reason "the Load1 and Load3 chains of a Monte Carlo session's tpLH/tpHL: the ramp run measures the odd and even stage kinds at stages chain_probe_stage and the one after (5 and 6), where each sees the chain's own edges, as the chain study's ramp run does; the seventh loads the sixth as the chain does"}
mc_fresh_step {value 10 unit count
    reason "the samples re-run as fresh batch decks: the first and every tenth after it (1, 11, 21, 31, 41 of 50: five), fixed before any result; each must upset at Q x 1.02 and must not at Q x 0.98 (qcrit_agree) with its own sample drawn again"}
mc_bracket {value {0.5 2} unit factor
    reason "the bisection of a Monte Carlo sample runs from 0.5 to 2 times the cell's nominal critical I0 of the same short chain (the nominal session's), both ends checked in the session for every sample (BRACKET), then geometric halvings to bisect_bound (cibra::rounds::iterations): 11 halvings against the nominal's 14 from strike_i0_lo to strike_i0_hi. Measured over the 50 samples of each kind: the widest spread, mismatch of the x1 cell's node resting low (input 1), 61.18 to 82.69 fC around 72.37 fC nominal (-15.5 % to +14.3 %), well inside; a sample outside the bracket stops the study (BRACKET), it is never cut"}
mc_hist_bin {value 1 unit %
    reason "the bin of the Monte Carlo histograms (reports/mc_process.png, mc_mismatch.png): 1 % of the node's nominal critical charge, half the 2 % of qcrit_agree"}

# ---- benchmarks (scripts/bench_*.tcl) -----------------------------------------------
bench_liberty_ratio {value 20 unit ratio
    reason "the goal for the cell set's table points per second against one fresh ngspice process per point, in one run on the same cores (13x measured on the inverter alone)"}
bench_chain_exponent {value 1.2 unit ratio
    reason "a chain study's cost must grow no faster than about L^1.2 from 32 to 250 stages (it grew as L^1.8 before windows)"}
bench_chain_transients {value 20 unit ratio
    reason "a 250-stage chain study must cost at most 20 full 250-stage transients (about 75 before windows)"}
bench_equal {value 1e-6 unit ratio
    reason "a benchmark's peer run must give the same values as ours: the same control text for one point, so only the printed digits may differ"}

# ---- Liberty for the default flows: area and internal power --------------------------
area_rule {value {sites x site width x row height} unit um2
    reason "a drawn cell's area (Yosys's stat -liberty chip area, ABC's area recovery): every device folded into fingers no wider than the kit's widest finger of its type (kits/KIT.tcl area finger: sky130A's hd rows, nfet 0.65 um, pfet 1.0 um), one gate column for each finger of the busier type, one site more for the cell's two edges, at least the kit's narrowest logic cell (3 sites); times the site (0.46 x 2.72 um). Checked on the kit's own netlists: inv_1, inv_2, inv_4, inv_6, inv_8, buf_1, buf_2, buf_4, nand2_1, nand2_2, nor2_1 and nor2_2 get their shipped area exactly (tests/liberty.test)"}
buf_stages {value {1 1} unit {x cibra_inv_1}
    reason "cibra_buf_1, the buffer that Yosys's default abc -liberty script needs (without one ABC stops with status B): both stages are cibra_inv_1's transistors, so the buffer's output drives like the x1 inverter (its drive, load index and settling time), its input loads a net like the x1 inverter, and its inner node carries fanout 1 as the first document's Load1 stage; the kit's own buf_1 is likewise two equal stages (0.52/0.79 um)"}
internal_power {value {E_supply - C x VDD^2 / 2} unit J
    reason "Liberty's internal energy of an output edge (rise_power, fall_power of an output pin's internal_power, per related_pin): the energy the supply delivers from the input's edge to the next one, less C x VDD^2 / 2 with C the total_output_net_capacitance, on both edges, so a rise and a fall together give the supply's energy of the cycle with OpenSTA's switching power (C x VDD^2 / 2 a toggle) added; the kit's shipped tables follow the same definition (fall_power falls by C x VDD^2 / 2 with load: -0.2666 pJ at 0.1666 pF for nand2_1). An input pin's internal_power is the supply's energy over its edge in the state where it switches without the output (its when), nothing subtracted: the pin's own charge comes from its driver"}
power_abs {value 2e-15 unit J
    reason "absolute floor of the internal power gate (5 % or 2 fJ, whichever is larger), as 2 ps is of the timing gate: an internal energy near zero (a fall_power where the supply's energy and C x VDD^2 / 2 cancel, an input pin's few fJ) has no meaningful relative error; 2 fJ is 1.4 % of a cycle's energy of the x1 inverter at its largest load (0.044 pF x 1.8 V^2 = 143 fJ)"}
power_activity {value 0.1 unit ratio
    reason "the input activity of OpenSTA's report_power on the mapped adder (set_power_activity -input -activity 0.1 -duty 0.5: a toggle every tenth clock period of sdc_period), OpenSTA's own default input activity (measured: the mapped adder's report_power with no set_power_activity gives the same total, 5.46 uW), stated so the power figure does not hang on a tool default"}
power_duty {value 0.5 unit ratio
    reason "the input duty of OpenSTA's report_power (set_power_activity -input -duty) and of the power check's square wave at transistor level: each input high half the time, OpenSTA's own default, stated so the power figure does not hang on a tool default"}

# ---- reduced supply: the supply sweep and the lower supplies (lib/liberty/supply.tcl, margin.tcl) ----
supply_step {value 0.05 unit V
    reason "the supply sweep runs from vdd_nominal down to the lowest supply the kit's devices are rated for (kits/KIT.tcl corners vdd: 0.3 V in sky130A) in steps of 0.05 V: 31 supplies, a count fixed by the two ends and the step, never a search. The kit names a corner's supply to the hundredth (1v28, 1v44, 1v95), so every swept supply names a corner and every chosen supply is one that was swept"}
supply_delay_ratios {value {2 4} unit ratio
    reason "two of the lower supplies: the highest swept supply at which the set's worst slowdown (the largest ratio, over every cell, arc and edge, of the delay at the sweep's point, supply_point, to its value at vdd_nominal) is at least 2, and at least 4: logic clocked at half and at a quarter of its nominal rate. A ratio of the supply's own measure, so the choice follows the devices and not a guess"}
supply_margin_min {value 0.1 unit ratio
    reason "a cell works at a supply while its worst DC noise margin (noise_margin) is at least 10 % of VDD; the lowest working supply is the lowest swept supply down to which every cell works at every swept supply. At any supply where a cell's measured margin is under 10 % of VDD a request for it (a Liberty, a verify) is refused (LOWSUPPLY) naming the cell, its arc and the margins measured. 10 % of VDD is the noise a neighbour's coupling or a supply droop of a tenth of the rail may add"}
supply_grid_points {value 11 unit count
    reason "a reduced supply's grid (supply_grid) has 11 x 11 points, not grid_points' 7 x 7: there a transition follows its input's slew through the cell's lower gain, and the tables bend where the input's slew and the load take turns to set it, more than bilinear interpolation between 7 points holds. Measured, verify of the set's 7 x 7 Liberty: 0 table types out of tolerance at 1.25, 1.0 and 0.8 V, 1 at 0.7 V (cibra_nand2_1 rise_transition 5.2 %), 5 at 0.6 V (rise_transition and fall_transition, up to 6.2 %), 12 at 0.55 V (cell_rise to 9.7 %); with 11 x 11 points none of cibra_inv_1, cibra_nand2_1, cibra_nor2_1 and cibra_buf_1 at 0.55 V"}
supply_timing {value {delay(largest slew) >= delay(smallest slew) at the smallest load} unit -
    reason "the third lower supply is the lowest swept supply down to which every cell works (supply_margin_min) and every arc edge's delay, at the smallest load of the cell's grid at that supply (supply_grid), is at least as long at the largest input_net_transition as at the smallest, as at the nominal supply. Where it is shorter the delay turns down with slew toward zero inside the grid, and past it at lower supplies, where the statement's gate (5 % or 2 ps of the simulated delay) loses its meaning. Measured at the lowest working supply, 0.45 V: every cell's cell_rise crosses zero (cibra_inv_1 at its smallest load: 115.7 ns at 240 ns input_net_transition, -3184 ns at 12 us), and verify found 14 of the set's table types out of tolerance, the worst at -136.6 ns against -115.5 ns simulated; with an 11 x 11 grid all but the points near the zero crossing held. Below the third supply and down to the lowest working one a Liberty can be made but is not signed off"}
noise_margin {value {min(VOH - VIH, VIL - VOL)} unit V
    reason "a cell's DC noise margin: on the transfer curve of every input with the other inputs at each setting that lets it steer the output (a DC sweep of vtc_points steps, the output open), VIL and VIH are the two points of unit gain |dVout/dVin| = 1 and VOH, VOL the output there; NMH = VOH - VIH, NML = VIL - VOL, and the cell's margin is the smallest over its arcs and settings. Taking the output at the unit-gain points (not at the rails) gives the margin a chain of such cells keeps. A curve whose gain never reaches 1 regenerates no level: margin 0"}
vtc_points {value 400 unit count
    reason "steps of a transfer curve's DC sweep: VDD/400, 4.5 mV at 1.8 V and 0.75 mV at 0.3 V; meas interpolates the unit-gain points between them. Measured on cibra_inv_1 at 1.8 V: VIL 0.7512 V and VIH 0.9974 V with 400 steps"}
supply_point {value {3 3} unit {index_1 index_2}
    reason "the sweep's delay point: index 3 of 7 (the middle) of the cell's input_net_transition and total_output_net_capacitance index at vdd_nominal, the same slew and load at every supply so that a delay compares with its nominal value"}
supply_grid {value {slew_max x (VDD / idrive) / (VDD_ref / idrive_ref)} unit s
    reason "at a reduced supply (a corner below vdd_nominal the kit ships no Liberty for) a cell's max_transition, its largest input_net_transition, is slew_max stretched by the time its weakest drive takes to swing a load through VDD (VDD / idrive) against that time at its reference corner (the same process and temperature at vdd_nominal), to two significant digits; its input_net_transition index keeps the span slew_max / slew_min, and load_rule gives its total_output_net_capacitance index with that max_transition, so the loads stay those of the nominal grid within the rounding while the times follow the cell's drive at that supply. The settling time's fixed part (settle_fixed) is stretched by the same factor. Without it: cibra_inv_1's drive at 0.5 V is 43 nA, and load_rule with slew_max gives loads of 0.07 to 7 aF, a thousandth of an input pin's capacitance. The kit's own corners keep the nominal rule, the one its shipped tables are compared on"}

# ---- the flip-flop (tests/cases/cibra_dff_1.sp; lib/liberty/seq.tcl, lib/core/seqcontrol.tcl) ----
dff_stages {value {0.42 0.84} unit um
    reason "every transistor of cibra_dff_1 (the clock's two inverters, D's inverter, both transmission gates, both latch inverters, both clocked keepers and the output inverter) is cibra_inv_1's: NMOS 0.42 um, PMOS 0.84 um (pmos_ratio), L 0.15 um. Q so drives like the x1 inverter the SET study strikes; the keepers are clocked (off while their latch is transparent, as the kit's dfxtp_1 has them), so no pass gate fights a keeper and no ratio between them is needed"}
dff_pushout {value 0.1 unit ratio
    reason "setup, hold and min_pulse_width are the smallest time (data to clock, clock pulse) at which the clock-to-Q stays within 10 % of its settled value (Q past VDD/2 toward the new level by the settled clock-to-Q x 1.1 after the clock's 50 % point) and Q rests at the new level's rail at the run's end: the common push-out criterion (the kit's own tables carry violation_delay_degrade_pct : 10)"}
dff_bisect_step {value 0.2e-12 unit s
    reason "a setup, hold or min_pulse_width bisection halves its bracket a fixed count of times, the least that takes it under 0.2 ps: a tenth of the 2 ps verify gate (a limit by count, never by time); the bracket's width is checked after the run"}
dff_bracket {value 0.3e-9 unit s
    reason "the bracket of a bisection is x in [-B, B] (setup, hold) or [0, B] (min_pulse_width: a pulse of no width touches VDD/2) with B = 0.3 ns + the clock's and D's full ramps: D that far after (before) the clock fails a setup (hold) run, that far before (after) passes; both ends are run and checked (BRACKET where an end does not hold)"}
dff_rest {value 0.3e-9 unit s
    reason "the time a flip-flop's run waits after an event before the next one moves (edge 1's high phase past its ramp, D's first edge after it) and, twice, after edge 2's ramp: the settled clock-to-Q at the constraint load is at most 0.255 ns at every clock ramp of the grid (cibra_dff_1: 0.134 to 0.236 ns Q rising, 0.152 to 0.255 ns falling)"}
dff_tmax {value 5e-12 unit s
    reason "the largest time step of a flip-flop's runs; the bisections compare Q's level at one time, interpolated between steps. Measured on cibra_dff_1 (CLK and D slews 0.05 ns, 1 fF): setup and hold of both edges with 5 ps equal those with 1 ps and 2 ps within 0.12 ps (one halving) at 43 % of the 1 ps analysis time; 10 ps moved one by 0.23 ps"}
dff_leak_hold {value 100e-6 unit s
    reason "a state run of the flip-flop rests 100 us after its last edge and takes the supply's mean current over the second half as the state's leakage (a DC point cannot hold a latch's state), integrated by Gear's rule (the trapezoidal rule's currents ring step to step over a long rest: on cibra_inv_1 with its input low after an edge, 10.5 pA after a 1 us rest against its DC point's 0.040 pA; with Gear 0.040 pA after 10 ns, 1 us and 100 us). The nodes inside an off clocked keeper settle through leakage alone: measured on cibra_dff_1, a 10 ns rest read 0.6 to 7.3 nA, 1 us within 4.5 % of 100 us, and after 100 us every state's value is the same to four digits whether the edges before the rest took 0.02 or 0.8 ns"}
dff_constraint_points {value 7 unit count
    reason "setup_rising and hold_rising tables are 7 x 7 (related_pin_transition x constrained_pin_transition) and min_pulse_width 7 (related_pin_transition), from slew_min to slew_max evenly spaced in the square root of the slew: setup and hold vary nearly linearly in it (cibra_dff_1's setup of D rising, per the root of a ns over the clock's slew, -0.11, -0.12, -0.096, -0.074), so bilinear interpolation between the index values holds the 2 ps gate at both ends. Measured: 5 x 5 geometric (as the timing grid) missed by up to 4.1 ps at the largest D slews (0.19 to 0.5 ns) and held 0.6 ps below; each point is a bisection of about 15 runs, at the grid's smallest load"}
dff_clock_period {value 2e-9 unit s
    reason "the clock of the registered adder's sign-off (tests/cases/adder3_reg.v; create_clock on clk, set_clock_transition and set_input_transition sdc_input_transition, inputs and outputs at delay 0 against it): 2 ns, a little over the sum of clock-to-Q, the three-bit carry and setup of the x1 cells, so the setup slack says how much of the period the logic leaves; the transistor-level run clocks its registers at this period"}

# ---- the flip-flop's storage nodes and latching window (lib/set/latch.tcl) ----
dff_upset_tb {value 5 unit count
    reason "a strike at a storage node of the flip-flop (master m while CLK is high, slave s while CLK is low: the node of the latch that holds the state in that phase) upsets it when Q ends on the far side of VDD/2 from the state it held, at strike_delay + 5 tau_beta after the strike (the current is under e^-5, 0.7 % of I0, so Q's level is the latch's own, not the strike's push): the register then delivers the wrong value, while a transient at Q that the keeper pulls back is no upset of the state"}
latch_slew {value 0.02e-9 unit s
    reason "the transition (the kit's slew thresholds) of both edges of the pulse at D in the latching window's runs, and the constrained_pin_transition at which setup_rising and hold_rising are read from the flip-flop's Liberty: the x1 cells' own output edges in the SET study are 15 to 20 ps (the x1 Load1 chain's, unmet row 0b), and the adder's outputs are x1 gates; the clock's is sdc_input_transition, the registered adder's set_clock_transition, at the period dff_clock_period"}
latch_steps {value 100 unit count
    reason "the latching window's runs move the pulse's arrival (its leading edge's 50 % point) over one clock period in 100 equal steps (20 ps at dff_clock_period), from half a period before a rising edge of CLK to half a period after it, so the simulated fraction of arrivals that flip Q has a resolution of 0.01: under the 0.056 by which the tight and the loose window terms differ for a pulse 010 (cibra_dff_1's setup plus hold at the clock's 0.1 ns and the pulse's 20 ps, 56.3 ps, twice, over 2 ns). Each step is one transient of 4.2 ns (0.16 to 0.20 s of analysis, measured)"}
latch_widths {value {1e-12 50e-12 100e-12 200e-12 400e-12 700e-12 1000e-12 1500e-12 2.2e-9} unit s
    reason "the widths (50 % to 50 %) of the pulse at D whose latching window is swept: 50 ps to 1.5 ns spans the adder's output SET widths (the SET study's strikes at inv1, every vector and strike, reach s0, s1 and s2 at 153 to 717 ps, measured; none reaches cout), and two planted widths check the simulated fraction itself: 1 ps, whose pulse (a triangle under its 33 ps ramp) peaks within logic_margin of VDD/2 at 0.515 VDD, no logic level at D, must flip Q at no arrival, and 2.2 ns, over the period by more than either polarity's setup plus hold, at every arrival (each such pulse holds a rising edge of CLK with at least 0.1 ns on both sides)"}
latch_widths_sample {value {1e-12 2.2e-9} unit s
    reason "the CI sample of the latching window (cibra study -latch sample): the two planted widths, both polarities (4 sessions, about 90 s of ngspice); their figures are the full sweep's, named alike, and the adder's outputs' latching probabilities come from the line between them"}
