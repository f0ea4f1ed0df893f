* ------------------------------------------------------------------
* ps_bias.spice   reference mirrors and gate bias with enable
* ------------------------------------------------------------------
.subckt ps_bias ibias en vb1 vb3 vtail vdd vss

* ------------------------------------------------------------------
* Enable inverter
* ------------------------------------------------------------------
xinvp   enb  en  vdd  vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xinvn   enb  en  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* NMOS cascode gate
* ------------------------------------------------------------------
* The source PMOS is always on and the diode returns to nsrc, so with
* EN low vcasn rests at VDD and draws nothing. The cascodes are then
* already on when EN rises. A grounded vcasn held the reference off for
* tens of ns at wake-up.
xpcasn  vcasn  vss    vdd   vdd  sky130_fd_pr__pfet_01v8  l=4 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xdcasn  vcasn  vcasn  nsrc  vss  sky130_fd_pr__nfet_01v8  l=6 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------
* The EN switch sits under the reference and the first mirror, not
* between the pin and the diode, where it starved the reference at
* ss_cold. With EN low no path is left from IBIAS to VSS.
xcref   ibias  vcasn  dref  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
* wide, so IBIAS sits near 0.7 V and the bench source keeps its headroom
xdref   dref   ibias  nsrc  vss  sky130_fd_pr__nfet_01v8  l=1 w=16 nf=2
+ ad={1*8*0.29} as={2*8*0.29} pd={2*1*(8+0.29)} ps={2*2*(8+0.29)}
xsw     nsrc   en     vss   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=10 nf=2
+ ad={1*5*0.29} as={2*5*0.29} pd={2*1*(5+0.29)} ps={2*2*(5+0.29)}

* ------------------------------------------------------------------
* PMOS mirror, 100 uA branches
* ------------------------------------------------------------------
* cascoded, because pgate moves with VDD
xcsink  pgate  vcasn  dsink  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=20 nf=5
+ ad={3*4*0.29} as={3*4*0.29} pd={2*3*(4+0.29)} ps={2*3*(4+0.29)}
xsink   dsink  ibias  nsrc   vss  sky130_fd_pr__nfet_01v8  l=1 w=80 nf=10
+ ad={5*8*0.29} as={6*8*0.29} pd={2*5*(8+0.29)} ps={2*6*(8+0.29)}

* Wide-swing diode. Every PMOS unit on pgate sits under a cascode on
* vcasp at the same small VSD, so the branch ratios hold over VDD.
xpdio   dpdio  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={4*4*0.29} as={5*4*0.29} pd={2*4*(4+0.29)} ps={2*5*(4+0.29)}
xpcdio  pgate  vcasp  dpdio  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=48 nf=12
+ ad={6*4*0.29} as={7*4*0.29} pd={2*6*(4+0.29)} ps={2*7*(4+0.29)}
xpoff   pgate  en     vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}

* ------------------------------------------------------------------
* PMOS cascode gate
* ------------------------------------------------------------------
* The diode has its own EN switch, so vcasp can be grounded with EN
* low. The sink returns to VSS, not nsrc, because a grounded vcasp
* would otherwise bypass the EN switch.
xncasp  vcasp  ibias  vss    vss  sky130_fd_pr__nfet_01v8  l=1 w=8 nf=1
+ ad={8*0.29} as={8*0.29} pd={2*(8+0.29)} ps={2*(8+0.29)}
xscasp  scasp  enb    vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.15 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xdcasp  vcasp  vcasp  scasp  vdd  sky130_fd_pr__pfet_01v8  l=2 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xgcasp  vcasp  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Tail gate, 208 uA
* ------------------------------------------------------------------
* 4 % above twice the diode, which makes up for the drain tracking sink
xptail  dptail  pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=75 nf=18
+ ad={9*4.16667*0.29} as={10*4.16667*0.29} pd={2*9*(4.16667+0.29)} ps={2*10*(4.16667+0.29)}
xpctail vtail   vcasp  dptail  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=100 nf=24
+ ad={12*4.16667*0.29} as={13*4.16667*0.29} pd={2*12*(4.16667+0.29)} ps={2*13*(4.16667+0.29)}

* The tail unit stands under a replica of the driver pair at the pair's
* density with its gate on VB1, so its drain copies the tails' own VDS.
xrtail  vtail  vb1    stail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={2*2*(4+0.29)} ps={2*3*(4+0.29)}
* One fifteenth of a tail, 5 um fingers as in the tails. Two fingers
* ran 1 % high at ss and 0.5 % low at ff against the 60-finger tails.
xdtail  stail  vtail  vss    vss  sky130_fd_pr__nfet_01v8  l=0.25 w=20 nf=4
+ ad={2*5*0.29} as={3*5*0.29} pd={2*2*(5+0.29)} ps={2*3*(5+0.29)}
* Holds vtail near 1.1 V while VB1 is still low at wake-up, which keeps
* the filter input dip near its former depth. In operation it sits
* 0.5 V from gate to source and passes under 1 uA, all of it into xdtail.
xbtail  vtail  vtail  stail  vss  sky130_fd_pr__nfet_01v8  l=0.5 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*1*(4+0.29)} ps={2*2*(4+0.29)}

* Drain tracking sink. The pairs' drains follow VDD less the load drop,
* and their VGS falls by DIBL as the drains rise, while the replica's
* drain sits at vtail. The tails therefore rose 1.1 % over the supply
* and fell about 1 % with high resistors. This sink takes 5 to 8.5 uA
* from the tail unit, rising with VDD and falling with the poly sheet,
* which cancels both.
xrdrn   vdd    ndrn   vss  sky130_fd_pr__res_high_po  w=0.35 l=175
xddrn   ndrn   ndrn   nsrc   vss  sky130_fd_pr__nfet_01v8  l=2 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xsdrn   vtail  ndrn   vss    vss  sky130_fd_pr__nfet_01v8  l=2 w=2 nf=1
+ ad={2*0.29} as={2*0.29} pd={2*(2+0.29)} ps={2*(2+0.29)}
xgtail  vtail  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xgstail stail  enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Knee gate, 33 uA
* ------------------------------------------------------------------
* A tail-type diode, one unit of the knee devices in the VB branches.
* It is a separate diode rather than vtail, because vtail depends on
* VB1 and the VB1 branch would then close a loop.
xpknee  dpknee  pgate  vdd     vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=12 nf=3
+ ad={1*4*0.29} as={2*4*0.29} pd={2*1*(4+0.29)} ps={2*2*(4+0.29)}
xpcknee vknee   vcasp  dpknee  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=16 nf=4
+ ad={2*4*0.29} as={3*4*0.29} pd={2*2*(4+0.29)} ps={2*3*(4+0.29)}
xdknee  vknee   vknee  vss     vss  sky130_fd_pr__nfet_01v8  l=0.25 w=3.5 nf=1
+ ad={3.5*0.29} as={3.5*0.29} pd={2*(3.5+0.29)} ps={2*(3.5+0.29)}
xgknee  vknee   enb    vss     vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

* ------------------------------------------------------------------
* Gate bias VB1 and VB3
* ------------------------------------------------------------------
* Each VB is a replica of its pair at the same current density, so the
* pair's source sits where the replica's does. A plain diode did not
* track: its strong-inversion VGS falls at 0 C while the pair's rises.
* Under the replica, a resistor stands on a knee device (five knee
* units carrying 2.4 units of current), whose VDS follows the tails' own
* saturation voltage over corners. The knee is kept in triode: with three
* units it sat at the edge of saturation, its high output resistance let
* mismatch move VB1 by 73 mV sigma, and a resistor alone moved with the
* resistor corner and left 60 mV more tail VDS at ss_hot than at ff_hot.
* 78 uA each. At wake-up VB3 charges only the two Cc3 through RB3,
* because the replica copies of RB3 return to VSS.
xpvb1   dpvb1  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=28 nf=7
+ ad={3*4*0.29} as={4*4*0.29} pd={2*3*(4+0.29)} ps={2*4*(4+0.29)}
xpcvb1  vb1    vcasp  dpvb1  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={4*4*0.29} as={5*4*0.29} pd={2*4*(4+0.29)} ps={2*5*(4+0.29)}
* 4 um fingers as in the pair, at 0.8 of its density
xdvb1   vb1    vb1    svb1   vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=8 nf=2
+ ad={1*4*0.29} as={2*4*0.29} pd={2*1*(4+0.29)} ps={2*2*(4+0.29)}
xrvb1   svb1   kvb1   vss  sky130_fd_pr__res_high_po  w=1 l=8.75
xkvb1   kvb1   vknee  vss    vss  sky130_fd_pr__nfet_01v8  l=0.25 w=17.5 nf=5
+ ad={2*3.5*0.29} as={3*3.5*0.29} pd={2*2*(3.5+0.29)} ps={2*3*(3.5+0.29)}
xgvb1   vb1    enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

xpvb3   dpvb3  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=28 nf=7
+ ad={3*4*0.29} as={4*4*0.29} pd={2*3*(4+0.29)} ps={2*4*(4+0.29)}
xpcvb3  vb3    vcasp  dpvb3  vdd  sky130_fd_pr__pfet_01v8  l=0.5 w=36 nf=9
+ ad={4*4*0.29} as={5*4*0.29} pd={2*4*(4+0.29)} ps={2*5*(4+0.29)}
* one 4 um finger as in the pair, at 0.93 of its density
xdvb3   vb3    vb3    svb3   vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xrvb3   svb3   kvb3   vss  sky130_fd_pr__res_high_po  w=1 l=8.65
xkvb3   kvb3   vknee  vss    vss  sky130_fd_pr__nfet_01v8  l=0.25 w=17.5 nf=5
+ ad={2*3.5*0.29} as={3*3.5*0.29} pd={2*2*(3.5+0.29)} ps={2*3*(3.5+0.29)}
xgvb3   vb3    enb    vss    vss  sky130_fd_pr__nfet_01v8  l=0.15 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}

.ends ps_bias
