select bench, whole circuit stepping through the four states
* ------------------------------------------------------------------
* select.sp   whole circuit stepping through the four states
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* SEL steps 00, 01, 10, 11 every 60 ns with 100 ps edges
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  {vdd}
vsel0  s0  0  pwl(0 0  60n 0  60.1n {vdd}  120n {vdd}  120.1n 0  180n 0  180.1n {vdd})
vsel1  s1  0  pwl(0 0  120n 0  120.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src_p) v(src_n) v(vdd) i(vdd) v(xdut.d0) v(xdut.d1)
tran 5p 240n 0 10p

let out = v(outp) - v(outn)
let emf = v(src_p) - v(src_n)
wrdata select.txt out emf

let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=0 to=240n
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"

* ------------------------------------------------------------------
* Decoder edges at the first state change
* ------------------------------------------------------------------
let vtop = 0.9*v(vdd)
let vbottom = 0.1*v(vdd)
meas tran d1_start when v(xdut.d1)=vbottom rise=1
meas tran d1_stop  when v(xdut.d1)=vtop rise=1
meas tran d0_start when v(xdut.d0)=vtop fall=1
meas tran d0_stop  when v(xdut.d0)=vbottom fall=1
let decoder_rise_ps = 1e12*(d1_stop - d1_start)
let decoder_fall_ps = 1e12*(d0_stop - d0_start)
echo "decoder_rise_ps = $&decoder_rise_ps"
echo "decoder_fall_ps = $&decoder_fall_ps"
.endc
.end
