core bench, phase steps of the drawn core in the whole circuit
* ------------------------------------------------------------------
* core.sp   phase steps of ps_core from its input to MP and MN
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

.control
set num_threads=1
set units=degrees

* ------------------------------------------------------------------
* Four states, core transfer from FP, FN to MP, MN
* ------------------------------------------------------------------
op
let vsup = v(vdd)
set vsupply = $&vsup
ac lin 31 2.3g 2.6g
let h = (v(xdut.mp)-v(xdut.mn))/(v(xdut.fp)-v(xdut.fn))
alter vsel0 dc = $vsupply
ac lin 31 2.3g 2.6g
let h = (v(xdut.mp)-v(xdut.mn))/(v(xdut.fp)-v(xdut.fn))
alter vsel1 dc = $vsupply
alter vsel0 dc = 0
ac lin 31 2.3g 2.6g
let h = (v(xdut.mp)-v(xdut.mn))/(v(xdut.fp)-v(xdut.fn))
alter vsel0 dc = $vsupply
ac lin 31 2.3g 2.6g
let h = (v(xdut.mp)-v(xdut.mn))/(v(xdut.fp)-v(xdut.fn))

* ------------------------------------------------------------------
* Step error and loss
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
let lo01 = (g0 + g1 - abs(g0 - g1))/2
let lo23 = (g2 + g3 - abs(g2 - g3))/2
let lo = (lo01 + lo23 - abs(lo01 - lo23))/2
let core_gain_db = vecmin(lo)

echo "step_error_deg = $&step_error_deg"
echo "core_gain_db = $&core_gain_db"
.endc
.end
