* XSPICE seegen strike at @NODE@, which rests @REST@: the independent check of
* the hand-made source.  Waveform inull (exp(-(t-tdelay)/tfall) -
* exp(-(t-tdelay)/trise)) from tdelay; a positive inull on %id(a b) draws
* current out of a into b: @FROM@ -> @TO@.  tperiod must exceed
* (tstop - tdelay)/0.9 or the pulse is cut (here @TPERIOD@).
aseg_@NODE@ NULL mon_@NODE@ [%id(@FROM@ @TO@)] segm_@NODE@
.model segm_@NODE@ seegen(inull=@I0@ trise=@TA@ tfall=@TB@ tdelay=@TD@ tperiod=@TPERIOD@)
