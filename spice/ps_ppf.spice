* ------------------------------------------------------------------
* ps_ppf.spice   third-order RC polyphase filter
* ------------------------------------------------------------------
* Output k takes R from input k and C from input k+1, so the passed
* sequence has Q+ lagging I+ by 90 degrees.
.subckt ps_ppf fp fn ip qp in qn vss

* ------------------------------------------------------------------
* Stage 1, pole 1.72 GHz
* ------------------------------------------------------------------
* 500 ohm in 4 um x 4.9 um keeps every resistor above 15 um2
xr1i   fp   a_ip  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr1q   vss  a_qp  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr1in  fn   a_in  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr1qn  vss  a_qn  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
* 185 fF
xc1i   a_ip  vss  sky130_fd_pr__cap_mim_m3_1  w=9.45 l=9.45
xc1q   a_qp  fn   sky130_fd_pr__cap_mim_m3_1  w=9.45 l=9.45
xc1in  a_in  vss  sky130_fd_pr__cap_mim_m3_1  w=9.45 l=9.45
xc1qn  a_qn  fp   sky130_fd_pr__cap_mim_m3_1  w=9.45 l=9.45

* ------------------------------------------------------------------
* Stage 2, pole 2.45 GHz
* ------------------------------------------------------------------
xr2i   a_ip  b_ip  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr2q   a_qp  b_qp  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr2in  a_in  b_in  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr2qn  a_qn  b_qn  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
* 130 fF
xc2i   b_ip  a_qp  sky130_fd_pr__cap_mim_m3_1  w=7.9 l=7.9
xc2q   b_qp  a_in  sky130_fd_pr__cap_mim_m3_1  w=7.9 l=7.9
xc2in  b_in  a_qn  sky130_fd_pr__cap_mim_m3_1  w=7.9 l=7.9
xc2qn  b_qn  a_ip  sky130_fd_pr__cap_mim_m3_1  w=7.9 l=7.9

* ------------------------------------------------------------------
* Stage 3, pole 3.4 GHz
* ------------------------------------------------------------------
xr3i   b_ip  ip  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr3q   b_qp  qp  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr3in  b_in  in  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
xr3qn  b_qn  qn  vss  sky130_fd_pr__res_high_po  w=4 l=4.9
* 94 fF
xc3i   ip  b_qp  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7
xc3q   qp  b_in  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7
xc3in  in  b_qn  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7
xc3qn  qn  b_ip  sky130_fd_pr__cap_mim_m3_1  w=6.7 l=6.7

* ------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------
cwire_a_ip  a_ip  vss  5f
cwire_a_qp  a_qp  vss  5f
cwire_a_in  a_in  vss  5f
cwire_a_qn  a_qn  vss  5f
cwire_b_ip  b_ip  vss  5f
cwire_b_qp  b_qp  vss  5f
cwire_b_in  b_in  vss  5f
cwire_b_qn  b_qn  vss  5f
cwire_ip    ip    vss  5f
cwire_qp    qp    vss  5f
cwire_in    in    vss  5f
cwire_qn    qn    vss  5f
* MIM bottom plates, 3 % of each plate on its driving node
cwire_bp_fp    fp    vss  5.6f
cwire_bp_fn    fn    vss  5.6f
cwire_bp_a_ip  a_ip  vss  3.9f
cwire_bp_a_qp  a_qp  vss  3.9f
cwire_bp_a_in  a_in  vss  3.9f
cwire_bp_a_qn  a_qn  vss  3.9f
cwire_bp_b_ip  b_ip  vss  2.8f
cwire_bp_b_qp  b_qp  vss  2.8f
cwire_bp_b_in  b_in  vss  2.8f
cwire_bp_b_qn  b_qn  vss  2.8f

.ends ps_ppf
