Stress attempt 2: four stacked devices
======================================

Change
   n = 4 devices of 133 um each, wells 14 x 16 um, port inductors swept again for the best
   match.

Run
   p1db at 12 dBm and sparam through ``signoff sim``, schematic, first circuit's bias
   resistors, 2026-12-22.

Figures
   vstress_v 2.069 V at ff_1p32V_m40C and 1.958 V at tt_1p20V_27C. Insertion loss 3.28 dB at
   tt and 3.84 dB at ss_1p08V_125C; return loss 7.8 dB at both.

Outcome
   Not kept. The well area grows with n times W, and its junctions load the through path
   faster than the stress falls.
