# Supply-ripple sidebands above their budget at ss_hot

The architecture (Architecture of the 2-bit quadrature-select phase shifter,
revision 3, section 5) budgets the sidebands from 20 mVpp of supply ripple
at -50 dBc, against the -40 dBc row. The CI run on commit 7ff1110 (ripple
bench, extracted core) read -46.7 dBc at ss_hot and -49.9 dBc at ss_cold,
and -54.1 and -52.1 dBc at tt and ff_hot. The first build read -48.7 dBc at
ss_hot. After the knee devices went into triode (commit a2d9134, CI) the
figures are -45.1 dBc at ss_hot and -49.4 dBc at ss_cold, because VB3 sits
30 mV higher there.

## 1 Cause

A copy of the ripple bench that also measures the peak-to-peak ripple of
the bias nodes over 300 to 350 ns (`signoff sim signoff/phase_shifter.toml
ripple --corner ss_hot` on a scratch copy) reads 6.2 mVpp on VB3 and on
the output tail node, against 0.47 mVpp on VB1 and 0.56 mVpp on vtail. VB3
sits near 1.19 V at ss_hot with 1.62 V, which leaves 0.43 V for the PMOS
mirror device and its cascode in the VB3 branch, and the cascode is out of
saturation there (design review H7). The branch current then follows VDD,
and VB3 with it, so the output pair's gate and tail move with the ripple.

## 2 Attempts

Each attempt was one ripple run and one bias run at ss_hot on a scratch
copy of commit 7ff1110's circuits.

| Change to the VB3 branch                         | Sidebands, dBc | VB3 ripple, mVpp | Result |
|--------------------------------------------------|----------------|------------------|--------|
| none                                             | -46.7          | 6.2              |        |
| cascode gate on VSS, so it works as a switch     | -45.8          | 5.9              | worse |
| mirror device at L 1 um, W 56 um (same W/L)      | -50.1          | 5.5              | branch fell to 58 uA, output tail to 2.76 mA with 31 mV of margin |
| mirror device at L 1 um, W 72 um                 | -48.0          | 6.0              | 74 uA at ss_hot but 67 uA at ff_hot with 1.62 V, output tail 2.83 mA with 64 mV of margin |

None is kept. A branch at L 1 um does not track the L 0.5 um PMOS diode
over the corners, so the tail rules of the bias break. A longer L for the
whole PMOS mirror (diode and every branch) would keep the ratio, and is the
next candidate. The row itself holds with 6.7 dB to spare, and the budget
miss stays listed in signoff/pending.
