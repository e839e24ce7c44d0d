Stress attempt 6: higher n-well resistors
=========================================

Change
   n-well resistors of 50 kohm in place of 10 kohm.

Run
   p1db at 12 dBm through ``signoff sim``, schematic, 2026-12-22. sparam was not run.

Figures
   vstress_v 2.197 V at ff_1p32V_m40C.

Outcome
   Not kept. The n-well is held by its capacitance to the substrate, not by its resistor,
   so the body's divider does not change.
