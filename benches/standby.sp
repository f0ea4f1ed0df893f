standby bench, supply current with the macro disabled
* ------------------------------------------------------------------
* standby.sp   supply current with the macro disabled
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* EN low throughout, SEL low for 500 ns and then high
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  0
vsel0  s0  0  pwl(0 0  500n 0  500.1n {vdd})
vsel1  s1  0  pwl(0 0  500n 0  500.1n {vdd})

.control
set num_threads=1
save i(vdd) v(xdut.d0) v(xdut.d1) v(xdut.d2) v(xdut.d3) v(xdut.ri) v(xdut.rq)
+ v(xdut.vb1) v(xdut.vb3) v(xdut.vtail)
tran 100p 1u 0 1n

* current drawn from VDD, reference included, worst SEL level
let idd = -i(vdd)
meas tran idd_low  avg idd from=300n to=500n
meas tran idd_high avg idd from=800n to=1u
let idd_ua = 1e6*(idd_low + idd_high + abs(idd_low - idd_high))/2
echo "idd_ua = $&idd_ua"

* switch gates and bias nodes must stay grounded at both SEL levels
let gates = v(xdut.d0) + v(xdut.d1) + v(xdut.d2) + v(xdut.d3) + v(xdut.ri) + v(xdut.rq)
let bias = v(xdut.vb1) + v(xdut.vb3) + v(xdut.vtail)
meas tran switch_gates_max_v max gates from=300n to=1u
meas tran bias_nodes_max_v max bias from=300n to=1u
.endc
.end
