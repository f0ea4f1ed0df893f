model bench, admittance of one block with every node held
* ------------------------------------------------------------------
* blocks.sp   admittance of one block with every node held
* ------------------------------------------------------------------
* Each differential node pair is held by a source, directly where its
* operating point is 0 V and through 1 uF where it is not, so the
* bias is untouched. One AC run drives one pair at a time.
.include @HEADER@
.include @NETLIST@
@BIAS@
vdd    vdd     0  {vdd}
vddref vddref  0  {vdd}
ven    en      0  {vdd}

* ------------------------------------------------------------------
* Block
* ------------------------------------------------------------------
@BLOCK@

* ------------------------------------------------------------------
* Holding sources
* ------------------------------------------------------------------
@HOLD@

.control
set num_threads=1
set wr_singlescale
@COLUMNS@
.endc
.end
