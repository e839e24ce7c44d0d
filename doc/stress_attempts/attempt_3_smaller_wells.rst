Stress attempt 3: smaller wells
===============================

Change
   Each device's isolated p-well cut from 12 x 14 um to 10 x 12 um.

Run
   p1db at 12 dBm and sparam through ``signoff sim``, schematic, first circuit's bias
   resistors, 2026-12-22.

Figures
   vstress_v 2.117 V at ff_1p32V_m40C and 2.017 V at tt_1p20V_27C. Insertion loss 2.24 dB
   at tt and 2.72 dB at ss_1p08V_125C; return loss 15.8 and 14.8 dB.

Outcome
   Better on every row but still 0.5 V over the limit. The drawn core takes the smallest
   well that its fingers allow, so this gain comes with the layout.
