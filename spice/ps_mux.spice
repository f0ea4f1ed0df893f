* ------------------------------------------------------------------
* ps_mux.spice   differential pass-switch multiplexer with replicas
* ------------------------------------------------------------------
.subckt ps_mux ip qp in qn mp mn rip rin rqp rqn d0 d1 d2 d3 ri rq vss

* ------------------------------------------------------------------
* Main switches, state 00
* ------------------------------------------------------------------
* 12 um gives 73 ohm at ss_cold, 15 % of the last filter R; 8 um gave
* 112 ohm there
xs0p   mp   d0  ip   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xs0n   mn   d0  in   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

* ------------------------------------------------------------------
* Main switches, state 01
* ------------------------------------------------------------------
xs1p   mp   d1  qp   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xs1n   mn   d1  qn   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

* ------------------------------------------------------------------
* Main switches, state 10
* ------------------------------------------------------------------
xs2p   mp   d2  in   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xs2n   mn   d2  ip   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

* ------------------------------------------------------------------
* Main switches, state 11
* ------------------------------------------------------------------
xs3p   mp   d3  qn   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xs3n   mn   d3  qp   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

* ------------------------------------------------------------------
* Replica switches
* ------------------------------------------------------------------
* the unselected pair of phases sees the same load as MP and MN
xrip   rip  ri  ip   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xrin   rin  ri  in   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xrqp   rqp  rq  qp   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xrqn   rqn  rq  qn   vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

* ------------------------------------------------------------------
* Dummy off switches
* ------------------------------------------------------------------
* Each replica node carries three off switches, as MP and MN do, so its
* capacitance follows theirs.
xdip1    rip  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdip2    rip  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdip3    rip  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdin1    rin  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdin2    rin  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdin3    rin  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqp1    rqp  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqp2    rqp  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqp3    rqp  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqn1    rqn  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqn2    rqn  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}
xdqn3    rqn  vss  vss  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=12 nf=4
+ ad={2*3*0.29} as={3*3*0.29} pd={2*2*(3+0.29)} ps={2*3*(3+0.29)}

.ends ps_mux
