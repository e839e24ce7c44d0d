Stress attempt 5: graded device widths
======================================

Change
   As attempt 3, with the devices graded 150, 100 and 75 um from the ANT side and their
   wells sized to them.

Run
   p1db at 12 dBm and sparam through ``signoff sim``, schematic, first circuit's bias
   resistors, 2026-12-22.

Figures
   vstress_v 2.017 V at ff_1p32V_m40C. Insertion loss 2.43 dB at tt and 2.93 dB at
   ss_1p08V_125C; return loss 13.0 and 12.2 dB.

Outcome
   Not kept. The division evens out, the body lag remains, and the loss at ss_1p08V_125C
   is over the 2.85 dB of the kept design.
