* ------------------------------------------------------------------
* ps_driver.spice   input pair driving the polyphase filter
* ------------------------------------------------------------------
.subckt ps_driver inp inn fp fn vb1 vtail vdd vss

* ------------------------------------------------------------------
* Input coupling
* ------------------------------------------------------------------
* 2 pF with 2.5 kohm, a 5 ns time constant at wake-up
xcinp  gp  inp  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xcinn  gn  inn  sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5
xrb1p  vb1  gp  vss  sky130_fd_pr__res_high_po  w=1 l=6.5
xrb1n  vb1  gn  vss  sky130_fd_pr__res_high_po  w=1 l=6.5

* ------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------
* gm/Id near 12 at 1.5 mA, 4 um fingers. The low-threshold device gives
* 13 % more gm at the same current and sits 0.1 V lower at the gate.
xm1    dp  gp  tail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=120 nf=30
+ ad={15*4*0.29} as={16*4*0.29} pd={2*15*(4+0.29)} ps={2*16*(4+0.29)}
xm2    dn  gn  tail  vss  sky130_fd_pr__nfet_01v8_lvt  l=0.15 w=120 nf=30
+ ad={15*4*0.29} as={16*4*0.29} pd={2*15*(4+0.29)} ps={2*16*(4+0.29)}

* 500 ohm drops 0.7 V at tt; the drain may sit below the gate by less
* than Vth, so the pair stays saturated at ss_hot with high resistors
xrl1p  vdd  dp  vss  sky130_fd_pr__res_high_po  w=4 l=4.97
xrl1n  vdd  dn  vss  sky130_fd_pr__res_high_po  w=4 l=4.97

* 3 mA, 30 units of the tail diode; the filter loads this pair hardest,
* so its current buys more gain than the output pair's
xtail  tail  vtail  vss  vss  sky130_fd_pr__nfet_01v8  l=1 w=1200 nf=240
+ ad={120*5*0.29} as={121*5*0.29} pd={2*120*(5+0.29)} ps={2*121*(5+0.29)}

* ------------------------------------------------------------------
* Output coupling to the filter
* ------------------------------------------------------------------
xcc2p  fp  dp  sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6
xcc2n  fn  dn  sky130_fd_pr__cap_mim_m3_1  w=38.6 l=38.6
xrb2p  fp  vss  vss  sky130_fd_pr__res_high_po  w=1 l=14.2
xrb2n  fn  vss  vss  sky130_fd_pr__res_high_po  w=1 l=14.2

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
* MIM bottom plates from the kit's met3 coefficients over substrate
* (12.37 aF/um2, 40.99 aF/um) with 0.14 um of met3 around the plate,
* plus 1 um met3 routes at 0.094 fF/um. Nothing is routed under a plate.
* Cin: 31.8 um plate 17.7 fF, 40 um route to the pin 3.8 fF
cwire_cinp  inp  vss  22f
cwire_cinn  inn  vss  22f
* Cc2: 38.9 um plate 25.1 fF, its route is in the drain estimate
cwire_cc2p  dp   vss  25f
cwire_cc2n  dn   vss  25f
cwire_dp    dp   vss  20f
cwire_dn    dn   vss  20f
cwire_tail  tail vss  20f

.ends ps_driver
