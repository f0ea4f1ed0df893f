* ------------------------------------------------------------------
* ps_ppf.spice   third-order RC polyphase filter
* ------------------------------------------------------------------
* Output k takes R from input k and C from input k+1, so the passed
* sequence has Q+ lagging I+ by 90 degrees.
.subckt ps_ppf fp fn ip qp in qn vss

* ------------------------------------------------------------------
* Stage 1, pole 1.72 GHz
* ------------------------------------------------------------------
* 500 ohm as two 2 um x 4.9 um halves in parallel, 19.6 um2 a resistor
* for matching; halves give the layout's common centroid
xr1i_1   fp   a_ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1i_2   fp   a_ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1q_1   vss  a_qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1q_2   vss  a_qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1in_1  fn   a_in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1in_2  fn   a_in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1qn_1  vss  a_qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr1qn_2  vss  a_qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
* 185 fF as two units; the model's perimeter term sets the side
xc1i_1   a_ip  vss  sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1i_2   a_ip  vss  sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1q_1   a_qp  fn   sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1q_2   a_qp  fn   sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1in_1  a_in  vss  sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1in_2  a_in  vss  sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1qn_1  a_qn  fp   sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64
xc1qn_2  a_qn  fp   sky130_fd_pr__cap_mim_m3_1  w=6.64 l=6.64

* ------------------------------------------------------------------
* Stage 2, pole 2.45 GHz
* ------------------------------------------------------------------
xr2i_1   a_ip  b_ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2i_2   a_ip  b_ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2q_1   a_qp  b_qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2q_2   a_qp  b_qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2in_1  a_in  b_in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2in_2  a_in  b_in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2qn_1  a_qn  b_qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr2qn_2  a_qn  b_qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
* 130 fF as two units
xc2i_1   b_ip  a_qp  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2i_2   b_ip  a_qp  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2q_1   b_qp  a_in  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2q_2   b_qp  a_in  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2in_1  b_in  a_qn  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2in_2  b_in  a_qn  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2qn_1  b_qn  a_ip  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545
xc2qn_2  b_qn  a_ip  sky130_fd_pr__cap_mim_m3_1  w=5.545 l=5.545

* ------------------------------------------------------------------
* Stage 3, pole 3.4 GHz
* ------------------------------------------------------------------
xr3i_1   b_ip  ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3i_2   b_ip  ip  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3q_1   b_qp  qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3q_2   b_qp  qp  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3in_1  b_in  in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3in_2  b_in  in  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3qn_1  b_qn  qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
xr3qn_2  b_qn  qn  vss  sky130_fd_pr__res_high_po  w=2 l=4.9
* 94 fF as two units
xc3i_1   ip  b_qp  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3i_2   ip  b_qp  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3q_1   qp  b_in  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3q_2   qp  b_in  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3in_1  in  b_qn  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3in_2  in  b_qn  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3qn_1  qn  b_ip  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695
xc3qn_2  qn  b_ip  sky130_fd_pr__cap_mim_m3_1  w=4.695 l=4.695

.ends ps_ppf
