Corner crossings
================

The locked corners pair slow MOS with slow passives and fast with fast. The specification's
ranges also allow crossings of them, and each block's shortest benches are run once at those
crossings, outside CI, before the corners count as closed. Slow and cold is a locked corner
(ss_1p08V_m40C) and runs in CI. The other three are:

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Crossing
     - What it is
     - How it is run
   * - ff_1p08V_125C
     - fast MOS with bcs resistors and capacitors at the low supply and the hot end
     - ff_1p32V_m40C with ``--at vdd=1.08 --at temp=125``
   * - ss_bcs_1p08V_125C
     - slow MOS with bcs (low) resistors and capacitors, 1.08 V, 125 C
     - a corner of crossings/crossings.toml
   * - ff_wcs_1p32V_m40C
     - fast MOS with wcs (high) resistors and capacitors, 1.32 V, -40 C
     - a corner of crossings/crossings.toml

``make crossings`` runs sparam, idd and wake_tx at each of them (scripts/crossings.sh, one
``signoff sim`` a bench and crossing) and prints every figure and every missed row.
crossings/crossings.toml includes signoff/tinyrfswitch.toml and adds the two corners, so the
crossings never run in CI. idd runs at the crossing's own temperature, so the power-down figure
at ff_wcs_1p32V_m40C is a cold one.

The insertion-loss case at ss_bcs_1p08V_125C, the worst of all corners and crossings, is kept
as a row: il_ant_tx and il_ant_rx of signoff/rfsw_core.toml run at that corner on the extracted
core in CI.

Runs
----

First circuit, schematic (commit 962dcce, 2026-12-23, sparam only). The crossing ss_bcs
missed the insertion-loss limit, which started the loss repair described in "Insertion loss
at the crossings" in the design notes.

.. list-table::
   :header-rows: 1

   * - Crossing
     - IL (dB)
     - Isolation (dB)
     - RL (dB)
   * - ff_1p08V_125C
     - 2.874
     - 30.2
     - 13.6
   * - ss_bcs_1p08V_125C
     - 3.046, over the 3.0 dB limit
     - 30.4
     - 13.0
   * - ff_wcs_1p32V_m40C
     - 1.997
     - 28.8
     - 15.1

After the loss repair, schematic with 12 x 14 um wells (commit 6c9c44b, ``make crossings``,
2026-12-23, wake benches run to 105 ns):

.. list-table::
   :header-rows: 1

   * - Crossing
     - IL (dB)
     - Isolation (dB)
     - RL (dB)
     - Idd active / power-down (uA)
     - wake_tx (ns)
   * - ff_1p08V_125C
     - 2.525
     - 30.3
     - 14.7
     - 0.660 / 0.603
     - 26.9
   * - ss_bcs_1p08V_125C
     - 2.682
     - 30.5
     - 13.9
     - 0.024 / 0.022
     - 29.4
   * - ff_wcs_1p32V_m40C
     - 1.805
     - 29.0
     - 17.0
     - 0.057 / 0.0095
     - 33.7

Drawn core, extracted, with 0.6 pF blocking capacitors and the coils retuned (commit
2b75a2b, ``make crossings``, 2026-12-23, wake benches run to 125 ns):

.. list-table::
   :header-rows: 1

   * - Crossing
     - IL (dB)
     - Isolation (dB)
     - RL (dB)
     - Idd active / power-down (uA)
     - wake_tx (ns)
   * - ff_1p08V_125C
     - 2.801
     - 28.0
     - 12.1
     - 0.660 / 0.602
     - 24.4
   * - ss_bcs_1p08V_125C
     - 2.958
     - 28.2
     - 11.6
     - 0.024 / 0.021
     - 26.3
   * - ff_wcs_1p32V_m40C
     - 2.051
     - 26.7
     - 13.3
     - 0.057 / 0.0095
     - 31.7

Every row holds at every crossing on the extracted core. The insertion loss at
ss_bcs_1p08V_125C is 42 mdB inside the 3.0 dB limit and misses the 2.9 dB design target; it
is the figure to watch in any later change of the core. No block stopped working at a
crossing.
