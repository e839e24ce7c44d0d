Design review
=============

The plan was reviewed before any design work, and a second time later from the plan and the
specification alone. Each finding below came with a failing case worked by hand. The last column
names the run or test that covers it, and whether that run exists yet. "Covered" means the named
bench or test is in CI now; "waits" means the part that covers it is not built yet and stands in
signoff/pending.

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
       clock stopped. Covered. The logic bench's dead-time and idle checks wait.
   * - R2
     - serious
     - A model of the switch core alone between ideal 50 ohm ports reads 0.3 to 1.0 dB below
       the whole circuit, over the 0.3 dB agreement limit. Fitting R_on to the top's S21
       would make the row meaningless.
     - The model is the ABCD cascade of the whole lumped network, its parameters taken from
       the arm's own bench at the corner, inductor values from the netlist.
     - model_agree at every corner. Waits (the model is not built).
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
     - frame's margin. Covered. The logic bench waits.
   * - R9
     - minor
     - With identical arms a zero dead time still gives a non-negative analog margin, so the
       margin row cannot catch a dead-time fault in the logic.
     - The planted dead-time fault is aimed at the logic bench.
     - The logic bench and its planted fault. Waits.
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
