* ------------------------------------------------------------------
* ps_output.spice   output pair driving the load, with replica nodes
* ------------------------------------------------------------------
.subckt ps_output mp mn rip rin rqp rqn vb3 vtail outp outn vdd vss

* ------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------
* top plate (first terminal) on MP, so the 18 fF bottom plate loads the
* gate rather than the selected filter output
xcc3p  mp  gp  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcc3n  mn  gn  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xrb3p  vb3  gp  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrb3n  vb3  gn  vss  sky130_fd_pr__res_high_po  w=1 l=14.2

* ------------------------------------------------------------------
* Output pair
* ------------------------------------------------------------------
* gm/Id near 11 at 1.5 mA, low threshold as in the driver; wider pairs
* load MP more than they gain (60 to 100 um tried)
xm1    dp  gp  tail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=72 nf=18
+ ad={9*4*0.29} as={10*4*0.29} pd={2*9*(4+0.29)} ps={2*10*(4+0.29)}
xm2    dn  gn  tail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=72 nf=18
+ ad={9*4*0.29} as={10*4*0.29} pd={2*9*(4+0.29)} ps={2*10*(4+0.29)}

* 490 ohm drops 0.74 V at tt and leaves 0.2 V of gate-drain margin to
* threshold at ss_hot with 1.62 V, where 560 ohm left 0.12 V
xrl3p  vdd  dp  vss  sky130_fd_pr__res_high_po  w=4 l=5.0
xrl3n  vdd  dn  vss  sky130_fd_pr__res_high_po  w=4 l=5.0

* 3 mA, 30 units of the tail diode
xtail  tail  vtail  vss  vss  sky130_fd_pr__nfet_01v8  l=1 w=1200 nf=240
+ ad={120*5*0.29} as={121*5*0.29} pd={2*120*(5+0.29)} ps={2*121*(5+0.29)}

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
xcrip  rip  grip  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrin  rin  grin  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrqp  rqp  grqp  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcrqn  rqn  grqn  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
* The copies of RB3 return to VSS, not VB3. On VB3 they let the
* wake-up pump the unselected nodes to 1.2 V, and that charge landed on
* the filter outputs at the next change of state.
xrrip  vss  grip  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrin  vss  grin  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrqp  vss  grqp  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrrqn  vss  grqn  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
* 88 fF, the pair's input at tt with its Miller part
xgrip  grip  vss  sky130_fd_pr__cap_mim_m3_1  w=6.5 l=6.5
xgrin  grin  vss  sky130_fd_pr__cap_mim_m3_1  w=6.5 l=6.5
xgrqp  grqp  vss  sky130_fd_pr__cap_mim_m3_1  w=6.5 l=6.5
xgrqn  grqn  vss  sky130_fd_pr__cap_mim_m3_1  w=6.5 l=6.5

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* MIM bottom plates from the kit's met3 coefficients over substrate
* (12.37 aF/um2, 40.99 aF/um) with 0.14 um of met3 around the plate,
* plus 1 um met3 routes at 0.094 fF/um. Nothing is routed under a plate.
* Cc3 and copies: 31.8 um plate 17.7 fF, 20 um route 1.9 fF
cwire_cc3p  gp    vss  20f
cwire_cc3n  gn    vss  20f
cwire_crip  grip  vss  20f
cwire_crin  grin  vss  20f
cwire_crqp  grqp  vss  20f
cwire_crqn  grqn  vss  20f
* Cc4: 38.9 um plate 25.1 fF, 40 um route to the pin 3.8 fF
cwire_cc4p  outp  vss  29f
cwire_cc4n  outn  vss  29f
cwire_dp    dp    vss  20f
cwire_dn    dn    vss  20f
cwire_tail  tail  vss  20f

.ends ps_output
