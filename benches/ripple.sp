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

* 100 ns of settling, then each state for 150 ns: 50 ns to settle after
* each SEL edge, then a 100 ns window, one ripple period and 244 carrier
* periods, that phase_measure.py reads at the end of the state
vsel0  s0  0  pwl(0 0  250n 0  250.1n {vdd}  400n {vdd}  400.1n 0  550n 0  550.1n {vdd})
vsel1  s1  0  pwl(0 0  400n 0  400.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 5p 700n 0 10p

let out = v(outp) - v(outn)
wrdata ripple.txt out
.endc
.end
