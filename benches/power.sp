power bench, mean supply power in state 00
* ------------------------------------------------------------------
* power.sp   mean supply power in state 00
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------
* EN high and SEL at 00 from the operating point on, with the tone of
* ports.sp, so the power is that of select.sp in one state
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    e       0  {vdd}
vsel0  s0  0  0
vsel1  s1  0  0

.control
set num_threads=1
save v(vdd) i(vdd)

* The start-up from the operating point settles within five carrier
* periods, and the mean is taken over the ten that follow, at whose end
* the transient stops. The supply power is -v(vdd)*i(vdd), which counts
* the bench mirror's 20 uA and not VDDREF, as in select.sp.
let t_carrier = 1/2.44e9
let t_from = 5*t_carrier
let t_to = 15*t_carrier
tran 5p $&t_to 0 10p

let supply_power = -v(vdd)*i(vdd)
meas tran power_w avg supply_power from=$&t_from to=$&t_to
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
.endc
.end
