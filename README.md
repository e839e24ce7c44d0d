# tinyrfswitch

tinyrfswitch is a Ka-band (27.5 to 30 GHz) transmit/receive antenna switch for phased-array
beamforming transceivers, delivered as a hard macro on IHP SG13G2 with sg13_lv MOS at 1.08 to
1.32 V and -40 to 125 C. It connects ANT to TX or to RX, and it has an all-off power-down state
for idle TDD slots. Each arm is a cross-biased series switch with floated gate and body (Park et
al., "25-34 GHz Single-Pole, Double-Throw CMOS Switches for a Ka-Band Phased-Array Transceiver",
section 2): the gate and the channel of an arm swap between VDD and 0 V, giving about plus or
minus VDD of gate drive with no negative supply. An isolation-enhancement inductor sits across
each arm and matching inductors at the ports tune out the core's capacitance. A small
break-before-make sequencer in standard cells drives the four bias lines.

## Block diagram

```
            L_ANT 220 pH            ant_j
 ANT o-----[ind_q]------------+------------------------+
                              |                        |
                 +------------+-----------+ +----------+-------------+
                 | rfsw_arm (TX)          | | rfsw_arm (RX)          |
                 | C_B - 3 x nmos - C_B   | | C_B - 3 x nmos - C_B   |
                 | L_IE 5 nH across stack | | L_IE 5 nH across stack |
                 +------------+-----------+ +----------+-------------+
                              |                        |
 TX  o-----[ind_q]------------+   RX o-----[ind_q]-----+
            L_TX 215 pH                   L_RX 215 pH

 clk rst_n pd sel_tx --> rfsw_seq (sg13g2_stdcell) --> 4 x buf_4 --> g_tx c_tx g_rx c_rx; idle
```

| Block | File | What it holds |
|---|---|---|
| rfsw_arm | spice/rfsw_arm.spice | two 1 pF cap_cmim, three 100 um sg13_lv_nmos in series, each in its own isolbox with its own body and n-well resistors; 10 kohm rhigh on each gate, 6.8 kohm rppd on each channel node |
| rfsw_core | spice/rfsw_core.spice | the two arms, mirrored about the ANT junction; the block that will be drawn |
| ind_q | spice/ind_q.spice | the lumped inductor, Q = 13.7 at 28 GHz |
| rfsw_rf | spice/rfsw_rf.spice | rfsw_core, five ind_q and estimated wire loads, controls as ports |
| rfsw_seq | rtl/rfsw_seq.sv | break-before-make and power-down sequencer, synthesised to build/rfsw_seq.spice |
| rfsw_top | spice/rfsw_top.spice | rfsw_rf and the sequencer's gate netlist |

Control table (an arm is on when its gate is above its channel):

| State | g_tx | c_tx | g_rx | c_rx |
|---|---|---|---|---|
| TX | 1 | 0 | 0 | 1 |
| RX | 0 | 1 | 1 | 0 |
| power-down, reset | 0 | 1 | 0 | 1 |

The sequencer turns an arm on only after the other has been off for one full clock period
(N_DEAD = 1 at 100 MHz), so a change of arm takes two clock edges and a wake from power-down one.
rst_n turns both arms off at once and restarts the dead-time count. `idle` rises in power-down
once the dead time has run; the clock may stop only while idle is high and must run again one
period before pd falls.

## Results

Every figure below is from the schematic (rfsw_core as hand-written SPICE with estimated wire
loads, the sequencer as the kit's transistor netlists of its cells), made by `make check`
(`signoff run signoff/tinyrfswitch.toml`) on 2026-12-23 in a clean clone of commit eb591d5. An
earlier clean run of c729d76, on the same circuits, gave the same figures. Nothing is drawn or
extracted yet, so no figure comes from an extracted core, and the model is not built. "Worst"
is the worst of the four corners.

| Row | Limit | tt_1p20V_27C | Worst, at corner | Design target at tt |
|---|---|---|---|---|
| Insertion loss ANT-TX, 27.5-30 GHz | <= 3.0 dB | 2.36 dB | 2.85 dB, ss_1p08V_125C | <= 2.0 dB: missed |
| Insertion loss ANT-RX, 27.5-30 GHz | <= 3.0 dB | 2.36 dB | 2.85 dB, ss_1p08V_125C | <= 2.0 dB: missed |
| TX-RX isolation, either state, band | >= 18 dB | 29.2 dB | 29.1 dB, ff_1p32V_m40C | |
| Isolation at 28 GHz (stretch) | >= 25 dB | 29.5 dB | 29.4 dB, ff_1p32V_m40C | >= 28 dB: met |
| Return loss, ANT and selected port | >= 10 dB | 13.6 dB | 13.0 dB, ss_1p08V_125C | >= 13 dB: met |
| Input P1dB, ANT-TX, 28 GHz | >= 12 dBm | >= 15 dBm (lower bound) | >= 15 dBm (lower bound), ss corners | >= 15 dBm: met as a bound |
| Device stress at 12 dBm (own row) | <= 1.6 V | 2.08 V | 2.18 V, ff_1p32V_m40C | <= 1.5 V: missed, open |
| Wake-up into TX | <= 50 ns | 25.2 ns | 32.6 ns, ss_1p08V_m40C | <= 36 ns: met |
| Wake-up into RX | <= 50 ns | 25.2 ns | 32.5 ns, ss_1p08V_m40C | <= 36 ns: met |
| Frame mode errors | 0 | 0 | 0, every corner | |
| Both-arms-on margin | >= 0 mV | 803 mV | 617 mV, ss_1p08V_125C | >= 300 mV: met |
| Both-arms-on margin, 10 mismatch samples at tt | >= 0 mV | 800 to 803 mV | 800 mV, sample 6 | >= 300 mV: met |
| Static current, active, clock stopped | <= 2 uA (tt) | 0.015 uA | | <= 1 uA: met |
| Static current, power-down, 125 C | <= 5 uA | 0.13 uA | 0.72 uA, ff_1p32V_m40C | <= 2.5 uA: met |

The P1dB figures are lower bounds. At the highest level that ran, the gain had dropped from its
0 dBm value by 0.06 dB (ff_1p32V_m40C, 18 dBm) to 0.40 dB (ss_1p08V_125C, 15 dBm), and the next
level stopped ngspice with "timestep too small" (18 dBm at tt and the slow corners, 21 dBm at
ff_1p32V_m40C), with the off device's drain-body junction far past the kit's limit. The device stress row is open and listed in
signoff/pending; its attempts are in "Off-arm device stress: recorded attempts" under doc/.
The present arm holds 1.6 V at ff_1p32V_m40C only up to about 2.5 dBm of input.

CPU seconds of each bench at each corner (one ngspice thread each, `make cpu` on the same
circuits, commit 2c69774):

| Bench | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C | ss_1p08V_m40C | CPU target |
|---|---|---|---|---|---|
| sparam | 2.2 | 2.7 | 2.7 | 2.9 | 120 |
| p1db | 140 | 134 | 176 | 135 | 120: missed |
| wake_tx | 441 | 454 | 398 | 457 | 480 |
| wake_rx | 426 | 443 | 409 | 444 | 480 |
| frame, one sample | 192 | 173 | 173 | 171 | 180: missed at tt |
| idd (27 C and 125 C at tt, 125 C elsewhere) | 67 | 51 | 63 | 50 | 120 |

These are user plus system seconds of each `signoff sim` with six runs at a time on 8 cores, so
they include some slowing from the shared machine.

`.ci/run` took 870 s of wall time on 8 cores in that clean clone of eb591d5, against a
30-minute aim.

## Commands

`make` builds the sequencer's gate netlist from its RTL and runs the main benches at the typical
corner. `make check` is the test command: it builds from source, runs the measurement tests with
pytest and then `signoff run signoff/tinyrfswitch.toml`, whole. `make cpu` (outside CI, needs GNU
time and bc) measures the CPU seconds of every bench at every corner.

The project needs the `signoff` command (the sign-off tool on the design machine), with ngspice
45, Yosys with read_slang and the IHP SG13G2 kit under `PDK_ROOT`. Only `SIGNOFF PASS` on the last
line of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed
in signoff/pending, which holds every figure not met yet and every part not built yet.

The benches' scripts need Python 3 with numpy, scikit-rf and pytest (`.ci/run` installs them).
