# Cibra: Charge Injection, Broadening and Attenuation

Cibra characterises small CMOS cells on sky130A with ngspice 45, driven from Tcl 8.6: how much
struck charge upsets each node (critical charge), how a single-event transient (SET) grows or
shrinks along a chain (Load1, Load3 and unbalanced Load1, 250 stages), and the Liberty timing
of the cells. Every number comes from the
project's own ngspice runs; the kit's shipped Liberty is read only for its header (units,
thresholds, slew derate) and to compare with.

## Run the main job

```
./cibra study
```

On the default cells (the drawn set listed in `tests/cases/cells.txt`: inverters x1, x2, x6,
the 1.2x inverter, NAND2, NOR2 and the two-stage buffer) and the default kit (sky130A, corner `tt_025C_1v80`, both from
`kits/sky130A.tcl`) it writes the Liberty sample `liberty/cibra_tt_025C_1v80.lib`, the
set's Liberty at each lower supply its supply sweep chooses (`liberty/cibra_tt_025C_<v>.lib`,
see "Reduced supply"), the set's Liberty at the four PVT corners (`liberty/cibra_ss_n40C_1v80.lib` ...,
see "Process and temperature"),
the flip-flop's own Liberty `liberty/cibra_dff_tt_025C_1v80.lib` (see
"The flip-flop"; its figures in `reports/dff.md`),
`reports/figures.tsv` (every reported figure: figure, value, unit, limit, verdict, in the
field's units: ps, fF, fC, uA, nW, fJ, um2) and the short reports `reports/*.md` made from it (the SET
study of the 18 chains of `tests/cases/chains.txt` in `reports/set.md`: Load1, Load3 and
unbalanced Load1 of the x1, x2 and x6 inverters, input 0 and 1, 250 stages; and the three-bit
adder of the x1 cells (`tests/cases/cibra_adder3.sp`): the first document's Table 7 of our own
under its inputs and four more vectors that sensitise the path, the critical charge of each of
its 40 nets and the one propagated from inv1 to each output; the method comparison in
`reports/methods.md` with an error histogram per method (`reports/method_*.png`): every scored
width predicted by the four-region model on the chain's tp, on the Liberty's through OpenSTA
report_dcalc, by the bare rule and by the project's slew-aware model; the kit
cross-check in `reports/kit.md` with the plot `reports/kit_worst.png`; the Monte Carlo on
critical charge in `reports/montecarlo.md` (see "Monte Carlo on critical charge"); the SET
study at the lower supplies at the end of `reports/set.md`; the flip-flop's latching window in
`reports/latch.md`. Its time: 86 minutes measured from empty run folders with 4 jobs,
`CIBRA_JOBS=4`, on a busy 8-core machine before the supply sweep and the method comparison
joined it; of the steps added since, each measured alone on a busy machine from its own run
folder: the Monte Carlo 16 minutes with 2 jobs, the SET study of the x1 chains at the three
lower supplies about 60 minutes with 4 jobs; the whole has not been timed again from empty run
folders),
printing progress lines (`progress study N/M`) on stderr while it works. It rewrites those
tracked files in place, `UNMET.md` among them, written from `unmet.tsv` (`--out DIR` writes
them under DIR instead). It exits 0 when the only failing figures are the ones `unmet.tsv`
lists, and 1 when any other gated figure is out of tolerance or a listed figure passes (its
name must then leave the list).

## Run the tests

```
tclsh tests/all.tcl
```

It ends with the line `N passed, N failed`. `.ci/run` installs what it uses, checks the tools,
runs this command with fresh run folders and an empty HOME, and prints `UNMET.md`, the one list
of figures and features of the statement of work not yet met.

## Commands

<!-- generated from lib/core/commands.tcl: echo 'source lib/cibra.tcl; puts [cibra::commands::readme]' | tclsh; tests/cli.test checks it -->
| command | does | flags |
|---|---|---|
| `cibra liberty NETLIST -cell NAME [-corner C] [-kit K] -o FILE.lib [-library NAME]` | characterise one cell in two ngspice sessions: the DC points (truth table -> function and timing_sense, leakage_power per input state, drive current), then one sweep of every timing arc, both edges, the 7 x 7 input_net_transition x total_output_net_capacitance grid (the load index from the cell's own drive) with each edge's internal_power (rise_power, fall_power: the supply's energy over the edge less C x VDD^2 / 2), every input pin's capacitance, and each input's internal_power where it switches without the output (its `when`); `area` from the netlist by the rule of `spec/spec.tcl` area_rule. A cell with the kit's clock pin is a flip-flop: its states (leakage_power per state, Q's drive), then one sweep of Q's rising_edge arc, the pins' capacitance, D's setup_rising and hold_rising and CLK's min_pulse_width by bisection (README "The flip-flop") | `NETLIST` the cell's SPICE netlist<br>`-cell NAME` the subcircuit (Liberty cell) name (required)<br>`-corner C` the kit corner, as the kit names it (default: the kit's)<br>`-kit K` the kit (default: the default kit)<br>`-o FILE.lib` the Liberty file written (required)<br>`-library NAME` the Liberty library name (default: cibra_CORNER) |
| `cibra verify FILE.lib -netlist DIR\|FILE [-kit K] [-corner C]` | re-simulate every Liberty entry type of every cell (function, timing_sense, rise/fall_capacitance, cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power of arcs and of input pins, leakage_power, cell_leakage_power) at points between the index values, one session per cell; exit 1 outside 5 % or 2 ps (internal power 5 % or 2 fJ, capacitance and leakage 5 %); a flip-flop's clock-to-Q (5 % or 2 ps), setup_rising and hold_rising by fresh bisections (2 ps), min_pulse_width, ff function, capacitance and leakage per state | `FILE.lib` the Liberty file checked<br>`-netlist DIR\|FILE` the cells' netlists: a file, or a folder of CELL.sp (required)<br>`-kit K` the kit (default: the default kit)<br>`-corner C` the kit corner (default: the library's default_operating_conditions) |
| `cibra chain NETLIST -cell C [-kind load1\|load3\|unbalanced] [-odd-cell C2] [-length N] [-input 0\|1] [-tb S] [-kit K] [-corner C] [-i0 UA]` | a chain study (NETLIST a file or a folder of CELL.sp): tpLH/tpHL per stage kind, critical charges (INV001, an odd and an even node further down, the one propagated to the last node), widths at every node for strikes that are factors on INV001's critical I0, the four-region model and the bare rule with every strike scored, k the corner's fitted on pulses injected at the chain's own stage kinds (never on a strike); with `-i0` one strike: a line `INVnnn WIDTH_PS` per node, then every stage's tpLH/tpHL | `NETLIST` a netlist file, or a folder of CELL.sp<br>`-cell C` the stage cell: the subcircuit name in NETLIST (required)<br>`-kind load1\|load3\|unbalanced` the chain: every node fanout 1, odd nodes fanout 3, or Load1 with the 1.2x cell at odd stages (default: load1)<br>`-odd-cell C2` the 1.2x cell of the odd stages (unbalanced only)<br>`-length N` the chain's length (in stages; default: 250)<br>`-input 0\|1` the chain input's level (default: 0)<br>`-tb S` the strike's slow time constant tau_beta, above tau_alpha (in s; default: 360e-12)<br>`-kit K` the kit (default: the default kit)<br>`-corner C` the kit corner, as the kit names it (default: the kit's)<br>`-i0 UA` one strike of amplitude I0 at INV001 instead of the study (in uA) |
| `cibra qcrit NETLIST -cell C [-kind load1\|load3\|unbalanced] [-odd-cell C2] [-length N] [-input 0\|1] [-tb S] [-kit K] [-corner C]` | the critical charges of a chain study, each by bisection on I0 in one session and checked by fresh single-point decks at Q x 1.02 and Q x 0.98 | `NETLIST` a netlist file, or a folder of CELL.sp<br>`-cell C` the stage cell: the subcircuit name in NETLIST (required)<br>`-kind load1\|load3\|unbalanced` the chain: every node fanout 1, odd nodes fanout 3, or Load1 with the 1.2x cell at odd stages (default: load1)<br>`-odd-cell C2` the 1.2x cell of the odd stages (unbalanced only)<br>`-length N` the chain's length (in stages; default: 250)<br>`-input 0\|1` the chain input's level (default: 0)<br>`-tb S` the strike's slow time constant tau_beta, above tau_alpha (in s; default: 360e-12)<br>`-kit K` the kit (default: the default kit)<br>`-corner C` the kit corner, as the kit names it (default: the kit's) |
| `cibra kitcheck CELL [-corner C] [-netlist plain\|extracted] [-models NAME] [-kit K]` | a kit cell characterised with the same code as `cibra liberty`, from the kit's plain netlist or (default) from Magic's extraction of its layout with the layout's stress terms, with the client's model library (default) or the kit's per-corner one, against the kit's shipped Liberty of that corner: per table type the signed median error and the median of its magnitude at the shipped table's own index points inside our grid (printed); exit 1 past 10 % (extracted) or 25 % (plain) | `CELL` a cell of the kit's standard-cell netlist<br>`-corner C` the kit corner, as the kit names it (default: the kit's)<br>`-netlist plain\|extracted` the kit's plain netlist, or Magic's extraction of the layout with its stress terms (default: extracted)<br>`-models NAME` the kit's model library, e.g. combined or percorner (default: the kit's default)<br>`-kit K` the kit (default: the default kit) |
| `cibra study [-kit K] [-corner C] [-chains FILE] [-supplies all\|lowest] [-corners all\|sample] [-samples N] [-flipflop yes\|no] [-latch all\|sample] [-out DIR]` | the main job (see "Run the main job"): the cells' Liberty, its checks, the supply sweep and the set's Liberty at each lower supply it chooses, signed off, the set's Liberty at the PVT corners, signed off, the kit cross-check (also at the kit's reduced-supply corners), the flip-flop's own Liberty, verified and signed off on the registered adder, with the kit's dfxtp_1 against its shipped tables, the SET study of the chain list, again at each lower supply with k refitted there (the x1 chains, tests/cases/chains_supply.txt), the flip-flop at the adder's output (its storage nodes' critical charges, its latching window, the outputs' latching probabilities), the Monte Carlo of its cells' critical charge and tpLH/tpHL, reports/figures.tsv and the reports made from it; exit 1 when a gated figure the unmet list does not name is out of tolerance, or a figure it names passes | `-kit K` the kit (default: the default kit)<br>`-corner C` the kit corner, as the kit names it (default: the kit's)<br>`-chains FILE` another chain list (default: tests/cases/chains.txt; CI runs tests/cases/chains_ci.txt)<br>`-supplies all\|lowest` the lower supplies the sweep chooses that get a Liberty, its sign-off and the SET study: all, or the lowest (CI; its chains struck with the input at 0 only) (default: all)<br>`-corners all\|sample` the kit cross-check's reduced-supply corners and the set's Liberty at the PVT corners: all, or the CI sample (the kit's crosscheck sample, no PVT corner) (default: all)<br>`-samples N` the Monte Carlo's samples per cell and variation kind (default: spec mc_samples, 50; CI runs 10)<br>`-flipflop yes\|no` the flip-flop step: its Liberty, verify, the registered adder's sign-off and the kit's dfxtp_1 (no: CI, whose tests verify the committed flip-flop Liberty) (default: yes)<br>`-latch all\|sample` the widths of the latching window's sweep: all (spec latch_widths), or the sample (CI: latch_widths_sample) (default: all)<br>`-out DIR` the folder the tracked outputs are written under (default: the checkout) |
<!-- end of the generated table -->

| script | does |
|---|---|
| `tclsh scripts/bench_chain.tcl` | benchmark: a chain study's cost at 32, 64 and 250 stages and one full 250-stage transient, on one core in one run; writes the `bench.chain.*` rows and `reports/bench_chain.md` |
| `tclsh scripts/bench_liberty.tcl` | benchmark: the cell set's table points per second against one fresh ngspice process per point, in one run on the same cores; writes the `bench.liberty.*` rows of `reports/figures.tsv` and `reports/bench.md` |

Exit codes: 0 ok, 1 a figure out of tolerance, 2 bad input (an unknown kit prints `nokit: NAME`),
3 a run or tool that failed. Errors carry stable IDs (`NOKIT:`, `TOLERANCE:`, `RUNFAIL:` ...).
Both `-flag` and `--flag` are accepted. Each command, its flags (units, defaults) and its help
are declared once, in `lib/core/commands.tcl`: the table above, the usage and the flag parse
come from there. `cibra`, `cibra --help` and `cibra help` print every command's line (exit 0);
`cibra help CMD` and `cibra CMD --help` (or `-help`, `-h`) print that command's usage, flags and
paragraph (exit 0). A command that needs an argument run with none (`cibra liberty`), an unknown
or missing flag or a wrong number of arguments print the command's usage on stderr, after the
error if any, and exit 2; an unknown command prints the error and every command's line and exits
2. `cibra study` needs no argument: run bare it is the main job. `liberty`, `verify`, `chain`
and `qcrit` print a progress line on stderr as each round of ngspice sessions starts (`progress
liberty 1/2`, `progress verify 2/2`, `progress qcrit 3/4`, then what the round does); stdout
holds only the results, in the field's units with the unit named (`verify`'s `unit` column: ps,
fF, fJ, nW, V; `qcrit` in fC and uA; `kitcheck`'s points in ps and fF).

## Kits

A kit is a data file, `kits/NAME.tcl`: its model libraries and their sections (`combined`, the
client's and every command's default, and `percorner`, the kit's older per-corner library,
used beside it in the kit cross-check), supply and bias pin
names and roles, output pin names, corner grammar and bounds (temperature -40 to 125 C, supply
0.3 to 1.95 V for sky130A's 1.8 V devices), the shipped Liberty read for the header and the
cross-check, the standard-cell netlist and layouts, and the device minima (a netlist with an
nfet/pfet_01v8 narrower than 0.42 um is refused before any simulation). The engine under
`lib/` names no kit. A kit without a file is unknown: `nokit: NAME`, exit 2.

The second kit, `kits/ihp-sg13g2.tcl` (`-kit ihp-sg13g2`): the low-voltage devices
`sg13_lv_nmos`/`sg13_lv_pmos` (PSP 103 through OSDI) of `cornerMOSlv.lib`, its corners named as
its Liberty files name them (`typ_1p20V_25C`, `slow_1p08V_125C`, `fast_1p32V_m40C` ...; process
typ/slow/fast to sections `mos_tt`/`mos_ss`/`mos_ff`; supply 0.3 to 1.65 V, the kit's highest
corner), nominal supply 1.2 V (each kit file holds its own `vdd_nominal`), cells with VDD and VSS
and no well pins, netlists in metres (`length_unit 1`), device minima W 0.15 um and L 0.13 um.
ngspice loads its models only after the kit's `libs.tech/ngspice/.spiceinit`: the runner copies
that file into the run folder of every deck that loads the library (never `~/.spiceinit`: CI
runs with an empty HOME), sets the `PDK_ROOT` and `PDK` it reads, and keys the run on both. The
PSP models carry gate current: where a kit says `gate_current 1` the DC sessions also measure
each input's current, and `cibra verify` checks leakage by the ground's current less the
inputs' (on sky130A nothing changes). `tclsh scripts/sg13g2.tcl` makes the kit's figures apart
from the main job: the drawn set of `tests/cases/sg13g2/cells.txt` (inverters at 0.15, 0.30 and
0.90 um NMOS with PMOS twice, the 1.2x inverter, NAND2, NOR2 and the buffer, sized by the same
rules, spec `sg13g2_*`), its Liberty `liberty/cibra_sg13g2_typ_1p20V_25C.lib`, verify, the
sign-off in OpenSTA and Yosys, the plain-netlist kit cross-check of `sg13g2_inv_1`, `inv_2`,
`nand2_1`, `nor2_1` at the kit's six shipped corners (the kit ships no Magic layout of its cells,
so no extracted cross-check), and with `-compare 1` the two kits side by side: the critical charge
of INV001 of the x1 Load1 chain (spec `qcrit_length`, 32 stages) and each drawn cell's
cell_rise - cell_fall (`reports/sg13g2.md`, every figure in `reports/figures.tsv`, written there by the script beside the main job's). What is left of the
study on this kit stands in `UNMET.md`, row 12.

## Kit cross-check

The study characterises six of the kit's own cells (`sky130_fd_sc_hd__inv_1`, `inv_2`,
`inv_4`, `buf_1`, `nand2_1`, `nor2_1`) at `tt_025C_1v80`, `ss_n40C_1v60` and `ff_n40C_1v95` (supply,
temperature and process from the corner's name; the Liberty header from that corner's own
shipped file), from the kit's plain netlist and from Magic's extraction of their layout, with
the client's model library (`combined`, gated) and the kit's per-corner one (`percorner`,
reported beside it), and compares each with the kit's shipped Liberty of that corner
(`reports/kit.md`; `cibra kitcheck` runs one). Figures:
`kit_median.<plain|extracted>.<models>.<cell>.<corner>.<table>` (the signed median of the
relative error, + ours slower), `kit_median_abs...` (the median of its magnitude; both are
gated at 10 % extracted, 25 % plain), `kit_pin_error...`, and
`kit_drive.<models>.<nfet|pfet>.<corner>.<stress|nostress>.idsat` (uA, |Vgs| = |Vds| = VDD)
for the two transistors of the extracted inv_1.

The same cross-check runs at the kit's corners at reduced supply (`kits/sky130A.tcl` stdcells
crosscheck reduced: `ss_n40C_1v28`, `ss_n40C_1v35`, `ss_n40C_1v40`, `ss_n40C_1v44`,
`ff_n40C_1v56`, `ff_n40C_1v65`, `ff_n40C_1v76`), the only external reference for the supplies
below the nominal one: the same cells, netlists and libraries, the same figures and gate, each
Liberty read by OpenSTA and Yosys, and the drive of inv_1's transistors at each. `reports/kit.md`
gives per corner and netlist the worst table of each type with the client's library beside the
same cell's with the per-corner one, the share of the miss the model libraries explain, and
what it means for a Liberty made with the client's models at that supply. CI (`cibra study
-corners sample`) runs the kit's crosscheck sample: `ss_n40C_1v28` (the lowest supply the kit
ships, the farthest from the three corners above), inv_1, extracted, the client's library.

- **Extraction with stress.** The sky130 models apply their layout-stress (LOD) terms only
  where a device card carries `sa` and `sb`; Magic writes neither. For every transistor finger
  Cibra measures them from the `.mag` (`lib/kit/layout.tcl`): the gate found at the point Magic's
  `.ext` gives, the diffusion (the kit's diffusion, contact and gate layers, `kits/sky130A.tcl`
  `magic od`) followed along the channel to its ends, across the other gates of a stack or a
  multi-finger device, with BSIM4's rule for diffusion whose ends vary across the width. Cards
  are matched to fingers by model, gate net, W, L and each source/drain net with its area and
  perimeter (stacked NAND2/NOR2 devices so by position); cards alike in all of these are
  interchangeable. `sa`/`sb` are written in um, as ngspice applies the library's
  `.option scale` to them (measured: written in metres the inv_1 pfet gives 256 uA, in um
  155 uA).
- **Comparison points.** The shipped table's own index points that lie inside our grid (our
  table interpolated there, bilinear as OpenSTA; `reports/kit.md` lists them per comparison).
  A point where the shipped value is not positive (a delay that a slow input and a light load
  make negative) has no relative error and is left out, listed in the report. Nothing is
  fitted to the shipped tables.

## Reduced supply

The study sweeps the drawn cells at tt and 25 C from the nominal 1.8 V down to the kit's
lowest rated supply (0.3 V) in steps of 0.05 V (spec `supply_step`: 31 supplies, a count), one
ngspice session per cell (`lib/liberty/supply.tcl`): at each supply the DC points (leakage,
the weakest drive current, the output levels), every input's transfer curve with the other
inputs at each setting that lets it steer the output (the DC noise margins NMH = VOH - VIH,
NML = VIL - VOL at the unit-gain points, spec `noise_margin`, `lib/liberty/margin.tcl`), and
per arc the delay at the middle of the cell's nominal grid (spec `supply_point`) and at the
smallest load of its grid at that supply with its smallest and largest input_net_transition.
Figures `sweep.<cell>.<supply>.<delay|margin|leakage>` (the worst arc edge; the worst margin
over VDD; the mean leakage), plotted in `reports/supply_delay.png`, `supply_margin.png` and
`supply_leakage.png`, summed up in `reports/supply.md`.

The lower supplies (`supply.chosen.<n>`, spec `supply_delay_ratios`, `supply_margin_min`,
`supply_timing`): the highest swept supply at which the set's worst slowdown is at least 2, and
at least 4, times its nominal value, and the lowest swept supply down to which every cell works
(DC noise margin at least 10 % of VDD) and every arc's delay at its grid's smallest load grows
with input_net_transition (below it a delay crosses zero inside the grid, where the
statement's 5 % or 2 ps has no meaning). Each gets the set's Liberty, named as the kit names
corners (`liberty/cibra_tt_025C_1v25.lib` ...), its header (operating conditions, nom_voltage,
voltage_map) at that supply, each cell's grid stretched with its drive there (spec
`supply_grid`, `supply_grid_points`: max_transition follows the time the weakest drive takes
to swing a load, the loads stay the nominal ones, 11 x 11 points), and is signed off as the
nominal one (`supply.<corner>.verify.*`, `supply.<corner>.sta.*`, `supply.<corner>.yosys.*`:
every entry against transistor runs, OpenSTA's and Yosys's read with no warning, the adder
mapped and timed). A request at a supply where a cell's measured noise margin is under 10 % of
VDD (below the lowest working supply) is refused: `LOWSUPPLY: cibra_inv_1 at tt_025C_0v35 works
no more: its DC noise margin is ...`, exit 2. CI (`tests/study.test`) signs off the lowest
chosen supply only (`cibra study -supplies lowest`, the one farthest from nominal) and plants the
faults on its Liberty (`tests/supply.test`); the full study signs off each.

At each lower supply signed off the study runs the SET study again (`lib/study/supplyset.tcl`):
k refitted there on the same stage kinds as at nominal (`lib/set/kinject.tcl`), then the
x1 chains of the list (`tests/cases/chains_supply.txt`) with that k, every chain's sessions at
every supply side by side: the
critical charges of INV001, an odd and an even node further down and the one propagated to
INV250, each checked by fresh decks at Q x 1.02 and x 0.98; the widths at every node, the Load3
width table and the direction table; the models scored with that supply's k. Figures as at
nominal with the supply in the name (`chain.<kind>.<size>.in<i>.<v>.*`, e.g.
`chain.load3.x1.in0.0v55.qcrit.INV001.q`; `k.sky130A.tt_025C_<v>.*`), the tables at the end
of `reports/set.md`, the critical charge and k against the supply in `reports/supply_qcrit.png`
and `reports/supply_k.png`. The study's times that follow the gates' speed (the largest time
step, the tp ramp, a window's allowance per stage and its margin, the time a struck node is
watched, the injected pulses' width and settling) are stretched at each corner by its time
scale, the FO1 tp of the chain's cells there over the default corner's, measured in one short
session per cell (`lib/set/timescale.tcl`); the strike's own times never move.
Measured (tt, 25 C, the x1 chains): k is 1.25 at 1.80 V, 1.30 at 1.25 V, 1.36 at 1.00 V and
1.44 at 0.55 V (each the median of 34 threshold points). The critical charge at INV001 falls
from 53 to 86 fC at 1.80 V to 18 to 33 fC at 1.25 V, 7 to 14 fC at 1.00 V and 0.41 to 0.98 fC at
0.55 V. The time scale is 2.2 at 1.25 V, 5 at 1.00 V and about 1400 at 0.55 V, where a stage
takes 24 to 70 ns and a 360 ps strike's pulse is 1.7 to 64 ns wide at INV001. There the Load3
chain's direction turns over: its fanout-3 stage's tpHL (68 ns) far exceeds its tpLH (39 ns),
so with the input at 0 every pulse dies within three stages, and with the input at 1 it grows
28-fold by INV250 (a propagated critical charge of 2.4 fC); at 1.25 and 1.00 V the Load3 chain
with the input at 1 carries no strike up to 1750 fC to INV250. The region-2 gate from the third
stage on holds at 1.25 and 1.00 V (worst 0.22 of the limit); what misses is in `UNMET.md` (row 7b).
CI runs the lowest supply on its sample chain (the x1 Load3) with the input at 0 only
(`-supplies lowest`).

## Process and temperature

The set's Liberty is also written at the PVT corners (spec `pvt_process`): the slow and fast
process at the statement's -40 and 125 C, at the nominal 1.8 V (`liberty/cibra_ss_n40C_1v80.lib`,
`cibra_ss_125C_1v80.lib`, `cibra_ff_n40C_1v80.lib`, `cibra_ff_125C_1v80.lib`), each cell's grid by
the nominal rule from its own drive there, each signed off as the lower supplies' are
(`pvt.<corner>.verify.*`, `pvt.<corner>.sta.*`, `pvt.<corner>.yosys.*`: every entry against
transistor runs, OpenSTA's and Yosys's read with no warning, the adder mapped and timed;
`reports/pvt.md`). CI signs off the committed `liberty/cibra_ff_125C_1v80.lib` afresh (spec
`pvt_sample`: the farthest from 25 C and the leakiest) and plants faults on it (`tests/pvt.test`,
among them a cell characterised at -40 C); `cibra study -corners sample` characterises no PVT
corner, the full study all four.

## Strike and its sign convention

The strike is the double exponential I(t) = I0 (e^-t/τβ − e^-t/τα) for t ≥ td, with τα = 10 ps
and τβ = 360, 560 or 2000 ps (the document's pairs: the x1, x2 and x6 chains), so its charge is
Q = I0 (τβ − τα). The
statement writes I0(e^-t/τα − e^-t/τβ), which is negative for τα < τβ; Cibra keeps I0 positive
and sets the direction from the struck node's rest level instead:

- a positive I0 draws charge **out of a node that rests high**, pulling it toward 0 V (the
  1→0→1 transient of a struck NMOS drain);
- a positive I0 pushes charge **into a node that rests low**, pulling it toward VDD (the 0→1→0
  transient of a struck PMOS drain).

I0 is held in amperes inside Cibra and read from and written to the user in µA through one
conversion. ngspice's XSPICE `seegen` source, driven with the same I0, τα, τβ, checks the
hand-made source.

## Chains

A chain is a list of stages (`lib/set/chain.tcl`): per stage its cell, the node it drives (INV001
is the output of the first stage ... INV250, named as the first document names them) and that
node's extra loads; a NAND2 or NOR2 stage has its side input tied to the level that sensitises
it (high, low). Load1: fanout 1 everywhere; Load3: odd nodes drive three cells (the two extra
drive nothing); unbalanced Load1: odd stages the 1.2x inverter. The last node is loaded like
every node. A 250-stage chain is simulated in windows of 24 stages (6 more after each, so its
last node sees the chain's load) inside one ngspice session: each window is driven by the
waveform recorded in the one before and runs only while the pulse crosses it, so a study's
cost grows linearly with the length (`lib/set/window.tcl`, `reports/bench_chain.md`); a test proves
the windows equal to the full-chain transient within 0.1 ps per node on 64 stages.

## Monte Carlo on critical charge

The statement's "ngspice's built-in Monte Carlo with a fixed seed and 50 samples on critical
charge" (`lib/set/montecarlo.tcl`, the study's step in `lib/study/montecarlo.tcl`, its report
`reports/montecarlo.md` with a histogram per kind, `reports/mc_process.png` and
`mc_mismatch.png`). For each cell of the chain list (x1, x2, x6), one ngspice session per
variation kind, process variation alone and mismatch alone (the kit's Monte Carlo sections of
the client's library, `kits/sky130A.tcl` models montecarlo: `mc` and `tt_mm`), 50 samples
(spec `mc_samples`): the control script sets the kind's fixed seed (`setseed`, spec `mc_seed`)
and draws each sample by `mc_source`; ngspice draws once more when it parses the deck, before
any control line can set a seed, and that draw is never used. Per sample the critical charge of
INV001 of the cell's Load1 chain with the input at 0 and at 1 (both chains in the same
transients), by bisection on I0 from 0.5 to 2 times the nominal (spec `mc_bracket`, both ends
checked per sample) to spec `bisect_bound`, the nominal's convergence check; 2-stage chains
(spec `mc_stages`: they give the 250-stage study's nominal charge to its printed digits). A
second session per cell and kind measures tpLH/tpHL of the Load1 stage and of the Load3 odd
and even stages with the same seed, and from them the Load3 stage pair's dtp, whose sign is the
first document's direction. Samples 1, 11, 21, 31 and 41 (spec `mc_fresh_step`) are drawn
again in fresh batch decks (the same deck and seed, as many `mc_source`), which must upset at
Q x 1.02 and must not at Q x 0.98. Figures: `mc.<process|mismatch>.load1.<size>.in<0|1>.qcrit.
<mean|sigma|min|max|p02>` (fC; p02 the charge all samples but one in fifty exceed, the lowest of
50), `mc.<kind>.<cell>.<tplh|tphl>.<mean|sigma>`, `mc.<kind>.load3.<size>.pair_dtp.*` (ps),
the gated fresh-deck counts `...qcrit.batch_no_upset_at_q_x1.02` and `batch_upsets_at_q_x0.98`
(0), and `mc.nominal.*` beside them. CI runs the x1 cell of `chains_ci.txt` at 10 samples
(`cibra study -samples 10`), its figures named as the full study's.

## The three-bit adder

`tests/cases/cibra_adder3.sp` is the first document's three-bit ripple adder drawn from the
project's x1 INV, NAND2 and NOR2 (40 cells; `lib/set/adder.tcl` reads it and builds its deck,
`decks/adder.sp`). The document's Fig. 3 is missing from its text, so the netlist is derived
from Table 7: with (a0a1a2 b0b1b2 Cin) = (010 100 1) a SET at node `inv1` (bit 0's propagate)
travels inv1, nand1, inv2, nor1, inv3, nand2, nor2, inv4, nand3 and s2, the internal nodes named
so; the netlist's header gives the decomposition and each side input's level. Table 7's widths
show its s2 gate does not invert (nand3 and s2 both rest at 1): here it is the sum's XOR, two
NAND2 (node sc2 between). `tests/adder.test` proves it adds (all 128 input vectors at DC in one
ngspice session) and that those inputs sensitise every gate of the path.

## Deviations from the documents

- NMOS W = 0.42, 0.84 and 2.52 um for the x1, x2 and x6 inverters: the first document's 0.3,
  0.6 and 1.8 um in the same ratios, from the kit's minimum for `sky130_fd_pr__nfet_01v8`
  (0.3 um does not exist in sky130_fd_pr). PMOS W = 2 x NMOS, L = 0.15 um (the document:
  0.25 um bulk at 1.8 V). The 1.8 V devices are used at the kit's 1.8 V.
- The NAND2 and NOR2 are sized by measured drive, not by the textbook 2x stack: their series
  stacks (NAND2 NMOS 0.68 um, NOR2 PMOS 1.83 um) carry the x1 inverter's current within 0.5 %
  (`spec/spec.tcl`, `reports/cells.md`).
- The grid of the Liberty tables is 7 x 7 like the kit's, input_net_transition 0.01 to 0.5 ns;
  each cell's total_output_net_capacitance spans a factor 100 up to the load its own weakest
  drive current swings through VDD in 0.5 ns (0.044 pF for the x1 inverter, 0.27 pF for the
  x6). With the kit's 1.5 ns and 0.18 pF, bilinear interpolation of the x1 inverter's
  cell_rise/cell_fall missed the 5 % or 2 ps gate by up to 5.5 % between index values
  (measured; see `spec/spec.tcl`).
- Strikes of a chain study are factors (1.02 to 3) on each chain's own critical I0 at INV001,
  not the document's 190, 380 and 890 uA: those are not near sky130's critical values.
- k, the four-region model's filtering constant, is neither the document's 1.1 (a starting
  value only) nor fitted on strikes: each corner gets its own from threshold points
  (`lib/set/kinject.tcl`): at every stage kind of the chain list (and the adder's cells) a pulse
  with the chain's own edges is injected at the stage's input, both polarities, and bisected on
  width to the narrowest that still swings the next node past VDD/2; k is the median of
  w_min / tp (section IV's tp), refused outside 0.5 to 3 (spec k_band), each w_min checked by a
  fresh deck at x1.02 and x0.98. No strike fits k, so every strike is scored; `reports/set.md`
  opens with the points.
- The unbalanced chains of the x2 and x6 inverters use `cibra_inv_2p4` and `cibra_inv_7p2`,
  1.2 times those inverters, as `cibra_inv_1p2` is to the x1 (chain cells only, not in the
  Liberty set).
- Temperatures are the kit's corner names' (`tt_025C_1v80`: 25 °C); ngspice's default 27 °C is
  never used.
- Yosys's ABC maps with its classic mapper (`map`) only where a library has no buffer: its
  default `&nf` stops on such a library (Yosys 0.69, "ABC failed with status B"). Every Liberty
  Cibra writes holds a buffer (`cibra_buf_1`, the kit cross-check's `buf_1`), so the default
  `synth; abc -liberty LIB` maps onto each of them.
- A cell's `area` is not drawn: it follows the rule of `spec/spec.tcl` area_rule (the kit's
  site times the gate columns of the netlist's fingers plus one, at least the kit's narrowest
  cell), which gives eleven of the kit's own cells their shipped and layout area exactly. The
  NAND2 and NOR2 take 5 sites where the kit's take 3: their 0.68 um NMOS and 1.83 um PMOS
  stacks (sized by drive) are wider than the kit's row holds in one finger.
- An input pin's `internal_power` carries a `when`, the state in which it switches without the
  output; an edge that switches the output is wholly in the output's tables. The kit's input
  pins have none, so a tool adds them on every input edge, and its output tables are lower by
  them (nand2_1's fall_power at its smallest point is +2.2 fJ shipped, -1.8 fJ from the kit's
  own netlist by our definition, its input A's rise_power -3.9 fJ shipped).
- All packages named by the statement are served here: Tcl 8.6 and tcllib from Debian,
  ngspice 45, OpenSTA, Yosys and Magic from the machine image; gnuplot (Debian `gnuplot-nox`)
  draws the kit report's plot.

## The flip-flop

`tests/cases/cibra_dff_1.sp` is a positive-edge static master-slave D flip-flop drawn by the
project in the topology of the kit's `sky130_fd_sc_hd__dfxtp_1` (clock buffered twice, D
inverted, transmission-gate master and slave, each latch kept by a clocked inverter that is off
while it is transparent, Q the output inverter), every transistor `cibra_inv_1`'s (spec
`dff_stages`). A cell with the kit's clock pin (`kits/sky130A.tcl` pins clocks) is characterised
as a flip-flop (`lib/liberty/seq.tcl`, control pieces `lib/core/seqcontrol.tcl`) in two ngspice
sessions: the states (each of the 8 {CLK D Q} held 100 us, its leakage the supply's mean current
under Gear's rule, spec `dff_leak_hold`; Q's drive, forced to the opposite rail) and one sweep:
Q's `rising_edge` arc (cell_rise, cell_fall, rise_transition, fall_transition over CLK's
input_net_transition x Q's load, the grid of the combinational cells), the pins' capacitance,
D's `setup_rising` and `hold_rising` (rise_ and fall_constraint over CLK's x D's transition,
7 x 7, spec `dff_constraint_points`) and CLK's `min_pulse_width` (high: rise_constraint, low:
fall_constraint), each point a bisection inside the session on the data-to-clock time (or the
pulse width) with the clock-to-Q push-out criterion (10 %, spec `dff_pushout`), its bracket's
ends checked and its halvings a count (spec `dff_bisect_step`, `dff_bracket`). A hold keeps its
sign. The Liberty (`liberty/cibra_dff_tt_025C_1v80.lib`) carries `ff ("IQ", "IQN") {
next_state : "D"; clocked_on : "CLK"; }`, `clock : "true"` on CLK and Q's function `IQ`.
`cibra verify` re-simulates every entry of a cell with an ff group (`lib/liberty/seqverify.tcl`):
clock-to-Q at points between the index values (5 % or 2 ps), each setup and hold table by fresh
bisections at points between its index values (2 ps), min_pulse_width (5 % or 2 ps), the pins'
capacitance and leakage per state at ramps the characterisation did not use, and the ff's
function from Q's level after each run; a table is run as its own names say, so setup and hold
swapped, rise and fall swapped, `rising_edge` written `falling_edge` or `next_state` written
`!D` fail by value (`tests/dff.test`).

The study's flip-flop step (`lib/study/dff.tcl`; `cibra study -flipflop no` leaves it out, as
CI's sample does: its sweep is minutes of bisections, and `tests/dff.test` verifies the
committed Liberty) writes that Liberty, verifies it (`dff.clk_to_q.<rise|fall>`,
`dff.setup.<rise|fall>`, `dff.hold.<rise|fall>`, `dff.min_pulse_width.<high|low>`: the worst
error against its limit), signs it off on the registered adder `tests/cases/adder3_reg.v`
(Yosys `dfflibmap` onto it and `abc` onto the cell set's Liberty; OpenSTA's worst setup and hold
slack at spec `dff_clock_period`; the path from cin's register through the carry of all three
bits to s[2]'s register, the other input registers at the SET study's levels, in OpenSTA
against transistor level, `lib/signoff/regpath.tcl`, gate 10 %), and characterises the kit's
own `sky130_fd_sc_hd__dfxtp_1` from its plain netlist with the same code against its shipped
tables (`kit.dfxtp_1.<table>.median`, `lib/kit/seqcompare.tcl`, gate 25 %; a hold's error
relative to the magnitude of the kit's value). The flip-flop stays out of the cell set's
Liberty: the supply sweep's DC points, noise margins and grids are the combinational cells',
and each lower supply would add a sweep of bisections.

### The flip-flop at the adder's output: critical charges and the latching window

The study's latching step (`lib/study/latch.tcl`, runs `lib/set/latch.tcl` on the deck
`decks/latch.sp`, judged and reported by `lib/set/latchreport.tcl`; `reports/latch.md`) answers
which of the adder's transients the register at its output captures, and how much charge
upsets the register itself. Q carries the load of the flip-flop's constraint tables (the
Liberty's smallest total_output_net_capacitance).

- **Critical charge of the storage nodes** (`dff.qcrit.<master|slave>.<0|1>`, the state the
  value Q holds; with the flip-flop step): the node that holds the state in each clock phase,
  the master's m with CLK high and the slave's s with CLK low, struck by the SET study's
  strike (tau_alpha 10 ps, tau_beta spec `tau_beta_1`; its direction by the node's rest
  level: m rests at !Q, s at Q) at dff_rest after the last clock edge. An upset is Q ending
  past VDD/2 from the state held, 5 tau_beta after the strike (spec `dff_upset_tb`: a
  transient at Q that the keeper pulls back leaves the register's value). One session per node
  and state, a bisection on I0 (`cibra::rounds::bisect`, halvings counted from spec
  `bisect_bound`), its bracket's ends checked; each charge checked by fresh single-point decks
  at Q x 1.02 (must upset) and x 0.98 (must not), as the chain study's (`.bracket_width`,
  `.batch_upsets_at_q_x1.02`, `.batch_upsets_at_q_x0.98`, gated). At tt_025C_1v80: master
  31.6 fC holding 0 and 47.9 fC holding 1, slave 47.2 fC holding 0 and 31.4 fC holding 1
  (the node resting high, whose strike is an NMOS drain's, is the weaker, as on the chains).
- **The latching window** (`latch.window.<010|101>.<w>ps.<simulated|model_tight|model_loose>`):
  CLK of period spec `dff_clock_period` (2 ns, the registered adder's) and transition
  `sdc_input_transition`; a pulse of width w at D (50 % to 50 %, edges of spec `latch_slew`),
  resting low (010) or high (101); its arrival moved over one period in spec `latch_steps`
  (100) steps, one transient each inside one session per polarity and width, and the
  fraction of arrivals that flip Q (crossing VDD/2 at any time after the sweep starts) set
  beside the tight term max(0, w - (t_setup + t_hold)) / T and the loose (w + t_setup +
  t_hold) / T (each at most 1), t_setup and t_hold read from the flip-flop's Liberty by the
  one Liberty reader, bilinear, at the clock's and the pulse's transitions (010: setup_rising
  rise_constraint and hold_rising fall_constraint; 101: the other two). Widths, spec
  `latch_widths`: 50 ps to 1.5 ns across the adder's output SET widths, and two planted ones
  that check the simulated fraction itself (gated): 1 ps, whose pulse peaks within
  logic_margin of VDD/2, must latch at no arrival, 2.2 ns, over the period, at every arrival.
  Each term's worst error over the other widths, `latch.window.<pol>.model_<tight|loose>.worst_err`,
  is reported, not gated (the statement gates no latching figure). The tight term holds:
  within 0.025 of the simulated fraction at every width (0.018 for 010, whose setup plus hold
  is 56.3 ps; for 101 it is -0.1 ps and both terms coincide), the loose one misses 010 by up
  to 0.053; the simulated fraction of 010 lies a step or two over the tight term, as Q still
  flips at arrivals the Liberty's 10 % push-out criterion counts as violations, and a 50 ps
  pulse latches at no arrival of either polarity.
- **The adder's outputs** (`latch.adder.<output>.probability`, `.pulses`): the widths the
  adder study's strikes at inv1 leave at each output (every vector, every strike that reaches
  it), taken from the SET step's result in the run, each of its output's polarity under that
  vector, latched with the simulated fraction at its width (linear between the swept widths);
  the probability is their mean: 0.213 at s0, 0.212 at s1, 0.226 at s2 (26 of the 40 strikes
  of the five vectors reach each, 153 to 717 ps wide; none reaches cout).

CI (`tests/study.test`) runs the step with `-flipflop no -latch sample`: the window at the two
planted widths, both polarities (spec `latch_widths_sample`, about 70 s of ngspice), the
adder's outputs from the CI adder, no storage-node bisection (a flip-flop figure, `dff.*`);
`tests/latch.test` bisects the slave holding 1 and runs its fresh decks, and at half its I0
the same decks fail.

## Layout of the tree

- `cibra` the command; `lib/` one namespace per concern, one file each, in folders by layer
  (`lib/cibra.tcl` loads them in order):
  - `core/` the error reporter, flags, the commands (each declared once), the spec, the
    gate (the one tolerance check), deck templates and netlists, the control-script
    generator, the ngspice runner, the measurement parser, the figures, the unmet list;
  - `kit/` kit facts and corners, Magic layouts as geometry, extraction, stress terms, the
    kit cross-check, the drive figures, the kit report;
  - `liberty/` the Liberty reader and writer, the area rule, Boolean functions (Liberty's
    function grammar, truth tables, `when` states), characterisation, verify, and the
    flip-flop's characterisation and verify;
  - `set/` the strike and I0's unit, chains, a corner's time scale (the study's times
    stretched at a slower corner), windows, the rounds of a chain study
    (bisection, widths), the four-region model, k of a corner from pulses injected at each
    stage kind (bisected on width to the filtering threshold), the models on a chain, the
    seegen check, the chain report, the Monte Carlo on critical charge and tp and its
    report, the flip-flop's storage nodes and latching window and their report, the `chain`
    and `qcrit` commands;
  - `signoff/` tool runs, OpenSTA and the SDC, Yosys, structural Verilog, a path and its
    power at transistor level against OpenSTA, a registered design's register-to-register
    path and its slack;
  - `study/` the main job: the command and its run, its steps (each returns its figure
    rows and results; the lower supplies', their SET study's, the PVT corners', the
    flip-flop's and the Monte Carlo's in files of their own), its
    reports (made from those).
- `kits/` one data file per process kit; `spec/spec.tcl` every number of the statement the
  code uses, with the client's sentence, and every fixed choice with its reason.
- `decks/*.sp` deck templates filled with `string map`; `scripts/` OpenSTA, Yosys and Magic
  scripts, the benchmarks and the second kit's script, and `producers.tcl`, the figure prefixes
  these write into `reports/figures.tsv` beside the main job's.
- `tests/` tcltest files; `tests/cases/` inputs the project writes itself (the drawn cells and
  their list `cells.txt`, the chain lists `chains.txt`, `chains_ci.txt` and `chains_supply.txt`
  (the lower supplies'), small Verilog
  designs).
- `liberty/` small Liberty samples; `reports/` `figures.tsv` and the reports made from it;
  `unmet.tsv` the unmet list as data and `UNMET.md` the page the study writes from it. Run folders go under `runs/` (or `$CIBRA_RUNS`), never committed: one per ngspice session, a cache keyed by its deck, control, model library and count limit (every analysis stops after spec `run_points_max` time points: RUNFAIL). An output is reused only whole, holding the sentinel and matching the digest written when its run ended; two commands may share one folder at once, and an interrupted command leaves no ngspice behind (they get the parent-death signal) and nothing a rerun reuses.
