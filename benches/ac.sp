ac bench, small-signal phase and gain of the four states
* ------------------------------------------------------------------
* ac.sp   small-signal phase and gain of the four states
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and state controls
* ------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
vsel1  s1  0  0
vsel0  s0  0  0
ven    e   0  {vdd}

* ------------------------------------------------------------------
* Capacitance probes
* ------------------------------------------------------------------
* AC current into MP and into a replica node, off during the sweep
iprobe_mp   0  xdut.mp   dc 0 ac 0
iprobe_rip  0  xdut.rip  dc 0 ac 0

.control
set num_threads=1
set units=degrees

* ------------------------------------------------------------------
* Four states, one mismatch draw
* ------------------------------------------------------------------
op
let vsup = v(vdd)
set vsupply = $&vsup
ac lin 31 2.3g 2.6g
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
alter vsel0 dc = $vsupply
ac lin 31 2.3g 2.6g
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
alter vsel1 dc = $vsupply
alter vsel0 dc = 0
ac lin 31 2.3g 2.6g
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))
alter vsel0 dc = $vsupply
ac lin 31 2.3g 2.6g
let h = (v(outp)-v(outn))/(v(src_p)-v(src_n))

* ------------------------------------------------------------------
* Step error and gain spread
* ------------------------------------------------------------------
* each step is a 90 degree lag, 11 to 00 included
let e01 = vecmax(abs(ph(ac1.h/ac2.h) - 90))
let e12 = vecmax(abs(ph(ac2.h/ac3.h) - 90))
let e23 = vecmax(abs(ph(ac3.h/ac4.h) - 90))
let e30 = vecmax(abs(ph(ac4.h/ac1.h) - 90))
let ea = (e01 + e12 + abs(e01 - e12))/2
let eb = (e23 + e30 + abs(e23 - e30))/2
let step_error_deg = (ea + eb + abs(ea - eb))/2

let g0 = db(ac1.h)
let g1 = db(ac2.h)
let g2 = db(ac3.h)
let g3 = db(ac4.h)
let hi01 = (g0 + g1 + abs(g0 - g1))/2
let hi23 = (g2 + g3 + abs(g2 - g3))/2
let lo01 = (g0 + g1 - abs(g0 - g1))/2
let lo23 = (g2 + g3 - abs(g2 - g3))/2
let hi = (hi01 + hi23 + abs(hi01 - hi23))/2
let lo = (lo01 + lo23 - abs(lo01 - lo23))/2
let gain_spread_db = vecmax(hi - lo)

* small-signal gain at 2.44 GHz, worst state, for comparison with select
let gain_ss_db = vecmin(lo[14])

echo "step_error_deg = $&step_error_deg"
echo "gain_spread_db = $&gain_spread_db"
echo "gain_ss_db = $&gain_ss_db"

* ------------------------------------------------------------------
* Transfer functions for the plots
* ------------------------------------------------------------------
set wr_singlescale
set wr_vecnames
let h0_real = real(ac1.h)
let h0_imag = imag(ac1.h)
let h1_real = real(ac2.h)
let h1_imag = imag(ac2.h)
let h2_real = real(ac3.h)
let h2_imag = imag(ac3.h)
let h3_real = real(ac4.h)
let h3_imag = imag(ac4.h)
wrdata ac.txt h0_real h0_imag h1_real h1_imag h2_real h2_imag h3_real h3_imag

* ------------------------------------------------------------------
* Capacitance on MP against a replica node, state 11
* ------------------------------------------------------------------
alter vinp ac = 0
alter vinn ac = 0
alter iprobe_mp ac = 1
ac lin 1 2.44g 2.44g
let cap_mp_ff = 1e15*imag(1/v(xdut.mp))/(2*pi*2.44e9)
alter iprobe_mp ac = 0
alter iprobe_rip ac = 1
ac lin 1 2.44g 2.44g
let cap_replica_ff = 1e15*imag(1/v(xdut.rip))/(2*pi*2.44e9)
echo "cap_mp_ff = $&ac5.cap_mp_ff"
echo "cap_replica_ff = $&cap_replica_ff"
.endc
.end
