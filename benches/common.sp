* ------------------------------------------------------------------
* common.sp   bench reference, ports and the macro
* ------------------------------------------------------------------
.include $ROOT/benches/reference.sp
.include $ROOT/benches/ports.sp

xdut inp inn outp outn sel1 sel0 en ibias vdd vss  phase_shifter
