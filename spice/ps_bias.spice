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
* The EN switch sits under the diode and the first mirror, not between
* the pin and the diode. A switch at the pin sees the diode's 0.8 V on
* its source and starved the reference to 14 uA at ss_cold. Here it has
* full gate drive, and with EN low no path is left from IBIAS to VSS, so
* the bench reference stops and the pin floats up.
xdref  ibias  ibias  nsrc  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
* 120 uA through 10 um leaves about 10 mV, common to diode and mirror
xsw    nsrc  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={2*1*(5+0.29)} ps={2*2*(5+0.29)}

* ------------------------------------------------------------------
* PMOS mirror, 100 uA branches
* ------------------------------------------------------------------
* five units sink 100 uA from the PMOS diode
xsink  pgate  ibias  nsrc  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=10 nf=5
+ ad={3*2*0.29} as={3*2*0.29} pd={2*3*(2+0.29)} ps={2*3*(2+0.29)}
* PMOS Vth is near 1 V, so the diode is wide to keep its VSG low at 1.62 V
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
* Each VB is a replica of its pair at the same current density, on a
* 2 kohm resistor whose 0.3 V is the tail's drain voltage. A plain diode
* did not track: its strong-inversion VGS falls at 0 C while the pair's
* rises, which pushed both tails into triode at ss_cold.
* 150 uA each; at wake-up VB3 must charge about 12 pF of coupling caps
xpvb1  vb1  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={5*4*0.29} as={5*4*0.29} pd={2*5*(4+0.29)} ps={2*5*(4+0.29)}
* driver pair density, 1.5 mA in 120 um
xdvb1  vb1  vb1  svb1  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=3
+ ad={1*4*0.29} as={2*4*0.29} pd={2*1*(4+0.29)} ps={2*2*(4+0.29)}
xrvb1  svb1  vss  vss  sky130_fd_pr__res_high_po  w=1 l=5
xgvb1  vb1  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

xpvb3  vb3  pgate  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={5*4*0.29} as={5*4*0.29} pd={2*5*(4+0.29)} ps={2*5*(4+0.29)}
* output pair density, 1.5 mA in 72 um
xdvb3  vb3  vb3  svb3  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=7.2 nf=2
+ ad={1*3.6*0.29} as={2*3.6*0.29} pd={2*1*(3.6+0.29)} ps={2*2*(3.6+0.29)}
xrvb3  svb3  vss  vss  sky130_fd_pr__res_high_po  w=1 l=5
xgvb3  vb3  enb  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

.ends ps_bias
