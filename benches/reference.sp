* ------------------------------------------------------------------
* reference.sp   bench reference current and ground
* ------------------------------------------------------------------
* The PMOS mirror feeds IBIAS from VDD, so the 20 uA counts in the VDD
* current and stops when IBIAS opens. Its diode sits on VDDREF, a copy
* of VDD that each bench defines and that is not counted.
vss    vss  0  0
iref   bref  0  20u
xpref  bref   bref  vddref  vddref  sky130_fd_pr__pfet_01v8  l=1 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpout  ibias  bref  vdd  vdd  sky130_fd_pr__pfet_01v8  l=1 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
