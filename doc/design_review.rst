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
signoff/tinyrfswitch.toml for the sequencer. CI runs the variant's configuration whole, at its four
corners with its mismatch samples and fault (``make check``); whether a row is met is in
signoff/pending and the README.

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

Review of the dual-supply first cut
-----------------------------------

The first cut of the variant (commit 5a5d665) was read whole: its netlists, benches,
configuration, pending list, README and design notes, twice, the second time by a reader who had
no part in it. A clean clone went through ``.ci/run``, and the frame ran at tt with two maximum
steps side by side. The detector's part of W9, and W10 to W12, are cases worked by hand, and
their numbers are estimates. W1 to W8, W12 and W13 are mended in this round. W9 (levels flat over
process, supply and temperature), W10 (power-down current at ff and 125 C) and W11 (a supply dip)
are open and belong to the round that closes the corners; signoff/pending lists them with
today's figures where the whole run gives them.

.. list-table::
   :header-rows: 1
   :widths: 5 9 40 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - W1
     - serious
     - ``.ci/run`` on a clean clone exited 2 after 2,562 s and 311 CPU minutes. It ran both
       whole configurations beside the variant's benches at tt (load 12 on 8 cores), so p1db,
       wake_rx and idd passed signoff's 30-minute time-out and wake_tx found no operating
       point. The variant's configuration was never run whole, although the specification's
       check asks it of every configuration in signoff/.
     - The bench costs of W2, and ``make check`` running ``signoff run`` whole on each of the
       three configurations one after another, each with every core to itself (the variant
       last); run beside the other two, the variant's run left them one core and CI's
       7,200 s ran out.
     - A clean-clone ``.ci/run``; ``make cpu``.
   * - W2
     - serious
     - The frame ran 2.3 us at a 20 ps maximum step though its tone is on for 18 ns; p1db
       held 1 ps steps over 40 ns at every level; the wake benches ran 165 ns of tone at 20 ps;
       nvg ran 64 us with the sequencer's clock running. Each ns of 28 GHz tone costs about
       25 CPU-s and the running clock about 160 time points a cycle. The whole configuration
       would take about 600 CPU minutes against the plan's 60.
     - Steps and lengths follow what each window measures: a few ps only while a tone is
       measured, 0.2 to 1 ns elsewhere, the tone on only where measured, regulation windows of
       whole cycles, the clock stopped where nothing changes.
     - ``make cpu`` at every bench and corner; the README's table.
   * - W3
     - serious
     - p1db brought its supply up in 5 ns under the reservoirs' initial levels and measured
       with the rails at -0.473 and 1.068 V instead of the regulated -0.567 and 1.163 V. Its
       1.434 V on the on arm's gate-body was therefore low: with regulated rails from bench
       sources the same pair reads 1.532 V at tt, and gain0 was 0.18 dB off S21.
     - An operating point at full supply with the rails at their regulated levels; p1db
       prints the rails of its kept window.
     - p1db's vnn_v and vgon_v against sparam's; gain0_db within 0.05 dB of S21.
   * - W4
     - serious
     - The whole-circuit benches found their operating point by luck. wake_tx failed in both
       clean-clone runs and wake_rx went through failed gmin and source stepping into the
       time-out. The causes were nodes with no DC path (the driver's node between P1 and P2
       while off, wells through 38 to 45 kohm, nA branches) and a latch whose state needed
       ``.ic``.
     - Every node with a DC path. A power-on reset clears the ready latch, and the benches
       start from a short supply ramp with only the reservoirs set by ``.ic``.
     - Every bench of the variant at four corners in CI.
   * - W5
     - serious
     - Each turn-on takes about 1.3 pC from C_VGON and each off-going gate puts as much into
       vnn. vnn_ok cleared (-0.465 V) long before arm_ok (-0.354 V), so arm_ok never held a
       turn-on. ready reset the sequencer instead, and setting it again needed vgon_ok, which
       the same burst had pulled down to 0.91 V. The frame's RX state 316 ns after the last
       request still had both arms off. Even at the rated one change per microsecond the
       clamp's 0.9 uA trickle was under the 1.3 uA that the turn-ons take.
     - Levels in the planned order: arm_ok clears first and holds turn-ons at the pump's
       pace, ready clears only when the generator is lost (about -0.25 V). vgon_ok gates only
       the first ready. The fast pump rate while pump_en stays high or arm_ok is low. A clamp
       that refills a change a microsecond within its window without more quiescent current.
     - frame (function_tt, with recovery_ns after the burst); nvg with one change a
       microsecond for 10 us, its lowest vgon and highest vnn.
   * - W6
     - serious
     - During a 1 us supply ramp vnn rose to +0.2 to +0.6 V, because the reservoir's
       isolbox n-well (64 x 64 um) was tied to VDD and coupled the ramp into vnn while C_RES
       holds only about 6 pF at 0 V. Both off gates then sat above their channels
       (startup_margin -108.6 mV), and nvg_slow stopped in ngspice at 6.6 us.
     - The vnn-domain n-wells on a node that does not ramp with VDD, or a clamp of vnn to
       VSS until the reference is up.
     - nvg and nvg_slow: startup_margin and startup_margin_slow.
   * - W7
     - serious
     - In power-down at 12 dBm the TX driver's node between its pull-up and its cascode
       floated while the pull-up was off, and ngspice stopped at 6.7 ns. Power-down, the
       state with the largest stress in the cross-biased macro, had no figure.
     - A defined level for that node while the pull-up is off.
     - stress_pd at every corner.
   * - W8
     - moderate
     - Ripple was 78 mV against 30 mV. The detector's nA nodes take 0.3 to 0.6 us to swing
       while the pump moves vnn about 7 mV a cycle (C_fly / C_RES = 1/48, over the plan's
       1/80).
     - Less charge a cycle in regulation, a comparator that is fast while the pump runs, or
       both.
     - nvg's ripple_mv (vnn_ripple).
   * - W9
     - serious
     - V_GON is three NMOS diodes: 0.98 V at ff, 1.25 V at tt, -40 C and 1.32 V, -1.1 mV/K.
       The detector's level is two Vgs plus a PTAT term a quarter of their slope. By hand it
       moves to about -0.40 V at 125 C and -0.67 V at -40 C (tt), and arm_ok comes near
       -0.1 V at ff and 125 C, where an arm could turn on with vnn near 0 V (estimates).
     - Levels flat over process, supply and temperature, from a nA bandgap-type reference or
       one Vgs with a PTAT term sized to cancel it; DC sweeps at four corners and both
       temperature ends.
     - Open: the next round. The vnn and vgon rows at four corners show today's spread.
   * - W10
     - serious
     - Power-down current at ff, 1.32 V and 125 C: from 3.50 uA at tt and 125 C, with about 16
       static branches of ib that scale with the rhigh's conductance (1.33 times at bcs), at
       least 5.2 uA against the 5 uA limit (estimate).
     - Fewer and smaller branches, ib flatter with temperature, and a breakdown of the current
       by block.
     - Open: the next round. idd_pd at 125 C at every corner shows today's figure.
   * - W11
     - serious
     - A supply dip long enough to stop the beta multiplier leaves ib near 0 for milliseconds,
       since its start-up device is held by leakage. The detector freezes while the
       oscillator, biased from its own resistor, keeps pumping: vnn heads to about -1.2 V and
       the cascodes see about 1.9 V, or between bursts vnn drifts to 0 V with arm_ok still high
       (estimates).
     - The oscillator biased from ib, a start-up that restarts the reference, and a limit on
       vnn's depth.
     - Open: the next round, with a supply dip bench (1.2 to 0.5 V and back).
   * - W12
     - serious
     - The pull-up P1's gate swings to VDD while its source sits on vgon and its 20 pF. In a
       supply dip to 0.6 V the off driver's P1 gets about 0.56 V of drive and fights the
       pull-down, putting about 3 pC into vnn (estimate).
     - P1's gate logic supplied from vgon; the clamp sinks whenever vgon is above VDD.
     - gdrv with VDD dipping to 0.6 V and vgon held: P1 stays off, and the charge into vnn
       is printed. The whole-variant dip bench comes with W11.
   * - W13
     - moderate
     - idd printed no active figure at tt, because 5 us after the bench's turn-ons vgon still
       moved 5.7 mV/us while the clamp refilled.
     - A quiet window that starts with the reservoirs settled, or the refill counted as load,
       and the bench says which.
     - idd_active at tt.
   * - W14
     - moderate
     - signoff/pending held one blanket row for the variant, which hid which of its rows failed
       and why.
     - One row a key, each with its figure and reason.
     - The pending list that ``.ci/run`` prints.

Status after the third round, from the clean-clone ``.ci/run`` of cf709c9 (extracted core, every
other block as transistors; the benches changed since are listed under "Whole run" in the
README):

- W1, W14: the three configurations run whole, one after another; the variant's rows took
  3,788 s and the whole ``.ci/run`` 4,762 s (aim 1,800 s). signoff/pending holds one row a key.
- W2: every transient bench is still over its budget (frame 440 to 630 CPU-s a run, the wakes
  750 to 940, nvg 670 to 890); the variant took about 430 CPU minutes (budget 180).
- W3: p1db prints its rails and gain0 at ss_1p08V_125C and ff_1p32V_m40C; at tt and
  ss_1p08V_m40C its measuring run stops at 13 ps, so gain0 against S21 at tt has no figure.
- W4: the benches' state comes from the circuit after a 10 ns ramp, with the reservoirs set by
  ``.ic``; ready from the power-on reset and arm_ok.
- W5: function_tt is met (0 mode errors, the RX state back 16.7 ns after the burst); the
  detector lost its speed-up capacitor, which had held a wrong level for over 10 us. During one
  change a microsecond vnn stays at or below -0.510 V at tt and ss_1p08V_125C.
- W6, W7, W12, W13: built as in the second round; idd still prints no figure (no pump burst
  ends in its window).
- W8: the generator alone finds no whole regulation cycle in 30 us, so vnn's ripple has no
  figure; open.
- W9 to W11: open for the corners issue. At ss_1p08V_m40C the frame has 3 mode errors, the
  wakes do not settle and sparam reads 27.45 dB of loss.

Status after the fourth round, from the whole run of the variant at commit 02c9563 (``signoff
run -j 8 signoff/rfsw_dsb.toml``, extracted core, every other block as transistors; README,
"Whole run"):

- W1, W14: unchanged; signoff/pending rewritten from that run, one row a key.
- W2: still over budget: frame 370 to 610 s a run, the wakes 760 to 890 s, nvg 620 to 1,060 s,
  nvg_slow up to 1,300 s (its generator-alone run is now 80 us long, for a whole regulation
  cycle); the variant about 390 CPU minutes (budget 180).
- W3: met at tt: p1db's measuring runs no longer stop (the RF network's nodes are left to the
  operating point), gain0 -2.393 dB against S21 -2.355 dB at 28 GHz (0.038 dB); stress 1.548 V
  in TX and RX, stress_pd 1.567 V, both within 1.6 V and over the 1.45 V aim. stress_pd has no
  figure at ss_1p08V_125C (ngspice stops at 1.07 ns).
- W4: the benches' vgon is no longer set by ``.ic`` (the clamp drained it within 1 ps); vnn still
  starts at -0.58 V in the whole-circuit benches.
- W5: function_tt met; function misses at ss_1p08V_125C by one mode error (vnn -0.336 V after
  the frame's run of arm changes, with the 60 fF on N1's gate) and at ss_1p08V_m40C (W9).
- W6: the drivers' vhl capacitor on VSS and N2's well on vgon: startup_margin -22.0 mV at tt
  (-90.9 before), -14.0 mV from the 10 us ramp; out of reach in this circuit after six recorded
  attempts ("Both-arms-on margin through start-up: recorded attempts").
- W7, W12: built; gdrv met at every corner.
- W8: the generator alone now prints its figures at tt and ss_1p08V_125C: ripple 35.3 and
  27.5 mV, vnn -0.564 and -0.560 V; the ripple row misses at tt after three recorded attempts.
- W13: idd still prints no figure (the start-up burst takes vnn 0.1 V under the trip, and no
  burst ends in the window).
- The planted fault: il_ant_tx now passes at every corner (sparam at ss_1p08V_m40C 2.56 dB, the
  AC deck's operating point mended), but on the faulty copy sparam prints no figure, which
  signoff does not count as a catch; open.
- W9 to W11: open for the corners issue.
