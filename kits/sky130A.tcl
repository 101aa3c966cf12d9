# kits/sky130A.tcl -- the facts of the SkyWater sky130A kit that Cibra uses,
# as data.  The engine under lib/ names no kit, device or pin: it reads them
# here (cibra::kit::get sky130A KEY ...).  Paths are relative to
# $PDK_ROOT/sky130A.  A second kit (ihp-sg13g2, next release) is a second
# file of the same keys.  Read by cibra::spec::readdict: comment lines are
# dropped, the rest is one Tcl dict.

name sky130A

# The kit a command uses when none is named.
default 1

# The model libraries a deck can load, the library section of each process
# letter of a corner name, and files ngspice must read first (none here;
# sg13g2 needs its .spiceinit for the OSDI models).  combined is the client's
# choice ("sky130_fd_pr 1.8 V devices through combined/sky130.lib.spice") and
# the default of every command; percorner is the kit's older per-corner
# library (libs.tech/ngspice), used only beside it in the kit cross-check: in
# the combined library the pfet_01v8_hvt corners move only its threshold (its
# mulu0/mulvsat lines are commented out), in the per-corner one its mobility
# and saturation velocity too.
models {
    default combined
    libraries {
        combined {library libs.tech/combined/sky130.lib.spice sections {tt tt ss ss ff ff sf sf fs fs}}
        percorner {library libs.tech/ngspice/sky130.lib.spice sections {tt tt ss ss ff ff sf sf fs fs}}
    }
    # ngspice needs no .spiceinit for these libraries (the key names a file
    # and its environment where a kit needs one: kits/ihp-sg13g2.tcl).
    spiceinit {}
    # Monte Carlo sections of a library, per process letter of a corner:
    # process variation alone (MC_PR_SWITCH=1) and mismatch alone
    # (MC_MM_SWITCH=1); the combined library draws them at typical process.
    montecarlo {
        combined {tt {process mc mismatch tt_mm}}
    }
}

# Instance w/l of a netlist are in um: the library sets .option scale=1.0u
# (continuous/models_global.spice).
length_unit 1e-6

# The nominal supply of the 1.8 V devices: the statement's sky130A
# "sky130_fd_pr 1.8 V devices" (spec vdd_nominal holds the same number;
# tests/kit.test checks they agree).
vdd_nominal 1.8

# Whether the models carry gate current that the inputs' sources supply:
# no (the leakage's check reads the ground's current alone).
gate_current 0

# Pin names and their roles.  Supplies: the primary power and ground pins and
# the wells' bias pins (tied to power and ground in every deck).  Outputs: the
# pin names the kit gives outputs; every other pin is an input.
pins {
    power VPWR
    ground VGND
    nwell VPB
    pwell VNB
    outputs {Y X Q Q_N}
    # The clock pin of a flip-flop: a cell with one is characterised as
    # sequential (lib/liberty/seq.tcl).
    clocks {CLK}
}

# Corner names as the kit's Liberty files name them: PROCESS_TEMPC_SUPPLY,
# e.g. tt_025C_1v80, ss_n40C_1v44.  fields names the pattern's groups in
# order.  Bounds: temperature -40 to 125 C (the statement's "Temperature
# stays within -40 to 125 C"; spec temp_min/temp_max hold it too), supply
# 0.3 to 1.95 V: 1.95 V is the highest supply of the kit's own 1.8 V corners
# (ff_*_1v95), the rated maximum of the 1.8 V devices; below 0.3 V no corner
# is accepted.
corners {
    pattern {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$}
    fields {process neg temp vint vfrac}
    # The mark of a temperature below 0 C (the neg field).
    negative n
    describe "PROCESS_TEMPC_SUPPLY with process tt, ss, ff, sf or fs (e.g. tt_025C_1v80, ss_n40C_1v44)"
    default tt_025C_1v80
    temp {-40 125}
    vdd {0.3 1.95}
    # How a corner is named from its parts (cibra::kit::cornername): the
    # temperature as three digits, or n and two digits below 0 C; the supply
    # as volts, v and hundredths of a volt.
    # The parts in the order process, temperature, supply.
    name {temp {%03dC n%02dC} vdd %dv%02d join _ order {process temp vdd}}
}

# The shipped standard-cell Liberty of a corner: read for its header (units,
# thresholds, slew derate) and to compare with, never copied from.  A corner
# the kit ships no Liberty for takes the header of header_corner.
liberty {
    shipped libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__@CORNER@.lib
    header_corner tt_025C_1v80
}

# The kit's standard cells: their SPICE netlist, their layouts, and the
# cross-check: the cells the study characterises from both, at corners the
# kit ships a Liberty for (typical, and the slow and fast ends of the 1.8 V
# devices at -40 C), with each model library.  inv_4's fingers
# differ in their stress terms; nand2_1 and nor2_1 stack them; buf_1 makes
# each cross-check Liberty one that Yosys's default abc -liberty maps onto.
stdcells {
    netlist libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    layout libs.ref/sky130_fd_sc_hd/mag/@CELL@.mag
    # The kit's positive-edge D flip-flop, characterised by the flip-flop
    # step's code and compared with its shipped tables (lib/study/dff.tcl).
    flipflop sky130_fd_sc_hd__dfxtp_1
    crosscheck {
        cells {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1}
        corners {tt_025C_1v80 ss_n40C_1v60 ff_n40C_1v95}
        drive sky130_fd_sc_hd__inv_1
        # The corners at reduced supply the kit ships a Liberty for (the
        # slow end at 1.28 to 1.44 V, the fast end at 1.56 to 1.76 V, both
        # at -40 C): the only external reference for the supplies below
        # the nominal one.  The same cells, netlists and model libraries.
        reduced {ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76}
        # The CI sample of them (cibra study -corners sample): ss_n40C_1v28,
        # the lowest supply the kit ships and the farthest from the three
        # corners above, where the client's models miss the shipped tables
        # most; inv_1, the drive cell, from its layout (the tighter gate)
        # with the client's library (the gated one; the per-corner library,
        # reported only, takes three times as long to load into a session).
        sample {corners {ss_n40C_1v28} cells {sky130_fd_sc_hd__inv_1} models {combined} sources {extracted}}
    }
}

# The standard-cell row, for a drawn cell's area (spec area_rule): the hd
# library's placement site in um (width, height: its LEF's unithd), the
# widest single transistor finger its rows hold in um (inv_1's nfet 0.65 um
# and pfet 1.0 um: wider devices are folded, as inv_2 and inv_4 are), and the
# narrowest logic cell in sites (inv_1, buf_1, nand2_1, nor2_1: 3).
area {
    site {0.46 2.72}
    finger {n 0.65 p 1.0}
    min_sites 3
}

# Magic: the kit's startup file and technology (for the layout's lambda).
magic {
    rc libs.tech/magic/sky130A.magicrc
    tech libs.tech/magic/sky130A.tech
    # The layout stress terms (SA/SB, cibra::layout::stress): Magic layer
    # names (the tech file's "types") of a transistor's diffusion (OD) by
    # polarity.  gates are the transistor layers (poly over diffusion:
    # scnmos, scpmoshvt in the standard cells), diffusion the source/drain
    # diffusion and its contacts (ndiff ndiffc, pdiff pdiffc).  A device's OD
    # is the union of its polarity's two lists; its gate is the gates tile
    # under the point Magic's .ext gives.  1.8 V devices only.
    od {
        n {gates {nmos scnmos nmoslvt} diffusion {ndiff ndiffc}}
        p {gates {pmos scpmos pmoshvt scpmoshvt pmoslvt} diffusion {pdiff pdiffc}}
    }
}

# Device minima in um (the model bins of combined/continuous/models_fet.spice
# start at wmin = 4.2E-7 and lmin = 1.5E-7 m for these three), and each
# device's type (n or p: how a drive deck biases it).  A netlist with a
# device below the minima is refused before any simulation.
devices {
    sky130_fd_pr__nfet_01v8 {wmin 0.42 lmin 0.15 type n}
    sky130_fd_pr__pfet_01v8 {wmin 0.42 lmin 0.15 type p}
    sky130_fd_pr__pfet_01v8_hvt {wmin 0.42 lmin 0.15 type p}
}
