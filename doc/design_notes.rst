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
