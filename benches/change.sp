change bench, state changes after a wake-up from EN
* ------------------------------------------------------------------
* change.sp   state changes after a wake-up from EN
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* EN rises at 20 ns with the tone running. State 00 is held for 230 ns
* after EN, past the slowest VB3 settling, then SEL steps 01, 10, 11
* and back to 00 every 100 ns with 100 ps edges.
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  pwl(0 0  19.95n 0  20.05n {vdd})
vsel0  s0  0  pwl(0 0  250n 0  250.1n {vdd}  350n {vdd}  350.1n 0  450n 0  450.1n {vdd}  550n {vdd}  550.1n 0)
vsel1  s1  0  pwl(0 0  350n 0  350.1n {vdd}  550n {vdd}  550.1n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src_p) v(src_n) v(xdut.rip) v(xdut.rin)
tran 5p 650n 0 10p

let out = v(outp) - v(outn)
let emf = v(src_p) - v(src_n)
wrdata change.txt out emf

* ------------------------------------------------------------------
* Unselected replica nodes before the first change
* ------------------------------------------------------------------
* rip and rin float in state 00, and whatever charge they gather at
* wake-up lands on the filter outputs at the change to 01
let replica_i = (v(xdut.rip) + v(xdut.rin))/2
meas tran replica_i_max_v max replica_i from=20n to=250n
.endc
.end
