bias bench, operating point of both pairs and the bias nodes
* ------------------------------------------------------------------
* bias.sp   operating point of both pairs and the bias nodes
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  {vdd}
vsel0  s0      0  0
vsel1  s1      0  0

.control
set num_threads=1
op

* ------------------------------------------------------------------
* Node voltages and headroom
* ------------------------------------------------------------------
let vb1_v           = v(xdut.vb1)
let vb3_v           = v(xdut.vb3)
let vtail_v         = v(xdut.vtail)
let driver_drain_v  = (v(xdut.xdriver.dp) + v(xdut.xdriver.dn))/2
let driver_tail_v   = v(xdut.xdriver.tail)
let output_drain_v  = (v(xdut.xoutput.dp) + v(xdut.xoutput.dn))/2
let output_tail_v   = v(xdut.xoutput.tail)
* drain below gate stays saturated while this margin exceeds the swing
let driver_drain_gate_v = driver_drain_v - vb1_v
let output_drain_gate_v = output_drain_v - vb3_v
let supply_ma       = -1000*i(vdd)
foreach name vb1_v vb3_v vtail_v driver_drain_v driver_tail_v output_drain_v output_tail_v driver_drain_gate_v output_drain_gate_v supply_ma
  print $name
end

* ------------------------------------------------------------------
* Tail currents and saturation margins
* ------------------------------------------------------------------
* margin is VDS above the model's own saturation voltage
let driver_tail_ma       = 1000*@m.xdut.xdriver.xtail.msky130_fd_pr__nfet_01v8[id]
let output_tail_ma       = 1000*@m.xdut.xoutput.xtail.msky130_fd_pr__nfet_01v8[id]
let driver_tail_margin_v = @m.xdut.xdriver.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xdriver.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let output_tail_margin_v = @m.xdut.xoutput.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xoutput.xtail.msky130_fd_pr__nfet_01v8[vdsat]
foreach name driver_tail_ma output_tail_ma driver_tail_margin_v output_tail_margin_v
  print $name
end
.endc
.end
