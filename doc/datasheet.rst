tinyrfswitch datasheet
======================

tinyrfswitch is a single-pole, double-throw transmit/receive switch for one element of a
Ka-band phased array, 27.5 to 30 GHz, delivered as a hard macro on IHP SG13G2. It connects
the element's antenna port ANT either to the transmit chain (TX) or to the receive chain (RX),
and it has a power-down state with both paths off for the idle slots of a TDD frame. It runs
from one supply of 1.08 to 1.32 V with sg13_lv MOS only, from -40 to 125 C.

Each arm is a cross-biased series switch with floated gate and body (Park et al., "25-34 GHz
Single-Pole, Double-Throw CMOS Switches for a Ka-Band Phased-Array Transceiver", section 2).
Three 100 um sg13_lv_nmos sit in series between two 0.6 pF MIM blocking capacitors, each
device in its own isolated p-well. The gate line of an arm and its channel line swap between
VDD and 0 V, so an arm sees about plus VDD of gate drive when on and minus VDD when off, with
no negative supply. Gates and bodies float through high-value poly resistors, so they follow
the RF swing. An isolation-enhancement coil across each arm resonates with the off stack's
capacitance just above the band (near 36 GHz), and matching coils at the three ports tune out the blocking capacitors and the
capacitance of the ANT junction. A small sequencer in the kit's standard cells drives the four
bias lines with break-before-make timing.

Using the macro
---------------

In a phased-array front end, ANT goes to the element's antenna feed, TX to the output of the
element's power amplifier and RX to the input of its low-noise amplifier. All three ports are
50 ohm. The macro is AC-coupled at both ends of each arm, so the switch puts no DC on the RF
ports; the benches hold them at 0 V through 50 ohm.

The macro is the drawn core (rfsw_core, 219.0 x 28.4 um), five coils outside it and the
sequencer. The coils are not part of the drawn core because a capacitance-only extraction can't
model them. The design uses them as lumped inductors with a Q of 13.7 at 28 GHz, and every
figure below includes them with that Q and with an estimated 5 fF lead from each core pin to
its coil.

.. list-table::
   :header-rows: 1
   :widths: 18 22 14 46

   * - Coil
     - Between core pins
     - Value
     - Purpose
   * - L_ANT
     - ANT port and ant
     - 230 pH
     - matches the ANT junction
   * - L_TX
     - tx and TX port
     - 233 pH
     - matches the TX arm's port side
   * - L_RX
     - rx and RX port
     - 233 pH
     - matches the RX arm's port side
   * - L_IE (TX arm)
     - dt and st
     - 3.1 nH
     - isolation-enhancement coil across the TX stack
   * - L_IE (RX arm)
     - dr and sr
     - 3.1 nH
     - isolation-enhancement coil across the RX stack

.. figure:: rfsw_core_layout.png
   :width: 100%

   The drawn core, from ``make layout-plot`` (layout/plot_layout.py on the GDS of
   ``make layout``). ANT leaves at the top centre, TX and RX at the right and left edges, and
   the coil pins dt, st, dr and sr along the bottom edge under their arms.

Pins
----

The pins are those of rfsw_top, the core with its coils and its sequencer.

.. list-table::
   :header-rows: 1
   :widths: 10 12 20 58

   * - Pin
     - Direction
     - Level
     - Function
   * - ant
     - RF
     - 50 ohm, AC-coupled
     - antenna port, connected to TX or RX
   * - tx
     - RF
     - 50 ohm, AC-coupled
     - transmit port, to the power amplifier's output
   * - rx
     - RF
     - 50 ohm, AC-coupled
     - receive port, to the low-noise amplifier's input
   * - clk
     - input
     - CMOS, 0 V to VDD
     - sequencer clock, 100 MHz
   * - rst_n
     - input
     - CMOS, active low
     - asynchronous reset; turns both arms off at once and restarts the dead-time count. Must
       be held low while VDD ramps up; without it the sequencer can power up with both arms on
   * - pd
     - input
     - CMOS, active high, synchronous to clk
     - power-down request; both arms off while it is high
   * - sel_tx
     - input
     - CMOS, synchronous to clk
     - path select when pd is low: 1 connects ANT to TX, 0 connects ANT to RX
   * - idle
     - output
     - CMOS
     - rises in power-down at the clock edge that ends the dead count, which for N_DEAD = 1 is
       the edge that turns the last arm off; the clock may be stopped only while it is high
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - supply of the sequencer and of every bias line
   * - vss
     - ground
     - 0 V
     - ground, and the body and substrate return of the arms

Control and timing
------------------

An arm is on when its gate line is above its channel line. The sequencer drives the four bias
lines as below, each from a flop's output through a kit buffer (sg13g2_buf_4).

.. list-table::
   :header-rows: 1

   * - State
     - pd
     - sel_tx
     - g_tx
     - c_tx
     - g_rx
     - c_rx
   * - TX (ANT to TX)
     - 0
     - 1
     - VDD
     - 0
     - 0
     - VDD
   * - RX (ANT to RX)
     - 0
     - 0
     - 0
     - VDD
     - VDD
     - 0
   * - Power-down, and reset
     - 1
     - any
     - 0
     - VDD
     - 0
     - VDD

The sequencer samples pd and sel_tx at each rising edge of clk, which runs at 100 MHz. An arm
that is no longer requested turns off at that edge. The requested arm turns on only after both
arms have been off for one full clock period (N_DEAD = 1), so that the two arms are never on
together. A change from TX to RX or back therefore takes two edges, and a wake from power-down
takes one, so every request is served at the first or the second edge after it. After rst_n
rises, the first turn-on comes at the third clock edge, so the wake-up time holds for a wake by
pd only: arm_ok, tied high in this macro, reaches the logic through two flops that rst_n clears.
The wake-up time in the table below runs from the falling edge of pd, in the worst case that the
sequencer allows (power-down held for one cycle after the other arm was on, pd falling 0.2 ns
after a clock edge), to the moment the 28 GHz transmission is within 0.2 dB of its final value.

The clock may be stopped in power-down only while idle is high, and it must run again at least
one period before pd falls. The sequencer acts only at clock edges, so a wake with the clock
stopped is not served. pd and sel_tx come from flops on the same clock (the frame
controller's), and the routed sequencer's setup and hold slack at the kit's slow and fast
corners is given in the table.

.. figure:: rfsw_wake.png
   :width: 80%

   Wake from power-down into TX at tt_1p20V_27C: the TX port's 28 GHz tone relative to its
   final value, from the falling edge of pd. The sequencer turns TX on at the first clock edge,
   9.8 ns after pd falls. From ``make plots`` (the wake_tx bench, ``signoff sim
   signoff/tinyrfswitch.toml wake_tx --corner tt_1p20V_27C --samples 0``, commit 3438a9c,
   2026-12-23), extracted core with the sequencer's transistor netlist.

Recommended operating conditions
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 100
     -
     - MHz
   * - RF frequency
     - 27.5
     -
     - 30
     - GHz

Electrical characteristics
--------------------------

Min and max are the least and greatest figures over the four corners tt_1p20V_27C,
ss_1p08V_125C (wcs passives), ff_1p32V_m40C (bcs passives) and ss_1p08V_m40C (wcs passives),
with the corner that gives them; typ is tt_1p20V_27C. Every figure comes from the extracted
core with the lumped coils, simulated in ngspice, unless its source says otherwise. The
sources are:

[CI]
   ``.ci/run`` (``make check``, which runs ``signoff run`` on every configuration in
   signoff/) in a clean clone of commit 034af38 on 2026-12-23. signoff labels the rows of
   signoff/tinyrfswitch.toml "on the schematic" because the kit cells and the sequencer have no
   layout, but rfsw_core in them is the extracted core.

[idd, flow]
   The static-current and slack rows: ``signoff sim signoff/tinyrfswitch.toml idd --corner C
   --samples 0 --at temp=125`` at each corner for power-down, the same command without ``--at``
   at tt_1p20V_27C for the active row, and ``signoff sim signoff/tinyrfswitch.toml flow
   --samples 0``, at commit 44bd93b on 2026-12-24: the shipped sequencer, with its arm_ok
   synchroniser, and the extracted core.

[sheet]
   ``make touchstone`` and ``make plots`` at commit 3438a9c on 2026-12-23 (sparam at each
   corner, ``signoff sim signoff/tinyrfswitch.toml sparam --corner C --samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 30 20 11 9 11 8 11

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Insertion loss, ANT to TX and ANT to RX
     - worst over 27.5-30 GHz, selected path
     - 2.16 (ff_1p32V_m40C)
     - 2.37
     - 2.83 (ss_1p08V_125C)
     - dB
     - [CI], limit 3.0
   * - Insertion loss at 28 GHz
     - selected path
     - 2.06 (ff_1p32V_m40C)
     - 2.26
     - 2.72 (ss_1p08V_125C)
     - dB
     - [sheet]
   * - TX-to-RX isolation
     - worst over 27.5-30 GHz, either state
     - 27.0 (ff_1p32V_m40C)
     - 27.1
     - 27.9 (ss_1p08V_125C)
     - dB
     - [CI], limit 18
   * - TX-to-RX isolation at 28 GHz
     - worse state
     - 27.5 (ff_1p32V_m40C)
     - 27.6
     - 28.5 (ss_1p08V_125C)
     - dB
     - [CI], stretch 25
   * - Return loss
     - worst over 27.5-30 GHz, ANT and the selected port, either state
     - 11.7 (ss_1p08V_125C)
     - 12.2
     - 13.1 (ff_1p32V_m40C)
     - dB
     - [CI], limit 10
   * - Input 1 dB compression, ANT to TX
     - 28 GHz, TX state
     - 15 (tt, both ss), lower bound
     - 15, lower bound
     - 18 (ff_1p32V_m40C), lower bound
     - dBm
     - [CI], limit 12
   * - Gain change from 0 to 12 dBm, ANT to TX
     - 28 GHz, TX state
     - 0.01 (ff_1p32V_m40C)
     - 0.04
     - 0.14 (ss_1p08V_125C)
     - dB
     - [CI], p1db levels
   * - Device stress at 12 dBm (own row)
     - largest terminal-pair voltage of any arm device, TX state
     - 1.85 (ss_1p08V_m40C)
     - 1.98
     - 2.08 (ff_1p32V_m40C)
     - V
     - [CI], limit 1.6: unmet
   * - Wake-up from power-down into TX
     - worst wake the sequencer allows
     - 24.3 (ff_1p32V_m40C)
     - 28.8
     - 39.2 (ss_1p08V_m40C)
     - ns
     - [CI], limit 50
   * - Wake-up from power-down into RX
     - worst wake the sequencer allows
     - 24.3 (ff_1p32V_m40C)
     - 28.8
     - 39.2 (ss_1p08V_m40C)
     - ns
     - [CI], limit 50
   * - Both-arms-on margin
     - least over a TDD frame of the larger channel-minus-gate of the two arms
     - 549 (ss_1p08V_m40C)
     - 819
     - 1020 (ff_1p32V_m40C)
     - mV
     - [CI], limit 0
   * - Both-arms-on margin, mismatch
     - 10 fixed-seed samples at tt_1p20V_27C
     - 792
     -
     - 815
     - mV
     - [CI], limit 0
   * - Static supply current, active
     - TX state, clock stopped, tt_1p20V_27C only
     -
     - 0.016
     -
     - uA
     - [idd, flow], limit 2
   * - Static supply current, power-down
     - clock stopped, 125 C at each corner's supply and process
     - 0.027 (ss, 1.08 V)
     - 0.17
     - 0.93 (ff, 1.32 V)
     - uA
     - [idd, flow], limit 5
   * - Model: 28 GHz insertion loss against the transistors
     - magnitude of the difference, TX and RX states
     - 0.0000 (ff_1p32V_m40C)
     - 0.0001
     - 0.0002 (ss_1p08V_125C)
     - dB
     - [CI], limit 0.3; model against the extracted core
   * - Model: IIP3, ANT to TX
     - 28 GHz, two-tone run of the model; from AM-AM alone, not a figure of the macro
     - 30.5 (ss_1p08V_125C)
     - 36.2
     - 40.9 (ff_1p32V_m40C)
     - dBm
     - [CI], stretch 30; model
   * - Model: wake-up into TX
     - the wake benches' sequence, run on the model
     - 22.9 (ff_1p32V_m40C)
     - 26.8
     - 35.8 (ss_1p08V_m40C)
     - ns
     - [CI]; model
   * - Sequencer setup slack
     - routed, worst of the kit's slow and fast Liberty, 5% derate
     - 7.32 (slow)
     -
     -
     - ns
     - [idd, flow], limit 0; routed gate netlist
   * - Sequencer hold slack
     - routed, worst of the kit's slow and fast Liberty, 5% derate
     - 0.028 (fast)
     -
     -
     - ns
     - [idd, flow], limit 0; routed gate netlist

The compression bench stops at the first level where ngspice stops with "timestep too small"
(18 dBm at tt and at both ss corners, 21 dBm at ff_1p32V_m40C), so the 1 dB compression point
is known only to lie above the last level that finished. At those levels the off arm's
drain-body junction is already far past the kit's limit, so the compression point is of no
use in operation: the input-power ratings below set the usable input.

.. figure:: rfsw_sparam.png
   :width: 80%

   Insertion loss, TX-RX isolation and return loss from 20 to 40 GHz at the four corners,
   with the band shaded and the specification's limits in orange. From ``make plots`` (sparam
   at each corner, commit 3438a9c, 2026-12-23), extracted core. The same runs give the
   Touchstone files of ``make touchstone``.

.. figure:: rfsw_power.png
   :width: 80%

   Gain from ANT to TX in the TX state and the largest terminal-pair voltage of any arm
   device, in the TX state and in power-down, against the available input power at ANT
   (28 GHz, 50 ohm source). From ``make ratings`` (commit 3438a9c, 2026-12-23), extracted core.

S-parameter files
-----------------

``make touchstone`` writes one three-port Touchstone file a state and corner into
build/touchstone/, named rfsw_STATE_CORNER.s3p (for example rfsw_tx_tt_1p20V_27C.s3p). Port 1
is ANT, port 2 TX and port 3 RX, all at 50 ohm, from 20 to 40 GHz in 125 MHz steps, in real and
imaginary parts. Each file is the whole switch of rfsw_rf, with the extracted core, the lumped
coils and the lead loads, and it names its corner and run in its header. scripts/touchstone.py
converts the sparam runs with scikit-rf and reads each file back to check its ports and values.
The files are build products and are not kept in the repository.

Model for chip simulation
-------------------------

model/rfsw_model.sv is a real-number SystemVerilog model of the whole macro for chip-level
simulation (compiled with Icarus 13, ``iverilog -g2012``, together with rtl/rfsw_seq.sv and the
kit's sg13g2_stdcell Verilog). It contains the sequencer's RTL, so its control pins behave as
the macro's. The RF ports carry the magnitude of the 28 GHz tone as a real number.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Type
     - Meaning
   * - clk, rst_n, pd, sel_tx
     - logic in
     - as the macro's pins
   * - idle
     - logic out
     - as the macro's pin
   * - g_tx, c_tx, g_rx, c_rx
     - logic out
     - the sequencer's four bias lines
   * - ant
     - real in
     - peak voltage of the incident wave at ANT from a 50 ohm source (V)
   * - tx, rx
     - real out
     - peak voltage delivered into 50 ohm at TX and RX (V)
   * - vgc_tx, vgc_rx
     - real out
     - each arm's modelled gate-minus-channel bias (V); an arm is on while it is above 0

At every change of bias or input the model cascades the whole lumped network at 28 GHz as ABCD
matrices: the five coils with their series loss, the lead loads, the blocking capacitors, each
stack (R_on parallel C_on when on, C_eq parallel G_p when off) with L_IE across it, the shunts at
each node, and the other arm as a branch at the ANT junction. Each arm's channel follows its
line with one time constant and its gate-minus-channel voltage with another, and the on stack's
conductance follows the overdrive above a threshold. The stacks' admittances move with the
square of the junction's swing, which gives the model its compression and IIP3. Its defaults are
the typical corner's. The model bench (tb/model.py) takes every element from simulations of the
extracted core at the corner in hand, runs the model in Icarus and compares it with the
transistors' 28 GHz insertion loss; nothing in it is fitted to the top's S21.

The model is a small-signal phasor model at one frequency, so it carries no phase and no
harmonics, and its elements hold for 28 GHz only. The model's IIP3 comes from AM-AM alone and
reads higher than a two-tone run of the transistors, so it is not a figure of the macro. It
wakes 6 to 9% sooner than the transistors (26.8 against 28.8 ns at tt_1p20V_27C, 35.8 against
39.2 ns at ss_1p08V_m40C), because the floated bodies, which sit up to 0.2 V below their
channels for some 10 ns after a turn-on, are not in its two time constants. The RX arm's swing terms and
time constants are taken from the TX arm, its mirror image, and power-down is not
characterised on its own.

Absolute maximum ratings
------------------------

The kit limits every terminal pair of an sg13_lv MOS (gate-drain, gate-source, drain-source,
gate-body, drain-body and source-body) to 1.6 V. The input-power ratings are the highest
available power at ANT, at 28 GHz from a 50 ohm source with TX and RX in 50 ohm, at which every
arm device stays within that limit on every pair. They come from ``make ratings`` (tb/ratings.py
on the p1db deck and its power-down twin, in 1 dB steps and then bisected to 0.25 dB) at commit
3438a9c on 2026-12-23, extracted core, and each rating is the last level of the search that
stayed within 1.6 V.

.. list-table::
   :header-rows: 1
   :widths: 46 14 12 28

   * - Parameter
     - Rating
     - Unit
     - Worst corner
   * - Supply VDD
     - 1.6
     - V
     - the kit's MOS limit, which the off arm sees at DC between gate and channel
   * - Input power at ANT, TX state
     - 3.25
     - dBm
     - ff_1p32V_m40C
   * - Input power at ANT, power-down
     - -1.75
     - dBm
     - ff_1p32V_m40C

.. list-table:: Input-power ratings at each corner
   :header-rows: 1

   * - Corner
     - TX state (dBm)
     - Power-down (dBm)
   * - tt_1p20V_27C
     - 6.25
     - 1.25
   * - ss_1p08V_125C
     - 8.50
     - 3.75
   * - ff_1p32V_m40C
     - 3.25
     - -1.75
   * - ss_1p08V_m40C
     - 8.50
     - 3.75

In the TX state the worst device is the ANT-side device of the off RX arm, at its drain-body
junction. In power-down both arms are off, and the ANT-side device of each arm sees more at
the same input than the off arm does in the TX state (1.54 V against 1.39 V at 0 dBm at
tt_1p20V_27C), so the rating is lower. The RX state was not run. Its arms are mirror images of
the TX state's, so the TX rating is expected to hold there too. The ratings are for a source at
ANT. A transmitter drives TX and takes its output at ANT, and that case was not run.

The specification's compression row (at least 12 dBm) is met, as a lower bound, but 12 dBm is
well above both ratings. The project's own stress row, which holds every arm device to 1.6 V at
12 dBm in the TX state, stands unmet at 1.98 V (tt_1p20V_27C) to 2.08 V (ff_1p32V_m40C). It is
out of reach in this architecture after seven recorded attempts ("Off-arm device stress:
recorded attempts") and is printed as unmet on every CI run.
