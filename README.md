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
            L_ANT 230 pH            ant_j
 ANT o-----[ind_q]------------+------------------------+
                              |                        |
                 +------------+-----------+ +----------+-------------+
                 | rfsw_arm (TX)          | | rfsw_arm (RX)          |
                 | C_B - 3 x nmos - C_B   | | C_B - 3 x nmos - C_B   |
                 | L_IE 3.1 nH across     | | L_IE 3.1 nH across     |
                 +------------+-----------+ +----------+-------------+
                              |                        |
 TX  o-----[ind_q]------------+   RX o-----[ind_q]-----+
            L_TX 233 pH                   L_RX 233 pH

 clk rst_n pd sel_tx --> rfsw_seq (sg13g2_stdcell) --> 4 x buf_4 --> g_tx c_tx g_rx c_rx; idle
```

| Block | File | What it holds |
|---|---|---|
| rfsw_arm | spice/rfsw_arm.spice | two 0.6 pF cap_cmim, three 100 um sg13_lv_nmos in series, each in its own 8.28 x 14.31 um isolbox with its own body and n-well resistors (38 kohm rhigh); 27 kohm rhigh on each gate, 6.8 kohm rppd on each channel node, all at 0.5 um width |
| rfsw_core | spice/rfsw_core.spice, layout/rfsw_core.py | the two arms, mirrored about the ANT junction; the drawn block |
| ind_q | spice/ind_q.spice | the lumped inductor, Q = 13.7 at 28 GHz |
| rfsw_rf | spice/rfsw_rf.spice | rfsw_core, five ind_q and the estimated loads of the leads from the core's pins to the coils (5 fF each), controls as ports |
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

## Layout

`make layout` draws the core with the kit's PCells, placed one at a time by a klayout.db script
(layout/rfsw_core.py), into build/layout/rfsw_core.gds. The core is 219.0 x 28.4 um
(6,220 um2). One arm is drawn once and placed twice, mirrored about the ANT junction at x = 0.
From the centre outward each arm holds C_BA, the three transistors in their isolboxes with their
resistors beside them, and C_BB. The drain and source busses of each transistor run on Metal2 to
Metal4 over opposite ends of its fingers, and the RF path leaves on 3 um TopMetal2 leads.

![rfsw_core as drawn](doc/rfsw_core_layout.png)

| Pin | Metal | Edge |
|---|---|---|
| ant | TopMetal2 | top, centre |
| tx, rx | TopMetal2 | right, left |
| dt, st, dr, sr | TopMetal2 | bottom, under each arm (the L_IE coils) |
| gt, ct, gr, cr | Metal3 (g), Metal4 (c) | top, over each arm |
| vss, vdd | Metal3, Metal4 | bottom |

DRC runs the kit's KLayout deck (main and extra rules, one thread, density aside) with
`make drc`. LVS runs the kit's KLayout deck with `make lvs`. The deck as installed leaves an
isolbox's n-well terminal unconnected, so `make lvs` runs a copy of it, made in build/ at run
time, that ties the n-well ring to that terminal (layout/lvs_deck.py). The `signoff` command's
own LVS can't read an isolbox at all, so its lvs item of signoff/rfsw_core.toml stands open in
signoff/pending as a tool row, and the project's two comparisons stand in.

`make extract` extracts capacitance only, with klayout-pex 0.11.1 (its 2.5D engine, coupled
capacitances, one thread), installed by the Makefile into a Python 3.12 environment in
build/kpex-venv. scripts/extracted_netlist.py turns its netlist into build/extracted/rfsw_core.spice,
with each transistor's fingers merged back into one device and the schematic's names on the
inner nets, and refuses a layout whose circuit differs from the schematic (KLayout's netlist
comparer). It finds 245.9 fF of wiring. Every inductor stays the lumped model in rfsw_rf, so
the extracted and schematic views share the same coils and the same lead loads.

## Results

Every figure below comes from `make check` (`signoff run` on signoff/rfsw_core.toml and
signoff/tinyrfswitch.toml) run by `.ci/run` on 2026-12-23 in a clean clone of commit 90f8546.
In every bench rfsw_core is the extracted core; the sequencer and the kit cells are their
transistor netlists. `signoff` labels the rows of signoff/tinyrfswitch.toml "on the schematic"
because the kit cells and the sequencer have no layout, though the core in them is the extracted
one (the same sparam run with `--schematic` gives 2.00 dB of insertion loss at tt, not 2.37 dB).
The model is not built yet. "Worst" is the worst of the four corners.

| Row | Limit | tt_1p20V_27C | Worst, at corner | Design target |
|---|---|---|---|---|
| Insertion loss ANT-TX and ANT-RX, 27.5-30 GHz | <= 3.0 dB | 2.37 dB | 2.83 dB, ss_1p08V_125C | <= 2.3 dB at tt: missed; <= 2.9 dB worst: met at the corners |
| Insertion loss at the crossing ss_bcs_1p08V_125C (own row) | <= 3.0 dB | | 2.96 dB | <= 2.9 dB: missed |
| TX-RX isolation, either state, band | >= 18 dB | 27.1 dB | 27.0 dB, ff_1p32V_m40C | |
| Isolation at 28 GHz (stretch) | >= 25 dB | 27.6 dB | 27.5 dB, ff_1p32V_m40C | >= 25 dB at every corner: met |
| Return loss, ANT and selected port | >= 10 dB | 12.2 dB | 11.7 dB, ss_1p08V_125C | >= 12 dB: missed at ss_1p08V_125C |
| Input P1dB, ANT-TX, 28 GHz | >= 12 dBm | >= 15 dBm (lower bound) | >= 15 dBm (lower bound), tt and the ss corners | >= 15 dBm: met as a bound |
| Device stress at 12 dBm (own row, out of reach) | <= 1.6 V | 1.98 V | 2.08 V, ff_1p32V_m40C | unmet, recorded |
| Wake-up into TX | <= 50 ns | 28.8 ns | 39.2 ns, ss_1p08V_m40C | <= 36 ns: missed |
| Wake-up into RX | <= 50 ns | 28.8 ns | 39.2 ns, ss_1p08V_m40C | <= 36 ns: missed |
| Frame mode errors | 0 | 0 | 0, every corner | |
| Both-arms-on margin | >= 0 mV | 819 mV | 549 mV, ss_1p08V_m40C | >= 300 mV: met |
| Both-arms-on margin, 10 mismatch samples at tt | >= 0 mV | 792 to 815 mV | 792 mV, sample 8 | >= 300 mV: met |
| Static current, active, clock stopped | <= 2 uA (tt) | 0.015 uA | | <= 1 uA: met |
| Static current, power-down, 125 C | <= 5 uA | 0.13 uA | 0.72 uA, ff_1p32V_m40C | <= 2.5 uA: met |

The insertion-loss row at the crossing comes from signoff/rfsw_core.toml, whose own rows hold
il_ant_tx and il_ant_rx at tt (2.37 dB), ss_1p08V_125C (2.83 dB), ff_1p32V_m40C (2.16 dB) and
ss_bcs_1p08V_125C (2.96 dB). That configuration also passes the kit's DRC and the planted
layout fault; its lvs item is open (see Layout).

Extracted core beside the schematic, sparam (`make views`, scripts/sparam_views.sh, commit
2b75a2b, the same circuits), with the same coils and lead loads on both sides:

| Corner or crossing | IL ext / sch (dB) | Isolation ext / sch (dB) | RL ext / sch (dB) |
|---|---|---|---|
| tt_1p20V_27C | 2.37 / 2.00 | 27.1 / 23.3 | 12.2 / 15.2 |
| ss_1p08V_125C | 2.83 / 2.46 | 27.9 / 23.9 | 11.7 / 13.6 |
| ff_1p32V_m40C | 2.16 / 1.85 | 27.0 / 23.2 | 13.1 / 15.6 |
| ss_1p08V_m40C | 2.46 / 2.11 | 27.5 / 23.6 | 12.3 / 14.3 |
| ff_1p08V_125C | 2.80 / 2.44 | 28.0 / 24.0 | 12.1 / 14.2 |
| ss_bcs_1p08V_125C | 2.96 / 2.56 | 28.2 / 24.1 | 11.6 / 14.0 |
| ff_wcs_1p32V_m40C | 2.05 / 1.78 | 26.7 / 23.0 | 13.3 / 14.8 |

The coils were tuned on the extracted core. L_IE now resonates the off stack together with the
drawn core's couplings across each device, which the schematic lacks, so the schematic reads less
isolation than the drawn core. The crossings, with idd and wake_tx there too, are recorded in
"Corner crossings" under doc/.

The P1dB figures are lower bounds: the search stops where ngspice stops with "timestep too
small" at the next level, with the off device's drain-body junction far past the kit's limit.
The device stress row is out of reach in this architecture after seven recorded attempts ("Off-arm
device stress: recorded attempts" under doc/), and stays printed as unmet with its figure.

CPU seconds of each bench at each corner, on the extracted core (`make cpu`, one `signoff sim`
a bench and corner with one ngspice thread, six at a time on 8 cores, commit 90f8546 with the
same circuits and benches), against the budget for each bench:

| Bench | tt_1p20V_27C | ss_1p08V_125C | ff_1p32V_m40C | ss_1p08V_m40C | Budget |
|---|---|---|---|---|---|
| sparam | 2.8 | 2.8 | 2.6 | 2.7 | 120 |
| p1db | 105 | 109 | 151 | 112 | 120: missed at ff_1p32V_m40C |
| wake_tx | 259 | 260 | 257 | 262 | 480 |
| wake_rx | 264 | 256 | 270 | 279 | 480 |
| frame, one sample | 171 | 163 | 173 | 164 | 180 |
| idd, one run at the corner's temperature | 45 | 42 | 45 | 44 | 120 |

These are user plus system seconds, so they include some slowing from the shared machine. The
wake benches run a 28 GHz tone with free steps from 4 ns before the wake edge to 80 ns after it,
and steps of up to 20 ps before that.

`.ci/run` took 753 s of wall time on 8 cores in the clean clone of 90f8546, against the
1,800 s aim.

## Commands

`make` builds the sequencer's gate netlist from its RTL, draws and extracts the core, and runs
the main benches at the typical corner side by side (no mismatch samples). It prints every
figure and the rows missed, and fails only where a bench printed no figures. `make check` is the
test command: it builds from source, runs the measurement tests with pytest and then
`signoff run` on every configuration in signoff/, each whole. Both install the Python packages
they use (requirements.txt) and the extractor's environment first.

Outside CI: `make crossings` runs sparam, idd and wake_tx at the crossings of the
specification's ranges; `make views` prints sparam on the extracted core beside the schematic
at every corner and crossing; `make cpu` measures the CPU seconds of every bench at every corner
(it installs GNU time and bc if they are missing); `make drc`, `make lvs` and `make layout-plot`
check and draw the core.

The project needs the `signoff` command (the sign-off tool on the design machine), with ngspice
45, Yosys with read_slang, KLayout with its Python module, Python 3.11 for the benches' scripts,
Python 3.12 for klayout-pex, and the IHP SG13G2 kit under `PDK_ROOT`. Only `SIGNOFF PASS` on the
last line of `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is
listed in signoff/pending, which holds every figure not met yet and every part not built yet.
