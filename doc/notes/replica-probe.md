# Replica capacitance probed on a disconnected node

The first ac bench printed 301 fF on MP against 169 fF on the replica node
rqp. The probe ran in state 11, where the replica switches of I+ and I-
are on and rqp is disconnected, so it measured the replica alone rather
than the replica with its filter output. The probe now drives rip, which is
connected in state 11, and reads 288 fF against 300 fF on MP at tt.
