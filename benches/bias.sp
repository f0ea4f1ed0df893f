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
let ibias_v         = v(ibias)
let driver_drain_v  = (v(xdut.xdriver.dp) + v(xdut.xdriver.dn))/2
let driver_tail_v   = v(xdut.xdriver.tail)
let output_drain_v  = (v(xdut.xoutput.dp) + v(xdut.xoutput.dn))/2
let output_tail_v   = v(xdut.xoutput.tail)
* drain below gate stays saturated while this margin exceeds the swing
let driver_drain_gate_v = driver_drain_v - vb1_v
let output_drain_gate_v = output_drain_v - vb3_v
let supply_ma       = -1000*i(vdd)
foreach name vb1_v vb3_v vtail_v ibias_v driver_drain_v driver_tail_v output_drain_v output_tail_v driver_drain_gate_v output_drain_gate_v supply_ma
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
* the bench source is a PMOS mirror, so its current moves with VDD too
let reference_ua         = 1e6*@m.xdut.xbias.xdref.msky130_fd_pr__nfet_01v8[id]
foreach name driver_tail_ma output_tail_ma driver_tail_margin_v output_tail_margin_v reference_ua
  print $name
end

* tail current per unit of reference current, which leaves out the
* bench source's own spread and supply slope
let driver_tail_ratio    = 1000*driver_tail_ma/reference_ua
let output_tail_ratio    = 1000*output_tail_ma/reference_ua
* supply current less both tails, the bench reference included
let bias_overhead_ma     = supply_ma - driver_tail_ma - output_tail_ma
foreach name driver_tail_ratio output_tail_ratio bias_overhead_ma
  print $name
end

* ------------------------------------------------------------------
* Pairs
* ------------------------------------------------------------------
let driver_pair_margin_v = @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xdriver.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let output_pair_margin_v = @m.xdut.xoutput.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xoutput.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
foreach name driver_pair_margin_v output_pair_margin_v
  print $name
end

* ------------------------------------------------------------------
* Saturation margins inside the bias
* ------------------------------------------------------------------
* reference tail unit and the pair replica above it
let reference_tail_margin_v  = @m.xdut.xbias.xdtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xdtail.msky130_fd_pr__nfet_01v8[vdsat]
let tail_replica_margin_v    = @m.xdut.xbias.xrtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* the wake-up clamp beside the replica must stay off
let tail_bypass_ua           = 1e6*@m.xdut.xbias.xbtail.msky130_fd_pr__nfet_01v8[id]
* current the drain tracking sink takes from the tail unit
let drain_sink_ua            = 1e6*@m.xdut.xbias.xsdrn.msky130_fd_pr__nfet_01v8[id]
let drain_sink_margin_v      = @m.xdut.xbias.xsdrn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xsdrn.msky130_fd_pr__nfet_01v8[vdsat]

* reference diode, first mirror and their cascodes
let reference_margin_v         = @m.xdut.xbias.xdref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xdref.msky130_fd_pr__nfet_01v8[vdsat]
let reference_cascode_margin_v = @m.xdut.xbias.xcref.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xcref.msky130_fd_pr__nfet_01v8[vdsat]
let sink_margin_v              = @m.xdut.xbias.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let sink_cascode_margin_v      = @m.xdut.xbias.xcsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xcsink.msky130_fd_pr__nfet_01v8[vdsat]
let vb_sink_margin_v           = @m.xdut.xbias.xsinkvb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xsinkvb.msky130_fd_pr__nfet_01v8[vdsat]
let vb_sink_cascode_margin_v   = @m.xdut.xbias.xcsinkvb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xcsinkvb.msky130_fd_pr__nfet_01v8[vdsat]

* PMOS diodes of the tail gate and of the VB branches, and their cascodes
let diode_margin_v             = abs(@m.xdut.xbias.xpdio.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpdio.msky130_fd_pr__pfet_01v8[vdsat])
let diode_cascode_margin_v     = abs(@m.xdut.xbias.xpcdio.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpcdio.msky130_fd_pr__pfet_01v8[vdsat])
let vb_diode_margin_v          = abs(@m.xdut.xbias.xpdiovb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpdiovb.msky130_fd_pr__pfet_01v8[vdsat])
let vb_diode_cascode_margin_v  = abs(@m.xdut.xbias.xpcdiovb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpcdiovb.msky130_fd_pr__pfet_01v8[vdsat])

* PMOS tail branch and its cascode
let tail_mirror_margin_v     = abs(@m.xdut.xbias.xptail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xptail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_cascode_margin_v    = abs(@m.xdut.xbias.xpctail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpctail.msky130_fd_pr__pfet_01v8[vdsat])

* PMOS branches of VB1 and VB3 and their cascodes
let vb1_mirror_margin_v      = abs(@m.xdut.xbias.xpvb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpvb1.msky130_fd_pr__pfet_01v8[vdsat])
let vb1_cascode_margin_v     = abs(@m.xdut.xbias.xpcvb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpcvb1.msky130_fd_pr__pfet_01v8[vdsat])
let vb3_mirror_margin_v      = abs(@m.xdut.xbias.xpvb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpvb3.msky130_fd_pr__pfet_01v8[vdsat])
let vb3_cascode_margin_v     = abs(@m.xdut.xbias.xpcvb3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpcvb3.msky130_fd_pr__pfet_01v8[vdsat])
let vb1_branch_ua            = 1e6*abs(@m.xdut.xbias.xpcvb1.msky130_fd_pr__pfet_01v8[id])
let vb3_branch_ua            = 1e6*abs(@m.xdut.xbias.xpcvb3.msky130_fd_pr__pfet_01v8[id])
foreach name reference_tail_margin_v tail_replica_margin_v tail_bypass_ua drain_sink_ua sink_margin_v sink_cascode_margin_v tail_mirror_margin_v tail_cascode_margin_v vb1_mirror_margin_v vb1_cascode_margin_v vb3_mirror_margin_v vb3_cascode_margin_v vb1_branch_ua vb3_branch_ua
  print $name
end
foreach name drain_sink_margin_v reference_margin_v reference_cascode_margin_v vb_sink_margin_v vb_sink_cascode_margin_v diode_margin_v diode_cascode_margin_v vb_diode_margin_v vb_diode_cascode_margin_v
  print $name
end

* knee branch and the VB replicas
let knee_mirror_margin_v     = abs(@m.xdut.xbias.xpknee.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpknee.msky130_fd_pr__pfet_01v8[vdsat])
let knee_cascode_margin_v    = abs(@m.xdut.xbias.xpcknee.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xpcknee.msky130_fd_pr__pfet_01v8[vdsat])
let knee_diode_margin_v      = @m.xdut.xbias.xdknee.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xdknee.msky130_fd_pr__nfet_01v8[vdsat]
let vb1_replica_margin_v     = @m.xdut.xbias.xdvb1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.xdvb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vb3_replica_margin_v     = @m.xdut.xbias.xdvb3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xbias.xdvb3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
* the knee devices work in triode by design, so these stay negative
let vb1_knee_margin_v        = @m.xdut.xbias.xkvb1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xkvb1.msky130_fd_pr__nfet_01v8[vdsat]
let vb3_knee_margin_v        = @m.xdut.xbias.xkvb3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xkvb3.msky130_fd_pr__nfet_01v8[vdsat]
foreach name knee_mirror_margin_v knee_cascode_margin_v knee_diode_margin_v vb1_replica_margin_v vb3_replica_margin_v vb1_knee_margin_v vb3_knee_margin_v
  print $name
end

* cascode gate generators
let vcasn_diode_margin_v     = @m.xdut.xbias.xdcasn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xdcasn.msky130_fd_pr__nfet_01v8[vdsat]
let vcasp_sink_margin_v      = @m.xdut.xbias.xncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xncasp.msky130_fd_pr__nfet_01v8[vdsat]
let vcasp_diode_margin_v     = abs(@m.xdut.xbias.xdcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xdcasp.msky130_fd_pr__pfet_01v8[vdsat])
let vcaspvb_sink_margin_v    = @m.xdut.xbias.xncaspvb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xncaspvb.msky130_fd_pr__nfet_01v8[vdsat]
let vcaspvb_diode_margin_v   = abs(@m.xdut.xbias.xdcaspvb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xdcaspvb.msky130_fd_pr__pfet_01v8[vdsat])
let drain_diode_margin_v     = @m.xdut.xbias.xddrn.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xddrn.msky130_fd_pr__nfet_01v8[vdsat]
foreach name vcasn_diode_margin_v vcasp_sink_margin_v vcasp_diode_margin_v vcaspvb_sink_margin_v vcaspvb_diode_margin_v drain_diode_margin_v
  print $name
end
.endc
.end
