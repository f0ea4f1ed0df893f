* ------------------------------------------------------------------
* phase_shifter.spice   top level, connects the leaf blocks
* ------------------------------------------------------------------
.include ps_bias.spice
.include ps_driver.spice
.include ps_core.spice
.include ps_output.spice
.include ps_decode.spice

.subckt phase_shifter inp inn outp outn sel1 sel0 en ibias vdd vss
xbias    ibias en vb1 vb3 vtail vdd vss                            ps_bias
xdriver  inp inn fp fn vb1 vtail vdd vss                           ps_driver
xcore    fp fn mp mn rip rin rqp rqn d0 d1 d2 d3 ri rq vss         ps_core
xoutput  mp mn rip rin rqp rqn vb3 vtail outp outn vdd vss         ps_output
xdecode  sel1 sel0 en d0 d1 d2 d3 ri rq vdd vss                    ps_decode

* ------------------------------------------------------------------
* Routes between the blocks
* ------------------------------------------------------------------
* 1 um met4 over substrate, 0.082 fF/um from the kit's extraction
* coefficients (8.42 aF/um2, 36.68 aF/um). The six core outputs run
* equal lengths to Cc3 and its copies, so the replica nodes keep
* following MP.
* Cc2 top plates to the filter inputs, 60 um
cwire_fp   fp   vss  5f
cwire_fn   fn   vss  5f
* core outputs to Cc3 and its copies, 80 um each
cwire_mp   mp   vss  6.5f
cwire_mn   mn   vss  6.5f
cwire_rip  rip  vss  6.5f
cwire_rin  rin  vss  6.5f
cwire_rqp  rqp  vss  6.5f
cwire_rqn  rqn  vss  6.5f
.ends phase_shifter
