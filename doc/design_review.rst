Design review
=============

The plan was reviewed before any design work, and a second time later from the plan and the
specification alone. Each finding below came with a failing case worked by hand. The last column
names the run or test that covers it. "Covered" means the named bench or test is in CI now,
unless the entry says it runs outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Waking after a short or stopped-clock sleep while a 2-cycle dead count still runs puts
       the incoming arm on 2 to 3 edges after pd falls. With 31 ns of coupled bias settling at
       ss_1p08V_m40C the wake takes 51 to 61 ns, over the 50 ns limit, and a bench that only
       wakes from a long sleep with the clock running never sees it.
     - N_DEAD of one cycle, so every request is served by the second edge. An ``idle`` output,
       and the rule that the clock stops only while idle is high. Gate and channel resistors
       sized for the coupled settling, kit buffers on g and c.
     - wake_tx and wake_rx take the worst wake the sequencer allows (one cycle of power-down
       out of the other arm, pd falling 0.2 ns after a clock edge); frame sleeps with the
       clock stopped; the logic bench checks the dead time, the one-edge wake and idle at
       N_DEAD = 1 and 2, with clock stops while idle is high. Covered.
   * - R2
     - serious
     - A model of the switch core alone between ideal 50 ohm ports reads 0.3 to 1.0 dB below
       the whole circuit, over the 0.3 dB agreement limit. Fitting R_on to the top's S21
       would make the row meaningless.
     - The model is the ABCD cascade of the whole lumped network, its parameters taken from
       the arm's own bench at the corner, inductor values from the netlist.
     - model_agree at every corner (the model bench). Covered. The planted circuit fault
       tx_coil_decimal (L_TX typed as 23.3 pH) moves the model's 28 GHz TX loss by 0.79 dB
       and is caught by il_ant_tx. It stands in for the plan's half-width TX arm, which in
       the drawn core would be an LVS fault.
   * - R3
     - serious
     - An AC run through the sequencer first solves a DC point with the clock static, so the
       latches can land in either state or halfway and the S-parameters describe neither state.
     - sparam and p1db drive rfsw_rf from kit tie cells through the kit buffers; sparam prints
       the four control levels and fails a run where one is more than 10% of VDD from its rail.
     - sparam's control-level check and rows. Covered.
   * - R4
     - serious
     - At 12 dBm in the TX state at ff_1p32V_m40C, a single off device sees a gate-drain
       voltage of about 2.08 V against the kit's 1.6 V MOS limit.
     - A stack of n devices, each n times as wide. p1db prints vstress_v and the project's own
       stress row holds it to 1.6 V at every corner. See also S1 below.
     - p1db's vstress_v and the stress row. Covered; the row is open (see S1).
   * - R5
     - serious
     - Stepping the tone every 10 carrier cycles leaves the floated gate, body and channel
       nodes (5 to 11 ns time constants) far from steady state, so the figure is not the CW
       compression, and a failed measure keeps a stale value.
     - Fixed-power transients held over five times the slowest floated node's time constant,
       a settling check, bisection around 1 dB, and a lower bound printed as such when nothing
       compresses up to 24 dBm.
     - p1db and the compression search's tests (known compressor, no crossing). Covered.
   * - R6
     - serious
     - One 300 ns frame with a continuous 28 GHz tone and some 600 cell transistors costs
       9 to 17 CPU minutes a corner, crowding a 30-minute CI.
     - wake_tx and wake_rx (about 100 ns each with the tone, run in parallel) and a frame bench
       with 2 ns tone bursts only. CPU of each bench is recorded.
     - Bench CPU times in the README. Covered.
   * - R7
     - minor
     - A mode check that looks at "the selected port" in power-down fails a correct design.
     - In power-down both ports must be 18 dB below the incident tone.
     - frame's mode_errors. Covered.
   * - R8
     - minor
     - A reset that leaves the dead count done, followed by a short reset pulse just before
       an edge, turns the incoming arm on (about 4 ns) faster than the outgoing one turns off
       (6 to 8.5 ns).
     - Reset clears the dead count; frame includes a reset pulse in TX.
     - frame's margin, and the logic bench's reset pulses near clock edges. Covered.
   * - R9
     - minor
     - With identical arms a zero dead time still gives a non-negative analog margin, so the
       margin row cannot catch a dead-time fault in the logic.
     - The planted dead-time fault is aimed at the logic bench.
     - The logic bench and its planted fault dead_count_short, which makes the count end
       one cycle early. Covered.
   * - R10
     - minor
     - R_on of a 100 um device at ss_1p08V_125C is about 12 ohm, over a 0.9 dB loss budget.
     - W about 110 um and a 1.0 dB budget for the on arm.
     - sparam's loss rows at ss_1p08V_125C. Covered.
   * - R11
     - minor
     - Fast silicon at 1.32 V and 125 C seemed to have no leakage run.
     - idd_pd runs at 125 C at every corner, ff included.
     - idd_pd. Covered.
   * - R12
     - minor
     - The bias time constants left out the driving flop's 2 to 6 kohm output resistance.
     - Kit buffers under 1 kohm on g and c.
     - wake_tx and wake_rx. Covered.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - With one shared p-well per stack, in the TX state at ff_1p32V_m40C and 12 dBm, the off
       RX stack has its ANT end swinging by 1.26 V peak and its port end nearly still, while
       its single body sits near 0 V. Whatever fraction of the swing the body follows, either
       the drain-body junction at the ANT end or the source-body junction at the port end
       peaks at 1.32 + 0.63 = 1.95 V or more, for any n.
     - Every stacked device gets its own isolbox, body resistor and n-well resistor, so its
       body follows its own drain and source. Drain-body stress is budgeted as
       VDD + A/(2n) beside the gate-drain figure, and n is chosen from the larger.
     - p1db's vstress_v, which includes every device's drain-body and source-body voltage,
       and the stress row. Covered, and the fix is in the arm, but the row is still open at
       2.18 V (ff_1p32V_m40C, schematic): the floated bodies follow only about 64% of their
       devices' midpoints and the off stack divides unevenly. The attempts are recorded in
       "Off-arm device stress: recorded attempts".

Review of the first circuit
---------------------------

The landed first circuit (netlists, benches and a clean-clone CI log) was read once more and
measured with short runs at tt and at the crossings of the specification's ranges, looking for
faults in the work that draws and extracts the core. F8 and F9 belong to the model, flow and
datasheet work, and are covered by it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - At ss MOS with bcs resistors and capacitors, 1.08 V and 125 C, insertion loss is
       3.05 dB on the schematic, over the 3.0 dB limit (2.85 dB at ss_1p08V_125C). The bcs
       resistors alone add 0.17 dB, because the kit's rppd and rhigh carry their body's
       capacitance to the substrate and their lower resistance shunts the floated nodes
       harder.
     - Bias resistors at minimum width, gate resistors about 27 kohm, body and n-well
       resistors about 38 kohm, channel resistors kept at 6.8 kohm for the wake: IL at that
       crossing 2.68 dB on the schematic ("Insertion loss at the crossings" in the design
       notes). Once drawn, the core's plates needed 0.6 pF blocking capacitors and the coils
       retuned: 2.96 dB there on the extracted core.
     - The own rows il_ant_tx and il_ant_rx of signoff/rfsw_core.toml at the corner
       ss_bcs_1p08V_125C, on the extracted core; "Corner crossings". Covered.
   * - F2
     - serious
     - Deleting all 72 fF of rfsw_rf's estimated wire loads once the core is drawn would
       also drop the leads from the core's pins to the lumped coils, which lie outside the
       drawn outline: 0.21 dB of IL at tt would be credited to the layout.
     - Only what the drawn core carries is removed. The leads stay in rfsw_rf with their
       estimate beside them, on both the schematic and the extracted side.
     - sparam on the extracted core against ``--schematic``, the same lead loads on both.
       Covered.
   * - F3
     - serious
     - A layout fault declared in the models configuration is refused (LVS runs only in a
       configuration of kind analog), and in the analog one a patch to the layout script
       alone leaves the clean GDS in the fault's copy, so nothing fails.
     - The fault rx_gate_strap is declared in signoff/rfsw_core.toml with a build that
       remakes the GDS. signoff's own LVS can't read the schematic's isolbox (a 'tool:' row
       in signoff/pending), so the fault names the project's own comparison, ``make
       extract``, which refuses a layout that differs from the schematic.
     - The faults check of signoff/rfsw_core.toml. Covered, through the project's own
       comparison.
   * - F4
     - serious
     - Tried as a new user would in a clean clone, ``make`` stops after p1db, because
       ``signoff sim`` exits non-zero on the missed stress row. On a fresh machine neither
       README command installs scikit-rf.
     - requirements.txt, installed by both commands before use; ``make`` runs every main
       bench side by side, prints every figure and the rows missed, and fails only where a
       bench printed nothing; ``make check`` runs every configuration in signoff/.
     - A clean-clone run of both commands. Covered.
   * - F5
     - serious
     - At 12 dBm the off arm's ANT-side device sees 2.18 V drain-body (TX,
       ff_1p32V_m40C), and in power-down 2.80 V drain-body, 2.18 V gate-drain and 1.70 V
       drain-source (tt). Body resistors returned to the channel line move the worst pair
       to gate-drain at 1.93 V and cost 0.07 dB of IL and 0.9 dB of RL. Cross-biasing
       leaves 0.28 V of RF per pair at 1.32 V.
     - Out of reach in this architecture: the stress row carries its seven attempts'
       records as ``out_of_reach`` and stays printed as unmet. The datasheet gives maximum
       input ratings in TX and in power-down.
     - p1db's vstress_v and the stress row; the ratings sweep (``make ratings``, recorded
       in "Input-power ratings") and the datasheet's absolute maximum ratings. Covered.
   * - F6
     - moderate
     - ``.ci/run`` took 1565 s and 189 CPU minutes on a loaded machine, the wake benches
       6,135 of 11,467 job-seconds, and drawing, extraction and faults add to it.
     - The crossings stay outside the models configuration; the wake benches are trimmed;
       the CPU of every bench is recorded with a budget; a wall time over 1,800 s is
       written down as a missed aim.
     - ``make cpu`` and the CI wall time in the README. Covered.
   * - F7
     - minor
     - frame's mode_errors and margin_mv are computed in ngspice's control language with
       no test.
     - The measures move into tb/frame.py with tests of known answers, both orders of each
       worst and garbled input.
     - pytest (tests/test_frame.py). Covered.
   * - F8
     - minor
     - The stock flow adds port buffers after the named drivers, so the routed sequencer
       differs from the netlist that the transistor benches simulate, and nothing compares
       them.
     - Keep the named drivers with no port buffers; the flow script compares the routed
       netlist with the simulated one.
     - The flow bench: the stock flow takes the simulated gate netlist itself, every cell
       dont_touch and no port buffered, and the script compares the routed netlist with
       build/rfsw_seq.spice cell by cell and connection by connection. The clock step builds
       no tree on the four flops, so no clock buffer is added either. Covered.
   * - F9
     - minor
     - The absolute-maximum input sweep has no make target or record.
     - ``make ratings``, run outside CI, with its figures recorded in the datasheet.
     - ``make ratings`` and its record "Input-power ratings"; the datasheet's absolute
       maximum ratings. Covered (outside CI).

Review of the dual-supply plan
------------------------------

The plan of the dual-supply variant was read from the specification, the cross-biased macro's
plan and the variant's own, with cases worked by hand. The first reading found D1 and D2; the
plan was changed, and a second reading of the change found D3 to D7. Before the review, the
plan's central claim was checked on the extracted core at ff_1p32V_m40C and 12 dBm with the bias
lines held at the variant's levels by ideal rails: 1.01 V worst pair on the off arm, 1.57 V on
the on arm at a 1.20 V gate, 1.50 V in power-down. The last column names a bench of signoff/rfsw_dsb.toml, or of
signoff/tinyrfswitch.toml for the sequencer. CI runs the variant's shorter benches once at the typical corner (``make dsb-typical``), and its
frame and nvg benches run outside CI (``make dsb-long``); the whole configuration, with its corners, mismatch
samples and fault, is ``make signoff-dsb``, which has not been run yet because it takes about
600 CPU minutes with this first cut. Whether a bench's row is met at typical is in signoff/pending
and the README.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - A deep power-down with the generator stopped falls back to the cross-biased off state
       (channel at VDD) until the generator has restarted. After every wake the off arm then
       runs at 2.08 V drain-body for about 0.8 us (ff, 12 dBm), and the clamp falls back to
       VDD, which gives the on arm 1.69 V gate-body.
     - No state puts a channel at VDD. Every channel sits at 0 V, off gates sit on vnn (0 V
       before start-up, -VNN after), the generator and the clamp run from power-up and never
       stop, and power-down is both gates at -VNN.
     - p1db's vstress_v over every device of the variant at 12 dBm in TX, RX and power-down;
       nvg's vstress_v through start-up.
   * - D2
     - serious
     - A driver swinging from vgon (1.20 V) to -VNN (-0.65 V) puts 1.85 V across one device.
       A pull-down or cascode whose gate sits at VSS has only -vnn (0.45 to 0.65 V) of drive,
       under threshold plus overdrive at ff and -40 C. A PMOS whose n-well is on vgon sees
       1.85 V to a drain at vnn.
     - Pull-up and pull-down each cascoded, the cascode gates biased from vnn upward by a
       stack between vdd and vnn, the pull-down's input shifted into that domain, and every
       PMOS in an n-well at its own source.
     - gdrv at every corner with vnn at -0.45 V (output resistance both ways, fall time, the
       largest pair of its devices); p1db's vstress_v over the drivers.
   * - D3
     - serious
     - With sel_tx toggling every two cycles an off-going gate arrives every 20 ns and dumps
       1.2 to 1.3 pC into vnn, about 65 uA against a pump of 8 to 16 uA. vnn rises to about
       +0.47 V within 0.3 us and both off gates end above their channels (margin about
       -470 mV).
     - The sequencer turns an arm on only while arm_ok (vnn below -0.35 V, through a two-flop
       synchroniser) is high. C_RES is at least 40 pF, so a single change droops vnn by about
       33 mV and never clears arm_ok.
     - frame's 1.5 us of arm changes every 20 ns, judged by the bbm rows; the logic bench
       with arm_ok held low and toggled.
   * - D4
     - serious
     - During start-up the cascode has -vnn = 0 V of drive, so an outgoing gate has no
       pull-down until vnn passes about -0.4 V (about 0.7 us of pumping). A TX-to-RX request
       in that time leaves both gates at vgon (margin about -1.1 V).
     - The cascode bias of D2, present as soon as VDD is. rfsw_dsb_top holds the sequencer
       in reset until ready (vnn_ok and vgon_ok, the rise synchronised to clk).
     - nvg with both drivers and rfsw_rf, a TX-to-RX request 1 us after the supply ramp, its
       both-on margin printed and held to 0 mV.
   * - D5
     - serious
     - A clamp that can only source can't turn its pass device off on a fast supply ramp
       (its nA amplifier needs 0.9 us to slew against a 0.23 us ramp), so C_VGON holds
       about VDD for tens of microseconds, and after each turn-on's dip the recovery can
       overshoot the same way. The on arm then sees 1.32 + 0.37 = 1.69 V gate-body.
     - A clamp that sinks as well as sources, a soft start, and vgon_ok in ready.
     - nvg from supply ramps of 1 and 10 us and a turn-on after start-up, its largest vgon
       held to 1.23 V; a 100 us ramp run once outside CI.
   * - D6
     - serious
     - A pump switch to VSS whose gate swings 0 to VDD while its source sits at vnn conducts
       once vnn is below -V_th (about -0.3 V at ff and 125 C). vnn then stalls and vnn_ok
       is never reached.
     - Switch gates driven in the vnn domain, bodies at the most negative node, every
       gate-body pair within 1.6 V.
     - nvg's start-up at every corner (startup_us needs vnn_ok).
   * - D7
     - minor
     - The frame changes arms about 16 times faster than once a microsecond, so vnn drifts
       from -0.55 V to about -0.41 V. A control-table check against -VNN then fails, and one
       against the vnn node alone can't see the drift.
     - An off gate is on the table when it is within 10% of VDD of the vnn node, with vnn
       below -0.35 V.
     - frame's mode_errors.
