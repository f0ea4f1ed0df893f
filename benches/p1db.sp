p1db bench, gain against input level at 2.44 GHz in the four states
* ------------------------------------------------------------------
* p1db.sp   gain against input level at 2.44 GHz, four states
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* ------------------------------------------------------------------
* Supplies and state controls
* ------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
vsel1  s1  0  0
vsel0  s0  0  0
ven    e   0  {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(src_p) v(src_n) v(vdd)

* Counters are made before the first analysis, so they live in the
* const plot and stay visible from every transient plot.
let state = 0
let level = 0
let levels = 16

op
let vsup = v(vdd)
set vsupply = $&vsup

* ------------------------------------------------------------------
* Level sweep in each state
* ------------------------------------------------------------------
* 2 dB steps of EMF from 25 mVpp differential, with the specification's
* 200 mVpp at level 9. Each run starts from the operating point, and
* the last 20 ns of 40 ns are measured.
while state < 4
  let sel0 = (state - 2*floor(state/2))*$vsupply
  let sel1 = floor(state/2)*$vsupply
  alter vsel0 dc = $&sel0
  alter vsel1 dc = $&sel1

  let level = 0
  while level < levels
    let side = 0.05*10^((level - 9)/10)
    let negative = -side
    alter @vinp[sin] = [ 0 $&side 2.44g 0 0 0 ]
    alter @vinn[sin] = [ 0 $&negative 2.44g 0 0 0 ]
    tran 5p 40n 0 10p

    let out = v(outp) - v(outn)
    let emf = v(src_p) - v(src_n)
    set record = p1db_{$&state}_{$&level}.txt
    wrdata $record out emf
    let level = level + 1
  end
  let state = state + 1
end
.endc
.end
