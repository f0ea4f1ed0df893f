ripple bench, carrier sidebands from supply ripple
* ------------------------------------------------------------------
* ripple.sp   carrier sidebands from supply ripple
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* 20 mVpp at 10 MHz on VDD, and on the reference copy so that the bench
* mirror does not add ripple of its own
vdd    vdd     0  sin({vdd} 10m 10meg 0 0 0)
vddref vddref  0  sin({vdd} 10m 10meg 0 0 0)
ven    e       0  {vdd}

* 100 ns of settling, then each state for 250 ns
vsel0  s0  0  pwl(0 0  350n 0  350.1n {vdd}  600n {vdd}  600.1n 0  850n 0  850.1n {vdd})
vsel1  s1  0  pwl(0 0  600n 0  600.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 5p 1100n 0 10p

let out = v(outp) - v(outn)
wrdata ripple.txt out
.endc
.end
