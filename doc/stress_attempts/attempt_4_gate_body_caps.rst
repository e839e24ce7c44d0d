Stress attempt 4: gate-body capacitors
======================================

Change
   As attempt 3, plus a 5 x 5 um cap_cmim from each gate to its body.

Run
   p1db at 12 dBm and sparam through ``signoff sim``, schematic, first circuit's bias
   resistors, 2026-12-22.

Figures
   vstress_v 2.035 V at ff_1p32V_m40C and 1.935 V at tt_1p20V_27C, the best of the seven
   attempts. Insertion loss 2.33 dB at tt and 2.80 dB at ss_1p08V_125C; return loss 14.5
   and 13.8 dB.

Outcome
   Not kept. The body rises toward its midpoint but the gate falls by as much, so only the
   on arm's gate-body pair gains.
