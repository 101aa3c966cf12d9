* Hand-made strike at @NODE@, which rests @REST@ (sign convention: lib/set.tcl).
* I(t) = I0 (exp(-(t-td)/tb) - exp(-(t-td)/ta)) for t >= td, 0 before;
* td = @TD@, ta = @TA@, tb = @TB@.  I0 in amperes is the voltage of node
* i0_@NODE@, so "alter vi0_@NODE@ dc = X" changes it inside one session.  A B
* source's current flows from its first node through the source to its
* second: @FROM@ -> @TO@ draws charge out of a node resting high, pushes
* charge into a node resting low.
Vi0_@NODE@ i0_@NODE@ 0 DC @I0@
Bstrike_@NODE@ @FROM@ @TO@ I = v(i0_@NODE@)*(exp(-max(time-@TD@,0)/@TB@) - exp(-max(time-@TD@,0)/@TA@))
