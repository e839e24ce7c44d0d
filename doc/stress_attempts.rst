Off-arm device stress: recorded attempts
========================================

The project's own stress row holds the largest terminal-pair voltage of any arm device at
12 dBm input in the TX state to the kit's MOS limit of 1.6 V at every corner. The p1db bench
prints it as vstress_v. The design keeps the cross-biased arm of three stacked sg13_lv_nmos,
each in its own isolated p-well with its own body and n-well resistors, and the row stays open
in signoff/pending. Every figure below is from the schematic, with p1db at 12 dBm and sparam,
run through ``signoff sim`` on 2026-12-22. The worst pair is in every case the drain-body
junction of the off RX arm's ANT-side device.

Why the row is hard
-------------------

Cross-biasing puts VDD across drain-body, gate-drain, gate-source and source-body of every
off device before any RF arrives, so at ff_1p32V_m40C only 0.28 V of RF may appear across
any pair. At 12 dBm the stack ends swing about 1.5 V peak inside the match. Every inner node
of the off stack carries its well's capacitance to ground (about 0.8 times C_off), so the
division over the three devices is uneven (0.94, 0.41 and 0.23 V at tt). The floated gate and
body move together and sit at about 64% of the device midpoint, because the isolbox's two
junctions in series pull the body toward ground. Holding 1.6 V would need each device's
drain-source swing under about 0.56 V with gate and body within 0.03 V of its midpoint. The
present arm meets 1.6 V at ff_1p32V_m40C only up to about 2.5 dBm input (1.62 V at 3 dBm).
The on arm's gate-body pair is also over the limit (1.77 V at ff_1p32V_m40C, 1.65 V at tt),
although it is never the worst pair.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Change against the kept design
     - vstress_v ff / tt (V)
     - IL tt / ss_1p08V_125C (dB)
     - RL tt / ss (dB)
     - Outcome
   * - Kept design: n = 3, 100 um each, 12 x 14 um wells
     - 2.180 / 2.080
     - 2.36 / 2.85
     - 13.6 / 13.0
     - row open
   * - 1. Graded capacitors across the off devices (65, 35, 20 fF)
     - 1.92 (tt)
     - 3.14 at ss
     - not kept
     - division evened, loss over the limit; rejected
   * - 2. n = 4, 133 um each, wells 14 x 16 um, port inductors retuned (swept)
     - 2.069 / 1.958
     - 3.28 / 3.84
     - 7.8 / 7.8
     - well area grows with n times W; rejected
   * - 3. Wells cut to 10 x 12 um
     - 2.117 / 2.017
     - 2.24 / 2.72
     - 15.8 / 14.8
     - better on every row, but not shown to be drawable (62 um2 of fingers and a ptap ring
       inside 7.9 x 9.9 um); waits for the layout
   * - 4. As 3, plus a 5 x 5 um cap_cmim from each gate to its body
     - 2.035 / 1.935
     - 2.33 / 2.80
     - 14.5 / 13.8
     - the body rises but the gate falls; helps only the on arm's gate-body pair
   * - 5. As 3, devices graded 150 / 100 / 75 um from the ANT side, wells sized to them
     - 2.017 (ff)
     - 2.43 / 2.93
     - 13.0 / 12.2
     - division evened, body lag remains; loss over the 2.85 dB budget at ss
   * - 6. n-well resistors 50 kohm in place of 10 kohm
     - 2.197 (ff)
     - not run
     - not run
     - the n-well is held by its capacitance to substrate, not by the resistor; rejected

Where this leaves the design
----------------------------

Within the fixed cross-bias, none of the six attempts brings the stress under 1.6 V, and the
best (attempt 4, 2.04 V) costs return loss. A fix needs another way to float the bodies or to
bias the off channel, or an absolute-maximum input rating on the datasheet well below 12 dBm.
That is an architecture change and gets a design review of its own before it is made.
