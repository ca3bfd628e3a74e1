Crossings
=========

The sign-off corners pair slow devices with low supply and fast devices with high supply, and
the passives follow the transistors. The specification's ranges also allow the crossings
below, so each block's shortest bench was run once at each of them, outside CI. The
configuration crossings/upc_crossings.toml includes signoff/upc.toml and adds the six corners;
the sign-off corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and MIMs
   * - ss_cold_high_supply
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_low_supply
     - ff
     - 1.62
     - 105
     - low
   * - ss_passives_low_cold
     - ss
     - 1.62
     - -40
     - low
   * - ss_passives_low_hot
     - ss
     - 1.62
     - 105
     - low
   * - ff_passives_high_cold
     - ff
     - 1.98
     - -40
     - high
   * - ff_passives_high_hot
     - ff
     - 1.98
     - 105
     - high

Every figure below is from one run of::

   signoff sim crossings/upc_crossings.toml qvco lotoz mismatch_headroom bias rftank buf stress_rf \
       --corner ss_cold_high_supply,ff_hot_low_supply,ss_passives_low_cold,ss_passives_low_hot,ff_passives_high_cold,ff_passives_high_hot \
       --samples 0 -j 3 --out build/crossings

which is what ``make crossings`` runs (with one job a core). The combiner core is simulated
from its extracted netlist. The headroom figures come from the lighter headroom bench (CM
0.40 V, one baseband period, no mismatch at ``--samples 0``), whose rows otherwise run under
mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold_high_supply
     - ff_hot_low_supply
     - ss_passives_low_cold
     - ss_passives_low_hot
     - ff_passives_high_cold
     - ff_passives_high_hot
   * - qvco.start_ns
     - at most 100
     - 7.23
     - 7.21
     - 5.11
     - 5.12
     - 8.50
     - 15.34
   * - qvco.phase_deg
     - 85 to 95
     - 90.00
     - 89.99
     - 90.01
     - 89.99
     - 90.02
     - 90.01
   * - lotoz.spread_pct
     - at most 0.33
     - 0.118
     - 0.038
     - 0.047
     - 0.050
     - 0.122
     - 0.070
   * - lotoz.mag_ohm
     -
     - 554
     - 430
     - 579
     - 429
     - 545
     - 414
   * - mismatch_headroom.vds_margin_mv
     - at least 50
     - 101.0
     - 166.2
     - 58.9
     - 129.7
     - 97.0
     - 213.0
   * - mismatch_headroom.sink_vds_min_v
     - at least 0.15
     - 0.343
     - 0.187
     - 0.370
     - 0.255
     - 0.289
     - **0.149**
   * - mismatch_headroom.tail_vds_min_v
     - at least 0.15
     - 0.240
     - 0.155
     - 0.232
     - 0.172
     - 0.225
     - 0.156
   * - mismatch_headroom.z_spread_mv
     - at most 15
     - 8.6
     - 12.3
     - 2.1
     - 14.1
     - 5.5
     - 1.9
   * - bias.pm_deg
     - at least 45
     - 89.3
     - 90.0
     - 89.6
     - 89.9
     - 89.2
     - 90.0
   * - bias.settle_us
     - at most 5
     - 1.59
     - 2.91
     - 1.74
     - 2.10
     - 1.62
     - 4.61
   * - bias.supply_peak_ratio
     - at most 1
     - 0.9858
     - 0.9851
     - 0.9796
     - 0.9838
     - 0.9855
     - 0.9872
   * - rftank.re_y_min_ms
     - at least 0
     - 0.781
     - 0.805
     - 0.610
     - 0.758
     - 0.848
     - 1.043
   * - buf.gain
     - at least 0.45
     - 0.525
     - 0.498
     - 0.549
     - 0.522
     - 0.538
     - 0.462
   * - stress_rf.rf_switch_peak_v
     - at most 1.98
     - 1.897
     - 1.553
     - 1.552
     - 1.554
     - 1.896
     - 1.898

Every block works at every crossing, and every row holds but one. At ff with high resistors,
1.98 V and 105 C the baseband sinks keep 0.149 V of VDS against the 0.15 V of sink_headroom.
The type-A sources sit lowest at ff and 105 C, and the high resistor corner takes the last
millivolt; the split between the two has not been analysed. The case stands in the pending
list as crossing_ff_passives_high_hot_sink. Bias settling at the same crossing is 4.61 us against
5 us, the least margin of any row here.

The case that the first cut listed, ff at 1.62 V and 105 C, now holds: the Z nodes sit within
12.3 mV of V_GB and the LO tails keep 0.155 V.

Not run at the crossings: tune (three minutes a corner; the band plan is checked at the
sign-off corners), top, the sideband and RF kick benches, and the DC mismatch benches.
