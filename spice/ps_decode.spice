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
* output inverters drive two 12 um switch gates and their lines in the
* drawn core; 7.2 um PMOS keeps the rising edge under 200 ps at ss_hot
* state 00
xp0a    nd0   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp0b    nd0   s1b   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp0c    nd0   s0b   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xn0a    nd0   en    x0a   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn0b    x0a   s1b   x0b   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn0c    x0b   s0b   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xo0p    d0    nd0   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xo0n    d0    nd0   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* state 01
xp1a    nd1   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp1b    nd1   s1b   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp1c    nd1   sel0  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xn1a    nd1   en    x1a   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn1b    x1a   s1b   x1b   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn1c    x1b   sel0  vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xo1p    d1    nd1   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xo1n    d1    nd1   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* state 10
xp2a    nd2   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp2b    nd2   sel1  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp2c    nd2   s0b   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xn2a    nd2   en    x2a   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn2b    x2a   sel1  x2b   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn2c    x2b   s0b   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xo2p    d2    nd2   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xo2n    d2    nd2   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* state 11
xp3a    nd3   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp3b    nd3   sel1  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xp3c    nd3   sel0  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xn3a    nd3   en    x3a   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn3b    x3a   sel1  x3b   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xn3c    x3b   sel0  vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1.5 nf=1
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xo3p    d3    nd3   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xo3n    d3    nd3   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

* ------------------------------------------------------------------
* Replica drives
* ------------------------------------------------------------------
xpia    nri   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpib    nri   sel0  vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnia    nri   en    xia   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnib    xia   sel0  vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xoip    ri    nri   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xoin    ri    nri   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

xpqa    nrq   en    vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xpqb    nrq   s0b   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnqa    nrq   en    xqa   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xnqb    xqa   s0b   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=1 nf=1
+ ad={1*0.29} as={1*0.29} pd={2*(1+0.29)} ps={2*(1+0.29)}
xoqp    rq    nrq   vdd   vdd  sky130_fd_pr__pfet_01v8  l=0.18 w=7.2 nf=1
+ ad={7.2*0.29} as={7.2*0.29} pd={2*(7.2+0.29)} ps={2*(7.2+0.29)}
xoqn    rq    nrq   vss   vss  sky130_fd_pr__nfet_01v8  l=0.18 w=2.4 nf=1
+ ad={2.4*0.29} as={2.4*0.29} pd={2*(2.4+0.29)} ps={2*(2.4+0.29)}

.ends ps_decode
