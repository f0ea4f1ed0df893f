* ------------------------------------------------------------------
* ps_decode.spice   static CMOS select decoder
* ------------------------------------------------------------------
.subckt ps_decode sel1 sel0 en d0 d1 d2 d3 ri rq vdd vss

* ------------------------------------------------------------------
* Select inverters
* ------------------------------------------------------------------
* L 0.18 everywhere to cut subthreshold leakage at ff_hot
xi1p    s1b   sel1  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xi1n    s1b   sel1  vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}
xi0p    s0b   sel0  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xi0n    s0b   sel0  vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=0.5 nf=1
+ ad={0.5*0.29} as={0.5*0.29} pd={2*(0.5+0.29)} ps={2*(0.5+0.29)}

* ------------------------------------------------------------------
* Main drives, EN and code k
* ------------------------------------------------------------------
*       en    sel1  sel0  out
xd0     en    s1b   s0b   d0   vdd  vss  ps_decode_and3
xd1     en    s1b   sel0  d1   vdd  vss  ps_decode_and3
xd2     en    sel1  s0b   d2   vdd  vss  ps_decode_and3
xd3     en    sel1  sel0  d3   vdd  vss  ps_decode_and3

* ------------------------------------------------------------------
* Replica drives
* ------------------------------------------------------------------
*       en    sel0  out
xri     en    sel0  ri    vdd  vss  ps_decode_and2
xrq     en    s0b   rq    vdd  vss  ps_decode_and2

.ends ps_decode

* ------------------------------------------------------------------
* Main drive gate, NAND3 and inverter
* ------------------------------------------------------------------
* output inverters drive two 12 um switch gates and their lines in the
* drawn core; 7.2 um PMOS keeps the rising edge under 200 ps at ss_hot
.subckt ps_decode_and3 a b c y vdd vss
xpa     nd    a     vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpb     nd    b     vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpc     nd    c     vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xna     nd    a     xa    vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xnb     xa    b     xb    vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xnc     xb    c     vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xop     y     nd    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xon     y     nd    vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
.ends ps_decode_and3

* ------------------------------------------------------------------
* Replica drive gate, NAND2 and inverter
* ------------------------------------------------------------------
.subckt ps_decode_and2 a b y vdd vss
xpa     nd    a     vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpb     nd    b     vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xna     nd    a     xa    vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnb     xa    b     vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xop     y     nd    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xon     y     nd    vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}
.ends ps_decode_and2
