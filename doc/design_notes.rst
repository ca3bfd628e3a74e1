Design notes
============

Failures met on the way to the first working circuit, each with its cause and the fix
taken. Figures name the bench and corner that showed them.

RF tank and buffer
------------------

Kick that never ended
   The rfkick bench read a ring ratio of 0.20 at tt. ngspice takes a PULSE with a zero
   width as lasting to the end of the run, so the kick became a 10 uA step whose 95 uV
   offset looked like an envelope that never decays. The kick is now a PWL triangle of
   1 fC.

Time step too small in the ring-down
   rfkick stopped at 25 ns with abstol at 1e-14. With the PWL kick and abstol at 1e-13
   (reltol 1e-5 kept) the solver error stays far below the late window.

RF tank tuned 5% high
   The first fixed MIM put code 3 at 2.012 GHz, because the buffer's input capacitance had
   been left out. The fixed MIM grew to 11.37 um square.

Mirrors running high
   A 200-unit buffer sink drew 2.49 mA a side and a 30-unit Q-enhancement tail 0.355 mA
   at tt, since their VDS is well above that of the unit diode. They are now 160 and 26
   units, for 2.0 and 0.31 mA.

Follower gain low at ss_hot
   At a width of 96 um the buffer gain at ss_hot was 0.466. At 144 um it is 0.475, for
   17 fF more differential input capacitance.

QVCO and LO driver
------------------

Tank at 3.9 GHz with Q leading
   The first capacitance budget took the per-side capacitance as differential. A 0.93 pF
   differential MIM on each tank brought it near 1.9 GHz, where the coupling lag also
   selects I leading Q.

Tuning missed at ss_hot
   With a 22 MHz bank step the best band at ss_hot fell 2.7 MHz short of 1.88 to
   1.90 GHz, since process, MIM and temperature move the centre by about 5%. The step
   is now about 27 MHz a code, with the fixed MIM centred again.

Varactor peak of 2.68 V at ff_cold
   A kick of ±0.1 V by initial condition drove DC current through the inductor and rang
   the tank far above its settled swing. The tune bench now kicks by ±10 mV and reads
   the peak after 5 ns, where it is 1.55 V.

LO pairs in triode
   A fixed bench VB1 of 1.0 V left the LA nodes at 0.18 V and only 28 uA of LO current.
   The stand-in of the core now makes VB1 from a replica at 50 uA above 8.5 kohm, which
   holds LA near 0.42 V and gives 66 uA of LO.

Weak start-up margin at ss_hot
   The ratio of gm/2 to the whole tank loss (switch loss and the output conductance of
   the short cross pair included) was 1.45 at ss_hot. The cross pair grew from 40 to
   128 um, tail current moved from the coupling pair to the cross pair, and the band
   switches doubled. The ratio is now 2.0 at ss_hot.

No noise data from .noise
   The .save list dropped the noise outputs. The noise run saves everything, and the
   list is restored before the transient.

Core, baseband input and bias
-----------------------------

Supply spike during the supply ramp
   The whole IP drew 18 mA (1.44 times normal at tt) while the supply rose, because the
   VB1 stack and the OTA need about 1.2 V while the low-VT type-B devices conduct from
   0.5 V with their Z nodes at VDD. PMOS pull-ups now hold VSNK and VB1 at VDD until a
   "reference running" signal releases them, and MIMs to VDD on VSNK (30 pF) and VB1
   (5 pF) make both follow the ramp.

Loop crossover at 2.7 MHz
   The undegenerated OTA had too much gm. A 20 kohm source degeneration cut it to a
   quarter at the same tail current, and the VSNK MIM grew from 20 to 30 pF because
   ff_cold still crossed at 1.10 MHz.

Z nodes 20 mV off V_GB
   The narrow replica LO sink and the narrow V_GB diode read low against the wide devices
   they copy. The replica LO sink and the V_GB diode were widened until the Z nodes sat
   within 12 mV of V_GB at every corner.

26 mA static draw at ss_cold between 1.2 and 1.35 V
   The OTA's PMOS load (W 4 um) starved and pulled VSNK to 0.1 V after the pull-ups let
   go. The load is now 20 um wide.

Slow VSNK recovery after release
   The OTA tail slews about 60 pF, so settling took 4.6 to 5.7 us at ss_cold. A low-VT
   slew aid from VSNK to the replica Z node conducts only while that node is a threshold
   below V_GB.

Z offset of 22 mV at 105 C
   The short-channel VSNK pull-up leaked 0.5 uA into the loop. It now has L = 0.35 um.

Pull-ups released too early
   A stronger "reference running" driver released the pull-ups before the OTA had
   headroom, and the 26 mA draw at ss_cold came back. The driver went back to one unit.

Pull-ups released before the OTA had headroom
   After the type-B devices changed, the static supply sweep at ss_cold drew 20 mA near
   1.23 V. The "reference running" signal copied the reference's PMOS diode, which
   conducts about 0.15 V of supply before the OTA's PMOS load can carry its tail, so the
   OTA pulled VSNK low and every Z node rose to VDD. The signal now copies a one-unit
   replica of the OTA's load half (a PMOS diode over a device matched to the OTA input on
   V_GB and a unit tail), so the pull-ups hold until the load conducts.

False Z spread in the headroom bench
   The bench read the Z nodes at t = 0, where they carry baseband signal, and reported
   84 mV. It now takes each Z node's mean over two baseband periods.

Top-level band search
---------------------

Search and whole run at different frequencies
   The first band search kicked the I tank by ±0.2 V and measured 5 to 12 ns after the
   start. The whole run, started by a 1 mV imbalance, settled 5 MHz lower (1885 MHz at
   tt), because the large kick shifts the DC on the varactor coupling capacitors and the
   shift outlives a short run. The search runs now start as the whole run does and
   measure from 18 to 30 ns.

Search ran out of runs at ss_hot
   Plain regula falsi crept up on 1.89 GHz from one side, because the tuning curve bends
   hard above VTUNE of 0.9 V, and used all twelve runs. The search now uses the Illinois
   variant and measures first the band end that decides a band step.

Whole circuit
-------------

USB power short at ss_hot
   The first whole-circuit runs gave -19.2 dBm at tt and -27.3 dBm at ss_hot against the
   -22 dBm row. A probe run showed a = 86 mV and b = 37 mV at the Z nodes at tt, because
   the Z node holds about 140 fF rather than 85 fF, so the LO reached Z at 563 ohm. At
   ss_hot the tank voltage fell a further 7.6 dB (type-B K, RF inductor loss, buffer)
   while a·b fell only 1.2 dB. Two changes closed it. The LO pair tails doubled to 20
   units (with the pair devices and the LO-side type-A devices doubled to keep their
   current density), which gave -13.5 dBm at tt and -23.2 dBm at ss_hot. The LO
   coupling capacitors then doubled to 200 fF, because at ss_hot the QVCO swing of
   0.44 V did not switch the larger pairs fully, which gave -21.0 dBm at ss_hot.

Z nodes 40 mV under V_GB after the LO change
   With the doubled tails the Z nodes sat 40 mV under V_GB at tt and the type-A
   headroom fell to 25 mV. The replica's LO share was a single narrow device on the
   reference gate, while the real tails had 10 um fingers, which carry about 24% more
   than their unit ratio, and sat at a VDS of about 0.18 V against the replica's 0.37 V.
   The tails are now built of unit-wide fingers, and the replica's LO share is a
   1.25-unit sink on VTL under a replica pair device on VLOB, so that it sits at the
   tails' VDS. The Z nodes are now within 6 mV of V_GB at tt and 5 mV at ff_cold.

Type-A headroom at -40 C after the LO change
   With b near 70 mV the least type-A VDS - VDSAT fell to 41 mV at ff_cold and -40 C. The
   VB1 stack's lower diode grew from 70 to 105 um, which places the type-A sources about
   20 mV lower, and the margin is now 57 mV there.

USB power at ss_hot against LO-3BB at ss_cold
   After the replica fix the full run gave -23.2 dBm at ss_hot and LO-3BB of -35.9 dBc
   at ss_cold, both missed. The probe run at ss_cold showed a = 88 mV and b = 56 mV on a
   type-B overdrive near 0.19 V, so each type-B device came close to cut-off at the
   trough of a + b, where the square law no longer holds. Variants were run at ss_hot
   and ss_cold (top bench each):

   .. list-table::
      :header-rows: 1

      * - Variant
        - USB at ss_hot
        - LO-3BB at ss_cold
      * - QVCO tails 160 to 200 units
        - -22.1 dBm
        - -35.8 dBc
      * - and LO tails 20 to 16 units
        - -23.8 dBm
        - -35.6 dBc
      * - and type-B W 26 to 20 um (overdrive up 14%)
        - -23.3 dBm
        - -41.3 dBc
      * - and LO tails 20 to 24 units
        - -22.9 dBm
        - -41.8 dBc
      * - and R_in 680 to 600 ohm
        - -22.1 dBm
        - -40.2 dBc

   LO-3BB followed the type-B overdrive and a, and hardly b, so the gain was taken from b.
   The design keeps the larger QVCO tails, type-B devices of W 23 um and L 0.4 um (the
   K of W 20 um at L 0.35 um, with the 8 um2 that matching needs) and LO tails of 28
   units. With R_in at 600 ohm the full run still gave -22.1 dBm at ss_hot.

Z nodes pulled under V_GB by a larger baseband at ss and -40 C
   R_in of 540 ohm gave -21.5 dBm at ss_hot, but at ss and -40 C the Z nodes then sat
   48 mV under V_GB under drive (4 mV with 600 ohm) and the type-A margin fell to 35 mV.
   The type-A devices run near weak inversion there, so their mean current rises with the
   square of the baseband swing, which the replica combiner does not carry. 570 ohm still
   left 23 mV. R_in went back to 600 ohm, and the LO coupling capacitors grew from 200 to
   260 fF instead, which gave -21.9 dBm at ss_hot with the Z nodes within 5 mV of V_GB at
   ss and -40 C.

Second cut: matching, output power and the drawn core
-----------------------------------------------------

Headroom bench at the wrong common mode
   The headroom bench set its common mode with ``alterparam cm = 0.$tag`` and tags 030, 035
   and 040, which gives 0.030 to 0.040 V, not 0.30 to 0.40 V. Every headroom figure of the
   first cut was therefore taken with the baseband pins near ground. The tag is now divided
   by 100. Run again at ss and -40 C at the intended common mode, the first cut keeps its
   type-A margin (72.7 mV).

Regular-VT type-A devices and more LO current cost 68 mV of cold headroom
   The type-A devices became nfet_01v8 at W 40, L 0.25 (10 um2, 1.06 mV of VT matching
   against 2.2 mV for the lvt first cut), and the LO tails grew from 28 to 36 units for
   output power at ss_hot. At ss and -40 C the least type-A margin fell from 72.7 to 4.2 mV.
   The regular device has a higher VDSAT at its lower W/L (about 37 mV of the loss), and the
   larger b took the rest. The type-A sources were also 118 mV higher at -40 C than at
   105 C, because the two weak-inversion diodes of the VB1 stack rise faster at cold than
   V_GB does. The VB1 stack now takes three units of the constant-gm current, which is about
   35% larger at 105 C than at -40 C and flattens that slope, and both diodes are wider. The
   LO-side type-A devices grew to W 28, which lifts the LA nodes about 0.1 V above the
   baseband sources and keeps the LO tails above 0.15 V at 105 C. The load-tracking current
   that fed the stack in the first cut is gone.

Two R_X legs cost 1.9 dB of output power
   Drawn as two parallel legs of w 5.73 and l 72 (828 um2) for matching, R_X put about 58 fF
   of resistor end capacitance on each Z node, and the LO-to-Z transimpedance at ss_hot fell
   from 454 to 367 ohm (lotoz). One leg of w 5.73 and l 36.15 (207 um2) puts about 15 fF
   there. The kit's model gives res_high_po a body matching of 2.06 %·um (its comment gives
   3.55 %·um as the earlier figure), so one leg matches to 0.14% in the mismatch runs.
   The resized core (offset budget and the resized core, below) took the two legs back,
   because R_X then led the offset budget, and pays for them with the USB that the regular-VT
   type-B devices returned.

A wider type-A device instead of a longer one
   W 60 and L 0.17 (10.2 um2) gave more headroom than W 40 and L 0.25 but cut the LO-to-Z
   transimpedance at ss_hot from 472 to 421 ohm through its drain area. W 40 and L 0.25 was
   kept.

RF inductor of 10 nH
   With the matching sizes and 36-unit LO tails the whole run gave -20.8 dBm at ss_hot
   against the -20.5 dBm aimed for on the schematic. The RF inductor grew from 8 to 10 nH,
   with the fixed and band MIMs of the RF tank scaled by 0.8 and the Q-enhancement pair cut
   to 21 units. That gave -19.5 dBm at ss_hot, but LO-3BB at ss_cold rose from -39.8 to
   -37.4 dBc, because the output swing there grew with the tank gain. With the QVCO of the
   second cut the same run reads -38.8 dBc.

R_X model name
   The extracted netlist names R_X sky130_fd_pr__res_high_po_5p73. The schematic uses the same
   model, so that schematic and extraction simulate alike.

LO stand-in started at its peak
   In the headroom and DC mismatch benches the LO sources started at VDD plus or minus 0.6 V,
   so the LO coupling capacitors started 1.2 V off balance and the pair gates took about 6 ns
   to centre. Every source now starts at VDD, with Q a quarter period late.

Supply peak ratio stuck at 1
   With only the normal ramp left out of the ratio, late IBIAS read 1.00007 and VB1 = 0 read
   1.0000013, because both end in the normal state. Each case is now judged only while its
   fault lasts.

Ripple at twice the LO in the demodulation
   Taking the raw phase of tanks with a 5% amplitude and 3 degree phase imbalance read a
   -60 dBc image as -34.6 dBc. The Q tank is now made orthogonal to the I tank before the
   phase is taken.

LO pair at rest overstates the offset
   With the LO pairs at rest, a pair's threshold mismatch splits its whole tail current and
   moves Z1 against Z2, up to 28.2 mV of combined offset in 30 samples. Running, the same
   mismatch is a small duty error. The offset rows use the bench with the LO running.

Off QVCO band switch at 2.3 to 2.5 V of gate oxide
   An off switch held its plates at VDD with its gate at 0 V, and the tank swing rode on them.
   The band inverters now switch between taps of the varactor bias divider at VDD/10 and VDD/2,
   so an off switch sits at mid-supply (1.83 V peak at ff_cold) and an on switch near 0.1 VDD
   (1.88 V peak at ff_cold, where the tank's common-mode ripple rides on the plates).

RF on switch at 1.99 V
   The same ripple lifted an RF on switch to 1.993 V at ff_cold (stress_rf). Its plates now go
   to a twentieth of their own band bit through a divider from the pin, which gives 1.887 V.
   The divider draws about 4 uA from a band pin that is set.

Tune read up to 6 MHz low
   VTQ falls about 9 mV with a time constant near 25 ns as the oscillation builds, and the
   amplitude overshoots after the kick, so counting cycles 5 to 9 ns after the kick read
   1914.5 MHz against 1920.1 MHz settled (band 3, VTUNE 1.7 V, tt). Tune now counts 15
   cycles from 78 ns. The varactor bias itself moved the frequency by only 0.3 MHz.

Quadrature error from the lag resistors
   At w 0.35 the kit's contact-head mismatch (6.3 %/sqrt(w)) makes each coupling-lag resistor
   about 3% sigma. They are now w 2.85, l 27.3 (about 0.26%), with a 2 by 2 um MIM to keep the
   lag near 53 degrees.

Z wiring of 23 fF a node
   With the LO device in four fingers the extracted Z wiring rose to 23.2 fF. Drain and
   source metal 1 ran the whole length of every stripe, side by side across each gate. With
   drain metal 1 on the top 30% of each type-A stripe and source metal 1 on the bottom 40%,
   straps kept 0.9 um from the device centre and the Z line at the least metal-4 width, it is
   15.28 fF. The partial metal 1 adds an estimated 20 to 30 ohm of source resistance to each
   type-A device, which a capacitance-only extraction does not simulate.

Magic exits 0 after a Tcl error
   A Tcl error in the batch layout script still gives exit code 0, so ``make layout`` deletes
   the GDS first and then checks that a new one was written.

LO leakage under mismatch not closed
   The whole circuit at tt under 8 mismatch seeds reads LO leakage of -24.3 dBc at worst
   (``make mismatch-top``), against -27.3 dBc for the first cut, while the image improved
   from -32.4 to -39.5 dBc. dcmm_lo over 30 samples gives 1.81 mV sigma on the I channel and
   2.70 mV on the Q channel, with one sample at 10.3 mV. Offsets put on single devices in a
   nominal dcmm_lo run (schematic, tt) give the input-referred Q offset per unit of
   mismatch: 0.47 mV per mV on a baseband type-A device, 0.19 per mV on an LO-side type-A
   device, 0.17 per mV on an LO pair device, 4.4 per mV on a baseband sink, 0.37 mV per 0.1%
   of one R_X, and 0.36 per mV on a type-B device (from the output current). Weighted by the
   kit's mismatch figures these add to about 2.1 mV a channel from the Z nodes and 2.4 mV
   with the type-B devices, which does not account for the 10 mV sample; its cause is not
   found yet.

Drawn core fed from its left end
   The column order 1 5 3 7 8 4 6 2 puts every P-side combiner left of the centre and every
   N-side one right of it, and VDD, VSS and the buses were labelled at the left end, with the
   type-B sources on a 0.17 um metal-1 rail tied to VSS at the dummy columns through single
   cuts. A capacitance-only extraction cannot see either. On the R+C extraction
   (``signoff sim signoff/upc_core_rc.toml rc_dc rc_headroom --corner tt,ff_cold``) the
   P-against-N difference of the type-B gate-to-source voltages gave a systematic
   input-referred offset of 22.7 mV on I and 13.1 mV on Q at tt (23.8 mV at ff_cold), the
   type-B sources sat up to 49 mV above VSS with 21 mV between devices, and the least type-A
   margin at ff_cold was 31 mV. Each shared net is now labelled on the mirror axis of its own
   taps, so a P-side combiner and its N-side mirror image see the same wire to the pin. VDD
   has a 5 um metal-3 and metal-4 strap, the type-B sources a 5 um metal-1 and metal-2 strap
   under the whole row with full-stripe contacts, and every DC path has via arrays of four
   cuts or more. The same run reads 0.05 mV at tt and 0.11 mV at ff_cold, sources within
   5.7 mV of VSS and 1.1 mV of each other, and 60 mV of type-A margin at ff_cold. The via
   arrays on the Z path add 0.24 fF a Z node (15.52 fF).

R+C headroom run past 30 minutes
   With the default sparse solver the headroom run on the R+C core (about 11,000 wire
   resistors) took over 30 minutes a temperature and was stopped. KLU gives the same figures
   about four times faster, so the R+C benches set it, and they run one baseband period at
   each corner's own temperature.

Baseband offset trim
--------------------

Reference mirror out of saturation at ss_cold
   With regular-VT PMOS units (w 1, l 8) the unit diode took 1.42 V of VSG at ss_cold, which
   left 0.2 V on the NMOS mirror device that copies IBIAS. The units and switches are now
   pfet_01v8_lvt, which leaves the mirror 0.6 V and the unit sources 0.9 V of VSD there. The
   lvt device matches about half as well for its area, so the unit grew to 8 um2.

Full-scale trim against type-A headroom at -40 C
   With 35 units in the reference diode (0.73 mV a code at tt, 19.4 mV of range at ff_cold)
   both codes at +31 left 47.9 mV of type-A margin at ff_cold and -40 C, and both at -32
   49.1 mV, against 50 mV (headroom at full scale). A full-scale trim moves the Z nodes like
   a DC offset on the baseband pins, about 0.53 mV of margin for each mV of range, so the
   margin only depends on the range at ff_cold, the corner with the least. The diode is now
   50 units (0.51 mV a code at tt, 13.7 mV of range at ff_cold), which leaves 50.8 and
   52.0 mV.

Trim step read at half its size
   The first trimdac read 0.363 mV a code at tt. Its gain points moved each pin by 5 mV, a
   10 mV differential step either way, and the gain was divided by 10 mV instead of 20 mV.
   The pins now move by 2.5 mV (plus and minus 5 mV differential), and the step read
   0.726 mV at that unit current, which agrees with 2 I_u (R_in + 50 ohm) to within 6%.

Bit devices in fingers and the kit's width term
   Each bit is one device of 2^k unit-wide fingers. At tt every unit carries the same current
   (0.391 uA), but at the ss and ff corners the kit's VT shift of the lvt PMOS carries a term
   in the total width, so bits of different size differ slightly. It shows as up to 0.12 LSB
   of DNL at ss_cold without mismatch and is left as it is.

Companion sinks 4% short
   Each companion sink runs at about 0.28 V of VDS against 0.62 V on its diode, so it draws
   12.0 uA where the DAC puts 12.5 uA into each node at tt. The 0.5 uA left over moves the
   Z nodes by under 1 mV (headroom at ss_hot and ff_cold reads z_spread_mv within 0.5 mV of
   the figures without the DAC).

Hand runs of a sign-off deck
   A deck copied from a run folder and run by hand read bit currents up to 13% apart. The kit
   needs ngspice's hsa compatibility mode, which signoff sets in its own start-up file, and
   without it every w and l is read in metres. Hand runs now use a start-up file with
   ``set ngbehavior=hsa``.

Sinks and LO tails in saturation
--------------------------------

The headroom bench now prints each sink's and each LO tail's VDS - VDSAT from the device's
own operating point, and the channel_gain bench reads the channel gain from the pins to the
Z nodes with the LO running at 27 and 105 C. With the first cut's core the sinks went into
triode at 105 C and the channel gain fell 17.5% at tt and 28.6% at ff_cold between 27 and
105 C (``signoff sim signoff/upc.toml channel_gain``). The first three attempts below were
run on the schematic of bbin, bias and the LO driver with the extracted core, one bench at a
time, and none of them is in the circuit. The sinks came into saturation with the resized
core, as the last three entries tell.

Sinks large enough for saturation break the start-up
   At the L that keeps the sinks' current matching (2.5 um), VDSAT only falls as one over
   the root of the area, and at ff_cold and 105 C the sinks carry 1.07 mA. Six times the
   area (w 1920), with the VB1 stack lifted at hot (xvb in low VT over a 3.2 kohm resistor
   in the constant-gm current, which rotates the baseband sources up by about 50 mV at 105 C
   and leaves them where they were at -40 C), LO tails of four times the width at a quarter
   of the density and the replica tail 2.5% wide to centre the Z nodes, met every headroom
   row at all four corners and -40, 27 and 105 C: sinks at least 69.1 mV over VDSAT
   (ff_cold, 105 C), tails 77.8 mV, type-A 75.1 mV, Z-node bias 11.6 mV. USB rose to
   -18.20 dBm at ss_hot (from -19.94) and -10.75 dBm at tt, at 35.35 mW (``signoff sim
   signoff/upc.toml top --corner tt,ss_hot``). These headroom and top runs still had R_in
   in high poly; the channel gain figures of the flat R_in below are from the same circuit
   with R_in in xhigh poly, and its headroom and top were not run. The start-up failed: the peak supply current
   reached 2.33 times the settled current at ss_cold. The sink gates now hold about 110 pF
   against the 30 pF of xcc, so VSNK follows only about 45% of the supply ramp (about 62%
   before), stays under the sinks' threshold until VDD passes 1 V, and the Z nodes ride up
   with VDD and turn the type-B devices on.

Start-up aids for the large sinks
   Six times the width of xsus left a peak of 1.58 at ss_cold, because a regular-VT pull-up
   does not conduct until VDD passes its threshold. The pull-up in low VT started cleanly at
   ss_cold (0.986) but its off-state leakage at 105 C overran the 10 uA OTA and opened the
   loop, and still moved the Z nodes by 0.5 V at tt and 105 C when rdy was squared up to the
   rail by two inverters. A 184 pF xcc (two stacked MIMs of 215 um) with a three-unit OTA
   tail gave 2.0 at ss_cold and a settling time of 5.52 us at ss_hot. Four times the sink
   area gave 1.42 at ss_cold and moved the Z-node bias to 22.6 mV at ff_cold and 105 C, and
   twice the area still gave 1.23 at ss_cold and 1.13 at tt, where the static supply sweep
   without IBIAS set the peak.

Flat R_in for the gain drift
   With the sinks in saturation the channel gain still fell 9% from 27 to 105 C at rest,
   mostly because R_in (high poly, +4.4% at 105 C) grows while the type-A gm falls by a
   fifth. R_in in four legs of the xhigh poly (w 5.73, l 6.7, within 0.3% from -40 to
   105 C and tracking the high poly within 1% over the resistor corners) brought the drift
   with the LO running to 1.3% at tt and 3.5% at ff_cold. With the original sinks and the
   other changes of the first attempt it reads 11.6% at ff_cold, because those sinks are
   still in triode there.

Saturation from the regular-VT type-B devices
   The sinks came into saturation with the resizing below rather than by their own size. In
   regular VT the type-B devices need about 0.12 V more gate, so V_GB rises, and with the
   type-B device type in the VB1 stack (xvs) VB1 and the baseband sources rise with it. With
   the baseband type-A devices at 56/0.35 the sinks kept at least 54.8 mV over VDSAT and the
   LO tails 52.0 mV at every corner and temperature, but the type-A headroom fell to 41.2 mV
   at ff_cold and 27 C and the Z nodes sat 20.6 mV under V_GB at ff_cold and -40 C
   (``signoff sim signoff/upc.toml headroom --schematic`` at tt, ss_hot and ff_cold). The
   sources must sit lower at cold than at hot: xvb in low VT over 3.6 kohm in the
   constant-gm current (xvr) turned the type-A headroom to 32.7 mV at ff_cold and 105 C, and
   2.65 kohm met every headroom row at the three corners (type-A 80.2 mV, sinks 59.7 mV,
   tails 52.9 mV over VDSAT, Z-node bias 13.5 mV). The sink size, xsus and xcc are as
   before.

Start-up with the regular-VT type-B devices
   The higher V_GB broke the start-up in another way: bias_supply_peak read 1.12 at ss_cold
   with the type-B change alone and 1.27 with the lifted VB1 stack (``signoff sim
   signoff/upc.toml bias --schematic``). In the static supply sweep at ss_cold the OTA's PMOS
   load (|VT| about 1.15 V at -40 C) carries only 1 to 3 uA between 1.24 and 1.5 V of
   supply, xsus has let go, and xob, whose gate now sits higher at V_GB, pulls VSNK to
   0.24 V. The sinks turn off, the Z nodes rise to about 1.0 V and the type-B devices draw
   10.4 mA against 9.7 mA settled. The OTA load and its replica in the rdy path (xoc, xod,
   xrdc, xrdp) in low VT hold VSNK from about 1.2 V: 0.984 at worst, phase margin 89.1
   degrees, start-up 2.87 us.

Z nodes centred on V_GB
   The low-VT load moved the OTA's systematic offset, and the Z nodes sat 20 to 33 mV under
   V_GB at every corner and temperature, now with little spread between corners. A wider
   replica sink is a poor lever: 5% more width raised the Z nodes by 27 mV at ff_cold, 18 mV
   at tt and 7 mV at ss_hot, because the sink carries a different share of the replica's
   current at each corner (at ss_hot and -40 C the baseband sources sit 0.2 V above the pins'
   common mode and return much of the type-A current through R_in). A 173 ohm resistor
   under the replica load (xrrz), whose drop follows the replica current, centres them:
   Z-node bias 9.5 mV at worst (ss_hot, 105 C), type-A headroom 112.5 mV, sinks 60.5 mV and
   tails 82.0 mV over VDSAT.

Channel gain over temperature on the resized core
   With the sinks in saturation the channel gain still falls 4.3% at tt and 5.4% at ff_cold
   from 27 to 105 C (``signoff sim signoff/upc.toml channel_gain --corner tt,ff_cold
   --schematic``), against the 5% of channel_gain_hot, because R_in in high poly grows 4.4%
   while the type-A gm falls. R_in as four legs of xhigh poly a pin (w 5.73, l 6.7), with the
   replica's R_in strings likewise, brought it to 1.0% at tt, 2.1% at ff_cold and 2.5% at
   ss_hot, and the Z-node bias moved by only 0.6 mV over the input common mode. It was taken
   back: the xhigh poly model's voltage-coefficient source overflowed in Newton iterations
   ("out of range for ^" in the resistor body of xrqn4 and xrin4) in 2 of 122 dcmm_lo runs of
   make offset-budget, and every such line fails a bench.

Offset budget and the resized core
----------------------------------

make offset-budget (combiner page, offset budget by contributor) was run on the schematic
after each step below. The offset a channel at 27 C must reach 1.85 mV for the model's
LO-leakage row with 1.5 dB of margin.

Type-B in regular VT and larger baseband type-A devices
   Regular VT at the same 23/0.4 gives 1.27 mV of VGS sigma against 1.81 mV in low VT, and
   the baseband type-A devices at 56/0.35 (W/L as before, twice the area, and away from the
   kit's short-L mismatch term) 0.845 mV against 1.36 mV. The budget fell from 2.72 to
   2.10 mV a channel at 27 C and from 3.85 to 2.44 mV at 105 C, where the sinks now stay in
   saturation. R_X (1.04 mV), the LO pair (0.96 mV) and the LO-side type-A devices (0.95 mV)
   led.

LO pairs at L 0.3
   The LO pairs at 36/0.3 (four times the area, W/L kept, coupling MIMs four times) cut the
   pair's share to 0.57 mV, but the LO-side type-A devices' sensitivity rose from 0.215 to
   0.365 mV/mV and their share to 1.70 mV, so the budget rose to 2.45 mV. The LO-side type-A
   offset reaches the output through the LO current's split between the device's 1/gm and
   the LA node capacitance, which the larger pair adds to. Not kept.

Wider LO-side type-A devices
   xal at 56/0.15 (twice the width) gives 1.53 mV of sigma and a lower 1/gm against the LA
   capacitance: its share fell to 0.61 mV and the budget to 2.00 mV. The LO pairs at twice
   the width on top (36/0.15, coupling MIMs twice) gave 1.98 mV, since the LO-side type-A
   share rose again to 0.87 mV, and were not kept.

R_X in two legs
   Each R_X is now two legs in parallel of 73.58 um at the 5.73 um precision width
   (843 um2 a load). Its sigma fell from 0.158% to 0.105% a leg and its share from 1.04 to
   0.53 mV; the budget is 1.80 mV a channel at 27 C and 2.01 mV at 105 C. The replica load is
   one such leg, twice R_X at half the current, heads included. model_mc on the schematic
   reads the model's LO leakage at -29.85 dBc at worst of 30 (sample 24) and the image at
   -36.6 dBc (``signoff sim signoff/upc.toml model_mc --schematic``). The top bench on the
   schematic reads USB at -19.38 dBm at ss_hot and -12.17 dBm at tt, 33.66 mW at tt, image
   -82.1 dBc and LO-3BB -54.2 dBc at tt (``signoff sim signoff/upc.toml top --corner
   ss_hot,tt --schematic``, before the Z-node centring above); the wider LO-side type-A
   devices and the longer loads cost about 2.1 dB of USB at ss_hot against the circuit with
   regular-VT type-B devices alone (-17.26 dBm), through the Z-node capacitance.

Behavioural model
-----------------

Type-B curve at the first cut's LO current
   The first type-B curve from coredc gave g_m = 4.86 mS, where the type-B devices of the
   rest run read 3.6 to 3.9 mS (tt). coredc still held each LA node with a 130 uA sink, half
   of the first cut's 28-unit tail, so Z1 rested at the wrong point. coredc now runs the real
   LO driver at rest, with the LO sweep as added currents, and reads g_m = 3.76 mS and
   g1 = 6.32 mA/V².

Mismatch drawn in netlist order
   ngspice draws a device's mismatch in the order in which it expands the netlist, so the
   same seed gives a device another draw in a deck that instances the blocks in another
   order (two nfets swapped in a two-line deck swap their currents). The rest run that
   feeds the model therefore instances the whole IP exactly as the top bench does, and a
   seed of model_mc is the same circuit as that seed of ``make mismatch-top``.

QVCO quadrature not settled in the rest window
   The model's image without mismatch read -53.7 dBc at tt against -74.1 dBc for the
   transistors. The rest run reads the tanks at 30 to 40 ns, where the I tank is still
   90.26 degrees ahead of the Q tank. In the top bench's whole run the tanks are 90.12
   degrees apart at 50 to 90 ns and within 0.02 of 90 after 110 ns, as the tank amplitude
   settles from 0.99 to 0.90 V.
   Moving the window later doubles the run, so it stays, and the model's image is about
   0.2 degrees pessimistic in quadrature.

Step edge in the gain reading
   A synthetic rest run with known gains read h3 0.3% low: the Z mean over the cycles
   ending at a step's end took the sample on the next step's edge. The means are now
   taken at mid-steps.

Tank fit out of scale
   The first fit of the RF tank returned a negative capacitance: its two columns, w and
   1/w, differ by twenty orders of magnitude. They are now scaled to the middle frequency.

Mismatch table lost on a missed aim
   ``make mismatch-top`` stopped at signoff sim's exit code when the LO leakage aim of
   -30 dBc was missed, before printing the table of transistor against model figures. The
   target now reports the miss and prints the table.

LO leakage read 0.5 to 3.7 dB low: the tank's own LO counted twice
   Against the transistors for the same seed the model read LO leakage 0.5 to 3.7 dB low
   (``make mismatch-top``, 8 seeds). A first comparison at rest, with no modulated run,
   showed the same gap: the transistors' LO at the tank in the rest run was 1.5 to 4.4 dB
   above the model's at rest for the same parameters, at much the same phase (``signoff sim
   signoff/upc.toml model_mc --corner tt --samples 8 -j 3``, with the tank saved in the rest
   run). In diagnostic runs of the rest run (not kept in the project) the type-B devices'
   channel currents summed to what the model gave, and a LO-locked test current put on the
   tank showed the tank at 856 to 886 ohm against 840 to 856 ohm fitted, so neither the
   devices nor the tank were wrong. The
   cause is feedback: 2.4% of the tank's differential voltage reaches each Z node through
   the type-B gate-drain capacitance, so the rest run's b_k holds that share of the tank's
   own LO leakage, and the tank fit holds the same path again. The loop factor 1 + ZF is
   about 0.75 at -11 degrees, or 2.4 dB. The tank bench now also prints each Z node's
   voltage against the tank's at the LO (0.0240 at 21.6 degrees for B1, 0.0236 at -158.3
   for B2, which the test-current run matched within 1.5%), and the model takes that share
   out of b_k with its own LO at rest. The LO's second harmonic at the Z nodes went in at
   the same time. With both, the whole circuit and the model read (dBc, transistors
   against model, seeds 1 to 8): -29.8/-29.2, -27.6/-26.0, -35.0/-33.6, -35.3/-35.8,
   -33.6/-32.9, -24.3/-23.3, -33.4/-32.4, -28.4/-26.8 (``signoff sim
   mismatch/upc_mismatch_top.toml top --corner tt -j 3 --out build/mtop6``). The model now
   reads high, by up to 1.6 dB.

Operating-point g_m against the LO gain
   The model took each type-B device's linear term from its g_m at the operating point,
   moved along the shared cubic by the shift of its Z mean. Under 125 mV of LO each
   device's fundamental depends on its own curvature, and the model's per-device LO
   current came out about 1.7% high, unevenly, which moved the LO leakage at rest by -0.8
   to +1.0 dB against the devices' own currents (diagnostic runs, seeds 1 to 8). Each
   device's LO gain is now taken from its g_m and Z voltage over the rest window (the
   fundamental of F(z) is the integral of g_m dz e^(-jwt) / jwT). At rest the model's tank
   LO is then within 0.44 dB of the transistors' at every one of seeds 1 to 8 (it was -0.6
   to +1.4 dB), as printed by the top benches of the run below.

g1 from another mismatch draw (reverted)
   g1 comes from coredc's type-B device 1, which sits in a deck of another order and so
   draws another mismatch; it read 5.90 to 6.66 mA/V² over seeds 1 to 8 (model_mc's
   benches), while the slope of the eight devices' LO gain between the rest run's steps
   read 6.32 to 6.95 mA/V² on average. Taken as g1, with the LO gain above, it brought the
   8 seeds to -29.8/-28.9, -27.6/-27.3, -35.0/-33.4, -35.3/-35.2, -33.6/-32.7,
   -24.3/-23.4, -33.4/-32.4, -28.4/-27.6 dBc (transistors/model, ``signoff sim
   mismatch/upc_mismatch_top.toml top --corner tt -j 3 --out build/mtop7``), but the
   model's USB rose 1.6 dB over the transistors at ff_cold and 1.0 dB at ss_cold
   (``signoff sim signoff/upc.toml top --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 3``),
   against 0.77 and 0.30 dB before, which fails model_agreement. The slope is the
   curvature at rest, not over the baseband swing. g1 is coredc's again, and the slope is
   printed as a note. With coredc's g1 the model agrees with the transistors' USB within
   0.53, 0.20, 0.27 and 0.82 dB at tt, ss_hot, ss_cold and ff_cold.

Model LO leakage against the transistors, where it stands
   With the feedback taken out, the second harmonic and each device's own LO gain (g1 from
   coredc), the 8 seeds read -29.8/-28.8, -27.6/-26.7, -35.0/-32.8, -35.3/-34.7,
   -33.6/-32.3, -24.3/-23.1, -33.4/-32.2, -28.4/-27.1 dBc (``--out build/mtop11``): the
   model reads 0.7 to 2.2 dB high, where it read 0.6 to 3.7 dB low. 0.2 to 1.0 dB of that is
   its USB, which is low by that much in seven seeds through coredc's g1; at rest its tank
   LO is within 0.44 dB of the transistors' at every seed. Seed 3 stays 2.2 dB high: there
   the model's LO at the output is 1.6 dB above the transistors' in the whole run while
   the two agree within 0.17 dB at rest. A diagnostic run of the IP under one baseband
   period (seeds 1 to 3, band 3, not kept in the project) showed each type-B device's LO
   gain falling by 128 to 153 uS under the baseband swing, evenly enough to move the tank's
   LO drive by only -0.3 to +0.5 dB, so the per-device swing is not the cause. Still to be
   tried is a rest window at 120 to 130 ns, after the QVCO's amplitude has fallen from 0.99
   to 0.90 V, since the Z means that set each device's offset follow the LO amplitude.

Sign-off time
-------------

Sign-off run past an hour
   On a clean clone ``make test`` took 5890 s on 8 cores, most of it in whole-IP and block
   transients run at a finer time step or for longer than their figures need: about 545
   CPU-minutes of bench runs in signoff/upc.toml, led by the trim search (89), the top bench
   (82), qvco (74), mismatch_headroom (68) and model_mc (59), and the bbin fault reran all
   30 samples of model_mc. Each bench below was run once at both settings and its figures
   compared before the new setting was kept (one sample or corner each, on a loaded
   machine, so the CPU seconds are good to about 25%). signoff runs the planted faults side
   by side on a third of the cores each, so the bbin fault's 30 samples of model_mc held two
   cores for about a quarter of an hour; it is now aimed at an own row on the model's image
   at tt without mismatch (model_image_typical, -52 dBc, -18.2 dBc with the fault), one run
   of model_mc.

LO held in the window only through a step offset
   The top bench searched band and VTUNE with 5 ps runs and made its whole run at 2 ps.
   The trapezoidal rule pulls an LC oscillator down by about (w h)^2/12, 0.56 MHz at 5 ps,
   so the whole run's LO sat about 0.47 MHz above what the search aimed at. The LO still
   falls by about 1 MHz over the spectrum window, and that offset happened to centre it:
   lo_held read 0.89 MHz at tt against 1 MHz. With one step and the old aim at the
   window's start the same record, moved down by 0.47 MHz, gives 1.1 to 1.4 MHz (estimated
   from the 2 ps record, not run). Every whole-IP run of the top bench now takes 5 ps, and
   VTUNE is corrected once from a 230 ns run read at 200 to 230 ns, where the LO sits midway
   between the window's first and last 40 ns slices. At tt lo_held reads 0.67 MHz; USB,
   image, LO-3BB and supply power move by at most 0.14 dB and 0.002 mW against the 2 ps
   run, and the top bench takes about 15% less CPU time.

LO off after one VTUNE correction near the top of a band
   On the resized core the top bench chose band 2 at ss_cold, where 1.89 GHz lies at
   VTUNE 1.52 V, the top of the band, where the varactor flattens. The settled run read
   1892.85 MHz there, and the correction by the search's slope over the whole band
   (77 MHz/V) moved VTUNE to 1.483 V, where the LO still sat 2.79 MHz high in the window
   (sign-off run of commit 860bedd). A second settled run there read 1892.79 MHz, a slope of
   1.6 MHz/V. The search now gives way to the next band up in frequency when the chosen band
   reaches no more than 10 MHz above the target and the next one holds it too (band 1 at
   0.85 V at ss_cold); at tt, ss_hot and ff_cold the chosen bands reach 1931, 1909 and
   1957 MHz and nothing changes. Where the first correction leaves the settled LO more than
   1 MHz off, a second and a third settled run follow, corrected by the secant of the last two
   where it lies within a factor of 4 of the search's slope (ff_cold at 1892.03 MHz, ss_cold
   at 1891.23 MHz).

Trim search at a finer step than it needs
   The search's figures are phasor ratios within one run, so the LO's frequency does not
   enter them. At 10 ps in place of 5 ps the codes of sample 2 are the same, the exact
   codes move by 0.03, the step by 0.2% and the held LO leakage by 0.1 dB, and a sample takes
   about 38% less CPU time. Its 8 ns segments stay: the output phasor settles with a time
   constant of about 1.1 ns after each change.

Type-B curve by gmin stepping
   Every point of coredc's DC sweep of the forced Z1 fell back on gmin stepping, about 20 s
   for the curve. The same 41 points are now read from a slow ramp in a transient (10 us a
   point, about 2 nA of capacitive current), in 2.6 s, with g1 and g3 within 0.008% and
   0.06%. The operating points of coredc and the tank bench skip the direct start, which
   never converged there, with the same results.

Model runs longer than their figures need
   model_mc took about 4 CPU-minutes a sample on a loaded machine: the trimdac bench (132
   operating points) for the trim step, the type-B curve, the rest run and nine Icarus runs.
   The trim step now comes from a deck with the trimdac bench's circuit and only the gain
   steps and the end codes (the same step to six digits), the rest run takes 6 ps and KLU,
   and the model's lead-in is 20 ns at 24 samples an LO cycle (the tank settles in about
   1 ns, and the spectrum code needs 20). For samples 1 and 2 and at tt the model's USB moves
   by 0.03 dB, image and LO leakage by at most 0.15 dB and the trimmed LO leakage, a rounding
   residual, by 0.27 dB at most; a sample takes about 94 CPU-s. A 7 ps rest run moved the
   trimmed LO leakage by 0.45 dB, and ngspice's bypass option moved it by 4.5 dB, so
   neither is used.

QVCO and headroom read after more settling than they need
   qvco ran 60 ns at 2 ps and read its figures at 40 to 60 ns. The phase settles within
   0.02 degrees by 25 ns, so it now runs 40 ns at 5 ps (the 10 ps steps of its noise source
   set most of the time points anyway) and reads at 20 to 40 ns: the phase moves by
   0.013 degrees at most and the start-up by 0.01 ns (tt, ss_hot, sample 1). Sample 15, the
   worst of the mismatch run, reads 88.536 degrees against 88.503 with the old setting (its
   deck run by hand at both settings), against the row's 88.5. The headroom
   bench read two baseband periods at 5 ps for each common mode. The LO is exactly 189
   baseband cycles, so the second period repeats the first, and the least margin fell in
   the first anyway, where the LO pair gates still centre (about 1.3 mV lower). It now reads
   one period after 10 ns of start-up at 10 ps, within 0.2 mV of 5 ps, and the Z-node spread,
   averaged over that period, reads 0.3 mV higher. mismatch_headroom takes 10 ps from 30 ns.
   dcmm_lo took every step at its 2 ps maximum; at 10 ps its offsets move by under 0.01 mV.

Tune runs waiting for the varactor bias
   tune ran two 88 ns runs for each band it visits and counted 15 periods from 78 ns, after
   the frequency had crept by up to 5 MHz as the tail bias, the amplitude and the varactor
   gates' bias (40 kohm) settle. A step of VTUNE within one run does not serve: the step
   reaches the varactor gates through their capacitance and leaves with that 40 kohm, so the
   frequency was still 76 MHz short of a separate run's 72 ns after the step (band 2, tt,
   VTUNE from 0.1 to 1.7 V at 88 ns; the run was not kept). Each end now
   runs 58 ns and takes Aitken's extrapolation of three counts from 22, 34 and 46 ns, and an
   end whose counts do not close in on one value is run again for 88 ns and counted from
   78 ns. Against the 88 ns runs of the clean-clone sign-off run of commit f62ae92 the band
   ends move by -0.07 to +0.76 MHz (the most at ff_cold, where the 78 ns count still rises),
   cover_mhz by +0.12, 0.00, +0.06 and -0.27 MHz at tt, ss_hot, ss_cold and ff_cold, the
   switch and varactor peaks, read from 5 ns where the swing is largest, not at all, and the
   least on-switch gate voltage by at most 0.3 mV; one end at ss_hot and one at ss_cold ran
   again for 88 ns. Counts from 10, 22 and 34 ns read up to 1.4 MHz high at ff_cold, where a
   second, slower term shows, so the counts start at 22 ns.

Trim search's confirming runs
   The trim search's segments start at 20 ns in place of 30, and its confirming runs read
   only the rest point against the channel gains of the search run; the runs held at -40 and
   105 C keep their own gains, which move with temperature. Against the clean-clone sign-off
   run of commit f62ae92, samples 1 to 4 find the same codes; the untrimmed LO leakage moves
   by at most 0.09 dB, the offsets found by at most 0.054 mV, the range over the offset by at
   most 0.05 and the held LO leakage by at most 0.5 dB. The trimmed LO leakage, the residual
   of rounding near a null, moves by 0.4, 7.2, 1.8 and 0.2 dB (sample 2 from -66.7 to
   -59.5 dBc). A sample runs 184 to 212 ns of the IP in place of 240 to 294.

Sign-off run within the hour
   On a clean clone of commit f62ae92 (empty HOME, CI=true, nothing else running) ``make
   test`` took 3212 s: the rows of signoff/upc.toml 2788 s, with all 8 cores busy until their
   last two minutes, its three faults 101 s and the R+C core 272 s. Read from each run
   folder's file times, its bench runs held a core for about 365 minutes: the trim search 88,
   tune 57 (10 to 18.5 minutes a corner), the top bench 52 (11 to 13.5 minutes a corner),
   qvco 38, mismatch_headroom 37,
   model_mc 24, sideband 18, headroom 17, dcmm_lo 11 and trimdac 10. With the run full to its
   end, each 8 core-minutes saved is a minute of the run. With the two entries above, a clean
   clone of commit 8cfa608 took 2800 s: the rows 2302 s, the faults 136 s and the R+C core
   272 s, with about 293 core-minutes of bench runs, led by mismatch_headroom (48), the trim
   search (41), the top bench (37), qvco (37), sideband (27) and tune (27, 4.9 to 8.1 minutes
   a corner). The sums come from file times on a loaded machine, so a bench's share moves by
   a quarter or more between runs.

Sideband bench at a finer step than it needs
   sideband ran its two 220 ns runs at 4 ps. At 10 ps the USB lead and the reversed image
   lead move by at most 0.15 dB at the four corners (37.6 to 60.9 dB against the rows' 20),
   and a corner took 2.0 minutes with four runs on 8 cores, where the 4 ps runs took 5.5 with
   every core busy in the clean-clone run of commit 2dac45c.

Configurations one after another
   ``make signoff`` ran the three configurations in turn, so the R+C headroom runs of the core
   took 272 s after the rest, four runs on 8 cores. The configurations now run side by side.
   That was tried once before and taken back when time-outs struck, while the top bench took
   over 30 minutes a corner; in the clean-clone runs since it took at most 13.7 minutes and
   tune 10.6, against time-outs of 40 and 30. signoff copies a project for its faults without
   the run folders of another run, so the planted layout fault of the core does not see the
   whole circuit's runs.

Whole-circuit mismatch runs past their time-out
   ``make mismatch-top`` at ``-j 5`` beside other runs on the same 8 cores lost five of its
   eight untrimmed seeds and six trimmed ones: the top bench, with its whole run at 2 ps,
   took over its 40 minutes (50 for the trimmed bench) on the loaded machine and signoff
   ended it, with nothing printed past the settled runs. With every whole-IP run at 5 ps a
   seed takes about half as long, and the target runs with one job a core and nothing
   beside it. In a clean-clone sign-off run with every core busy the top bench still took
   about 32 minutes a corner, and tune at ff_cold passed 40 minutes after 11 or 12 of its
   QVCO runs (its limit was signoff's default of 30, then 40), so top is now allowed 60
   minutes, tune 90 and the trimmed bench 70. On commit 677e573, with nothing beside it, the
   target ran its 17 jobs in 31 minutes, about 8 minutes a seed untrimmed and 10 trimmed.
   In the clean-clone sign-off runs since, with every core busy, the top bench took at most
   13.7 minutes a corner and tune 10.6 (58 ns runs), so their time-outs went back to 40
   minutes for top, signoff's 30 for tune and 50 for the trimmed bench, until a slower
   machine took them up again (two ngspice threads a run, below).

QVCO run past its last reading
   qvco ran 40 ns, but its phase, start-up, frequency and LO current are all read by the
   sixth I crossing from 30 ns, at about 33 ns. Only the amplitude, the supply current and
   the terminal peaks were read over 30 to 40 ns. The run now ends at 35 ns, and up to there
   its record is the same as that of the 40 ns run, so every figure read before 35 ns is
   unchanged to the last digit: at tt the phase reads 90.0238 degrees and the start-up
   6.838 ns, and mismatch sample 15, the worst of the mismatch run, reads 88.5364 degrees and
   7.158 ns with either length, as do ss_hot, ss_cold and ff_cold. The amplitude also reads
   the same, because it falls after its overshoot, and so does every terminal peak at tt,
   ss_hot and ff_cold and for sample 15. At ss_cold three peaks fell after 35 ns and now
   read a little lower (LO pair VDS 0.3079 in place of 0.3081 V, follower VDS and VGD by
   under 0.02 mV), and no row reads the peaks of this bench. The supply current, now
   averaged over 30 to 35 ns, reads 6.473 mA in place of 6.448 mA at tt (0.3 to 0.6% more at
   every corner and for sample 15), and no row reads it either. A run
   takes 17,505 time points in place of 20,005, and sample 15 took 46.5 CPU-s in place of
   56.6, so about 5 of the bench's 39 core-minutes are saved. The tt figures come from
   ``signoff sim signoff/upc.toml qvco --corner tt --samples 0`` at both lengths. The decks
   of the other corners and of sample 15 were run by hand at both lengths.

R+C headroom at a finer step than its row needs
   The R+C headroom bench ran its three common modes at 10 ps, about 5.5 CPU-minutes a
   corner. Its row reads the spread of the type-B devices' mean source potentials, and a mean
   over a baseband period hardly depends on the step. At 20 ps the spread moves by 0.0011 mV
   at most (tt 0.8952 to 0.8964 mV, ss_hot 0.7746 to 0.7743 mV, ff_cold, the tightest,
   1.1069 to 1.1068 mV, against the row's 2 mV), and the highest source by 0.006 mV at most.
   The bench also prints minima within each LO cycle, which read high at the coarser step:
   the type-A margin by 1.0 to 1.6 mV (ff_cold 60.7 to 61.7 mV), the LO tails by 0.4 to
   4.2 mV and the sinks by under 0.1 mV, and the Z-node spread moves by up to 0.27 mV. No row
   reads these on the R+C core, so they stand for reference only, and the headroom rows stay
   on the capacitance-only core at 10 ps. A corner now takes about 3.3 CPU-minutes (tt 331 to
   197 CPU-s, ss_hot and ff_cold together 683 to 426), so about 15 of the bench's 38
   core-minutes are saved. Both settings were run with ``signoff sim signoff/upc_core_rc.toml
   rc_headroom --corner tt,ss_hot,ff_cold``.

Z-node spread under mismatch at 20 ps
   mismatch_headroom ran both of its temperatures at 10 ps, but under mismatch the rows read
   only the type-A margin at -40 C and only the Z-node spread at 105 C. The spread is a mean
   over the baseband period, and at 10 ps it reads 0.32 to 0.55 mV away from a 5 ps run, in
   either direction, while 20 ps reads within 0.15 mV of it (samples 4, 5, 8, 13, 25 and 29 at
   105 C; sample 25 reads 15.34 mV at 2.5 ps, 15.30 at 5 ps, 14.98 at 10 ps and 15.19 at
   20 ps). The runs under mismatch at 105 C now take 20 ps. Over the 30 samples the spread
   moves by -0.42 to +0.41 mV. The worst, sample 5, reads 27.24 mV in place of 26.82 against
   the row's 15 (27.37 at 5 ps), and sample 25 now misses the row as its 5 ps run does, so 10
   samples miss it in place of 9. A run at 105 C takes about 11 CPU-s in place of 20, and the
   60 runs of the bench 931 CPU-s in place of 1168, so about 11 of its 55 core-minutes are
   saved. The margin at -40 C is unchanged to the last digit. The -40 C runs stay at 10 ps, as
   do runs without mismatch (the crossings), which read every figure: at 20 ps sample 11, the
   least margin of the run, reads 84.41 mV in place of 83.97 (83.57 at 5 ps) and its tail
   5.6 mV high. Both settings ran on the schematic with ``signoff sim signoff/upc.toml
   mismatch_headroom --corner tt --samples 30 --schematic``, and the single samples at 2.5, 5
   and 20 ps were run by hand from those decks.

Sign-off run within 45 minutes
   On a clean clone of commit 1b574b0, the resized core (empty HOME, CI=true, nothing else
   running), ``make test`` took 2286 s: the rows of signoff/upc.toml 2150 s, its three
   faults 103 s, and the R+C core's rows 446 s beside them. On commit eeb5289, before the
   resizing, it took 3002 s. Besides mismatch_headroom's 105 C samples at 20 ps, the resized
   circuit's runs are shorter without any other change of setting; the run folders' times
   were not summed by bench this time, so the share of each is not known.

Settings tried for sign-off time and not kept
   Each was run once against the current setting at one corner or sample, and moved a
   figure that a row reads. mismatch_headroom from 20 ns in place of 30 (sample 1 at -40 C)
   read the same margin, but the Z-node spread 0.15 mV higher and the tail 0.15 mV lower,
   for 8% fewer time points. The same bench at 20 ps read the margin 0.34 mV high (48.67 to
   49.00 mV against the row's 50) and the tail 4.8 mV high. The rest run of the model's
   parameters from 20 ns in place of 30 (tt, no mismatch) moved the baseband gains by 1.3%,
   the image by 0.55 dB and the untrimmed LO leakage from -60.6 to -50.6 dBc. KLU in place of
   the default solver took no less time in qvco or mismatch_headroom, whose matrices are
   small, and in qvco it moved the start-up by 0.5 ns and the phase by 0.003 degrees, since
   a start from the noise floor follows every rounding.

   On the schematic of commit 64b13c4 we also tried the following, each against a finer step
   where the move needed a scale. The headroom bench at 20 ps (ff_cold, the three
   temperatures) read the type-A margin up to 1.0 mV high (112.53 to 113.53 mV at 105 C), the
   least tail VDS 5.1 mV high (0.2412 to 0.2462 V at -40 C), the tail margin 4.5 mV high and
   the Z-node spread up to 0.19 mV apart, for 76 CPU-s in place of 119. mismatch_headroom at
   -40 C from 20 ns read sample 11's margin 0.07 mV lower and took no less CPU time.
   channel_gain at 20 ps (ff_cold, where its row is closest) read the drift as 5.399% in place
   of 5.412% (5.408% at 5 ps), for 13 CPU-s in place of 19 a corner. dcmm_lo at 20 ps read the
   Z-node offset within 0.008 mV over the 30 samples, but the offset from the output current
   moved by -0.16 to +0.24 mV (sample 14, the largest, 4.024 to 3.926 mV against the row's 8.4,
   and 4.041 mV at 5 ps), where 10 ps reads within 0.03 mV of 5 ps and moving the reading
   windows one LO cycle earlier moves it by up to 0.16 mV; the 30 samples took 224 CPU-s in
   place of 335.

Two ngspice threads a run
   The decks of top, bias and sideband and those that signoff runs as they stand (tune, qvco,
   stress_rf, rftank, rfkick and buf, and tuning_curve and device_sigma outside CI) set no
   thread count, so ngspice took its default of two OpenMP threads a run, up to 16 threads on
   8 cores. In the clean-clone sign-off run of commit ecc2410 the rows took 5300 s, and the
   top bench at ss_cold passed its 40 minutes after ten search runs and two settled runs, so
   its six rows gave no value. Eight copies of that corner's first search run side by side
   took 141 s each with two threads and 56 s with one, and wrote the same record to the last
   digit. Every deck now sets one thread.

   With one thread a clean clone of commit b8a4a97 ran the rows in 4976 s, and top at ss_cold
   and ff_cold again passed 40 minutes, each in its whole run after two settled runs (the tt
   and ss_hot corners took 29.6 and 33.6 minutes, tune up to 22.5). The machine itself is
   slower: with the same simulations a clean clone of commit 1b574b0 had taken 2286 s on the
   earlier machine, and with top allowed 80 minutes, tune 45 and the trimmed bench 100, a
   clean clone of commit ebdf35e took 5554 s here.

   Read from the file times of that run of b8a4a97 (top, tune, the R+C core) and of every
   other bench at tt, eight runs at a time (``signoff sim signoff/upc.toml ... --corner tt
   --samples 2 -j 8``), each run's time multiplied by the runs a sign-off makes,
   the benches held a core for about 720 minutes on this machine: top about 150, the trim
   search 130, tune 75, qvco 70, mismatch_headroom 65, model_mc 50, the R+C core 50, headroom
   35, dcmm_lo 27 and sideband 19. The benches of the specification's own rows (top, tune,
   model_mc, qvco at the corners, bias and rftank) hold about 300 of them, about 38 minutes of
   8 cores, and top at ss_cold runs for over 40 minutes on its own. Moving the project's own
   rows out of CI therefore cannot bring the run within 45 minutes here. The benches
   themselves must become about twice as fast, and that is not done (pending list,
   signoff_time).
