Stress attempt 7: body resistors returned to the channel line
=============================================================

Change
   Each body resistor returned to the arm's channel line c in place of ground, so that an
   off device's body sits at VDD with its channel and the DC part of the drain-body and
   source-body voltages disappears.

Run
   p1db at 12 dBm, TX state, ff_1p32V_m40C, and sparam at tt_1p20V_27C, schematic, first
   circuit's bias resistors, run at the review of the first circuit (design review, "Review
   of the first circuit", F5).

Figures
   The worst pair moved from drain-body (2.18 V) to gate-drain, 1.93 V. Insertion loss rose
   by 0.07 dB and return loss fell by 0.9 dB at tt. The on arm's gate-body pair stayed at
   1.77 V. In power-down at 12 dBm (tt, the kept arm, for comparison) the ANT-side device
   sees 2.80 V drain-body, 2.18 V gate-drain and 1.70 V drain-source.

Outcome
   Not kept. With the body off the table, the gate-drain pair carries VDD plus its own share
   of the swing and is still 0.33 V over the limit.
