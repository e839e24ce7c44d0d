Input-power ratings
===================

The input-power rating of the switch is the highest available power at ANT, at 28 GHz from a
50 ohm source with TX and RX loaded by 50 ohm, at which every arm device stays within the
kit's 1.6 V on every terminal pair (gate-drain, gate-source, drain-source, gate-body,
drain-body and source-body). It is found in the TX state and in power-down (both gates at 0 V,
every channel at VDD) at each of the four corners, on the extracted core with the lumped coils.
The datasheet gives the lowest rating of each state as its absolute maximum input power.

How it is run
-------------

``make ratings`` runs scripts/ratings.sh, which runs ``signoff sim ratings/ratings.toml ratings
--corner C --samples 0`` at each corner, two corners at a time, and prints a summary.
ratings/ratings.toml includes signoff/tinyrfswitch.toml and adds the command bench ``ratings``
(tb/ratings.py), so signoff supplies the corner's models and the extracted core and the
ratings never run in CI. The bench runs the p1db deck (tb/p1db.sp, TX state) and its
power-down twin (tb/p1db_pd.sp), which differs from it only in its comments and in the tie
cells on the four bias lines. Each level is a fixed-power transient of 40 ns, of which the last
5 ns are kept, as in the p1db bench.

The largest terminal-pair voltage of any arm device over the kept 5 ns is taken as in the p1db
bench. From 0 dBm the search steps in 1 dB, up while the stress stays within 1.6 V and down while
it does not, and then bisects the step that crosses the limit to 0.25 dB. The rating is the
highest level run that stayed within the limit, so it lies within 0.25 dB below the crossing.
The bench fails if the stress of a level changes by more than 5 mV between the first and the
last nanosecond of the kept data, if a TX-state level's gain changes by 0.02 dB or more, if
ngspice stops during the search, or if a level of the search reads less stress than a lower
one. In the TX state the bench then runs 12, 15, 18, 21 and 24 dBm for the gain curve, up to
the first level at which ngspice stops.

Run of commit 3438a9c
---------------------

``make ratings`` at commit 3438a9c on 2026-12-23, extracted core (build/extracted/rfsw_core.spice
from klayout-pex 0.11.1). It took 1,399 s of wall time and 2,464 CPU seconds (user plus system
of make and all it started), two corners at a time on the shared 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 14 24

   * - Corner
     - TX rating (dBm)
     - Stress there (V)
     - Power-down rating (dBm)
     - Stress there (V)
     - Worst pair
   * - tt_1p20V_27C
     - 6.25
     - 1.597
     - 1.25
     - 1.594
     - drain-body of the off ANT-side device
   * - ss_1p08V_125C
     - 8.50
     - 1.599
     - 3.75
     - 1.587
     - as above
   * - ff_1p32V_m40C
     - 3.25
     - 1.596
     - -1.75
     - 1.599
     - as above
   * - ss_1p08V_m40C
     - 8.50
     - 1.591
     - 3.75
     - 1.593
     - as above

The lowest ratings are at ff_1p32V_m40C: 3.25 dBm in the TX state and -1.75 dBm in power-down.
Each next level, 0.25 dB higher, was over 1.6 V. The worst pair is the drain-body junction of the
ANT-side device of an off arm in every case: the RX arm's in the TX state, and in power-down the
TX arm's, which ties with the RX arm's. At ff_1p32V_m40C the power-down state is over the limit
already at 0 dBm (1.661 V), because 1.32 V of the 1.6 V is taken by the bias before any RF
arrives.

At 12 dBm in the TX state the runs read 1.978 V (tt_1p20V_27C), 1.866 V (ss_1p08V_125C),
2.084 V (ff_1p32V_m40C) and 1.853 V (ss_1p08V_m40C), the p1db bench's vstress_v of the CI run
of commit f2d77ad at each corner. The largest stress drift of any level was 0.09 mV and the
largest gain change 0.0014 dB. ngspice stopped with "timestep too small" at 18 dBm at
tt_1p20V_27C and at both ss corners, and at 21 dBm at ff_1p32V_m40C, so the gain curve ends at
15 and 18 dBm there. These stops are the same as the p1db bench's and end only the curve.

The curves of both states are in the datasheet's "Large signal" plot (doc/rfsw_power.png, from
``make plots`` on these records).

Not run
-------

The RX state was not run. Its arms are mirror images of the TX state's, so its rating is
expected to equal the TX state's. A source at TX feeding ANT, which is how a transmitter uses
the switch, was not run either.
