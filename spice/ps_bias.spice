* ------------------------------------------------------------------
* ps_bias.spice   reference mirrors and gate bias with enable
* ------------------------------------------------------------------
.subckt ps_bias ibias en vb1 vb3 vtail vdd vss

* ------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------
xinvp  enb  en  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xinvn  enb  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------
* series switch opens the pin in power-down, so the bench reference stops
xsw    ibias  en  nref  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=4 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={2*1*(2+0.29)} ps={2*2*(2+0.29)}
* 20 uA diode, unit of every NMOS mirror below (2 um at L 0.5)
xdref  nref  nref  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xgref  nref  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* PMOS mirror, 100 uA branches
* ------------------------------------------------------------------
* five units sink 100 uA from the PMOS diode
xsink  pgate  nref  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=10 nf=5
+ ad={3*2*0.29} as={3*2*0.29} pd={2*3*(2+0.29)} ps={2*3*(2+0.29)}
* PMOS Vth is near 1 V, so 24 um keeps the diode under 1.25 V at ss_cold
xpdio  pgate  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=24 nf=6
+ ad={3*4*0.29} as={4*4*0.29} pd={2*3*(4+0.29)} ps={2*4*(4+0.29)}
xpoff  pgate  en  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* tail gate diode, 100 uA, so the tail gates charge within 10 ns
xptail vtail  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=24 nf=6
+ ad={3*4*0.29} as={4*4*0.29} pd={2*3*(4+0.29)} ps={2*4*(4+0.29)}
* same density as the tails (10 um per 100 uA at L 0.25)
xdtail vtail  vtail  vss  vss  sky130_fd_pr__nfet_01v8  l=0.25 w=10 nf=5
+ ad={3*2*0.29} as={3*2*0.29} pd={2*3*(2+0.29)} ps={2*3*(2+0.29)}
xgtail vtail  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Gate bias VB1 and VB3
* ------------------------------------------------------------------
* 150 uA each charges the coupling capacitors within the wake budget
xpvb1  vb1  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={5*4*0.29} as={5*4*0.29} pd={2*5*(4+0.29)} ps={2*5*(4+0.29)}
* low density puts VB one tail saturation voltage above the pair's VGS
xdvb1  vb1  vb1  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={2*1*(2+0.29)} ps={2*2*(2+0.29)}
xgvb1  vb1  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

xpvb3  vb3  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={5*4*0.29} as={5*4*0.29} pd={2*5*(4+0.29)} ps={2*5*(4+0.29)}
xdvb3  vb3  vb3  vss  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=2
+ ad={1*2*0.29} as={2*2*0.29} pd={2*1*(2+0.29)} ps={2*2*(2+0.29)}
xgvb3  vb3  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

.ends ps_bias
