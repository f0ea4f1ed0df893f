# Drain lines of the two switch rows shorted

The switches were folded into two rows of 12 mirrored about the drain bus,
with the dummies in the lower row. LVS then found mp, mn and the four
replica nodes shorted together, because each upper drain line crossed the
whole bus at the same x as the lower line below it. The lower row is now
offset by half a switch pitch, so that the lines of the two rows pass each
other.

Drain lines were later stopped on their own tracks, with a stub that brings
every drain net to the same length in the bus. LVS found rqn shorted to
vss, because its upper line's stub ran out of the bus into a lower row's
gate line. A stub now stays within the bus, and a net that needs more
length takes it on its lines from the other row. `signoff extract
signoff/ps_core.toml ps_core` then matched.
