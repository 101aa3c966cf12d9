# kits/ihp-sg13g2.tcl -- the facts of the IHP SG13G2 kit that Cibra uses, as
# data, in the keys of kits/sky130A.tcl (read there what each key is for).
# Paths are relative to $PDK_ROOT/ihp-sg13g2.  Read by
# cibra::spec::readdict: comment lines are dropped, the rest is one Tcl dict.

name ihp-sg13g2

# Not the default kit: commands take it with -kit ihp-sg13g2.
default 0

# The low-voltage devices (sg13_lv_nmos, sg13_lv_pmos: PSP 103.6, loaded
# through OSDI) of the kit's corner library.  The kit's corner names carry
# typ, slow or fast; their sections are the library's mos_tt, mos_ss and
# mos_ff.  ngspice loads the OSDI modules from the kit's .spiceinit, which
# the runner copies into every run folder of a deck that loads this library
# (spiceinit file); the .spiceinit reads PDK_ROOT and PDK from the
# environment (its osdi lines and sourcepath), so each run gets env too
# (PDK_ROOT is the kit root the project reads, cibra::kit::pdkroot).  The
# library has no Monte Carlo sections the study reads yet.
models {
    default lv
    libraries {
        lv {library libs.tech/ngspice/models/cornerMOSlv.lib sections {typ mos_tt slow mos_ss fast mos_ff}}
    }
    spiceinit {file libs.tech/ngspice/.spiceinit env {PDK ihp-sg13g2}}
    montecarlo {}
}

# Instance w/l of the kit's netlist are in metres with SPICE suffixes
# (w=740.00n l=130.00n): no .option scale.
length_unit 1

# The nominal supply of the low-voltage devices: the kit's typical Liberty
# is typ_1p20V_25C (nom_voltage 1.2).
vdd_nominal 1.2

# Whether the models carry gate current that the inputs' sources supply:
# yes.  Measured on the drawn x1 inverter at typ_1p20V_25C with its input
# at 0 V: 6.60 pA from VDD, 2.92 pA into VSS, the other 3.68 pA out through
# the input; so the leakage's check takes the supply's current as the
# ground's less the inputs' (each measured in the DC session).
gate_current 1

# Pin names and their roles.  The kit's cells have a power and a ground pin
# and no well bias pins (the devices' bulks are on VDD and VSS inside each
# cell), so pins names no nwell or pwell.
pins {
    power VDD
    ground VSS
    outputs {Y X Q Q_N}
}

# Corner names as the kit's Liberty files name them: PROCESS_SUPPLY_TEMPC,
# e.g. typ_1p20V_25C, fast_1p32V_m40C (m before a temperature below 0 C).
# Bounds: temperature -40 to 125 C (the statement's; the kit's own corners
# span the same), supply 0.3 to 1.65 V: 1.65 V is the highest supply of the
# kit's own corners (fast_1p65V_m40C, the 1.5 V corner plus 10 %;
# cornerMOSlv.lib gives the lv devices a maximum drain-source voltage of
# 1.5 V); below 0.3 V no corner is accepted, as in sky130A.
corners {
    pattern {^(typ|slow|fast)_([0-9]+)p([0-9]+)V_(m?)([0-9]+)C$}
    fields {process vint vfrac neg temp}
    negative m
    describe "PROCESS_SUPPLY_TEMPC with process typ, slow or fast (e.g. typ_1p20V_25C, fast_1p32V_m40C)"
    default typ_1p20V_25C
    temp {-40 125}
    vdd {0.3 1.65}
    # How a corner is named from its parts (cibra::kit::cornername): the
    # supply as volts, p and hundredths of a volt and V; the temperature as
    # written, or m and its magnitude below 0 C; in the order process,
    # supply, temperature.
    name {temp {%dC m%dC} vdd %dp%02dV join _ order {process vdd temp}}
}

# The shipped standard-cell Liberty of a corner: read for its header and to
# compare with, never copied from.
liberty {
    shipped libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_@CORNER@.lib
    header_corner typ_1p20V_25C
}

# The kit's standard cells: their SPICE netlist (84 cells, pins VDD and VSS,
# devices with ad/as/pd/ps) and the cross-check from the plain netlist at
# every corner the kit ships a Liberty for (the kit ships no Magic layout of
# its cells: layout is empty and the extracted cross-check is not run).
stdcells {
    netlist libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    layout {}
    crosscheck {
        cells {sg13g2_inv_1 sg13g2_inv_2 sg13g2_nand2_1 sg13g2_nor2_1}
        corners {typ_1p20V_25C typ_1p50V_25C slow_1p08V_125C slow_1p35V_125C fast_1p32V_m40C fast_1p65V_m40C}
        drive sg13g2_inv_1
    }
}

# The standard-cell row, for a drawn cell's area (spec area_rule): the
# placement site CoreSite of the kit's LEF (0.48 x 3.78 um), the widest
# single finger of its inv_1 (nmos 0.74 um, pmos 1.12 um; inv_2 folds its
# devices into two such fingers), and the narrowest logic cell in sites
# (inv_1: 1.44 um, 3 sites).
area {
    site {0.48 3.78}
    finger {n 0.74 p 1.12}
    min_sites 3
}

# No Magic cross-check on this kit (stdcells layout is empty).
magic {}

# Device minima in um: W 0.15 um (the wmin=0.15e-6 of both subcircuits in
# sg13g2_moslv_mod.lib, "w/ng, >=0.15u" in its drawing, and the kit's DRC
# rule Act.a, Activ width 0.15 um), L 0.13 um (every device of the kit's
# standard cells is drawn at l=130n, the kit's shortest low-voltage gate).
devices {
    sg13_lv_nmos {wmin 0.15 lmin 0.13 type n}
    sg13_lv_pmos {wmin 0.15 lmin 0.13 type p}
}
