* ------------------------------------------------------------------
* reference.sp   bench reference current and ground
* ------------------------------------------------------------------
* The PMOS mirror feeds IBIAS from VDD, so the 20 uA counts in the VDD
* current and stops when IBIAS opens. Its diode sits on VDDREF, a copy
* of VDD that each bench defines and that is not counted.
vss    vss  0  0
iref   bref  0  20u
* The mirror is large so that its own mismatch (2.8 % sigma at L 1 um,
* W 4 um) stays out of the macro's samples. The bench models a 20 uA
* reference, whose error is not the macro's.
xpref  bref   bref  vddref  vddref  sky130_fd_pr__pfet_01v8  l=8 w=32 nf=4
+ ad={2*8*0.29} as={3*8*0.29} pd={2*2*(8+0.29)} ps={2*3*(8+0.29)}
xpout  ibias  bref  vdd     vdd     sky130_fd_pr__pfet_01v8  l=8 w=32 nf=4
+ ad={2*8*0.29} as={3*8*0.29} pd={2*2*(8+0.29)} ps={2*3*(8+0.29)}
