* Pulse source of segment @SEG@ at @NODE@, which rests @REST@: a trapezoid
* away from the rest level and back, its leading ramp r1 and trailing ramp
* r2 (0 to VDD at the chain's own edge rate, lib/set/kinject.tcl) the
* voltages of nodes r1_@SEG@ and r2_@SEG@, its width at VDD/2 the voltage of
* node w_@SEG@: the leading ramp crosses VDD/2 at t0 + r1/2, the trailing
* one at t0 + r1/2 + w.  Below w = (r1 + r2)/2 the ramps meet before the
* rail: the pulse peaks short of it, still w wide at VDD/2.  "alter
* vw_@SEG@ dc = X" changes the width inside one session.  t0 = @T0@.
Vw_@SEG@ w_@SEG@ 0 DC @W@
Vr1_@SEG@ r1_@SEG@ 0 DC @R1@
Vr2_@SEG@ r2_@SEG@ 0 DC @R2@
Bpulse_@SEG@ @NODE@ 0 V = @BASE@ @SIGN@ max(0, min(@VDD@, min(@VDD@*(time-@T0@)/v(r1_@SEG@), @VDD@*(@T0@ + v(r1_@SEG@)/2 + v(w_@SEG@) + v(r2_@SEG@)/2 - time)/v(r2_@SEG@))))
