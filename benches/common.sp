* ------------------------------------------------------------------
* common.sp   bench source, reference, controls and load
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------
* The PMOS mirror feeds IBIAS from VDD, so the 20 uA counts in the VDD
* current and stops when IBIAS opens. Its diode sits on VDDREF, a copy
* of VDD that each bench defines and that is not counted.
vss    vss  0  0
iref   bref  0  20u
xpref  bref   bref  vddref  vddref  sky130_fd_pr__pfet_01v8  l=1 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}
xpout  ibias  bref  vdd  vdd  sky130_fd_pr__pfet_01v8  l=1 w=4 nf=1
+ ad={4*0.29} as={4*0.29} pd={2*(4+0.29)} ps={2*(4+0.29)}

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

xdut inp inn outp outn sel1 sel0 en ibias vdd vss  phase_shifter
