wake bench, phase settling after enable
* ------------------------------------------------------------------
* wake.sp   phase settling after enable
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* EN rises at 20 ns with the tone already running, state 00
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  pwl(0 0  19.95n 0  20.05n {vdd})
vsel0  s0      0  0
vsel1  s1      0  0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src_p) v(src_n) v(xdut.vb1) v(xdut.vb3) v(xdut.vtail)
+ v(xdut.xdriver.gp) v(xdut.xdriver.gn) v(xdut.xoutput.gp) v(xdut.xoutput.gn)
+ v(xdut.fp) v(xdut.fn)
tran 5p 400n 0 10p

let out = v(outp) - v(outn)
let emf = v(src_p) - v(src_n)
wrdata wake.txt out emf

* ------------------------------------------------------------------
* Bias and gate common modes, 2 % settling
* ------------------------------------------------------------------
let gate1_cm = (v(xdut.xdriver.gp) + v(xdut.xdriver.gn))/2
let gate3_cm = (v(xdut.xoutput.gp) + v(xdut.xoutput.gn))/2
let vb1 = v(xdut.vb1)
let vb3 = v(xdut.vb3)
let vtail = v(xdut.vtail)
meas tran vb1_final find vb1 at=399n
let level = 0.98*vb1_final
meas tran vb1_at when vb1=$&level rise=last
let vb1_settle_ns = 1e9*(vb1_at - 20n)
echo "vb1_settle_ns = $&vb1_settle_ns"

meas tran vb3_final find vb3 at=399n
let level = 0.98*vb3_final
meas tran vb3_at when vb3=$&level rise=last
let vb3_settle_ns = 1e9*(vb3_at - 20n)
echo "vb3_settle_ns = $&vb3_settle_ns"

meas tran vtail_final find vtail at=399n
meas tran vtail_max_v max vtail from=20n to=400n
let level = 0.98*vtail_final
meas tran vtail_at when vtail=$&level rise=last
let vtail_settle_ns = 1e9*(vtail_at - 20n)
echo "vtail_settle_ns = $&vtail_settle_ns"

meas tran gate1_cm_final find gate1_cm at=399n
let level = 0.98*gate1_cm_final
meas tran gate1_cm_at when gate1_cm=$&level rise=last
let gate1_cm_settle_ns = 1e9*(gate1_cm_at - 20n)
echo "gate1_cm_settle_ns = $&gate1_cm_settle_ns"

meas tran gate3_cm_final find gate3_cm at=399n
let level = 0.98*gate3_cm_final
meas tran gate3_cm_at when gate3_cm=$&level rise=last
let gate3_cm_settle_ns = 1e9*(gate3_cm_at - 20n)
echo "gate3_cm_settle_ns = $&gate3_cm_settle_ns"

* ------------------------------------------------------------------
* Filter input dip at wake-up
* ------------------------------------------------------------------
* The driver drains fall from VDD when the tail turns on, and Cc2 carries
* the step to the filter, which must not forward-bias the switch junctions
let filter_cm = (v(xdut.fp) + v(xdut.fn))/2
meas tran filter_min_v min filter_cm from=20n to=400n
.endc
.end
