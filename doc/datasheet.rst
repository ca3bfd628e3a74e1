newquadupconverter datasheet
============================

newquadupconverter is a direct-conversion quadrature upconverter for the DECT band (1.88 to
1.90 GHz) on SKY130. It takes differential baseband I and Q, makes its own quadrature LO in an
LC QVCO with a 3-bit band bank, and delivers the upper sideband into a 100 ohm differential
load through source followers. The modulator is a square-law combiner core: eight type-A
combiners each add one baseband and one LO signal on a Z node, and two type-B combiners
square and sum the Z nodes on one shared LC tank, where only BBI·LOI - BBQ·LOQ survives. The
combiner core is drawn in Magic; the other blocks are hand-written SPICE on the kit's devices,
and the inductors are lumped spiral models with a Q of 10.

Where a figure comes from is marked in every table: *extracted* is the transistor circuit
with the combiner core simulated from its extracted netlist (capacitance only) and the other
blocks from their schematics with junction areas and estimated wire loads; *model* is the
real-number SystemVerilog model with parameters from block benches at the same corner (see the
Behavioural model page). Unless a table says otherwise, the figures are from the second cut's
sign-off run (``signoff run signoff/upc.toml``, 2726 s on 8 cores, before the offset trim); the
README's results hold the corner figures of the latest sign-off run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, one rail
   * - BBIP, BBIN, BBQP, BBQN
     - analog input
     - 300 mVpp differential a channel at 10 MHz, common mode 0.30 to 0.40 V, 50 ohm source a
       pin; each pin draws about 0.12 mA of DC into the IP at 0.35 V
   * - VTUNE
     - analog input
     - 0 V to VDD through 1 kohm; a higher VTUNE tunes higher
   * - BAND0, BAND1, BAND2
     - static digital input
     - CMOS levels through 1 kohm, shared by the QVCO and the RF tank (code 0 is the highest
       frequency); a set bit draws about 4 uA
   * - EN_QVCO
     - static digital input
     - CMOS level; high runs the QVCO
   * - TRIMI0 to TRIMI5, TRIMQ0 to TRIMQ5
     - static digital input
     - CMOS levels through 1 kohm; the I and Q offset trim codes in 6-bit two's complement,
       bit 5 the sign (-32 to +31); all low adds no offset
   * - IBIAS
     - current input
     - 20 uA into the pin from a source with 1 Mohm in parallel; the IP starts and draws no
       more than its normal current without it
   * - RFP, RFN
     - RF output
     - differential into 100 ohm, DC level 0.92 V at tt (source followers)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 105
     - C
   * - LO frequency, one band setting
     - 1880
     - 1890
     - 1900
     - MHz
   * - Baseband, differential a channel
     -
     - 300
     -
     - mVpp
   * - Baseband frequency
     -
     - 10
     -
     - MHz
   * - Baseband common mode
     - 0.30
     - 0.35
     - 0.40
     - V
   * - IBIAS
     -
     - 20
     -
     - uA
   * - Load between RFP and RFN
     -
     - 100
     -
     - ohm

Results per corner
------------------

LO at 1.89 GHz, baseband 300 mVpp differential at 10 MHz, common mode 0.35 V. The corners are
tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, resistors and MIMs high), ss_cold (1.62 V, -40 C,
high) and ff_cold (1.98 V, -40 C, low). The figures are from the sign-off run of commit 860bedd
(resized core); the pictures below are from the core before its resizing, as their runs
name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - USB power (dBm)
     - extracted
     - at least -22
     - -13.0
     - -20.8
     - -12.9
     - -6.7
   * - USB power (dBm)
     - model
     - at least -22 (stretch)
     - -13.6
     - -21.3
     - -13.1
     - -7.1
   * - Image (dBc)
     - extracted
     - at most -35
     - -66.9
     - -67.8
     - -68.3
     - -70.1
   * - LO leakage, no mismatch (dBc)
     - extracted
     -
     - -68.4
     - -76.3
     - -71.2
     - -70.0
   * - LO-3BB (dBc)
     - extracted
     - at most -38
     - -56.7
     - -62.4
     - -43.2
     - -45.7
   * - USB lead over every tone, 1.7 to 2.1 GHz (dB)
     - extracted
     - at least 20
     - 56.7
     - 62.4
     - 43.2
     - 45.7
   * - Supply power (mW)
     - extracted
     - at most 36 at tt
     - 33.65
     - 26.84
     - 24.75
     - 42.70
   * - Band code chosen
     - extracted
     -
     - 3
     - 1
     - 2
     - 4
   * - Tuning margin around 1.88 to 1.90 GHz, best band (MHz)
     - extracted
     - at least 0
     - 34.5
     - 43.2
     - 42.5
     - 18.7
   * - QVCO start-up from rest (ns)
     - extracted
     - at most 100
     - 7.7
     - 9.2
     - 8.0
     - 5.9
   * - QVCO quadrature, I leading Q (deg)
     - extracted
     - 85 to 95
     - 90.01
     - 90.00
     - 90.00
     - 90.01
   * - RF tank least Re(Y), QVCO off, 1.5 to 2.5 GHz (mS)
     - extracted
     - at least 0
     - 0.663
     - 0.858
     - 0.598
     - 0.527
   * - Buffer gain into 100 ohm
     - extracted
     - at least 0.45
     - 0.509
     - 0.476
     - 0.503
     - 0.591

Outside 1.5 to 2.5 GHz the real part of the RF tank's admittance is not held positive. In
band 0 it turns negative far above the band, where the tank has no resonance.

The output power spread over the corners is 14.2 dB on the transistors and 14.1 dB in the
model, against the stretch target of 3 dB. Before the resizing most of it was the type-B
curvature g1, 4.4 mA/V² at ss_hot and 9.2 mA/V² at ff_cold, and the LO amplitude at the Z
nodes. In this run the LO sat 2.8 MHz from 1.89 GHz at ss_cold, over the 1 MHz of lo_held,
because the top bench's single VTUNE correction fell short near the top of band 2; the bench
now passes such a band over and corrects again where it must (design notes).

.. image:: img/spectrum_tt.png
   :alt: Output spectrum at tt

The output spectrum at tt, extracted core, 1.8 V, 27 C (LO at 0 MHz, USB at +10 MHz, image
at -10 MHz, LO-3BB at -30 MHz).

.. image:: img/supply_temp.png
   :alt: USB power and image over supply and temperature at tt

USB power and image at tt over supply (27 C) and temperature (1.8 V), from
``signoff sim signoff/upc.toml top --corner tt --at vdd=1.62,1.8,1.98 -j 3`` and ``--at
temp=-40,27,105 -j 3`` (extracted core, with the model's figures from the same runs).
USB power moves by 0.8 dB over supply and by 10.3 dB over temperature (-7.6 dBm at -40 C,
-17.9 dBm at 105 C); the image stays between -73.9 and -76.4 dBc. The model's image reads
-53 to -59 dBc, because its rest run reads the QVCO before the quadrature has settled
(Behavioural model page). At -40 C the LO sits up to 1.07 MHz from 1.89 GHz in the spectrum
window, above the 1 MHz of the lo_held row, which is judged at the sign-off corners only; the
case stands in the pending list. Supply power at 105 C is 36.1 mW; the 36 mW row holds at
27 C only.

.. image:: img/qvco_tuning.png
   :alt: QVCO tuning per band over the corners

QVCO frequency against VTUNE for every band code at the four sign-off corners, from
``signoff sim datasheet/upc_datasheet.toml tuning_curve --corner tt,ss_hot,ss_cold,ff_cold
--at band=0,1,2,3,4,5,6,7``; the shaded strip is 1.88 to 1.90 GHz.

Mismatch
--------

Mismatch at tt, 30 fixed seeds, in the sign-off run of commit 860bedd (resized core).

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - Limit
     - Worst
     - Samples outside
   * - Image ratio (dBc)
     - model
     - at most -30
     - -36.3
     - 0
   * - LO leakage (dBc)
     - model
     - at most -25
     - -29.1
     - 0
   * - QVCO quadrature (deg)
     - extracted
     - 88.5 to 91.5
     - 88.524 (sigma 0.62)
     - 0
   * - Combined input-referred offset, Z nodes (mV)
     - extracted
     - at most 8.4
     - 5.14
     - 0
   * - Same, from the core's output current (mV)
     - extracted
     - at most 8.4
     - 5.33
     - 0
   * - LO-to-Z amplitude spread (%)
     - extracted
     - at most 2.8
     - 2.22
     - 0
   * - LO-to-Z phase spread (deg)
     - extracted
     - at most 1.6
     - 3.54
     - 10
   * - Type-A VDS - VDSAT at -40 C (mV)
     - extracted
     - at least 50
     - 91.8
     - 0
   * - Z node against V_GB at 105 C (mV)
     - extracted
     - at most 15
     - 29.9
     - 10

The offset a channel has 1.52 mV (I) and 1.88 mV (Q) of sigma from the core's output current
over the 30 samples of dcmm_lo, against 2.69 and 3.39 mV before the resizing.

The whole circuit was run at tt for 8 of the same seeds with ``make mismatch-top``, which
prints the transistors' figures beside the model's for each seed (the model from the top
bench's own block benches of that seed). For the trimmed column the top bench first runs the
trim search at the band and VTUNE it found, then makes its whole run with those codes. The
table is from one run of the target on commit 677e573 (extracted core, 8 jobs on 8 cores,
31 minutes), on the core before its resizing; the target was not run on the resized core:

.. list-table::
   :header-rows: 1

   * - Seed
     - Image, extracted (dBc)
     - Image, model (dBc)
     - LO leakage, extracted (dBc)
     - LO leakage, model (dBc)
     - Trim codes found, I / Q
     - LO leakage trimmed, extracted (dBc)
   * - 1
     - -45.2
     - -42.8
     - -29.7
     - -28.7
     - -7 / -7
     - -61.0
   * - 2
     - -52.3
     - -51.5
     - -27.7
     - -26.8
     - -1 / 12
     - -59.4
   * - 3
     - -39.5
     - -38.0
     - -35.4
     - -33.2
     - -2 / -5
     - -65.0
   * - 4
     - -47.9
     - -47.2
     - -35.2
     - -34.5
     - 5 / 0
     - -54.2
   * - 5
     - -43.1
     - -44.4
     - -33.4
     - -32.2
     - 6 / 3
     - -56.4
   * - 6
     - -42.5
     - -44.2
     - -24.3
     - -23.0
     - -19 / 0
     - -53.5
   * - 7
     - -41.9
     - -39.9
     - -33.4
     - -32.2
     - 2 / -6
     - -58.3
   * - 8
     - -47.9
     - -50.2
     - -28.4
     - -27.1
     - -4 / -10
     - -51.2

With the trim, the LO leakage of the whole circuit in its modulated run lies between -65.0
and -51.2 dBc for the 8 seeds, against the trim's aim of -45 dBc. The trim moves the image by
at most 0.1 dB. Before trim, seed 6 read -24.3 dBc on that core, over the specification's
-25 dBc, and four seeds missed the aim of -30 dBc for the worst of 8. The resizing was made
for this (combiner page, offset budget by contributor); the model's mismatch run on the
resized core reads -29.1 dBc at worst of 30.

The model reads LO leakage 0.7 to 2.2 dB above the transistors for the same seed, within
1.5 dB at seven of the eight and 2.2 dB at seed 3, and image within 2.5 dB. The gap that the
second cut left, with the model 0.5 to 3.7 dB low, was the tank's own LO leakage reaching
each Z node through the type-B gate-drain capacitance, which the rest run's LO at Z held and
the tank fit held again. With that share taken out, and with the LO's second harmonic at Z
and each type-B device's LO gain over the rest window in the model, the model reads high
(design notes, behavioural model, where the three attempts are kept). The rest of seed 3's
gap shows only under modulation, and stands in the pending list (model_lo_leak_gap). In the
clean-clone sign-off run of commit f62ae92 model_mc read -23.0 dBc at worst of 30 samples
before trim (sample 6), before the resizing.

Offset trim
-----------

Each channel has a signed 6-bit current-steering DAC (upc_trim) that adds a differential DC
offset at the baseband source nodes, so that a radio's calibration can cancel the LO leakage
that mismatch leaves. Every bit steers 2^k PMOS units into the P node when set and into the
N node when clear, with bit 5 inverted and one fixed unit into N, so P and N carry 32 units
each at code 0 and the common-mode current does not move with the code. NMOS companion sinks
take those 32 units back out of each node, so the Z nodes stay where the bias loop puts them.
The unit current is a mirror of IBIAS, and a unit into a baseband node acts like a voltage
of the unit times R_in plus the 50 ohm source at its pin, so the step follows the input
resistors over the corners. A positive code acts like BBIP raised against BBIN (BBQP against
BBQN for Q).

The trimdac bench sweeps every code of each channel at DC and reads the input-referred offset
from the Z nodes, referred to the input by the channel's own gain
(``signoff sim signoff/upc.toml trimdac --corner tt,ss_hot,ss_cold,ff_cold --samples 0``,
extracted core, no mismatch):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Step (mV a code)
     - at most 1.0
     - 0.511
     - 0.590
     - 0.541
     - 0.440
   * - Range, least of the two ends (mV)
     - at least 12
     - 15.8
     - 18.3
     - 16.7
     - 13.7
   * - Worst DNL (LSB)
     -
     - 0.00
     - 0.08
     - 0.12
     - 0.10
   * - Worst INL (LSB)
     -
     - 0.00
     - 0.05
     - 0.07
     - 0.06
   * - Code steps that are not positive
     - 0
     - 0
     - 0
     - 0
     - 0

The range is set by type-A headroom at ff_cold and -40 C with both codes at full scale, which
moves the Z nodes like a DC offset on the baseband pins; the design notes give the figures.
The DAC draws about 75 uA from VDD.

The trim search (``signoff sim signoff/upc.toml trim_search --corner tt --samples 30``,
extracted core, the sign-off's 30 mismatch samples at tt) finds the codes as a radio's
calibration would, from the output alone: one run of the IP at rest with its QVCO running
reads the LO phasor at RFP and RFN against the LO's own phase, then with one channel's code
at +8, then the other's, then with a baseband step on each channel for the USB that the
channel gains make of a 150 mV-peak baseband. The LO phasor is linear in the two codes, so
two probes give them; they are rounded, confirmed in one more run, and stepped once more if
the residual still moves a code. The codes found at 27 C are then held at -40 and 105 C, and
the run held at 105 C also steps each code by 8, so the range over the offset is judged there
too. The table is from the sign-off run of commit 860bedd on the resized core. Its confirming
runs read the rest point alone against the search run's gains (design notes, sign-off time).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst of 30
     - Range over the 30 samples
   * - LO leakage at rest, untrimmed (dBc)
     -
     - -28.7
     - -57.7 to -28.7
   * - LO leakage at rest, trimmed (dBc)
     - at most -45
     - -50.1
     - -72.1 to -50.1
   * - Offset found, I / Q (mV)
     -
     -
     - -3.6 to 3.5 / -4.5 to 3.4
   * - Codes, I / Q
     -
     -
     - -7 to 7 / -6 to 8
   * - Largest code, share of its side (%)
     - at most 75
     - 25.8
     -
   * - Range over the offset, lesser of 27 and 105 C
     - at least 1.5
     - 3.34 (at 105 C)
     -
   * - LO leakage with the codes of 27 C, at -40 C (dBc)
     -
     - -42.2
     - -62.9 to -42.2
   * - The same at 105 C (dBc)
     - at most -35 (both)
     - -40.1
     - -60.9 to -40.1

The trim holds over temperature in all 30 samples. Before the core was resized it held in 23
of 30 (-29.5 dBc at worst at 105 C, clean-clone sign-off run of commit 8cfa608), because the
baseband sinks left saturation at 105 C and the type-A offsets' input-referred share nearly
doubled there (design review, review of the offset trim, F1).

Current budget
--------------

Supply current at tt, 1.8 V, 27 C, with the QVCO running in band 3 at VTUNE = 0.9 V and the
baseband at rest, read where each block returns to ground
(``signoff sim datasheet/upc_datasheet.toml current_budget --corner tt``, extracted core).

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - What it carries
   * - upc_qvco
     - 6.42
     - two cores and their coupling pairs
   * - upc_buf
     - 4.08
     - two source followers
   * - upc_core
     - 3.67
     - eight type-B devices
   * - upc_bbin
     - 1.85
     - four baseband sinks: the baseband-side type-A current less the 0.35 mA that returns
       through R_in to the baseband sources, whose pins sit under the baseband nodes
   * - upc_lodrv
     - 1.39
     - four LO pair tails, the LO-side type-A current
   * - upc_bias
     - 0.60
     - references, replica combiner, OTA, start-up
   * - upc_rfamp
     - 0.26
     - Q-enhancement tail, band plate dividers
   * - upc_trim
     - 0.07
     - trim DAC units and companion sinks
   * - Total from VDD
     - 18.67
     - 33.6 mW

The blocks return 18.34 mA to ground, and the rest of the supply current leaves through the
baseband pins. The figures are from the resized core (the same command on commit 860bedd).

Model agreement
---------------

USB power of the model against the transistors at every corner, in the sign-off run (row
model_agreement, at most 1.5 dB):

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (dBm)
     - Model (dBm)
     - Difference (dB)
   * - tt
     - -11.30
     - -11.75
     - 0.46
   * - ss_hot
     - -19.83
     - -20.00
     - 0.16
   * - ss_cold
     - -9.58
     - -9.28
     - 0.30
   * - ff_cold
     - -5.40
     - -4.63
     - 0.77

Over supply and temperature at tt the difference stays between 0.43 and 0.49 dB (the runs of
the supply and temperature picture).

Crossings
---------

Each block's shortest bench was run once at six crossings of the specification's ranges
outside the sign-off corners (ss at 1.98 V and -40 C, ff at 1.62 V and 105 C, and the four
pairings of process with the opposite passives; ``make crossings``, recorded on the Crossings
page). Every block works at every crossing. One row misses: at ff with high resistors and
MIMs, 1.98 V and 105 C, the baseband sinks keep 0.149 V of VDS against 0.15 V. Bias settling
at the same crossing is 4.61 us against 5 us.

Device voltages
---------------

Largest voltage across any pair of terminals of each large-signal device in the sign-off
run, over the four corners. The kit's 1.8 V devices are held to 1.98 V (VDD plus 10%), the
varactor to the 2.07 V that its model states.

.. list-table::
   :header-rows: 1

   * - Device
     - Terminals
     - Peak (V)
     - Corner
     - Limit (V)
   * - QVCO cross-coupled pair
     - drain-source, gate-source
     - 1.35
     - ff_cold
     - 1.98
   * - QVCO cross-coupled pair
     - gate-drain
     - 1.33
     - ff_cold
     - 1.98
   * - QVCO coupling pair
     - drain-source
     - 1.42
     - ff_cold
     - 1.98
   * - QVCO coupling pair
     - gate-source, gate-drain
     - 1.12
     - ff_cold
     - 1.98
   * - QVCO varactor
     - plate to plate
     - 1.34
     - ff_cold
     - 2.07
   * - QVCO band switch
     - gate-drain, gate-source, on or off
     - 1.88
     - ff_cold
     - 1.98
   * - RF band switch
     - gate-drain, gate-source, on or off
     - 1.89
     - ff_cold
     - 1.98
   * - LO pair
     - gate-source, gate-drain
     - 1.11
     - ss_hot
     - 1.98
   * - LO pair
     - drain-source
     - 0.31
     - ss_cold
     - 1.98
   * - Output follower
     - drain-source, gate-source
     - 0.94
     - ss_cold
     - 1.98

The QVCO tank nodes swing to 2.68 V above ground at ff_cold, and no device in the table sees
more than its figure across its own terminals.

The type-B combiner devices are not in the table. Their drains sit on the RF tank, so their
drain-source voltage rises above VDD by the tank's swing and exceeds 1.98 V at a 1.98 V
supply.

Layout
------

.. image:: img/layout_core.png
   :alt: Combiner core layout

The combiner core (upc_core) in Magic, 151.0 um by 116.0 um (17,523 um²), zero DRC errors, LVS
match, Z-node wiring 21.65 fF a node and 0.018 fF between I and Q (core_zcap in signoff run
signoff/upc_core.toml, SIGNOFF PASS).
