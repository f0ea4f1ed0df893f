noise bench, output noise of the four states at 2.44 GHz
* ------------------------------------------------------------------
* noise.sp   output noise of the four states at 2.44 GHz
* ------------------------------------------------------------------
.include $ROOT/spice/phase_shifter.spice
.include $ROOT/benches/common.sp

* KLU refuses .noise in this ngspice, so the sparse solver is named here
* rather than left to the default.
.options sparse

* ------------------------------------------------------------------
* Supplies and state controls
* ------------------------------------------------------------------
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
vsel1  s1  0  0
vsel0  s0  0  0
ven    e   0  {vdd}

* ------------------------------------------------------------------
* Poly resistor noise check
* ------------------------------------------------------------------
* a lone RB1-sized res_high_po, fed 1 uA to read its resistance
ipoly   0  poly  dc 1u ac 1
xrpoly  poly  0  0  sky130_fd_pr__res_high_po  w=1 l=6.5

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

op
let vsup = v(vdd)
set vsupply = $&vsup
let resistance = v(poly)/1u
set poly_resistance = $&resistance

* open-circuit noise of the lone resistor, well below its RC corner
noise v(poly) ipoly lin 1 1meg 1meg 1
set poly_density = $&onoise_spectrum

* ------------------------------------------------------------------
* Four states
* ------------------------------------------------------------------
* per-generator output densities need the summary count of 1
noise v(outp,outn) vinp lin 1 2.44g 2.44g 1
set total_0 = $&onoise_spectrum
let source = onoise_rsp + onoise_rsn
set source_0 = $&source

alter vsel0 dc = $vsupply
noise v(outp,outn) vinp lin 1 2.44g 2.44g 1
set total_1 = $&onoise_spectrum
let source = onoise_rsp + onoise_rsn
set source_1 = $&source

alter vsel1 dc = $vsupply
alter vsel0 dc = 0
noise v(outp,outn) vinp lin 1 2.44g 2.44g 1
set total_2 = $&onoise_spectrum
let source = onoise_rsp + onoise_rsn
set source_2 = $&source

alter vsel0 dc = $vsupply
noise v(outp,outn) vinp lin 1 2.44g 2.44g 1
set total_3 = $&onoise_spectrum
let source = onoise_rsp + onoise_rsn
set source_3 = $&source

* ------------------------------------------------------------------
* Densities for the post script, V^2/Hz
* ------------------------------------------------------------------
let total_0 = $total_0
let total_1 = $total_1
let total_2 = $total_2
let total_3 = $total_3
let source_0 = $source_0
let source_1 = $source_1
let source_2 = $source_2
let source_3 = $source_3
let poly_density = $poly_density
let poly_resistance = $poly_resistance
wrdata noise.txt total_0 source_0 total_1 source_1 total_2 source_2 total_3 source_3
+ poly_density poly_resistance
.endc
.end
