# Plain ngspice runs disagree with signoff's runs

A deck copied out of a signoff run folder and run with plain ngspice gave a
small-signal gain 0.6 dB lower than signoff printed for the same file.
signoff runs ngspice in the HSPICE-compatible mode (its log shows
"Compatibility modes selected: hs a"), which the sky130 models read
differently. Scratch runs of a signoff deck now get `set ngbehavior=hsa` in a
.spiceinit beside them, and every figure in the documents comes from
`signoff sim` or `signoff run`.
