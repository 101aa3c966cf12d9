# cibra.tcl -- loads Cibra: one namespace a concern, one file each, in
# folders by layer.
#
#   core/     report (the one error reporter), flags, commands (every
#             command declared once: flags, usage, README's table), spec (the
#             statement's numbers), gate (the one tolerance check and its
#             verdicts), deck (templates, netlists), control
#             (control-script generator), runner (ngspice run folders),
#             measure (output parser), figures (reports/figures.tsv), unmet
#             (unmet.tsv and UNMET.md)
#   kit/      kit (kit facts, corners, header), layout (Magic), stress (sa/sb
#             of every finger), compare (the kit cross-check), drive (Idsat
#             with and without stress), report (reports/kit.md and its plot)
#   liberty/  liberty (reader and writer), area (a cell's area by rule), logic
#             (Boolean functions: Liberty's grammar, truth tables, when
#             states), margin (DC noise margins from transfer curves),
#             char (characterisation), verify (every entry type against
#             transistor runs), supply (the supply sweep and the lower
#             supplies it chooses)
#   set/      strike (the strike and I0's unit), chain (chains as stage
#             lists), timescale (a cell's slowdown
#             at a corner, the SET study's times stretched by it), adder (the three-bit adder of cells: netlist, deck,
#             DC levels), window (long chains in windows), rounds (critical
#             charge by bisection, widths, the rounds of a chain study), model
#             (four-region model, k of a corner from threshold points), kinject
#             (those points: pulses injected at each stage kind, bisected
#             on width), fit (the models on a chain), edges (the struck
#             node's own edges), methods (four predictions of every scored
#             width: the comparison), addermethods (its Liberty methods on
#             the adder's path), methodreport (its figures, histograms and
#             methods.md),
#             adderset (the adder's SET study in rounds of sessions),
#             addermodel (the models on its path: Table 7), addercheck (its
#             tp and widths against a fresh deck), seegen (XSPICE check of
#             the strike), report (chain figures and tables), adderreport
#             (the adder's figures and tables), kreport (k's figures and
#             section), montecarlo (ngspice's Monte Carlo on critical
#             charge and tp), mcreport (its statistics, figures, histograms
#             and report), latch (the flip-flop's storage nodes'
#             critical charges and its latching window), latchreport (the
#             window terms from its Liberty, the adder's outputs' latching
#             probabilities, their figures), commands (cibra chain, cibra qcrit)
#   signoff/  tools (tool runs and folders), sta (OpenSTA, SDC), yosys,
#             verilog (structural netlists), path (a path and its power in
#             ngspice against OpenSTA)
#   study/   study (the command and its run), steps (each returns its
#             figure rows and results), dff and latch (the flip-flop's
#             steps), reports (made from those), supply
#             (the lower supplies' step: sweep, Liberty, sign-off, plots),
#             supplyset (the SET study at the lower supplies),
#             montecarlo (the Monte Carlo's step),
#             pvt (the set's Liberty at the PVT corners, signed off)
package require Tcl 8.6

namespace eval cibra {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable version 0.1.0
    variable parts {
        core {report flags commands spec gate deck control seqcontrol runner measure figures unmet}
        kit {kit mag layout stress compare seqcompare drive report}
        liberty {liberty area logic margin char seq verify seqverify supply}
        set {strike chain timescale adder window rounds model kinject fit edges methods adderset addermodel addermethods addercheck seegen report adderreport kreport methodreport montecarlo mcreport latch latchreport commands}
        signoff {tools sta yosys verilog path regpath}
        study {study steps dff latch reports supply supplyset montecarlo pvt}
    }
}

foreach {folder files} $::cibra::parts {
    foreach part $files {
        source [file join $::cibra::root lib $folder $part.tcl]
    }
}
unset -nocomplain folder files part
