# Gate bias settles slower than its budget

The architecture (Architecture of the 2-bit quadrature-select phase shifter,
revision 2, section 3) gives VB1 and VB3 40 ns after EN to reach 2 % of final at ss_cold.
The wake bench reads 54 to 83 ns for VB1 and 118 to 177 ns for VB3 over the
four corners, because 150 uA charges two 2 pF input capacitors on VB1 and six
2 pF coupling capacitors (Cc3 and its four replicas) on VB3. The wake row is
still met (45 to 71 ns), since the output phase depends little on the gate
common mode once the pairs conduct. Faster settling needs more VB current or
smaller Cc3, traded against power and gain. Left as it is for now.
