Combiner core, baseband input and bias
======================================

The core multiplies baseband and LO with square-law combiners. Each of the eight type-A
combiners is a pair of source-driven nfet_01v8_lvt devices with their gates on VB1 and their
drains on one res_high_po load R_X, so its Z node carries the sum of one baseband and one LO
signal. The four Z nodes of each side drive the gates of four type-B devices, whose drains share
the RF tank, and the square of each sum leaves only the products at the output. The wiring of
the eight combiners follows the pin table of the architecture.

The core is DC-coupled. Every Z node has to sit at the type-B gate bias V_GB, which a
diode-connected type-B replica sets at a fixed current, so the type-A current must equal
(VDD - V_GB)/R_X at every corner. A 1/8-scale replica combiner and an OTA set that current
by moving VSNK, the gate of the four baseband sinks.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Bias at tt
     - Reason
   * - R_X (8)
     - res_high_po, w 7, l 42
     - 2.01 kohm, 0.54 mA
     - 294 um2 for 0.12% matching
   * - Type-A, baseband side (8)
     - lvt, W 40, L 0.15, nf 8
     - 0.49 mA, VDSAT 0.11 V
     - low overdrive leaves VDS headroom, short L keeps the Z node light
   * - Type-A, LO side (8)
     - lvt, W 5, L 0.15
     - 54 uA
     - same density as the baseband side, so LA sits next to the baseband node
   * - Type-B (8)
     - lvt, W 26, L 0.35, nf 4
     - 0.44 mA, 0.21 V overdrive
     - 9.1 um2 for matching, L long enough to stay out of velocity saturation
   * - R_in (4)
     - res_high_po, w 7.5, l 14.4
     - 680 ohm
     - sets h3, 108 um2 for matching
   * - Baseband sink (4)
     - nfet_01v8, W 320, L 2.5, nf 16
     - 0.97 mA, 0.25 V overdrive
     - 800 um2 for current matching

We use the low-VT device for the type-B combiner so that V_GB stays near 0.7 V and the load
keeps about 1 V across it at 1.62 V. The same device for the type-A pairs puts their sources
near 0.36 V at tt, which leaves the sinks more than 0.25 V of VDS at every corner.

Coefficients
------------

With the baseband pin voltage as X and the LO-side source voltage as Y, a type-A combiner
follows the form of the reference paper (A 2-V Low-Power CMOS Direct-Conversion Quadrature
Modulator, C.-Y. Wu and H.-S. Kao, section II)::

   Z = h1 X^2 + h2 Y^2 + h3 X + h4 Y + h5

and a type-B side gives E = g1 (A^2 + B^2 + C^2 + D^2) + ..., with v_o = 8 g1 h3 h4 (v1 v2 + v3 v4).

h3. A pin voltage v pushes a current through R_in into the baseband node, which the sink does
not take (it is a current source), so it splits between the two type-A devices on that node. A
source-driven device conducts with g_m + g_mb, because its threshold moves with the source
(body effect). At L = 0.15 um its output conductance g_ds is not small against 1/R_X, and the
device then acts as a conductance G = (g_m + g_mb + g_ds)/(1 + g_ds R_X) seen from the source.
The result is::

   h3 = R_X / (2 R_in + 1/G)

with R_in counting the 50 ohm source. At tt the operating point gives g_m = 7.23 mS,
g_mb = 0.66 mS and g_ds = 0.55 mS, so 1/G = 250 ohm and h3 = 2010 / (1460 + 250) = 1.18.
The plain form R_X/(2 R_in + 1/g_m) would give 1.26. The baseband reaches each Z node at
a = h3 x 75 mV, about 87 mV at tt.

LO path. The LO pair drain is a current source, so the LO-side type-A device passes its whole
current to Z, and the useful coefficient is a transresistance, the Z-node resistance
R_Z = R_X || r_out. The baseband-side device has a source resistance R_s = (R_in + 50) || 1/G
= 186 ohm, so r_out = r_o (1 + (g_m + g_mb) R_s) + R_s = 4.7 kohm and R_Z = 1.40 kohm.
Referred to the LA voltage, h4 = R_Z (g_m + g_mb + g_ds)/(1 + g_ds R_Z) of the LO-side device,
which is 1.26 at tt.

g1. A type-B device gives g1 = -Z_Y K_B, where Z_Y is the tank impedance. In square law
K_B = g_m^2/(4 I_D) = 9.6 mA/V2 at tt. Velocity saturation makes the drain current
K V_ov^2/(1 + V_ov/(E_sat L)), and its curvature falls as the cube of that denominator, so
the overdrive is held at 0.21 V with L = 0.35 um to keep V_ov/(E_sat L) near 0.04.

Comparison with the DC sweep
----------------------------

The coredc bench holds the LO nodes at 50 uA with current sinks and the type-B drains at VDD,
and fits each coefficient from operating points. The figures below are from
``signoff sim signoff/upc.toml coredc --corner tt``.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Derived
     - Fitted
   * - h3
     - 1.18
     - 1.155
   * - LO transresistance, one LO node moved
     - -1.40 kohm
     - -1.400 kohm
   * - h4 (per volt at LA, plus and minus 10 uA)
     - 1.26
     - 1.17
   * - K_B
     - 9.6 mA/V2
     - 9.05 mA/V2

h4 fits 7% low because the LO-side device sits near weak inversion, where its conductance
changes along the sweep. K_B fits 6% below the square-law value, the velocity saturation
estimate above.

In a full I-channel drive the product term differs from what the single-node transresistance
predicts. Two combiners share each baseband node, so a change of Z on one of them reaches the
other through g_ds and the shared source, and the LO transresistance seen with all four I-side
LO nodes moving is -0.96 kohm rather than -1.40 kohm at tt. Z also carries a cross term in
baseband and LO current of about -1.0 kV/(V A), which adds to the product. The fitted product
term is -95.4 per volt (differential output current per volt of baseband per ampere of LO
current), 1.19 times 8 K_B h3 r with the -0.96 kohm figure. The gain table should take the
fitted product, which the bench prints as product_per_v.

Bias generator
--------------

.. list-table::
   :header-rows: 1

   * - Output
     - Made by
     - Value at tt
   * - VTL, VTQ, VQ, VBUF
     - unit diode (nfet_01v8, W 2, L 0.5) on one unit from the constant-gm reference
     - 0.76 V, 10.3 uA
   * - VLOB
     - one unit through an lvt diode (W 1, L 0.15) above a 20 kohm res_high_po
     - 0.92 V
   * - V_GB (internal)
     - lvt type-B replica at 1/10 density, 40 uA from IBIAS plus 5 uA from VDD
     - 0.71 V
   * - VB1
     - type-A replica at 1/10 density over a near-threshold lvt diode, fed by (VDD - V_GB)/(16 R_X)
     - 1.10 V
   * - VSNK
     - OTA of the replica loop
     - 0.79 V

VB1 follows the loads. A res_high_po of 8 R_X from VDD into a type-B density diode makes a
copy of (VDD - V_GB)/R_X that needs no IBIAS, and half of it feeds the VB1 stack. Its bottom
diode follows the type-B threshold, so the type-A sources follow V_GB down at ff and hot.

The replica combiner has eight R_X in series, 1/8 of each type-A device, a sink for 1/8 of
the LO-side current, one finger of a baseband sink, and four 64 R_in resistors from the four
baseband pins, so it sees the mean input common mode. The OTA has a degenerated lvt input pair
(20 kohm a side) on one unit of tail current and a wide PMOS mirror load. Degeneration cuts the
gm to a quarter, so 30 pF of MIM from VSNK to VDD, with the 27 pF of sink gates, holds the
crossover under 1 MHz at every corner while the tail can still slew VSNK. The phase margin is
close to 90 degrees, because the replica Z node (16 kohm) sits far above the crossover.

Start-up
--------

Without type-A current every Z node follows VDD and the type-B devices conduct far beyond their
bias, so the sinks and type-A devices have to conduct first. Until the reference runs, a node
rdy stays low and two PMOS devices hold VSNK and VB1 at VDD. A 5 pF MIM from VB1 to VDD lets
VB1 follow a fast ramp before those PMOS devices are on. When the reference runs, rdy rises and
the pull-ups let go. The OTA then brings VSNK down from above, helped by an lvt device from
VSNK to the replica Z node that conducts only while that node is more than a threshold below
V_GB. Every Z node approaches V_GB from below, and the supply current approaches its final value
from below.

The OTA load must work at the supply where the reference starts. With a narrow PMOS mirror
(W 4) the OTA was starved between 1.2 and 1.35 V at ss_cold, pulled VSNK to 0.1 V and let the
core draw 26 mA in a static supply sweep.

Without IBIAS, V_GB runs on its 5 uA start-up share. The loop then holds the Z nodes at that
lower V_GB, and the supply current settles about 20% below its normal value.

The bias bench ramps the supply over 10 us. At 5 us the type-B devices at ss_cold still reach
the supply before the sink gates do, and the peak supply current was 1.05 to 1.15 times normal
in earlier versions of the pull-ups. A static supply sweep with and without IBIAS stands for any
slower ramp.

Results
-------

Every figure is from the schematic, run with ``signoff sim signoff/upc.toml BENCH --corner C``.
The headroom bench runs each corner at -40, 27 and 105 C, and the worst of the three is given.
Because that row replaces the corner temperature, ss_hot and ss_cold give the same headroom
figures, and the ff_cold column covers ff at 1.98 V and 105 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - bias.pm_deg
     - at least 45
     - 89.2
     - 89.4
     - 89.1
     - 89.0
   * - bias.crossover_mhz
     - at most 1
     - 0.61
     - 0.40
     - 0.56
     - 0.90
   * - bias.settle_us
     - at most 5
     - 1.76
     - 2.72
     - 2.37
     - 1.02
   * - bias.supply_peak_ratio
     - at most 1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - headroom.vds_margin_mv
     - at least 50
     - 61.1
     - 76.7
     - 76.7
     - 57.1
   * - headroom.sink_vds_min_v
     - at least 0.15
     - 0.28
     - 0.30
     - 0.30
     - 0.25
   * - headroom.tail_vds_min_v
     - at least 0.15
     - 0.177
     - 0.181
     - 0.181
     - 0.166
   * - headroom.z_spread_mv
     - at most 15
     - 7.6
     - 11.9
     - 11.9
     - 9.6
   * - lotoz.mag_ohm
     -
     - 563
     - 488
     - 591
     - 526
   * - lotoz.phase_deg
     -
     - -74.9
     - -85.1
     - -79.9
     - -65.3
   * - coredc.h3
     -
     - 1.155
     - 1.149
     - 1.183
     - 1.137
   * - coredc.kb_ma_per_v2
     -
     - 9.03
     - 6.56
     - 12.7
     - 12.9
   * - coredc.product_per_v
     -
     - -95.4
     - -100.4
     - -158.0
     - -90.2

The lotoz figures are the transimpedance from an LO node to its Z node at 1.89 GHz, with the
sign of the drawn current taken out. The eight combiners agree within 0.002% on the schematic,
so the I/Q spread there only checks the wiring. The Z node holds about 140 fF (type-B gate,
two type-A drains, the R_X end and 10 fF of wire), which with R_Z = 1.4 kohm puts its pole near
0.8 GHz at tt, and the LA node adds the rest of the phase. With the 100 uA pair tails the fundamental LO current is
about 64 uA, so b is about 36 mV at tt.

Interface values
----------------

From the operating point of the lotoz bench (bias, baseband input, core, LO driver and RF
amplifier, CM 0.35 V, IBIAS 20 uA). Currents are per device.

.. list-table::
   :header-rows: 1

   * - Value
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - V_GB (V)
     - 0.708
     - 0.716
     - 0.749
     - 0.701
   * - Z1 (V)
     - 0.709
     - 0.708
     - 0.741
     - 0.709
   * - VB1 (V)
     - 1.099
     - 1.033
     - 1.246
     - 1.128
   * - VSNK (V)
     - 0.792
     - 0.750
     - 0.777
     - 0.832
   * - BIP (V)
     - 0.358
     - 0.313
     - 0.437
     - 0.378
   * - LA1 (V)
     - 0.365
     - 0.295
     - 0.435
     - 0.406
   * - VLOB (V)
     - 0.924
     - 0.984
     - 0.951
     - 0.868
   * - VTL (V)
     - 0.763
     - 0.754
     - 0.792
     - 0.775
   * - Unit current (uA)
     - 10.3
     - 10.1
     - 7.5
     - 10.5
   * - Type-A, baseband side (mA)
     - 0.489
     - 0.329
     - 0.352
     - 0.707
   * - Type-B (mA)
     - 0.432
     - 0.375
     - 0.366
     - 0.503
   * - Baseband sink (mA)
     - 0.967
     - 0.701
     - 0.595
     - 1.368
   * - Supply of these blocks (mA)
     - 8.53
     - 6.69
     - 6.66
     - 10.97
