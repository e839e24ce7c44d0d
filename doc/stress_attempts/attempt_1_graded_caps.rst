Stress attempt 1: graded capacitors across the off devices
==========================================================

Change
   Capacitors of 65, 35 and 20 fF across the three devices of each arm, largest at the ANT
   side, to even out the division of the off stack's swing.

Run
   p1db at 12 dBm and sparam through ``signoff sim``, schematic, first circuit's bias
   resistors, 2026-12-22.

Figures
   vstress_v 1.92 V at tt_1p20V_27C. The swing divided evenly (about 0.5 V a device), but
   insertion loss rose to 3.14 dB at ss_1p08V_125C, over the specification's 3.0 dB.

Outcome
   Not kept. The division evens out, yet the drain-body pair stays over 1.6 V, because the
   floated body follows only part of its device's midpoint.
