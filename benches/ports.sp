* ------------------------------------------------------------------
* ports.sp   bench source, controls and load
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Source, 200 mVpp differential EMF, 50 ohm per side
* ------------------------------------------------------------------
vinp   src_p  0  dc 0 ac 0.5     sin(0  0.05 2.44g 0 0 0)
vinn   src_n  0  dc 0 ac 0.5 180 sin(0 -0.05 2.44g 0 0 0)
rsp    src_p  inp  50
rsn    src_n  inn  50

* ------------------------------------------------------------------
* Controls through 1 kohm
* ------------------------------------------------------------------
rsel1  s1  sel1  1k
rsel0  s0  sel0  1k
ren    e   en    1k

* ------------------------------------------------------------------
* Load, 1 kohm and 200 fF per side
* ------------------------------------------------------------------
rlp    outp  0  1k
rln    outn  0  1k
clp    outp  0  200f
cln    outn  0  200f
