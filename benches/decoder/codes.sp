decoder bench, transistor decoder through every input code
* ------------------------------------------------------------------
* codes.sp   transistor decoder through every input code
* ------------------------------------------------------------------
.include @HEADER@
.include @NETLIST@

xdecode  sel1 sel0 en d0 d1 d2 d3 ri rq vdd vss  ps_decode

* ------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------
vdd  vdd  0  {vdd}
vss  vss  0  0

* ------------------------------------------------------------------
* Codes through 1 kohm, 5 ns each
* ------------------------------------------------------------------
* code k = {en, sel1, sel0} from 5k to 5k+5 ns, with 100 ps edges
ven    e   0  pwl(0 0  20n 0  20.1n {vdd})
vsel1  s1  0  pwl(0 0  10n 0  10.1n {vdd}  20n {vdd}  20.1n 0  30n 0  30.1n {vdd})
vsel0  s0  0  pwl(0 0  5n 0  5.1n {vdd}  10n {vdd}  10.1n 0  15n 0  15.1n {vdd}
+                 20n {vdd}  20.1n 0  25n 0  25.1n {vdd}  30n {vdd}  30.1n 0
+                 35n 0  35.1n {vdd})
ren    e   en    1k
rsel1  s1  sel1  1k
rsel0  s0  sel0  1k

* ------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------
* two 12 um switch gates and their line in the drawn core
cd0  d0  0  60f
cd1  d1  0  60f
cd2  d2  0  60f
cd3  d3  0  60f
cri  ri  0  60f
crq  rq  0  60f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 40n
wrdata codes.txt v(vdd) v(d0) v(d1) v(d2) v(d3) v(ri) v(rq)
.endc
.end
