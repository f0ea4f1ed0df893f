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
.ends phase_shifter
