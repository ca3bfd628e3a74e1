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
