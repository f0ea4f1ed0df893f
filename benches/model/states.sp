model bench, phase and gain of the four states
* ------------------------------------------------------------------
* states.sp   phase and gain of the four states
* ------------------------------------------------------------------
@DUT@

* ------------------------------------------------------------------
* Supplies and state controls
* ------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
vsel1  s1  0  0
vsel0  s0  0  0
ven    e   0  {vdd}

.control
@PRE@
set num_threads=1
set wr_singlescale

* ------------------------------------------------------------------
* Four states, 00 to 11
* ------------------------------------------------------------------
op
let vsup = v(vdd)
set vsupply = $&vsup
ac lin @POINTS@ @FSTART@ @FSTOP@
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
wrdata state0.txt h
alter vsel0 dc = $vsupply
ac lin @POINTS@ @FSTART@ @FSTOP@
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
wrdata state1.txt h
alter vsel1 dc = $vsupply
alter vsel0 dc = 0
ac lin @POINTS@ @FSTART@ @FSTOP@
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
wrdata state2.txt h
alter vsel0 dc = $vsupply
ac lin @POINTS@ @FSTART@ @FSTOP@
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
wrdata state3.txt h
.endc
.end
