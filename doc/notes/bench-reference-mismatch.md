# Bench reference in the power samples

The power row with mismatch samples at tt read a sigma of 0.43 mW, with 11
of 30 samples over 12 mW (`signoff sim signoff/phase_shifter.toml power
--corner tt` with a scratch row of 30 samples, commit 5da89d5). Part of it
is the bench's own reference. Its PMOS mirror (benches/reference.sp, L 1
um and W 4 um) draws mismatch like every device of a run, and its output
varies by 2.8 % sigma, which every tail copies.

A mirror of L 8 um and W 32 um at the same W/L cut the power sigma to 0.26
mW (11.42 to 12.43 mW over the same 30 samples), and was tried on commit
cd8a467. The design review of the margin changes (W8) then showed that it
flatters the wake bench. While IBIAS is open, its output device sits in
triode, and at EN its channel charge pulls the mirror gate down. A scratch
bench that measures the current into IBIAS after EN (`signoff sim` with
EN rising at 20 ns, state 00) read the following errors against the final
current.

| Mirror | tt, 5 ns | tt, 40 ns | ss_cold, 5 ns | ss_cold, 40 ns |
|---|---|---|---|---|
| L 1 um, W 4 um | +0.4 % | +0.05 % | +18.6 % | +4.6 % |
| L 1.5 um, W 6 um | +8.1 % | +1.8 % | +46.8 % | +13.2 % |
| L 2 um, W 8 um | +40.0 % | +10.5 % | +68.2 % | +20.1 % |
| L 8 um, W 32 um | +163 % | +48 % | +154 % | +33 % |

The error at ss_cold with the small mirror is the macro's own IBIAS node
settling behind its EN switch. Every larger mirror feeds the macro more
reference current while its bias nodes slew, so the bench keeps the L 1
um, W 4 um mirror, and its 2.8 % stays in the power samples.
