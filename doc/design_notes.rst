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

Insertion loss at the crossings
   At ss MOS with bcs resistors and capacitors, 1.08 V and 125 C, insertion loss was
   3.05 dB on the schematic, over the 3.0 dB limit, against 2.85 dB at ss_1p08V_125C. The
   resistor corner alone made the difference (3.02 dB with bcs resistors and wcs
   capacitors, 2.87 dB the other way round). The kit's rppd and rhigh carry their body's
   capacitance to the substrate, and rhigh at bcs is 40% lower than at wcs, so the bias
   network loads and shunts every floated node harder. Each lever was run with sparam at
   that crossing (ss_bcs_1p08V_125C in crossings/crossings.toml) and at tt_1p20V_27C, alone
   against the first circuit:

   .. list-table::
      :header-rows: 1
      :widths: 52 16 16 16

      * - Lever
        - IL crossing (dB)
        - IL tt (dB)
        - RL tt (dB)
      * - First circuit: R_G, R_BD, R_NW 10 kohm at 1 um; R_B 6.8 kohm rppd at 1 um
        - 3.046
        - 2.359
        - 13.6
      * - Body resistors 40 kohm at 0.5 um
        - 2.970
        - 2.321
        - 13.5
      * - n-well resistors 40 kohm at 0.5 um
        - 2.999
        - 2.337
        - 13.5
      * - Gate resistors 20 kohm at 0.5 um
        - 2.949
        - 2.292
        - 13.7
      * - Channel resistors 6.8 kohm at 0.5 um (half length)
        - 2.923
        - 2.247
        - 15.3
      * - Channel resistors 13.6 kohm at 0.5 um
        - 2.864
        - 2.189
        - 14.2
      * - All four: body and n-well 40 kohm, gate 10 kohm, channel 6.8 kohm, all at 0.5 um
        - 2.758
        - 2.155
        - 15.4
      * - As above, body and n-well 80 kohm
        - 2.777
        - 2.178
        - 14.9
      * - Body and n-well 40 kohm, gate 20 kohm, channel 6.8 kohm
        - 2.697
        - 2.117
        - 15.2
      * - Body and n-well 40 kohm, gate 27 kohm, channel 6.8 kohm (kept)
        - 2.682
        - 2.110
        - 15.0
      * - Body and n-well 40 kohm, gate 40 kohm, channel 6.8 kohm
        - 2.677
        - 2.112
        - 14.8
      * - Body and n-well 40 kohm, gate 14 kohm, channel 10.4 kohm
        - 2.672
        - 2.081
        - 14.7
      * - Body and n-well 40 kohm, gate 20 kohm, channel 13.6 kohm
        - 2.638
        - 2.059
        - 14.1

   Past 40 kohm the longer resistor's own capacitance outweighs its higher resistance. The
   channel resistors also set the wake, so wake_tx was run at ss_1p08V_m40C for three of
   the sets: 37.5 ns with the gate at 20 kohm and the channel at 6.8 kohm, 41.0 ns with
   14 and 10.4 kohm, and 46.1 ns with 20 and 13.6 kohm, against 32.6 ns for the first
   circuit. The kept set holds the channel resistors at 6.8 kohm and takes the gate to
   27 kohm, which costs little wake because the gate settles faster than the channel. All
   figures are from the schematic, ``signoff sim`` on 2026-12-23.

Whole circuit
-------------

Envelope depended on the tone's phase
   The first envelope measure removed a one-period linear trend before the I/Q projection,
   which also removed part of the sine, so the amplitude read 39 to 100% of the true value
   depending on phase. Cosine, sine, offset and ramp are now fitted together by least squares.

Frame figures printed as side rows
   The frame deck's measures printed about 40 side figures, each judged by signoff. Only
   mode_errors and margin_mv are printed now, from tb/frame.py.

Tone levels depended on the step pattern
   ngspice bunches its time steps in phase with the 28 GHz tone, so integrating or
   interpolating between steps loses a varying part of the amplitude. The frame measure in
   the deck's control language read the power-down level 0.08 dB low, and linear
   interpolation read an ideal source 0.3% low. tb/frame.py and tb/envelope.py now fit I/Q,
   offset and slope by least squares on the simulator's own points, one period at a time.

Wake's final value still drifting
   With the gate resistors at 27 kohm, the envelope at ss_1p08V_m40C still rose by 0.06 dB
   across the last 10 ns of a 105 ns run, so the final value was read low and the wake
   short (40.9 ns on the schematic, about 42.6 ns from an exponential fit to the tail). The
   wake benches now run to 125 ns. On the first extracted core this gave 43.6 ns at
   ss_1p08V_m40C (``signoff sim signoff/tinyrfswitch.toml wake_tx``, 2026-12-23).

Drawn core
----------

Isolated p-well margins
   The first isolbox was sized from the n-well rules (0.31 and 0.24 um), which is too small:
   nmosi.b asks every Activ 1.24 um inside the n-buried layer, which the PCell draws 0.65 um
   beyond the p-well. The margins are now 0.59 um, and the body tap sits beside the fingers
   in one row, which gives an 8.28 x 14.31 um box in place of the 12 x 14 um of the
   schematic (0.11 dB less IL at ss_1p08V_125C on the schematic).

TopMetal1 beside a MIM
   TopMetal1 must keep 1.64 um from a cap's own TopMetal1, which lies 1.24 um inside the
   MIM's edge, not the 0.6 um of MIM.e. The TopMetal1 bands now stop short of the caps.

Small pads
   A via pad on the gate bar came within 0.17 um of the source and drain strips (M1.b), and
   0.3 um Metal2 pads were under the minimum area (M2.d). Metal1 pads are now only the via
   plus 0.01 um, and Metal2 pads 0.4 um.

Substrate ties as a device
   The kit's LVS deck turns a ptap1 PCell into a device between vss and a substrate net of
   its own, which the schematic doesn't have. The ties are drawn as plain P+ under the vss
   rail.

Extracted wiring on the RF path
   The first drawn core carried 301 fF of wiring, and the insertion loss on the extracted
   core was 2.76 dB at tt and 3.37 dB at ss_bcs_1p08V_125C, against 1.92 and 2.47 dB on the
   schematic with the same lead loads. Deleting groups of the extracted capacitors in a
   scratch copy showed that the capacitance to vss around the ANT junction (ant and both
   arms' d nodes, about 28 fF) cost most of it, where on the junction it sat mattering
   little. Each device's drain and source busses were Metal2 to Metal5 stacks 0.3 um apart,
   adding about 4.5 fF across each device; Metal5 and TopMetal1 lay over the end busses; wide
   TopMetal2 sheets sat at st and ant; and the vdd and vss rails ran under C_BA's bottom
   plate. The busses are now Metal2 to Metal4 over opposite finger ends, 2 um apart, the RF
   leads 3 um TopMetal2 strips with small via pads, and the rails join below C_BA. The
   wiring fell to 261.5 fF and the loss to 2.56 dB at tt and 3.16 dB at the crossing, still
   over the limit there.

Blocking capacitors sized for their plates
   What was left came mostly from the two 1 pF cap_cmim of each arm: a 26 x 26 um plate
   carries about 8 fF from its bottom plate and 3 fF from its top plate to the substrate,
   and the matching coils could not absorb it (sweeping L_ANT and L_TX alone moved the loss
   by under 0.05 dB). With the coils tuned for the least band-edge loss, return loss above
   12.5 dB and isolation above 25 dB at tt, the extracted core gave:

   .. list-table::
      :header-rows: 1

      * - C_B
        - L_ANT / L_TX / L_IE (pH)
        - IL tt (dB)
        - IL ss_bcs_1p08V_125C (dB)
      * - 1.0 pF (26 um)
        - 219 / 202 / 2740
        - 2.48
        - 3.07
      * - 0.6 pF (20 um)
        - 231 / 233 / 2798
        - 2.36
        - 2.95
      * - 0.5 pF (18 um)
        - 234 / 242 / 2802
        - 2.38
        - 2.96
      * - 0.38 pF (16 um)
        - 237 / 261 / 2789
        - 2.39
        - 2.98

   C_B is now 0.6 pF. L_IE was raised to 3.1 nH for 27 dB of isolation over the band at tt,
   which costs 0.01 dB, and L_ANT, L_TX and L_RX are 230, 233 and 233 pH. L_IE now resonates
   the off stack with the drawn core's couplings across each device, so the schematic, which
   lacks them, reads only 23 dB of isolation. Figures from ``signoff sim`` sparam on the
   extracted core, 2026-12-23.

Extracted fingers as separate devices
   klayout-pex writes each 5 um finger as a device of its own. Simulated so, a 100 um device
   had about 19 fF more drain capacitance than the schematic's one device of 20 fingers, and
   p1db ran about ten times slower. scripts/extracted_netlist.py merges the fingers into one
   device with ng fingers and summed junction areas, as the schematic draws it.

Probes of the extracted core
   The extraction's nets are flat, and signoff renames only the probes of cells that a deck
   instantiates, so the frame and p1db probes of inner nodes found nothing. The extracted
   netlist now carries the schematic's dotted names for inner nets (xtx.n1), from KLayout's
   netlist comparer, and the decks reach the same nodes on both views.

Isolbox n-well left open by the kit's deck
   The kit's KLayout LVS deck, as installed, takes the N+ contacts of an isolbox's n-well
   ring out of every tap, because they lie under the diode recognition layer. The
   isolbox's n-well terminal then never reaches metal, and all six R_NW resistors end on
   nets of their own. ``make lvs`` now runs a copy of the deck, made in build/ at run time,
   that ties the ring's N+ to the isolbox's terminal and to the contacts above it.

Sequencer bench and flow
------------------------

Unknown outputs that were known
   The logic bench's first unknown-output check used ``$isunknown``, which in Icarus 13 flags
   known vectors too: it counted an unknown output at every one of 9058 checks while every
   line read 0 or 1. The bench and the reset test now test the reduction XOR of the outputs
   against 1'bx.

Reset test sampled at the reset edge
   The reset test first sampled the outputs every 0.25 ns from t = 0, so one sample fell in
   the time step where rst_n went low, before the flops had answered, and it printed
   reset_unknown = 1 on a correct sequencer. Samples now sit half a step off the grid of
   every stimulus event.

No change of arm counted
   The logic bench's coverage count of arm changes stayed at 0 over 4000 random cycles, so
   its coverage check failed a correct sequencer. The count looked for an arm turning on
   while the other was still on, which the dead time never allows. It now counts an arm
   turning on after the other one was the last on.

Dont-touch cells off the power grid
   Every cell of the sequencer is dont_touch in the flow, so that no repair step resizes or
   buffers one. Marked before the floorplan, the cells were skipped by the power grid's
   global connections (ODB-0383) and would have had no VDD or VSS. The mark is lifted for
   the power-grid step and set again after it (flow/release_touch.tcl, flow/dont_touch.tcl).

Clock tree on four flops
   The clock step tried to build an H-tree with a buffer for the four flops and stopped on
   the dont_touch flops (ODB-0370). Four flops within a few microns need no tree, and a
   buffer would also make the routed netlist differ from the simulated one, so the clock
   step now skips the clk net (flow/clock_tree.tcl) and the port drives the flops.

Core too narrow for the power straps
   A 45 um core could not take the platform's TopMetal1 straps (PDN-0185). The core is now
   65 um square in a 100 um die.

Fanout count crash
   ``sta::max_fanout_violation_count`` crashed OpenROAD 26Q2 (signal 11 in CheckFanouts)
   when it ran before any fanout check. flow/report.tcl runs ``report_check_types`` first.

Ratings and datasheet
---------------------

Input-power ratings far below the compression row
   The ratings sweep (``make ratings``, commit 3438a9c, 2026-12-23, extracted core) found
   that every arm device stays within the kit's 1.6 V only up to 3.25 dBm at ANT in the TX
   state and -1.75 dBm in power-down, both at ff_1p32V_m40C, against the 12 dBm of the
   specification's compression row. The cause is the one recorded in "Off-arm device stress:
   recorded attempts": cross-biasing puts VDD across the off devices' pairs before any RF
   arrives, which leaves 0.28 V of RF at 1.32 V, and the drain-body junction of the off arm's
   ANT-side device takes the largest share. There is no fix in this architecture. The
   datasheet gives the ratings as absolute maximum input power, and the stress row stays unmet.

Real-number model
-----------------

Time constants from the area under the step
   The first fit took each time constant as the area under its node's error over the step
   (the Elmore value). The channel nodes fall fast at the inner nodes and slowly at the ends,
   which carry the blocking capacitors, so the fitted channel was too fast in its tail: at tt
   the modelled gate-channel voltage came within 5% of its step 15.7 ns after turn-on, the
   transistors' in 19.2 ns (the model bench's bias transient). TAU_CH now comes from the
   channel's tail (1 to 10% of its step) and TAU_G from the moment the gate-channel voltage
   comes within 5% of its step, the part of the rise that sets the wake.

Transient error larger than the compression
   At 1 ps steps the tone runs' currents into the core's pins differ from the linear core's
   Y V by about 2%, while 12 dBm compresses the on stack by only 3%. The swing terms are
   therefore taken from the difference between a 0 dBm and a 12 dBm run, each per volt of
   source, so that the transient's own error cancels.

A node named gt
   ngspice reads gt in a vector expression as the operator "greater than", so a deck that
   wrote v(gt) stopped with a syntax error. The model bench's decks name the bias lines
   gate_tx, channel_tx, gate_rx and channel_rx.

A 1 F coupling capacitor swamped the Y matrix
   The first Y-matrix deck drove each port through 1 F and took the source's current alone.
   At 28 GHz that capacitor's admittance is 1.8e11 S, and the solved currents kept only about
   1e-5 A of resolution: the mirrored arms differed by 0.17 fF at their d nodes and the model
   read 0.010 dB below the transistors at tt. The deck now drives through 1 nF, records the port
   voltages as well, and takes Y as I V^-1 over the seven runs; the arms agree and the model is
   within 0.0001 dB at tt (model bench at commit 1ad26f3).

The off stack's branch conductance is negative
   Turned into a pi of branches, the off stack's branch between d and s has a conductance
   of -22 uS at tt: its loss sits in the shunts at d and s, through the floated wells. The
   model keeps it as a conductance G_p, which may be negative, and names no resistance for it.

A model too slow for a logic bench
   Written with automatic tasks and a function call for each element, one evaluation of the
   network took 1.3 ms in Icarus, and a 3 us run of the model bench 19 s. The elements are now
   set once, the ABCD products are written out, the swing terms stop when the squared swing
   changes by less than 1e-12, no network is solved while ant is zero, and the bias steps by
   0.1 ns: the same run takes 2 s.

Samples on the model's own steps
   The model bench first sampled the wake at the instants of the model's 0.1 ns bias steps,
   and read the value from before or after each step as Icarus happened to order them. It now
   samples 0.05 ns after each step.

The model's wake is 2 ns early
   Measured the same way, the model wakes into TX in 26.8 ns at tt and the transistor wake
   bench in 28.8 ns. Ten nanoseconds after turn-on the transistors' mean gate-channel voltage
   is 0.78 V against 0.73 V in the model, yet they lose 1.6 dB where the model loses 1.3 dB;
   the floated bodies then sit 0.2 V below the channels, which raises the devices' threshold
   and which two time constants leave out. The difference is recorded, not fitted.

Isolation coil resonant above the band
   The comment beside L_IE in rfsw_rf said that 3.1 nH resonates the off stack near 29 GHz.
   The model bench's off stack at tt is 6.2 fF between d and s on the extracted core, which
   with 3.1 nH resonates at 36 GHz, where the isolation curves peak at 48 to 50 dB (``make
   plots``, all four corners). A sparam sweep of L_IE at tt on the extracted core (``signoff
   sim`` on copies of commit 66bc763) gave 2.36 dB of loss and 23.8 dB of isolation at 2.6 nH,
   2.37 and 27.1 dB at 3.1 nH, 2.41 and 35.4 dB at 4.2 nH, and 2.42 and 43.7 dB at 4.9 nH,
   which resonates in the band; ss_1p08V_125C moves the same way (2.83 dB at 3.1 nH, 2.89 dB at
   4.9 nH). Below resonance the off tank is inductive and helps match the antenna junction,
   so 3.1 nH stays, with 9 dB of isolation margin, and the comment now says so.

Hold slack under its design target
   The routed sequencer's worst hold slack is 0.028 ns at the fast corner with a 5% derate
   (``signoff sim signoff/tinyrfswitch.toml flow --samples 0`` at commit 44bd93b), against a
   design target of 1 ns; the limit of 0 ns is met. The path is the arm_ok synchroniser's flop
   pair, arm_ok_meta's Q straight to arm_ok_sync's D with no gate between. The dead-count
   flop's loop, back through two gates to its own D, comes next at 0.14 ns (OpenROAD's
   report_checks to each flop's D on the same routed database, fast Liberty, same derate).
   The six flops share one clock net with no tree, so there is almost no clock skew. About 1 ns
   more would take two or three kit delay cells in front of each flop, whose transistors every
   whole-circuit bench would carry, so none were added and the target stands missed.

Logic bench at the end of the CI run
   In the first clean-clone CI run with every part built (commit 42566b3), the model, flow and
   logic benches ran last although the configuration lists them first: signoff takes the
   benches in the order of the locked rows, which name the model and the logic last. The logic
   bench took 281 s there, and its planted fault the same again, so the run ended after
   1,371 s. Its tone at ANT made the model solve the network at every 0.1 ns bias step
   through 8,000 random cycles, while none of its checks reads tx or rx. The tone now stays on
   for the directed sequence only, and the bench takes 16 s with the same counts and checks.

Dual-supply variant: gate driver and clamp
------------------------------------------

Figures in this section come from the gdrv bench (``signoff sim signoff/rfsw_dsb.toml gdrv``)
and from development runs of the clamp alone from a supply ramp, on the extracted core.

Level shifter stuck at ss_1p08V_m40C
   With a 0.6/0.13 um latch in the shifter into the vnn domain, the gate line stuck at
   -0.26 V while 0.78 mA flowed from vgon to vnn. The followers' high level (vcas minus a
   threshold) is only about 0.1 V at that corner and can't overpower such a latch. The latch is
   now weak (two small gates), N1 is driven through an inverter on its own rail (vhl), and the
   cascode bias moved from 0.70 to 0.75 of the way from vnn to VDD.

Shoot-through into vnn on a rise
   Driven straight from the input, the pull-up turned on while the pull-down was still on and
   pushed 3 pC into vnn per rise at ss_1p08V_m40C. The pull-up's gate is now NAND(in, not x1),
   so it waits for the shifter to flip: about 0.1 pC a rise at tt.

Edge spikes past the rails
   Input edges coupled through the gate-drain overlaps pushed the shifter's nodes 0.18 V over
   VDD and the NAND's inner node 0.2 V under VSS, giving 1.5 V pairs at ff_1p32V_m40C. Small
   cap_cmim loads (6 to 14 fF) on those nodes bring the pairs to about 1.43 V; the same fix on
   the clamp's vgon_ok gate took it from 1.50 to 1.33 V.

Driver's operating point at ss_1p08V_m40C
   With rfsw_rf as its load the driver's operating point does not converge in ngspice's 100
   iterations at ss_1p08V_m40C, where its bias currents are in the pA range. The gdrv bench
   powers up from zero (uic); 8 um long bias diodes let the driver alone converge, and
   ``itl1=500`` converges with the load as well.

Clamp that never regulated
   The clamp's first reference stack (two 80 um diodes) sat in strong inversion, so its current
   changed by about 0.25% per mV, and the bias mirror read 60% high from its drain voltage:
   the comparator never tripped and vgon stayed at VDD. Mirrors 8 um long and a stack of three
   0.15/14 um diodes now set V_GON near 1.16 V at tt, with the trip points set by DC sweeps.

Relaxation oscillation in the clamp
   The stack's own 50 nA bled C_VGON, and the switched source with the comparator's delay and
   the shunt made a 30 to 40 mV limit cycle drawing 1.3 uA. A fast path now stops 100 mV below
   V_GON, a 1 uA trickle finishes the charge, and the shunt acts from V_GON + 55 mV.

Comparator lag after a turn-on
   The stack's inner nodes held their charge, so the comparators saw vgon about 80 mV late and
   the fast path overshot by 115 mV at ff_1p32V_m40C. Capacitors across the stack in its DC
   ratio, and C_VGON raised to 20 pF so that a turn-on's dip (35 to 40 mV) stays above the
   fast path's threshold, removed the overshoot.

Slow clamp start
   About 3 pF of mirror gates on the PMOS bias node, charged by 50 nA, kept every source off
   for several microseconds after the ramp. Short devices for the large mirrors and a bias
   diode at twice ib fixed it.

vgon_ok glitches
   vgon_ok followed VDD up to 0.56 V during a 1 us ramp and dropped at every turn-on while the
   fast path was busy. A 40 fF capacitor from the gate's output to vdd, a "vgon up" term and
   the fast path's threshold below the turn-on dip removed both.

V_GON drifts with temperature
   The clamp's reference is three diodes in moderate inversion, so V_GON falls by about
   1.1 mV/K at a constant ib (1.232 V at -40 C, 1.043 V at 125 C, DC sweeps) and moves by about
   6 mV per nA of ib. At tt, -40 C and 1.32 V vgon settles at 1.25 V and peaks at 1.27 V, over
   the 1.23 V aim; at ff_1p32V_m40C V_GON is only 0.98 V. The corners of the clamp belong to
   the next step of the variant.

Dual-supply variant: generator, reference and top
-------------------------------------------------

Figures in this section come from development decks of the generator alone (rfsw_ref and
rfsw_nvg with a 40 nA load, single-threaded ngspice at tt) unless a bench is named.

Accumulation reservoir at -0.55 V
   C_RES as an NMOS with its gate on vnn and source, drain and body on VSS gave 2.3 fF/um2,
   because -0.55 V is not past flat-band. It is now an inversion capacitor, gate on VSS and
   channel and p-well on vnn in an isolbox: 46.6 pF at -0.55 V by an AC run (4,000 um2).

Ring oscillator that limited nothing
   Long current-limiting devices in the ring fed its edges with their own channel charge, so it
   ran at 300 to 600 MHz with small swings. A bias mirror switched by pump_en and a 10 fF MOS
   load on each stage set it to 30 MHz.

Undefined oscillator bias length
   A development version of the oscillator gave its bias resistor ``l=rbl``, a parameter
   defined nowhere. The lengths are now written out.

Detector levels from narrow mirrors
   Narrow mirror copies in deep subthreshold carried the wrong ratios, and uncascoded sinks
   carried 35% more current at high drain voltage, so vnn_ok and arm_ok switched near -0.50 and
   -0.45 V. The ratios are now built from equal unit devices of one length, with cascoded sinks
   (levels at tt: pump_en -0.564/-0.552 V, vnn_ok -0.488/-0.465 V, arm_ok -0.387/-0.354 V).

Slow detector, large ripple
   The detector's nA nodes need 0.3 to 0.6 us to swing, so every burst overshoots: at 30 MHz
   vnn fell 60 to 100 mV past the level. A slow pump rate once vnn_ok is high, a 0.8 pF
   capacitor that adds C dV/dt to the sense current, and a pump_en branch at twice the current
   brought the ripple from about 110 to 45-65 mV, still over the 30 mV aim. A faster
   comparator is the next step.

vnn rises above 0 V on a supply ramp
   During a 1 us ramp vnn rises to between +0.2 and +0.6 V before the pump pulls it down,
   because the reservoir's isolbox couples the ramp into vnn through its well junctions and
   C_RES is only about 6 pF at 0 V. With the detector's output inverted (the planted fault) vnn
   sits at +0.5 V after 8 us. Off gates then sit above their channels during start-up. Not
   fixed: candidates are the reservoir's n-well on a node that does not ramp, or a clamp of vnn
   to VSS until the reference is up.

A load present before the supply
   A bench's ideal 40 nA load on vnn, present from t = 0, lifted vnn to +0.48 V in the
   starting solution and stopped the transient at 186 ns. A real load needs VDD, so the
   bench's load now follows the supply ramp.

No operating point with vnn set by .ic
   A running ring oscillator has no operating point, and with vnn set below 0 V the detector's
   sense chain did not converge either. The whole-circuit benches start the pump stopped and
   set the detector's sense nodes near their levels by .ic (tb/dsb_blocks.inc). p1db, whose
   deck has no sequencer, ramps its supply over 5 ns under the .ic'd rails instead.

A gate line named gt
   ngspice's expressions read gt as an operator, so the stress lines of a deck whose gate line
   was called gt did not parse. The variant's command decks call them gate_tx and gate_rx, and
   tb/stress.py refuses such a net by name.

arm_ok as an unconstrained input
   The flow counted the new arm_ok input as unconstrained (one violation). It now has an input
   delay in rtl/rfsw_seq.sdc.

ready can reset the sequencer in normal use
   A fall of ready reset the sequencer at once, and ready needed vgon_ok. In the frame's 1.5 us
   of arm changes every 20 ns each turn-on took about 1.3 pC from the 20 pF C_VGON while the
   clamp refilled it at about 0.9 uA, so vgon fell from 1.18 to 0.91 V, vgon_ok fell, and the
   settled RX state after it found both arms off (one mode error at tt). ready is now set by
   vnn_ok and vgon_ok and then held while vnn_ok stays high (a kit a21o cell around the two
   synchroniser flops, which vnn_ok clears). A weak clamp still lets vgon sag under fast
   toggling; a stronger refill is the clamp's next step.

No operating point with the ready latch
   With the latch the frame's operating point failed at the detector's sense isolbox, although
   nothing else changed. Setting the latch's three nodes high by .ic (as the regulating
   reservoirs imply) brought it back. idd failed the same way with a plain 50 ohm on ANT and
   passes with ANT fed through 50 ohm from a silent source, as the frame's is: the circuit is
   the same, so this is the solver's luck and the next corner may need more. Bringing idd's
   supply up over 5 ns instead left the sequencer in reset, because ready rose only after the
   bench had stopped its clock (controls off the table in the TX window, CI run of 59eee25).

Power-down stress run stops
   At 12 dBm with both arms off, p1db's power-down level stops at 6.7 ns with "timestep too
   small" at the TX driver's node between its pull-up and its cascode, which floats while the
   pull-up is off. Because signoff discards a command's figures when it prints a failure, the
   power-down stress became a bench of its own (stress_pd), pending, so that p1db's figures stand.

Bias blocks coming up in p1db
   p1db brings its supply up over 5 ns under the reservoirs' initial levels, so the reference
   and the detector are still starting in the kept window: one detector node read 4.3 V, a
   figure of the starting circuit, and the rails sat at -0.473 and 1.068 V. p1db now judges the
   arms' and drivers' devices only, and its gain at 0 dBm reads 0.18 dB below sparam's S21 at
   28 GHz (-2.547 against -2.370 dB at tt). An operating point at full supply, as the frame and
   wake benches have, is the fix still to make.

Slow-ramp start-up stops
   nvg_slow (10 us ramp) stops with "timestep too small" at 6.6 us, at a p-well junction of the
   core, while vnn sits above 0 V. It is a listed miss of make dsb-typical and pending.

Dual-supply variant: second round at typical
--------------------------------------------

This round mended the first cut's review (W1 to W8, W12, W13 in the design review). Figures
come from ``signoff sim signoff/rfsw_dsb.toml BENCH --corner tt_1p20V_27C --samples 0`` on the
extracted core, or from development decks of a block alone where that is said, with the blocks
of the branch named in each note before they were merged (commits 110d386 for the generator,
43be31c for the clamp and drivers, 7a9d49b for the benches).

Reservoir well tied to VDD (W6)
   The reservoir's 64 x 64 um isolbox had its n-well on VDD, so a 1 us supply ramp coupled into
   vnn while C_RES held only about 6 pF at 0 V and lifted vnn by 0.2 to 0.6 V. The n-well is now
   on VSS, which keeps the p-well junction reverse biased while vnn is at or below 0 V, and so is
   the n-well of each driver's vnn p-well. vnn still rises to +55 mV while VDD passes 0.6 to
   0.9 V (nvg at tt), and the drivers pass the reservoir's vgon to both gates while their logic
   has no supply, so startup_margin reads -99.7 mV. That part is open. Moving the pump switches'
   own well to VSS as well stopped the block run at 16.7 us, so it stays on VDD.

Detector levels in the wrong order (W5)
   arm_ok cleared at -0.354 V, after vnn_ok (-0.465 V), so ready reset the sequencer before
   arm_ok could hold a turn-on. The detector now compares at three current ratios: pump_en at
   -0.554 V, arm_ok at -0.456/-0.447 V (falling/rising) and lost at -0.288/-0.262 V, and vnn_ok
   is arm_ok on its own buffer. The ready latch is set by arm_ok and vgon_ok through two flops
   and cleared only by lost or by the new power-on reset (rfsw_por), so no bench sets it by
   ``.ic``.

lost pulsed at every pump restart
   The 160 um long hysteresis sinks coupled each pump_en edge into the sinks' gate line, and lost
   pulsed at every restart, which would have reset ready. The sinks are now 0.15/24 um.

Oscillator's fast first cycles (W8)
   With its bias held at VDD while stopped, the ring ran at hundreds of MHz for the first tens of
   ns of each burst and pumped 40 mV at once. The bias now rests at VSS, the starved sources are
   held at VSS while stopped (floating, they were coupled to 2.1 to 2.45 V), and regulation runs
   in bursts at about 1 MHz. With a 2.4 pF speed-up capacitor and a 2.7 us fast-rate timer the
   ripple is 23.5 mV at tt (generator, clamp and drivers alone), from 78 mV.

Speed-up capacitor reads a step as a level
   The detector's 2.4 pF from its sense node to vnn stops each burst early, but it also passes
   every off-going gate's step of vnn to the sense branch at once. In the frame's 21 arm changes
   arm_ok cleared with vnn at -0.63 V, far below its level, the fast pump then took vnn to
   -0.75 V, and the requested RX state did not return (function_tt). This is open; a sense
   branch that follows vnn without derivative action, or a speed-up only while the pump runs,
   is the next step.

Generator's cold start in the whole-circuit benches
   Started from a supply ramp with only the reservoirs set, the detector's nA nodes take about
   2 us at tt to read vnn, and the pump runs at its fast rate meanwhile, taking vnn from -0.58 to
   about -0.9 V. The wake, frame and idd benches therefore wait 2.5 us before their clock runs,
   which is about half of each run's time points, and idd finds no regulation cycle. At
   ss_1p08V_m40C vnn_ok had not risen after 3 us. A faster detector start, or the fast rate held
   off until the detector has settled, belongs to the generator.

Benches from a supply ramp (W4)
   With the reservoirs forced by ``.ic`` at zero supply, ngspice's operating point failed at
   ss_1p08V_m40C (gmin and source stepping ended in NaN in the core). The whole-circuit benches
   start from their initial conditions (``uic``), which at zero supply are the circuit's own
   state, and ramp VDD in 10 ns. vgon drains into the unpowered supply in the first nanoseconds
   and the clamp restores it within about 0.5 us at tt.

Solver stops at the core's isolbox diodes
   Since the oscillator change the wake benches stop with "timestep too small" at the core's RX
   arm isolbox diodes at quiet moments, 1.1 to 2.1 us into the run at reltol 1e-4 (and always at
   reltol 1e-3, which halves a clocked run's CPU). ``itl4=30``, ``maxord=2`` and ``abstol=1e-11``
   did not cure it; the cause is not found.

A wake that never woke
   A wake whose arm never turned on read 0 ns, because the isolation settles at once. The
   variant's wake benches now require a final amplitude of at least 22.4 mV, the 3 dB loss
   limit on the -20 dBm tone.

Clamp that could not refill a change a microsecond (W5)
   A turn-on takes 0.5 to 0.8 pC in a few ns, faster than any nA-biased source can follow, so the
   dip is the charge over C_VGON whatever the source. On 20 pF with a 1 uA trickle vgon sank from
   1.16 to 1.04 V over six changes. C_VGON is now 50 pF with a 2.5 uA trickle that runs only
   below V_GON (quiescent current unchanged) and comparator A at 1.05 ib: 1.160 to 1.181 V over
   six changes at tt (development deck tb/vgon_refill.sp). The larger reservoir slows the
   clamp's start at ss_1p08V_m40C.

Wide single fingers in the kit's model
   A single 25 um PMOS finger carried about a fifth of the current of five 5 um fingers, so the
   first wider trickles gave less current, not more. Fingers stay at 10 um or less. The
   reservoir C_RES uses 20 um fingers as a capacitor only.

Driver's node between P1 and P2 floated (W7, W12)
   The node had no path while P1 was off and stopped ngspice in power-down at 12 dBm. P1's gate
   also swung only to VDD while its source sat on vgon, so in a dip to 0.6 V P1 had 0.48 V of
   drive and put 0.41 pC into vnn (ss_1p08V_m40C). A new N3 from the node to VSS on P1's own gate
   holds it at 0 V, and the NAND is supplied from vgon: P1's drive in the dip is now 3 uV and the
   fall puts 0.52 pC into vnn in place of 0.69 pC, since it now falls in two steps through VSS.

p1db under drifting rails, then no operating point (W3)
   Full-supply operating points with the reservoirs held by ``.ic`` converged only in TX at tt.
   p1db and stress_pd now start each measuring run from every node of one settling run, which
   ramps the supply with the reservoirs held at their levels through 1 kohm and passes through
   TX, RX and power-down with no tone. The rails are -0.550/1.172 V at tt and gain0 agrees with
   sparam's S21 within 0.046 dB. At ss_1p08V_m40C the detector regulates below the hold, the pump
   is running when the state is taken, and the measuring run stops in its first 12 ps (open).

Power-down at 12 dBm at ss_1p08V_125C
   With both arms off the antenna junction swings to about 3 V and the TX arm's deep n-well
   dips below the substrate; ngspice stops 0.1 ns into the full level. This is open.

Dual-supply variant: third round, the clean-clone CI run
--------------------------------------------------------

The last clean-clone CI run did not finish within CI's 7200 s, and the variant did not work at
typical. Figures below come from ``signoff sim signoff/rfsw_dsb.toml BENCH --corner NAME
--samples 0`` on the extracted core, run one bench at a time, unless a line says otherwise.

Speed-up capacitor held a wrong level for over 10 us
   The detector's 2.4 pF from its sense node s2 to vnn holds I*R (about 0.2 V) in regulation
   and recharges only through the 4 Mohm chain. From a real start (vnn from 0 V, sparam's rails
   run at tt) it held too little, the detector read vnn as lower than it was, and vnn stayed
   at -0.43 V from 3 to 8 us and reached -0.51 V only at 12 us (rails average -0.452 V over 6 to
   8 us). The whole-circuit benches, which start vnn at -0.58 V by ``.ic`` and s2 at 0 V, saw
   the opposite error (arm_ok low for the first microseconds). The capacitor is removed: the
   same run settles at -0.60 V by 4 us (rails -0.598 V). A 0.3 pF capacitor still drifted by
   about 70 mV between 4 and 12 us.

Detector and reference slow after a fast supply ramp
   With the capacitor gone, the detector still held arm_ok low for about 1.9 us after a 10 ns
   ramp at tt (development deck, no clock): the sinks' 16 um long NMOS put about 4 pF of gate on
   vb1, which a 50 nA diode settles over 2 to 3 us, and the reference's start-up device stayed
   on for as long because its release transistor pulled the 5x5 um hold capacitor down with I/4.
   The NMOS unit is now w=0.25u l=4u (the same W/L, a sixteenth of the gate) and the release
   transistor carries about 8 I while the hold node is high: arm_ok rises at about 1.2 us.
   The pump runs at its fast rate meanwhile and takes vnn from -0.58 to about -0.69 V. The
   whole-circuit benches wait 1.6 us before their clock runs (2.5 us before).

Solver stops at the detector's sense isolbox
   sparam's rails run (bias blocks from a 1 us ramp, no tone) stopped with "timestep too small"
   at the sense isolbox's diode at 0.6 to 6 us, at different times for different maximum steps
   and options: ``gmin``, ``rshunt``, ``itl4``, ``abstol``, ``vntol``, trapezoidal integration
   and removing the bv, ik or rs of the kit's diode model (in a copy) did not cure it; without
   the isolbox the stop moved to the other sense isolbox. A charge tolerance of 1 fC
   (``chgtol=1e-15``; the default is 10 fC) or backward Euler (``maxord=1``) ran through at
   every maximum step tried. The rails, settling and generator-alone runs, which have no tone,
   now set ``chgtol=1e-15``; in the whole-circuit runs with a tone it doubled the CPU time (frame at tt
   592 s for 1.56 us), so they keep the default, and a stop there is still possible.

Operating point of the AC deck at ss_1p08V_m40C
   With the rails run through at ss_1p08V_m40C (vnn -0.714 V, vgon 0.940 V), the AC deck's
   operating point failed: gmin stepping, source stepping and ngspice's default transient
   operating point all ended in NaN. Setting vnn to -0.6 V, vgon to VDD, trapezoidal
   integration or bench sources in place of the tie cells did not help. Each driver alone
   converged, any two together did not. The deck now sets ngspice's transient operating point
   to ramp the supplies over 100 ns and run 1 us (``optran 0 1 1 1n 1u 100n``), used only where
   the usual iterations fail; the four drivers then reach their rails in 7 s.

   The AC from that point is not to be trusted: at ss_1p08V_m40C it reads 27.45 dB of loss and
   0.67 dB of return loss, with TX and RX ports alike, whatever vgon (0.763 or 1.080 V), while
   the operating point's node voltages are right (gate lines at their rails, channels and
   p-wells at 0 V). Development runs of the AC deck alone, not committed: the transient
   operating point without the failed Newton, gmin and source stepping before it (``optran 1
   0 0``) gave 2.55 dB at ss_1p08V_m40C, but at ff_1p32V_m40C it gave 2.97 dB with a 1 ns
   step and 3.22 dB with 0.1 ns against 2.66 dB from the Newton point, so it depends on its
   own step; ``.nodeset`` of every node from it did not let Newton converge at ss_1p08V_m40C.
   The committed deck keeps ``optran 0 1 1``: its figures at the other three corners come from
   Newton's point, and ss_1p08V_m40C stands in signoff/pending. A DC point for four drivers at
   the cold corner is open.

A recovered singular matrix failed the run
   ngspice prints "singular matrix" when the first Newton solve of an operating point fails and
   then completes the point by gmin stepping. The command benches failed every such run
   (sparam at ss_1p08V_125C). A singular matrix now fails a run only when no completed gmin or
   source stepping follows it within three lines (tests/test_dsb_sparam.py).

Short sinks moved the regulation level
   With the detector's NMOS unit at w=0.25u l=4u (from 1u/16u, the same W/L) the rails run's
   vnn at tt went from -0.598 V to -0.644 V (clean-clone run of cf709c9; -0.667 V at
   ff_1p32V_m40C and -0.767 V at ss_1p08V_m40C, under the -0.65 V of the vnn row there). The
   hysteresis devices kept their 24 um length, so the short-channel threshold of the 4 um
   units against them is the likely cause; not checked. The level wants trimming (the sense
   resistor or the hysteresis length) with the corners.

Generator alone finds no regulation cycle
   With no speed-up capacitor, each burst ends below the level and vnn drifts back to the pump's
   trip over more than 30 us, so nvg's generator-alone run (10 to 40 us after the ramp) saw 0
   or 1 rise of pump_en and vnn and its ripple have no figure. That run's failure also voided
   the whole-circuit figures of the same bench; tb/nvg.py now prints the figures of whichever
   run can be measured and says why the other has none (tests/test_nvg.py).

Measuring runs that stop at 13 ps
   p1db's and stress_pd's measuring runs start from every node of the settling run and stop
   with "timestep too small" at 12 to 13 ps, at the sequencer buffer's internal node xbt.net1
   or at the driver input in_t, at tt and ss_1p08V_m40C (p1db) and at tt and ss_1p08V_125C
   (stress_pd). Those nodes are not among the ones set by ``.ic``; the cause is not found.

Whole-circuit benches' start
   The wake, frame and idd benches now start their clock 1.6 us after the supply ramp (2.5 us
   before). At tt arm_ok rises at about 1.2 us, and the wake and frame rows are met at three
   corners. At ss_1p08V_m40C the frame's first states still find arm_ok low and the wakes'
   envelopes do not settle. idd finds no pump burst that ends in its window at any corner,
   because the fast rate during the detector's start takes vnn to about -0.69 V.

CI's arrangement
   Run beside the other two configurations, the variant had all cores but one and the other two
   took turns on the last; the last CI run ran out of its 7,200 s. ``make check`` again runs
   the three one after another with every core each, the variant last. Listing the variant's
   longest benches first in its configuration changed nothing (signoff ran them in the same order)
   and was taken back. The clean-clone run of cf709c9 took 4,762 s.

A pending row without its separator
   The fault's row in signoff/pending had lost the space between its key and its reason, so
   signoff read a key that names nothing and found the fault itself unlisted (SIGNOFF FAIL in
   the clean-clone run of cf709c9). The row is written again with its separator.

Dual-supply variant: fourth round
---------------------------------

Figures below come from development runs on the extracted core, every other block as
transistors: ``signoff sim signoff/rfsw_dsb.toml BENCH --corner NAME --samples 0`` where a line
names a bench and corner, otherwise ngspice alone on a bench deck of the clean-clone run of
9ee4125 with the block named changed (not committed). The whole run's figures are in the README,
"Whole run".

Measuring runs that stopped at 12 to 13 ps: cause found
   p1db's and stress_pd's measuring runs held every node of the settling run by ``.ic``,
   the RF network's too. Its nodes differ by some 10 nV across the coils, which are shorts in
   the operating point, so the held point set amperes in the coils; released at t = 0 they rang
   ANT to -87 V within 80 fs (stress_pd at tt, run to 12.4 ps with a 0.05 ps step), and ngspice
   stopped at the node it was solving. The RF network's nodes (ANT, TX, RX and everything
   inside rfsw_rf) are now left to the operating point; each has a DC path. p1db at tt: gain0
   -2.393 dB against S21 at 28 GHz of -2.355 dB from the clean-clone run's sparam (0.038 dB),
   P1dB at least 15 dBm, stress 1.548 V (gate-body of an arm device); stress_pd at tt 1.567 V;
   p1db at ss_1p08V_m40C 1.445 V.

The AC deck's loss at ss_1p08V_m40C: cause found
   The first operating point fails Newton, gmin and source stepping there and comes from the
   transient operating point. The failed source stepping leaves ngspice's sources scaled to
   zero, and each AC's own operating point, which then completed by gmin stepping, solved the
   circuit unpowered: every node at 0 V in a second ``op`` after the first, both arms off, so
   27.45 dB of loss with TX and RX alike. The deck now resets the circuit before each port's
   AC, so that each operating point takes the first one's path: 2.55 dB of loss, 29.4 dB of
   isolation and 11.8 dB of return loss at ss_1p08V_m40C (sparam). The planted fault's row,
   il_ant_tx, can now fail on the faulty copy alone.

Off gates above their channels during a supply ramp
   In nvg's 1 us ramp the least margin (-90.9 mV at tt, 0.77 us) had two parts. Before the pump
   runs, vnn rose to +58 mV: each driver's 2 pF from vhl to vnn pushed vhl's charge into vnn as
   vhl rose with VDD (vnn's own capacitance is only about 10 pF at 0 V). Then, with N1 still off
   because vhl is too low to turn it on, N2's well (n-well on VDD) coupled the ramp into the off
   gate, up to 109 mV over vnn at 0.7 us. vhl's capacitor now goes to VSS and N2's well to vgon,
   which rises only once the pump runs: nvg at tt gave -23.5 mV, and startup at 3.06 us. The
   60 fF on N1's gate (next entry) keeps the off gate at vnn; what remains is vnn itself, about
   +25 mV at 0.53 us: -22.0 mV at tt in the whole run of 02c9563. The attempts and why the row is
   out of reach in this circuit are in "Both-arms-on margin through start-up: recorded
   attempts".

The frame's margin in its 10 ns ramp
   The frame at tt gave -50.65 mV at 6.8 ns: the off gates rose to +80 mV with vnn already at
   -0.57 V, by the same couplings. With the two driver changes above, -0.12 mV, at 10 fs: the
   bench set vgon to 1.18 V by ``.ic`` with VDD at 0 V, the clamp's dip sink drains it within
   1 ps, and that start kicked every arm node by a fraction of a millivolt. vgon is no longer
   set (the benches that include tb/dsb_blocks.inc); then the ramp gave -2.67 mV at 7.5 ns,
   while N1's gate was still too low to hold the off gates at vnn. A 60 fF capacitor from VDD to
   N1's gate now lifts it with VDD: the least is -0.0003 mV at 1.4 ps, from vnn's own ``.ic``
   start, and the margin is positive from 10 ps on (+14 mV after 0.5 ns at tt, +23.5 mV at
   ff_1p32V_m40C). The bench printed the margin to 0.01 mV, so that figure read -0.00 and
   signoff took it as met; it now prints to 0.1 uV and the rows bbm and bbm_mismatch stay open
   at -0.0003 mV. The capacitor's cost showed in the whole run of commit 02c9563: it puts about
   0.05 pC more into vnn at each arm change, vnn peaked at -0.336 V after the frame's run of arm
   changes at ss_1p08V_125C (-0.354 V before), over the table's -0.35 V, and the frame counted
   a mode error there and in one mismatch sample at tt. Taking it out again was tried but not
   run whole, so the capacitor stays and the trade is open. From a consistent
   operating point at t = 0 instead of ``uic`` the margin at tt is 306 mV, set in the run of arm
   changes, but that operating point fails at ss_1p08V_m40C (gmin, source stepping and the
   transient operating point), so the bench keeps ``uic``.

Regulation cycles and the ripple
   Run 150 us from its ramp at tt, the generator alone regulates with a period of 22 us; vnn
   from -0.582 to -0.547 V, 35.4 mV peak to peak, -0.564 V on average. The first regulation
   burst comes only about 50 us after the ramp, because the start-up burst ends about 95 mV
   under the pump's trip (-0.642 V); the bench's 40 us window held no whole cycle. It now runs
   80 us. Each burst starts at about -0.547 V and ends at about -0.58 V: a gap of about 30 mV,
   which neither the hysteresis devices at the sinks' width (w=0.25u l=40u: 35.3 mV; l=80u:
   34.5 mV) nor twice the current in the pump_en comparator (32.2 mV, the bursts 2.2 us long
   instead of 2.7 us) close. The ripple row stays open with its figure; the cause of the gap is
   not found.

Start-up window of nvg
   From a 1 us ramp ready rose between 6 and 7 us at ff_1p32V_m40C, where vgon reaches only
   0.95 V and slowly, and vnn_ok and ready between 7 and 8 us at ss_1p08V_m40C, where the
   detector's levels sit about 0.2 V lower (W9). The bench's arm changes began at 6.07 us, so
   those corners printed no whole-circuit figure. They now begin 9 us after the ramp.

The cold corner's frame and wakes
   At ss_1p08V_m40C the frame's first states find arm_ok low up to 2.5 us, with vnn at -0.70 V
   and still falling: the detector's levels there are lower (sparam's rails settle at
   -0.767 V), not its start slow. That is W9, the corners issue's.

New solver stops in the whole run
   The whole run of 02c9563 stopped with "timestep too small" at the deep n-well diode of a core
   isolbox (xrf.xcore.x_1) in wake_tx at ff_1p32V_m40C (0.94 us) and ss_1p08V_m40C (1.57 us),
   wake_rx at tt_1p20V_27C (0.35 us), nvg at ff_1p32V_m40C (19.7 us) and nvg_slow at
   ff_1p32V_m40C (5.5 us); the third round's run had such a stop only in nvg_slow. stress_pd at
   ss_1p08V_125C, whose measuring run stopped at 12 ps before, now stops at 1.07 ns, with the
   trouble node moving between in_t and the reference's vbn; gear integration, reltol 1e-4,
   rshunt 1e12 and itl4 200 did not move it (development runs of that deck). Not found.

The planted fault is still not counted
   With sparam's loss right at ss_1p08V_m40C, il_ant_tx passes at every corner on the clean
   design. On the faulty copy the rails run finds vnn_ok low (vnn +0.064 V at tt) and sparam
   exits without figures; signoff counts a fault caught only when a row goes from pass to fail,
   and a row without a value is neither. The fault stays in signoff/pending.
