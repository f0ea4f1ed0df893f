* ------------------------------------------------------------------
* ps_core.spice   polyphase filter and multiplexer, the drawn core
* ------------------------------------------------------------------
.include ps_ppf.spice
.include ps_mux.spice

.subckt ps_core fp fn mp mn rip rin rqp rqn d0 d1 d2 d3 ri rq vss
xppf  fp fn ip qp in qn vss  ps_ppf
xmux  ip qp in qn mp mn rip rin rqp rqn d0 d1 d2 d3 ri rq vss  ps_mux
.ends ps_core
