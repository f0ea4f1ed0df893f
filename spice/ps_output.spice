* ------------------------------------------------------------------
* ps_output.spice   output pair driving the load, with replica nodes
* ------------------------------------------------------------------
.subckt ps_output mp mn rip rin rqp rqn vb3 vtail outp outn vdd vss

* ------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------
* bottom plate on the gate side keeps 30 fF off the selected node
xcc3p  gp  mp  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcc3n  gn  mn  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xrb3p  vb3  gp  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrb3n  vb3  gn  vss  sky130_fd_pr__res_high_po  w=1 l=14.2

* ------------------------------------------------------------------
* Output pair
* ------------------------------------------------------------------
* gm/Id near 11 at 1.5 mA; wider pairs load MP more than they gain
* (60 to 100 um tried)
xm1    dp  gp  tail  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=72 nf=18
+ ad={9*4*0.29} as={10*4*0.29} pd={2*9*(4+0.29)} ps={2*10*(4+0.29)}
xm2    dn  gn  tail  vss  sky130_fd_pr__nfet_01v8  l=0.15 w=72 nf=18
+ ad={9*4*0.29} as={10*4*0.29} pd={2*9*(4+0.29)} ps={2*10*(4+0.29)}

* 560 ohm drops 0.8 V at tt, the drain below the gate as in the driver
xrl3p  vdd  dp  vss  sky130_fd_pr__res_high_po  w=4 l=5.7
xrl3n  vdd  dn  vss  sky130_fd_pr__res_high_po  w=4 l=5.7

* 3 mA, 30 units of the tail diode
xtail  tail  vtail  vss  vss  sky130_fd_pr__nfet_01v8  l=0.25 w=300 nf=60
+ ad={30*5*0.29} as={31*5*0.29} pd={2*30*(5+0.29)} ps={2*31*(5+0.29)}

* ------------------------------------------------------------------
* Output coupling
* ------------------------------------------------------------------
* 3 pF against 1 kohm, bottom plate on the pin
xcc4p  dp  outp  sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6
xcc4n  dn  outn  sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6

* ------------------------------------------------------------------
* Replica nodes
* ------------------------------------------------------------------
* Each copies the load of MP: Cc3 in the same orientation, RB3, and
* a MIM equal to the pair's input capacitance with its Miller part.
xcrip  grip  rip  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrin  grin  rin  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrqp  grqp  rqp  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrqn  grqn  rqn  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xrrip  vb3  grip  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrin  vb3  grin  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrqp  vb3  grqp  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrqn  vb3  grqn  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xgrip  grip  vss  sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9
xgrin  grin  vss  sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9
xgrqp  grqp  vss  sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9
xgrqn  grqn  vss  sky130_fd_pr__cap_mim_m3_1  w=5.9 l=5.9

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* MIM bottom plates at 3 % of the plate capacitance
cwire_cc3p  gp    vss  60f
cwire_cc3n  gn    vss  60f
cwire_crip  grip  vss  60f
cwire_crin  grin  vss  60f
cwire_crqp  grqp  vss  60f
cwire_crqn  grqn  vss  60f
cwire_cc4p  outp  vss  90f
cwire_cc4n  outn  vss  90f
cwire_dp    dp    vss  20f
cwire_dn    dn    vss  20f
cwire_tail  tail  vss  20f

.ends ps_output
