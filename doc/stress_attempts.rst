Off-arm device stress: recorded attempts
========================================

The project's own stress row holds the largest terminal-pair voltage of any arm device at
12 dBm input in the TX state to the kit's MOS limit of 1.6 V at every corner. The p1db bench
prints it as vstress_v. Seven attempts have failed to bring it under the limit, and the row is
recorded as out of reach in this architecture at 12 dBm and 1.32 V. It stays in signoff/pending
and is printed as unmet with its figure on every run. The datasheet will give maximum input
ratings in the TX state and in power-down in its place.

Why the row is out of reach
---------------------------

Cross-biasing puts VDD across drain-body, gate-drain, gate-source and source-body of every
off device before any RF arrives, so at ff_1p32V_m40C only 0.28 V of RF may appear across
any pair. At 12 dBm the stack ends swing about 1.5 V peak inside the match. Every inner node
of the off stack carries its well's capacitance to ground (about 0.8 times C_off), so the
division over the three devices is uneven (0.94, 0.41 and 0.23 V at tt in the first circuit).
The floated gate follows 64 to 77% of its device's midpoint and the floated body about 64%,
because the isolbox's two junctions in series pull the body toward ground. Holding 1.6 V
would need each device's drain-source swing under about 0.56 V with gate and body within
0.03 V of its midpoint.

Both halves of that need cost loss. Even division takes capacitors across the devices or
graded widths (attempts 1 and 5), which add 0.1 to 0.3 dB at ss_1p08V_125C, and the
insertion-loss limit of 3.0 dB has no such margin once the core is extracted. Tighter
gate and body following needs more capacitance from gate and body to the channel (attempt 4)
or a body returned to the channel line (attempt 7), and each moves the worst pair to
another junction rather than removing it. More devices (attempt 2) grow the well area with
n times W.

Attempts
--------

Each attempt has a record of its own beside this page, named in the stress row's
``out_of_reach``. Figures are from the schematic, p1db at 12 dBm and sparam, through
``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 14 20

   * - Change against the kept design
     - vstress_v ff / tt (V)
     - IL tt / ss_1p08V_125C (dB)
     - RL tt / ss (dB)
     - Outcome
   * - First circuit: n = 3, 100 um each, 12 x 14 um wells
     - 2.180 / 2.080
     - 2.36 / 2.85
     - 13.6 / 13.0
     - the reference for attempts 1 to 7
   * - 1. Graded capacitors across the off devices
     - 1.92 (tt)
     - 3.14 at ss
     - not run
     - loss over the limit
   * - 2. n = 4, 133 um each
     - 2.069 / 1.958
     - 3.28 / 3.84
     - 7.8 / 7.8
     - wells load the path
   * - 3. Wells cut to 10 x 12 um
     - 2.117 / 2.017
     - 2.24 / 2.72
     - 15.8 / 14.8
     - taken up by the layout
   * - 4. As 3, plus gate-body capacitors
     - 2.035 / 1.935
     - 2.33 / 2.80
     - 14.5 / 13.8
     - best figure, not kept
   * - 5. As 3, devices graded 150 / 100 / 75 um
     - 2.017 (ff)
     - 2.43 / 2.93
     - 13.0 / 12.2
     - loss too high
   * - 6. n-well resistors 50 kohm
     - 2.197 (ff)
     - not run
     - not run
     - no effect
   * - 7. Body resistors to the channel line c
     - 1.93 (ff, gate-drain)
     - +0.07 at tt
     - -0.9 at tt
     - worst pair moves
   * - Kept design after the loss repair (minimum-width bias resistors, higher gate, body
       and n-well resistors; "Insertion loss at the crossings" in the design notes)
     - 2.194 / 2.095
     - 2.11 / 2.58
     - 15.0 / 14.0
     - row out of reach
   * - Drawn core, extracted, with 0.6 pF blocking capacitors and the coils retuned
     - 2.084 / 1.978
     - 2.37 / 2.83
     - 12.2 / 11.7
     - row out of reach

The kept design's figures after the loss repair are from ``signoff sim
signoff/tinyrfswitch.toml p1db`` at ff_1p32V_m40C and tt_1p20V_27C and sparam at tt_1p20V_27C
and ss_1p08V_125C, schematic, on 2026-12-23 (commit 6c9c44b). The drawn core's figures are from
``make check`` in a clean clone of commit 90f8546, extracted core. The worst pair is the drain-body junction of the off RX arm's
ANT-side device. The first circuit held 1.6 V at ff_1p32V_m40C only up to about 2.5 dBm of
input. The on arm's gate-body pair is also over the limit (1.77 V at ff_1p32V_m40C in the
first circuit), although it is never the worst pair.

A fix needs another way to float the bodies or to bias the off channel, such as the
dual-supply variant with a negative gate bias. That is an architecture change and gets a
design review of its own before it is made.
