# Reference starved by the IBIAS series switch

The first ps_bias put an NMOS switch (gate EN) between the IBIAS pin and the
20 uA diode. At ss_cold (1.62 V, 0 C) the switch's source sits at the diode's
0.82 V, and with body effect its threshold is about as large as the 0.8 V of
gate drive left. The pin rose to 1.44 V, the bench PMOS source went into
triode, and the reference fell to 14 uA. Both tails followed, the supply
current fell from 5.6 to 2.3 mA, and select.gain_db read -13.7 dB at ss_cold
(signoff run of the first cut). Widening the switch to 20 um did not help,
because the switch was near its threshold rather than resistive.

Fix: the EN switch now sits under the diode and the first mirror (node nsrc),
where it has the full supply as gate drive and drops about 6 mV common to
both. With EN low, nsrc floats, so no path remains from IBIAS to VSS and the
bench reference stops. The bias bench then gives a supply current of 5.5 mA at
ss_cold and tail drain voltages of 0.28 V at every corner.
