Design notes
============

Failures met while designing, each with its cause and fix. Figures name the run that gave them.

Sequencer
---------

Dead count of zero width
   With N_DEAD = 0 the dead-time counter came out zero bits wide and the module did not
   compile, so a dead-time fault could not even be built. The counter is now at least one bit
   wide and the idle condition compares integers; N_DEAD = 0 compiles and is caught by the
   quick RTL check (Icarus, 4000 random edges with reset pulses).

Reset held only by a declaration
   A quick RTL bench that gave rst_n its low value in the declaration left every flop unknown,
   because Icarus issues no negedge for an initial value. Reset is now driven low from an
   initial block; the logic bench must do the same.

Dead time seen only through the all-off state
   A first dead-time check looked only at passes through the all-off state, so a direct TX to
   RX swap with no dead time went unseen. The check now measures from each arm's last on edge.

Arm and RF network
------------------

Floated wells swamped the match
   The first arm used three 330 um devices (each three times the 110 um planned), each in its
   own 40 x 12 um isolated p-well. The wells put about 290 fF of floated junction capacitance
   on the through path, while series inductors can only match about 110 fF to 50 ohm at
   28 GHz. The sparam run at tt gave 4.8 dB of insertion loss and 5 dB of return loss, and
   the frame bench counted 8 mode errors on that netlist. The devices were cut to 100 um each
   (the stack acts as one 33 um device) and the wells to 12 x 14 um.

Uneven division across the off stack
   With a well under every device, each inner node of the off stack carries capacitance to
   ground, so the ANT-side device took 0.94 V of the swing and the others 0.41 and 0.23 V.
   Graded capacitors across the devices (65, 35 and 20 fF) evened the division to about
   0.5 V each but still left 1.92 V of drain-body stress and added 0.25 dB of loss (3.14 dB at
   ss_1p08V_125C), so they were not kept. Five more attempts are recorded in "Off-arm device
   stress: recorded attempts"; the stress row stays open.

Isolation inductor out of band
   L_IE of 5 nH first resonated near 40 GHz because the cross-biased stack's C_off is only
   about 3 fF. Resonating it at 28.75 GHz takes 10 nH, which is too large to build as a coil
   at this frequency. L_IE is now 5 nH. It still lifts the off arm to about 1.6 kohm at 28 GHz,
   29 dB of isolation over the band in the sparam run at tt, and it costs less insertion and
   return loss than 10 nH.

Full-power tone stepped in at t = 0
   A 24 dBm tone switched on at t = 0 stopped ngspice after 25 ps (timestep too small). Each
   level now ramps its tone up over 2 ns. ngspice still stops at 18 dBm at tt and 21 dBm at
   ff_1p32V_m40C, where the off device's drain-body junction is far past the kit's limit.

Whole circuit
-------------

Envelope depended on the tone's phase
   The first envelope measure removed a one-period linear trend before the I/Q projection,
   which also removed part of the sine, so the amplitude read 39 to 100% of the true value
   depending on phase. Cosine, sine, offset and ramp are now fitted together by least squares.

Frame figures printed as side rows
   The frame deck's measures printed about 40 side figures, each judged by signoff. The
   per-state quantities are now integrated over masked vectors, and only mode_errors and
   margin_mv are printed.
