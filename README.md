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
             L_ANT 220 pH           ant_j
  ANT o-----[ind_q]-----------+-----------------------+
                              |                       |
                   +----------+---------+  +----------+---------+
                   | rfsw_arm (TX)      |  | rfsw_arm (RX)      |
                   | C_B - 3 x nmos - C_B  | C_B - 3 x nmos - C_B
                   |   L_IE 5 nH across |  |   L_IE 5 nH across |
                   +----------+---------+  +----------+---------+
                              |                       |
  TX  o-----[ind_q]-----------+     RX o--[ind_q]-----+
             L_TX 215 pH                 L_RX 215 pH

  clk rst_n pd sel_tx --> rfsw_seq (sg13g2_stdcell) --buf_4--> g_tx c_tx g_rx c_rx ; idle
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

RESULTS_TABLE

## Commands

`make` builds the sequencer's gate netlist from its RTL and runs the main benches at the typical
corner. `make check` is the test command: it builds from source, runs the measurement tests with
pytest and then `signoff run signoff/tinyrfswitch.toml`, whole.

The project needs the `signoff` command (the sign-off tool on the design machine), with ngspice
45, Yosys with read_slang and the IHP SG13G2 kit under `PDK_ROOT`. Only `SIGNOFF PASS` on the last
line of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is listed
in signoff/pending, which holds every figure not met yet and every part not built yet.

The benches' scripts need Python 3 with numpy, scikit-rf and pytest (`.ci/run` installs them).
