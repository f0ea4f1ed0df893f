# Logic benches rejected by Icarus 12

The first logic benches held the output names and the select levels in
unpacked arrays set by assignment patterns ('{...}). Icarus 13 compiled
them, but Icarus 12, which is also installed on the machine, stopped with
"Assignment to an entire array or to an array slice is not yet supported".
The names now come from a case function and the levels from a packed
vector (4'bzx10), and both benches compile and pass under either version.
