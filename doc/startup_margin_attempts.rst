Both-arms-on margin through start-up: recorded attempts
=======================================================

The variant's startup_margin and startup_margin_slow rows hold the least over a supply ramp (1 us
and 10 us) of the larger of the two arms' (channel - gate), at least 0 mV. nvg and nvg_slow print
it as margin_mv. The plan (the dual-supply architecture, "Never both on") expects both gates to
start at 0 V, a margin of exactly 0, and to move down with vnn. Six attempts have not brought
the figure to 0 mV; the rows stay in signoff/pending and are printed as unmet with their figures
on every run.

Why the row is out of reach in this circuit
-------------------------------------------

The channels sit on VSS through their 6.8 kohm bias resistors, so the margin needs both gate
lines at or below VSS at every instant of the ramp. A gate line is pulled down only to vnn, by
the driver's N1, and vnn is pulled below VSS only by the pump. Neither works while VDD is under
about a threshold: the pump's oscillator and switches and N1's gate drive all need about 0.4 to
0.7 V of VDD (0.5 us of a 1 us ramp). Over that time every capacitance from a node that rises
with VDD into vnn or into a gate line lifts it above VSS, and nothing can pull it back: the
charge stays until the pump runs. The largest such charges are found and removed (attempts 2
and 4); what remains is each driver's cascode divider capacitor from vcas into vnn (about 0.23 uA
per driver during a 1 us ramp, found with a 0 V source in each driver's vnn lead) and the junctions
and gates of the devices whose body is vnn. Every gate-voltage figure above VSS is a few tens
of millivolts, far under any device's threshold, but the row counts from 0 mV.

A margin of at least 0 mV through the whole ramp would need vnn held at or under VSS by a
device that conducts from the first millivolts of VDD, or a negative level before the pump
runs; neither is in the plan. A clamp of vnn to VSS whose gate must be driven to vnn to release
it was considered and not drawn: it can't turn on before VDD passes a threshold either, and its
gate driver needs the level shifter of rfsw_gdrv.

Attempts
--------

Figures from the 1 us ramp at tt_1p20V_27C. "Ramp deck" is the nvg bench's deck cut to its first
1.3 us, run alone with ngspice on the extracted core (development runs, not committed); "nvg" is
``signoff sim signoff/rfsw_dsb.toml nvg --corner tt_1p20V_27C --samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Change
     - margin_mv
     - vnn's peak (mV)
     - Outcome
   * - Third round's circuit (clean-clone CI run of 9ee4125, nvg)
     - -90.9
     - +58 (ramp deck)
     - the reference
   * - 1. The reservoir's isolbox n-well on VSS, not VDD (second round, W6; other changes came
       between the two figures)
     - -108.6 in the first cut's run
     - +200 to +600 before, +58 in the third round
     - kept
   * - 2. The driver's vhl capacitor (2 pF) on VSS, not vnn (ramp deck)
     - -81.4
     - +25
     - kept
   * - 3. As 2, and N2's p-well in an n-well on vgon, not VDD (nvg)
     - -23.5
     - +24
     - kept
   * - 4. As 3, the pump's switch well and the detector's sense wells on VSS (ramp deck)
     - -23.5
     - +24
     - no effect, not kept
   * - 5. As 3, the drivers' vcas divider capacitors halved (ramp deck)
     - -22.5
     - +13
     - the off gate still 18 mV over vnn at 0.6 to 0.7 us while N1 is off; not kept (the
       capacitors hold vcas against the cascodes' kicks)
   * - 6. As 3, 60 fF from VDD to N1's gate, so that N1 holds the off gate at vnn from early
       in the ramp (ramp deck)
     - -22.0
     - +26
     - kept: the off gate follows vnn, and vnn's own rise is the limit. In the frame's 10 ns
       ramp (vnn already at -0.58 V) it keeps both gates under their channels from 10 ps on.
       Its cost: about 0.05 pC more into vnn at each arm change (gdrv at tt: 0.17 against
       0.12 pC as the gate rises), so that after the frame's run of arm changes vnn peaked at
       -0.336 V at ss_1p08V_125C, over the -0.35 V that the state table asks (one mode error,
       whole run of commit 02c9563); that trade is open
