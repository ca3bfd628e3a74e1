Design review
=============

Before circuit work the plan was read against the specification and the kit's model files,
and concrete cases were worked through it at the worst corner. The findings R1 to R11 were
taken into the plan. A second reading of the plan and the specification gave the cases S1
to S3. S1 and S3 were run on the circuits (bias and headroom benches), and S2 on the
behavioural model.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - USB power at ss_hot falls 8 to 12 dB below tt (type-B K at hot, RF inductor loss,
       a fixed RF tank detuned to about 1.81 GHz, buffer loss), so -16 dBm at tt misses
       -22 dBm.
     - The RF tank has a switched MIM bank on the band code, ratioed to the QVCO bank. LO
       tails and buffer sinks take the constant-gm current. Type-B current 0.45 mA. Target
       -12 dBm at tt.
     - Row usb_power (top.usb_dbm) at every corner. The rftank bench prints the tank peak
       and \|Z\| at 1.90 GHz for every band code.
   * - R2
     - serious
     - At ff_cold the inductor's parallel loss falls as 1/f² while the Q-enhancement
       conductance stays flat, so Re(Y) of the RF tank goes negative above 2.3 GHz.
     - The Q-enhancement pair is sized at ff_cold and 2.5 GHz to cancel at most 80% of the
       loss there. Its gain is not counted on for R1.
     - Row rf_tank (rftank.re_y_min_ms, 1.5 to 2.5 GHz, every band, every corner). Own row
       rf_kick_decay: a 1 mV kick on the tank with the QVCO off must decay. Both run on the
       extracted core.
   * - R3
     - serious
     - With no type-A current (IBIAS missing or late, or VB1 = 0 at start) every Z node
       sits at VDD and the type-B devices draw tens of mA.
     - A start-up current from a res_high_po keeps V_GB, the OTA tail, a floor on VSNK
       and the VB1 diode alive without IBIAS. VB1 never comes from the loop's own current.
     - bias bench on the whole IP: IBIAS absent, IBIAS 10 us after VDD, VB1 = 0 at start.
       Own row bias_supply_peak (peak over normal supply current at most 1.0), row
       bias_start.
   * - R4
     - serious
     - Type-A sources tied to the input common mode leave no VDS at the lowest V_GB with
       CM 0.40 V, which compresses Z and raises LO-3BB.
     - VB1 is referenced to V_GB, placing every type-A source about Vov_A + 0.2 V below
       it. The baseband sinks absorb (CM - V_S)/R_in for CM 0.30 to 0.40 V.
     - headroom bench over CM 0.30, 0.35, 0.40 V at -40, 27 and 105 C: own rows
       type_a_headroom (least VDS - VDSAT of the 16 type-A devices, at least 50 mV),
       sink_headroom and lo_tail_headroom (at least 0.15 V), z_node_bias (every Z node
       within 15 mV of V_GB). Row im3 at every corner.
   * - R5
     - serious
     - Small baseband sinks with about 1 mA each give 6 to 12 mV of input offset, so the
       worst LO leakage of 30 samples is -13 to -23 dBc.
     - Long-channel sinks of at least 800 um², R_in of at least 100 um², R_X about
       300 um², a ≈ 100 mV. No LO node is shared between combiners of opposite outputs.
     - Rows dc_offset_mismatch and core_lo_leak_offset_mismatch (dcmm_lo, 30 samples); see
       D2. Row model_lo_leak (model_mc, 30 samples).
   * - R6
     - serious
     - The Z node pole is near 0.9 GHz, not 1.3 GHz, so the LO at Z is 7 dB below the
       estimate, and 1 fF of I/Q asymmetry costs 0.9% amplitude.
     - LO tails sized for b at 1.89 GHz through the real Z impedance. Extracted Z
       capacitances must match within 0.5 fF.
     - lotoz bench (LO node to Z node at 1.89 GHz, magnitude and phase, every corner) on the
       extracted core; row z_cap_i_q of the core's own configuration (extracted Z wiring, I
       against Q within 0.5 fF); row image on the extracted core.
   * - R7
     - moderate
     - The 1/8-scale replica Z node is a second pole at 30 to 90 MHz, so a loop crossing
       near 240 MHz has 15 to 20 degrees of margin.
     - Crossover at or below 1 MHz from a MIM on VSNK. VB1 stays outside the loop.
     - Row bias_loop (bias.pm_deg, loop break in AC, every corner), row bias_start.
   * - R8
     - moderate
     - With the varactor gate on the tank, V(c0,c1) peaks near 2.4 V at ff_cold and
       1.98 V, beyond the model's 2.07 V, and the kit's model does not warn.
     - Varactor gates AC-coupled by MIM and biased near VDD/2 through res_high_po. The
       band plan is checked in the highest-capacitance band at ff_cold.
     - tune bench: own row varactor_stress (peak \|V(c0,c1)\| at most 2.07 V) and row
       tuning (tune.cover_mhz) at every corner.
   * - R9
     - moderate
     - A whole run with 16 QVCO start-ups a corner needs about 210 CPU minutes.
     - tune runs start from a kicked tank and count about 10 ns, only in the bands that
       matter. Faults aim at short benches. Benches save only probed nodes.
     - The measured time of the whole CI run is kept in the README.
   * - R10
     - minor
     - The reference paper's own pin list pairs BQ with LO-I and gives the lower sideband.
     - The plan has its own pin table for the eight combiners.
     - Rows function_tt and function (top.usb_lead_db). The sideband bench drives bbin,
       core and LO driver with quadrature baseband and LO: own rows sideband_wiring (USB
       leads by at least 20 dB) and sideband_reversed (with the LO sequence reversed the
       image leads by at least 20 dB). The measurement tests show that a swapped LO edge
       turns the USB into the image.
   * - R11
     - minor
     - K_B = I/Vov² and a follower gain of 0.5 make the gain chain about 1.5 dB
       optimistic.
     - Coefficients h3, h4, g1 fitted from a DC sweep of the core, and the buffer's own
       gain into 100 ohm.
     - The combiner page with the coredc bench at tt. Row model_agreement (the model's USB
       power against the transistors' at every corner).
   * - S1
     - serious
     - VDD up, IBIAS absent or late: the VB1 diode takes its current from the IBIAS
       mirror only, so VB1 sits near its source reference, the type-A devices are off,
       every Z node rises to VDD and the type-B devices take tens of mA.
     - The VB1 diode is fed from the start-up current as well as the IBIAS path.
     - bias bench on the whole IP, own row bias_supply_peak (see R3).
   * - S2
     - serious
     - A model fitted to the whole-circuit USB power in the bench that judges it would
       absorb a factor of 2 in h3 or the tank gain, so model_agreement would pass
       whatever the model.
     - The model takes each parameter from its own block bench at the same corner. The
       whole-circuit output is used only for the comparison, never for a fit.
     - The model's parameters come from coredc, the IP at rest with its QVCO running, rftank
       and buf, run inside the top bench at its corner (Behavioural model page). Row
       model_agreement compares, and the top bench's output feeds no parameter.
   * - S3
     - serious
     - VB1 from a diode at a fixed IBIAS current does not follow R_X. At ff, 1.98 V and
       105 C the type-A current is about 1.46 times typical, the real VGS exceeds the
       diode's by about 35 mV and the type-A sources fall below the 0.15 V that the
       baseband sinks need. No sign-off corner covers ff hot.
     - The first cut fed the VB1 diode a copy of (VDD - V_GB)/R_X. The second cut feeds the
       VB1 stack from the constant-gm reference instead (see Changes to the plan), and at ff,
       1.98 V and 105 C the sinks keep 0.164 V.
     - headroom bench run at -40, 27 and 105 C at every corner (own rows type_a_headroom,
       sink_headroom, lo_tail_headroom, z_node_bias), which includes ff at 1.98 V and
       105 C.

Review of the first cut
-----------------------

The first cut was read device by device and run again, and its whole-circuit runs were measured
a second time by demodulating with the QVCO's own phase. The findings D1 to D8 were fixed in the
second cut. "Pending" means the item stands in the pending list with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - USB power at ss_hot was -21.94 dBm, 0.06 dB above the limit, on a Z node of about
       140 fF where every added fF costs output power. Drawing the core adds wiring there.
     - One Z-node capacitance budget with D2 (combiner page, Z-node capacitance budget): R_X in one precision-width
       leg (15 fF of end capacitance instead of 58 fF for the 600 um2 that matching alone would
       ask), regular-VT type-A devices that match better at the first cut's drain area, LO
       tails from 28 to 36 units, a 10 nH RF inductor with the RF tank centred above the LO,
       and the core's Z wiring drawn down to 15.3 fF.
     - Row usb_power on the extracted core at every corner; the Z-node wiring printed by
       core_zcap against the budget. On the extracted core USB power at ss_hot is
       -19.8 dBm (aim -21); on the schematic before drawing it was -19.5 dBm (aim -20.5).
   * - D2
     - serious
     - LO leakage under mismatch: about 3.1 mV a channel, even odds of missing -25 dBc.
     - Type-A baseband devices nfet_01v8 at 10 um2 (1.06 mV), R_X at 207 um2 with the kit's
       2.06 %·um (0.14%), LO pairs at 2.7 um2 on 36-unit tails, type-B kept at 9.2 um2 because
       its gate is half of the Z-node capacitance.
     - Rows dc_offset_mismatch and core_lo_leak_offset_mismatch (dcmm_lo, 30 samples), met at
       6.9 and 8.1 mV. The offset a channel is 2.33 mV (I) and 2.82 mV (Q) sigma against
       the 2.2 mV aimed for: pending as lo_leak_offset_budget.
   * - D3
     - serious
     - An off QVCO band switch held its plates at VDD with its gate at 0 V, and the tank swing
       put 2.3 to 2.5 V across its oxide.
     - The band inverters switch between VDD/10 and VDD/2 taps of the varactor bias divider,
       so an off switch sits at mid-supply. The RF bank switch plates go to a twentieth of
       their band bit, which keeps an on switch's gate-to-plate peak under VDD.
     - Own rows band_switch_stress (tune) and rf_band_switch_stress (stress_rf), at most
       1.98 V at every corner. The qvco bench prints the peak VDS, VGS and VGD of the cross
       pairs, coupling pairs, LO pairs and buffer followers; at ff_cold the largest is
       1.424 V.
   * - D4
     - moderate
     - The Z nodes followed a 1/8 replica of minimum-size parts, about 9 mV sigma of common Z
       offset against a 15 mV row.
     - Replica combiner at 1/2 scale in whole fingers of the real devices (four times the
       area or more), V_GB diode of two type-B fingers (4.0 times the area).
     - Rows type_a_headroom_mismatch and z_node_bias_mismatch (mismatch_headroom, 30
       samples): 43.4 mV at worst (3 of 30 under 50) and 37.3 mV
       (26 of 30 over 15), pending. The common offset is no longer the cause: the two
       type-A devices on one baseband node split its current (combiner page, offset budget).
   * - D5
     - moderate
     - tune, qvco and buf biased from ideal sources with stand-in loads; tune counted 5 to
       9 ns after a kick; the whole run's LO was up to 3.7 MHz off 1.89 GHz.
     - tune, qvco and buf take their biases from upc_bias fed with IBIAS and see the real core,
       bbin, RF tank and buffer; tune counts 15 cycles from 78 ns. The top bench corrects VTUNE
       from runs as long as the whole run's lead-in.
     - Rows tuning, varactor_stress, qvco_start, qvco_quadrature, buf_gain; own row lo_held
       (top.lo_error_mhz, at most 1 MHz over 40 ns slices of the window) and the printed
       drift top.lo_drift_mhz.
   * - D6
     - moderate
     - A Hann window on two baseband periods with a fixed LO read LO leakage of -46.6 dBc at
       tt where demodulating by the QVCO's phase read -77.5 dBc.
     - The top bench demodulates by the phase of both QVCO tanks, with the Q tank made
       orthogonal to the I tank first.
     - tests/test_demodulation.py: a -70 dBc LO leak under 1 MHz of drift reads within 1 dB,
       with tank imbalance, swapped tanks and garbled inputs.
   * - D7
     - minor
     - bias.supply_peak_ratio counted the normal ramp, so it could not fall below 1.
       lo_to_z_match could not fail on the schematic and admitted about 0.75 fF.
     - Each abnormal case is judged only while its fault lasts and the ratio is printed
       unrounded. Two rows hold the LO-to-Z spread to the amplitude (0.33%) and phase
       (0.062 degrees) that 0.5 fF makes at the real Z node.
     - Rows bias_supply_peak, lo_to_z_amplitude_half_ff and lo_to_z_phase_half_ff, on the
       extracted core.
   * - D8
     - serious
     - Image under mismatch: -32.4 dBc and LO leakage -27.3 dBc at worst of 8 whole-circuit
       seeds, from a 2.7 degree QVCO quadrature error and from the LO drivers and core.
     - Coupling-lag resistors at w 2.85 (head mismatch), larger varactors behind smaller
       coupling MIMs; LO-to-Z and combiner gain held by the mismatch rows below.
     - Own rows qvco_quadrature_mismatch, lo_to_z_amplitude_mismatch and
       lo_to_z_phase_mismatch (30 samples), and ``make mismatch-top`` (below). Quadrature
       is 0.64 degrees sigma (one sample of 30 at 88.495 degrees), LO-to-Z I against Q
       0.18% and 0.065 degrees sigma, combiner gain I against Q 1.35% sigma: the first
       and last are pending.

Whole circuit under mismatch
----------------------------

``make mismatch-top`` runs the whole circuit at tt for 8 fixed seeds through
mismatch/upc_mismatch_top.toml, whose rows hold the aims (image at most -36 dBc, LO leakage at
most -30 dBc). Before the fix it was run on the first cut (commit 6fcffbb, schematic, with
``signoff sim mismatch/upc_mismatch_top.toml top --corner tt -j 3``); after the fix on the
second cut with its extracted core (``make mismatch-top``).

.. list-table::
   :header-rows: 1

   * - Seed
     - Image, first cut (dBc)
     - LO leakage, first cut (dBc)
     - Quadrature, first cut (deg)
     - Image, second cut (dBc)
     - LO leakage, second cut (dBc)
     - Quadrature, second cut (deg)
   * - 1
     - -39.4
     - -27.3
     - 90.79
     - -45.3
     - -29.8
     - 90.42
   * - 2
     - -32.4
     - -38.8
     - 87.27
     - -51.9
     - -27.6
     - 90.15
   * - 3
     - -55.8
     - -33.1
     - 89.88
     - -39.5
     - -35.0
     - 90.17
   * - 4
     - -37.8
     - -31.2
     - 90.94
     - -48.3
     - -35.3
     - 89.92
   * - 5
     - -45.4
     - -38.8
     - 89.85
     - -43.1
     - -33.6
     - 89.67
   * - 6
     - -51.8
     - -31.5
     - 89.70
     - -42.7
     - -24.3
     - 89.29
   * - 7
     - -33.5
     - -51.6
     - 89.78
     - -42.2
     - -33.4
     - 90.80
   * - 8
     - -47.4
     - -28.5
     - 89.82
     - -48.2
     - -28.4
     - 89.72

The image aim is met in all 8 seeds after the fix (-39.5 dBc at worst, -32.4 before). LO
leakage is not: four seeds are above -30 dBc, the worst at -24.3 dBc (-27.3 before). The first
cut's LO leakage was read by its own bench, which mixed down with a fixed LO and has a floor
near -47 dBc; every first-cut seed is above that floor.

Review of the second cut
------------------------

The second cut was read against the specification with its drawn core, and its sign-off run
was repeated on a clean clone. E2 to E4 (output level over the corners, the open mismatch
rows, a control register and the lower sideband) stand in the pending list for the pieces of
work after this one.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - LO leakage of the transistors under mismatch reads -24.3 dBc at the worst of 8 whole
       runs, above the specification's -25 dBc, while the model met its row only because it
       read 0.5 to 3.7 dB low for the same seed.
     - A signed 6-bit baseband offset trim a channel (upc_trim), its codes found from the
       output at rest as a radio's calibration finds them. The model's gap was the tank's own
       LO fed back to the Z nodes through the type-B gate-drain capacitance and counted
       twice, the LO's second harmonic at Z and the operating-point g_m of the type-B devices
       (design notes, behavioural model).
     - Rows trim_step, trim_range, trim_monotonic (every corner) and
       trim_monotonic_mismatch on the trimdac bench; trim_lo_leak, trim_code_use,
       trim_range_margin and trim_held_over_temperature on trim_search (30 samples);
       ``make mismatch-top`` untrimmed and trimmed, with the model beside the transistors for
       each seed; fault trim_i_bit_weights_swapped. Over 30 samples at tt the LO leakage
       at rest goes from -23.6 dBc at worst to -53.3 dBc trimmed; held at 105 C it reads
       -29.3 dBc at worst (pending; clean-clone sign-off run of commit f62ae92). The whole
       circuit under 8 seeds goes from -24.3 dBc to -51.2 dBc at worst, and the model reads
       within 1.5 dB of it at 7 seeds and 2.2 dB high at seed 3 (``make mismatch-top`` on
       commit 677e573; pending, model_lo_leak_gap).
   * - E5
     - moderate
     - Sign-off time was 2360 s on 8 cores with the trim search and more rows still to come.
     - The trim search runs the IP at rest for 78 ns and 54 ns a run rather than whole
       modulated runs; the trim fault is aimed at the DC trimdac bench; the R+C checks run
       one baseband period with KLU. Later every whole-IP run of the top bench went to 5 ps
       with one settled run, the trim search to 10 ps, qvco to 40 ns at 5 ps, the headroom
       benches, dcmm_lo and the R+C headroom to 10 ps and one baseband period, model_mc's
       block benches were shortened, and the model fault was aimed at one run of model_mc
       (design notes, sign-off time). On a clean clone of commit f62ae92 ``make test`` took
       3212 s on 8 cores, within the hour and over 45 minutes (pending list, signoff_time);
       tune then went to 58 ns runs read by extrapolation, and the trim search to a 20 ns
       lead-in with confirming runs of the rest point alone, and a clean clone of commit
       8cfa608 took 2800 s. With the resized core a clean clone of commit 1b574b0 took
       2286 s, within 45 minutes. On a slower machine it is over 45 minutes (pending list,
       signoff_time).
     - The run's time in the README and the design notes (sign-off time), with the run that
       made it.
   * - E6
     - serious
     - The drawn core fed VDD, VSS and the four baseband buses from the left end while every
       P-side combiner sits left of the centre, so IR drop became a systematic P-against-N
       offset that a capacitance-only extraction cannot see: 22.7 mV I and 13.1 mV Q
       input-referred at tt on the R+C extraction.
     - Each shared net has its pin on the mirror axis of its own taps, VDD runs on a 5 um
       strap, every DC path has four cuts or more. 0.05 and 0.04 mV at tt, 0.11 mV at ff_cold.
     - Own configuration signoff/upc_core_rc.toml (R+C extraction), row pn_offset (at most
       0.5 mV) at every corner.
   * - E7
     - serious
     - The type-B sources returned through a 0.17 um metal-1 rail and single cuts: up to
       49.5 mV above VSS at the centre columns and 21.2 mV apart on the R+C extraction at tt,
       Z-node bias 28.5 mV at tt and 37.4 mV at ff_cold with the LO running.
     - A full-width metal-1 and metal-2 source strap with full-stripe contacts, tied to VSS
       at every column. Sources within 5.0 mV of VSS and 0.9 mV of each other at tt; Z-node
       bias 5.1 and 8.0 mV.
     - Row type_b_source_spread (at most 2 mV) in signoff/upc_core_rc.toml at every corner.

The E6 and E7 figures before and after are from ``signoff sim signoff/upc_core_rc.toml rc_dc
rc_headroom --corner tt,ff_cold`` on the layout before and after the fix.

Changes to the plan
-------------------

The second cut changes the architecture in three places, each read against the same failing
cases as above. The RF inductor is 10 nH rather than 6 to 8 nH, for output power at ss_hot; its
larger parallel resistance is cancelled by a Q-enhancement pair cut to 0.8 times, so the RF
tank's least Re(Y) stays positive (row rf_tank). The VB1 stack is fed from the constant-gm
reference rather than from a copy of the load current, because its weak-inversion diodes need
a current that rises with temperature; at ff, 1.98 V and 105 C the sinks keep 0.16 V (the case
S3 was about). The type-A devices are regular-VT.

What this review did not cover: noise of the LO chain and phase noise (no row asks for
them), and layout parasitics beyond the Z nodes.

Review of the offset trim
-------------------------

The offset trim, its search and the model's LO-leakage work were read against the
specification with the netlists, operating points, single-device sensitivities and dcmm_lo
under mismatch at 27 and 105 C. Its fixes are built. The channel gain at 105 C against 27 C
still misses its row and stands in the pending list (offset_trim_review,
upc:spec:channel_gain_hot). The figures are from the sign-off run of commit 860bedd on the
extracted core unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - F1
     - serious
     - The baseband sinks leave saturation at 105 C (xbbin.xsip at tt, 1.8 V: VDS 0.206 V
       against a VDSAT of 0.261 V), so the channel gain falls 17 to 21% from 27 to 105 C and
       the trim codes found at 27 C no longer hold (trim_held_over_temperature, -29.5 dBc).
     - Sinks and LO tails held in saturation with margin at every corner and temperature.
     - The resized core's regular-VT type-B devices raise V_GB and, through the VB1 stack with
       its 2.65 kohm foot, the baseband sources at hot. Rows sink_saturation (61.4 mV at
       worst, ff_cold and 105 C) and lo_tail_saturation (83.0 mV) are met at every corner and
       -40, 27 and 105 C, and trim_held_over_temperature reads -40.1 dBc at worst of 30. The
       channel gain still falls 5.7% at ss_hot (channel_gain_hot, at most 5%), because R_in
       grows with temperature; R_in in xhigh poly met it but was taken back (design notes).
       Pending.
   * - F2
     - serious
     - The offset budget as built is about 2.7 mV a channel against the 1.85 mV that the
       row on the model's LO leakage needs with margin (model_lo_leak, -23.0 dBc).
     - Resize the largest terms where the Z-node capacitance allows.
     - ``make offset-budget`` gives each contributor's kit sigma, sensitivity and share
       (combiner page, offset budget by contributor). Type-B in regular VT, baseband type-A
       at 56/0.35, LO-side type-A at twice the width and R_X in two legs bring it to 1.80 mV a
       channel at 27 C and 2.01 mV at 105 C; larger LO pairs raised it and were dropped
       (design notes, offset budget and the resized core). model_lo_leak reads -29.1 dBc at
       worst of 30. The core is drawn again (upc_core, SIGNOFF PASS).
   * - F3
     - moderate
     - The LO-side type-A device is a term that no budget named.
     - Name it in the budget; LO pair at L 0.3.
     - Named in the same table: 0.63 mV a channel at 27 C on the resized core. The LO pairs at
       L 0.3 raised the LO-side type-A share from 0.95 to 1.70 mV through the LA capacitance
       and were not kept; the LO-side device at twice the width was.
   * - F4
     - moderate
     - sink_headroom and lo_tail_headroom judge VDS against 0.15 V and pass while the sink
       is in triode at 105 C.
     - Judge VDS - VDSAT from each device's own operating point.
     - Rows sink_saturation and lo_tail_saturation judge VDS - VDSAT of each device from its
       own operating point at every corner and -40, 27 and 105 C, beside the VDS rows.
   * - F5
     - moderate
     - The trim's step follows R_in while the Z-referred offsets follow the channel gain,
       and trim_range_margin is judged at 27 C alone.
     - F1 first; the range row also at 105 C.
     - trim_search's run held at 105 C now steps each code as well, and trim_range_margin
       takes the lesser of its 27 C and 105 C figures: 3.34 at worst of 30.
   * - F6
     - minor
     - The datasheet's device-voltage table omits the type-B devices, above 1.98 V
       drain-source at a 1.98 V supply, and the README's tank row omits its frequency range.
     - Both documents say so.
     - No row. The specification sets no device-voltage limit.
