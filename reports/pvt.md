# Process and temperature: the set's Liberty at the PVT corners

The drawn cells' Liberty at each PVT corner (spec pvt_process: the slow and fast process at the statement's -40 and 125 C, at the nominal supply; the nominal grid rule, the loads from each cell's own drive there), signed off as the lower supplies' are: every entry against transistor runs between the index values (pvt.CORNER.verify.* and pvt.CORNER.internal_power.* in reports/figures.tsv; gate 5 % or 2 ps, internal power 5 % or 2 fJ, capacitance and leakage 5 %), OpenSTA's and Yosys's read with no warning, the adder mapped by Yosys and timed in OpenSTA (below).

| figure | value | unit | limit | verdict |
|---|---|---|---|---|
| pvt.ff_125C_1v80.power.cibra_ff_125C_1v80.adder3.internal | 2018.1 | nW | - | REPORTED |
| pvt.ff_125C_1v80.power.cibra_ff_125C_1v80.adder3.leakage | 5258 | nW | - | REPORTED |
| pvt.ff_125C_1v80.power.cibra_ff_125C_1v80.adder3.switching | 4164.03 | nW | - | REPORTED |
| pvt.ff_125C_1v80.power.cibra_ff_125C_1v80.adder3.total | 11440.1 | nW | - | REPORTED |
| pvt.ff_125C_1v80.sta.cibra_ff_125C_1v80.adder3.worst_arrival | 461.445 | ps | - | REPORTED |
| pvt.ff_125C_1v80.sta.read_liberty.cibra_ff_125C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ff_125C_1v80.yosys.cibra_ff_125C_1v80.adder3.cells | 38 | count | - | REPORTED |
| pvt.ff_125C_1v80.yosys.cibra_ff_125C_1v80.adder3.foreign_cells | 0 | count | 0 | PASS |
| pvt.ff_125C_1v80.yosys.read_liberty.cibra_ff_125C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ff_n40C_1v80.power.cibra_ff_n40C_1v80.adder3.internal | 1527.88 | nW | - | REPORTED |
| pvt.ff_n40C_1v80.power.cibra_ff_n40C_1v80.adder3.leakage | 1.08865 | nW | - | REPORTED |
| pvt.ff_n40C_1v80.power.cibra_ff_n40C_1v80.adder3.switching | 3960.42 | nW | - | REPORTED |
| pvt.ff_n40C_1v80.power.cibra_ff_n40C_1v80.adder3.total | 5489.39 | nW | - | REPORTED |
| pvt.ff_n40C_1v80.sta.cibra_ff_n40C_1v80.adder3.worst_arrival | 450.624 | ps | - | REPORTED |
| pvt.ff_n40C_1v80.sta.read_liberty.cibra_ff_n40C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ff_n40C_1v80.yosys.cibra_ff_n40C_1v80.adder3.cells | 38 | count | - | REPORTED |
| pvt.ff_n40C_1v80.yosys.cibra_ff_n40C_1v80.adder3.foreign_cells | 0 | count | 0 | PASS |
| pvt.ff_n40C_1v80.yosys.read_liberty.cibra_ff_n40C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ss_125C_1v80.power.cibra_ss_125C_1v80.adder3.internal | 1771.66 | nW | - | REPORTED |
| pvt.ss_125C_1v80.power.cibra_ss_125C_1v80.adder3.leakage | 216.546 | nW | - | REPORTED |
| pvt.ss_125C_1v80.power.cibra_ss_125C_1v80.adder3.switching | 4027.93 | nW | - | REPORTED |
| pvt.ss_125C_1v80.power.cibra_ss_125C_1v80.adder3.total | 6016.14 | nW | - | REPORTED |
| pvt.ss_125C_1v80.sta.cibra_ss_125C_1v80.adder3.worst_arrival | 665.637 | ps | - | REPORTED |
| pvt.ss_125C_1v80.sta.read_liberty.cibra_ss_125C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ss_125C_1v80.yosys.cibra_ss_125C_1v80.adder3.cells | 38 | count | - | REPORTED |
| pvt.ss_125C_1v80.yosys.cibra_ss_125C_1v80.adder3.foreign_cells | 0 | count | 0 | PASS |
| pvt.ss_125C_1v80.yosys.read_liberty.cibra_ss_125C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ss_n40C_1v80.power.cibra_ss_n40C_1v80.adder3.internal | 1511.4 | nW | - | REPORTED |
| pvt.ss_n40C_1v80.power.cibra_ss_n40C_1v80.adder3.leakage | 0.0395797 | nW | - | REPORTED |
| pvt.ss_n40C_1v80.power.cibra_ss_n40C_1v80.adder3.switching | 3815.12 | nW | - | REPORTED |
| pvt.ss_n40C_1v80.power.cibra_ss_n40C_1v80.adder3.total | 5326.56 | nW | - | REPORTED |
| pvt.ss_n40C_1v80.sta.cibra_ss_n40C_1v80.adder3.worst_arrival | 622.08 | ps | - | REPORTED |
| pvt.ss_n40C_1v80.sta.read_liberty.cibra_ss_n40C_1v80.warnings | 0 | count | 0 | PASS |
| pvt.ss_n40C_1v80.yosys.cibra_ss_n40C_1v80.adder3.cells | 38 | count | - | REPORTED |
| pvt.ss_n40C_1v80.yosys.cibra_ss_n40C_1v80.adder3.foreign_cells | 0 | count | 0 | PASS |
| pvt.ss_n40C_1v80.yosys.read_liberty.cibra_ss_n40C_1v80.warnings | 0 | count | 0 | PASS |

Made from reports/figures.tsv by `./cibra study`.

- liberty/cibra_ss_n40C_1v80.lib: 110 verify figures, 0 out of tolerance.
- liberty/cibra_ss_125C_1v80.lib: 110 verify figures, 0 out of tolerance.
- liberty/cibra_ff_n40C_1v80.lib: 110 verify figures, 0 out of tolerance.
- liberty/cibra_ff_125C_1v80.lib: 110 verify figures, 0 out of tolerance.
