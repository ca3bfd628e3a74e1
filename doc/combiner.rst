Combiner core, baseband input and bias
======================================

The core multiplies baseband and LO with square-law combiners. Each of the eight type-A
combiners is a pair of source-driven nfet_01v8 devices with their gates on VB1 and their
drains on one res_high_po_5p73 load R_X, so its Z node carries the sum of one baseband and one LO
signal. The four Z nodes of each side drive the gates of four type-B devices, whose drains share
the RF tank, and the square of each sum leaves only the products at the output. The wiring of
the eight combiners follows the pin table of the architecture.

The core is DC-coupled. Every Z node has to sit at the type-B gate bias V_GB, which a
diode-connected type-B replica sets at a fixed current, so the type-A current must equal
(VDD - V_GB)/R_X at every corner. A half-scale replica combiner and an OTA set that current
by moving VSNK, the gate of the four baseband sinks.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Reason
   * - R_X (8)
     - res_high_po_5p73, two legs in parallel, w 5.73, l 73.58 each
     - 2 kohm at a precision width, 843 um2 for 0.105% a leg, twice the end capacitance on Z
       of one leg
   * - Type-A, baseband side (8)
     - nfet_01v8, W 56, L 0.35, nf 8
     - 19.6 um2 for 0.85 mV of VGS sigma, W/L as in the first cut
   * - Type-A, LO side (8)
     - nfet_01v8, W 56, L 0.15, nf 8
     - 180 uA of LO bias, LA above the baseband source for the LO tails, a low 1/gm against the
       LA capacitance for its share of the offset
   * - Type-B (8)
     - nfet_01v8, W 23, L 0.4, nf 4
     - 9.2 um2 for 1.27 mV of VGS sigma, overdrive near 0.22 V keeps a + b clear of cut-off at
       ss_cold
   * - R_in (4)
     - res_high_po, w 8, l 13.5
     - 600 ohm, sets h3, 108 um2 for matching
   * - Baseband sink (4)
     - nfet_01v8, W 320, L 2.5, nf 16
     - 800 um2 for current matching
   * - LO pair device (8, in the LO driver)
     - lvt, W 18, L 0.15, nf 2
     - 36-unit tails of 360 uA, at the VLOB replica density

Every combiner device is regular-VT, because at the same area it matches about 1.4 times
better than the low-VT device, and the offset budget below needs it. For the type-B devices
that puts V_GB near 0.86 V, about 0.12 V higher than low VT would, and R_X keeps about 0.76 V
across it at 1.62 V. The type-A sources are set by the VB1 stack, and the LO-side current is
half of a 36-unit pair tail. The first cut used low-VT type-B devices, which put the offset a
channel at 2.72 mV.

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

   h3 = R_X / (2 (R_in + 50) + 1/G)

with 50 ohm for the source. At tt the operating point of the lotoz bench gives g_m = 6.30 mS,
g_mb = 0.58 mS and g_ds = 0.45 mS, so 1/G = 260 ohm and h3 = 2007 / (1300 + 260) = 1.29. The
plain form R_X/(2 (R_in + 50) + 1/g_m) would give 1.38. The baseband reaches each Z node at
a = h3 x 75 mV, about 96 mV at tt.

LO path. The LO pair drain is a current source, so the LO-side type-A device passes its whole
current to Z, and the useful coefficient is a transresistance, the Z-node resistance
R_Z = R_X || r_out. The baseband-side device has a source resistance R_s = (R_in + 50) || 1/G
= 186 ohm, so r_out = r_o (1 + (g_m + g_mb) R_s) + R_s = 5.23 kohm and R_Z = 1.45 kohm.
Referred to the LA voltage, h4 = R_Z (g_m + g_mb + g_ds)/(1 + g_ds R_Z) of the LO-side device
(g_m = 2.22 mS, g_mb = 0.19 mS, g_ds = 0.17 mS at 130 uA), which is 2.99 at tt.

g1. A type-B device gives g1 = -Z_Y K_B, where Z_Y is the tank impedance. In square law
K_B = g_m^2/(4 I_D) = 7.30 mA/V2 at tt (g_m = 3.71 mS at 0.47 mA). Velocity saturation makes
the drain current K V_ov^2/(1 + V_ov/(E_sat L)), and its curvature falls as the cube of that
denominator, so L = 0.4 um keeps V_ov/(E_sat L) near 0.04 at 0.22 V of overdrive.

Comparison with the DC sweep
----------------------------

On the first cut the coredc bench held the LO nodes at 130 uA with current sinks and the
type-B drains at VDD, and fitted each coefficient from operating points. Its Z nodes sat at
0.744 V, 15 mV above V_GB, as they did in the lotoz bench with the LO driver in place. The
figures below are from ``signoff sim signoff/upc.toml coredc --corner tt`` on the first cut.
coredc now runs the real LO driver at rest, with the LO sweep as added currents, and also
forces Z1 to fit the type-B curve that the behavioural model uses (g_m 3.76 mS and a
curvature of 6.32 mA/V² on the second cut at tt, Behavioural model page).

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Derived
     - Fitted
   * - h3
     - 1.29
     - 1.268
   * - LO transresistance, one LO node moved
     - -1.45 kohm
     - -1.448 kohm
   * - h4 (per volt at LA, plus and minus 10 uA)
     - 2.99
     - 2.956
   * - K_B
     - 7.30 mA/V2
     - 6.44 mA/V2

h3 fits 1.4% low. Most of that is the output resistance of the baseband sink (about 10 kohm),
which the form above leaves out and which brings the derived value to 1.27. h4 agrees within
1.2%. K_B fits 12% below g_m^2/(4 I_D). A fit over the central fifth of the sweep gives
6.37 mA/V2, so the shortfall is in the device and not in the fit. A drain current of
K V_ov^2/(1 + theta V_ov) gives the ratio of 0.88 at theta V_ov near 0.13, about three times what
velocity saturation alone accounts for, and we take the rest to be mobility reduction in the
gate field. The gain table should use the fitted K_B.

In a full I-channel drive the product term differs from what the single-node transresistance
predicts. Two combiners share each baseband node, so a change of Z on one of them reaches the
other through g_ds and the shared source, and the LO transresistance seen with all four I-side
LO nodes moving is -1.06 kohm rather than -1.45 kohm at tt. Z also carries a cross term c in
baseband and LO current of -1.07 kV/(V A), which reaches the output through g_m = 3.71 mS of the
type-B devices. The fitted product term is -84.0 per volt (differential output current per volt
of baseband per ampere of LO current), 1.22 times 8 K_B h3 r = -69.0 with the -1.06 kohm figure.
The cross term adds 4 g_m c = -15.9, and the sum of -84.9 is within 1.1% of the fit. The gain
table should take the fitted product, which the bench prints as product_per_v.

Z-node capacitance budget
-------------------------

The LO reaches each Z node as a current into a node that is almost pure capacitance at
1.89 GHz, so b, and with it the USB power, falls as 1/C_Z. Every size chosen for matching adds
to C_Z, so matching and output power share one budget. The split below is at tt. The wiring is
from the extracted core (``signoff sim signoff/upc_core.toml core_zcap --corner tt``); the
device and R_X terms are estimates from the operating point of the lotoz bench and the kit's
end-capacitance formula, without gate-drain overlap and the Miller share of the type-B
gate-drain capacitance.

.. list-table::
   :header-rows: 1

   * - Part
     - First cut (fF)
     - Second cut (fF)
   * - Type-B gate (lvt, W 23, L 0.4)
     - about 50
     - 48.3
   * - Type-A drain, baseband side
     - about 12
     - 11.8
   * - Type-A drain, LO side
     - about 6
     - 8.8
   * - R_X end (half the resistor's plate capacitance)
     - about 21
     - 15.5
   * - Wiring
     - 10, estimated
     - 15.3, extracted
   * - Sum of the parts above
     - about 99
     - 99.7

The resized core has regular-VT type-B devices, twice the LO-side drain width, two R_X legs a
load and 21.65 fF of extracted wiring a Z node (core_zcap in ``signoff run
signoff/upc_core.toml``), and its terms were not split again. On the schematic the wider
LO-side devices and the second leg cost about 2.1 dB of USB at ss_hot (design notes, offset
budget and the resized core).

The lotoz bench reads the LO-to-Z transimpedance, which includes what the list leaves out. On
the extracted core at tt it is 520 ohm at -83 degrees, which is 161 fF of effective Z-node
capacitance. A 0.5 fF difference between two Z nodes moves their LO amplitude by 0.33 to 0.35%
and their phase by 0.06 to 0.09 degrees over the corners (lotoz.half_ff_mag_pct and
lotoz.half_ff_phase_deg), which sets the limits of the rows lo_to_z_amplitude_half_ff and
lo_to_z_phase_half_ff.

Offset budget for LO leakage
----------------------------

A DC offset o_k on the Z node of combiner k adds 2 K_B o_k b to its type-B current at the LO.
Its sign is the LO sign of that combiner in the pin table, and the Com_B2 side enters the
output with a minus sign. The I channel's LO term therefore follows (Z1 - Z2) + (Z3 - Z4), and
the Q channel's follows (Z6 - Z5) + (Z8 - Z7). A differential input moves these sums by +2 h3
and -2 h3 per volt, so each sum divided by its own measured step is the input-referred
differential offset, o_I or o_Q. The wanted output is 8 K_B b (x LOI - y LOQ) for half-inputs
x and y, and the offsets add 4 K_B b (o_I LOI - o_Q LOQ) on the same scale, so LO leakage is
sqrt(o_I^2 + o_Q^2)/V_d for a differential baseband amplitude V_d. At -25 dBc (0.056) and
V_d = 150 mV the combined offset must stay below 8.4 mV. The dcmm_lo bench takes the Z-node
sums with the LO running (offset_mv) and the same sums of the core's output current at the LO
(out_offset_mv), which also hold type-B threshold, K_B and LO-amplitude mismatch.

Two type-A devices share each baseband node and feed opposite outputs, so a threshold
difference between them splits the node's current and moves their Z nodes apart by about
R_X g_m dVT / 2. That split cancels in both sums above, but not in the Z-node bias, which is
why z_node_bias holds on the schematic and not under mismatch.

Offset budget by contributor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make offset-budget`` runs the dcmm_lo circuit at tt on the schematic once as drawn and once
for each of the 60 devices of the core (each R_X leg on its own), bbin and the LO driver with that device alone shifted,
a transistor by 1 mV of threshold (its gate moved 1 mV against it) and a resistor by 0.1% of
its length, at 27 and 105 C. The change of out_offset_i_mv and out_offset_q_mv is each
device's sensitivity. The kit sigma of each device kind comes from the same target: each kind
alone, a transistor diode-connected at its rest current and a resistor at a fixed current,
over 300 samples of the kit's mismatch, so a transistor's sigma is its gate-referred VGS
spread at that current. A contributor's share of a channel is the root-sum-square of kit sigma
times sensitivity over its devices. The table below is printed by budget/budget_table.py from
one run of the target on the resized circuit (2.5 minutes on 8 cores):

.. list-table::
   :header-rows: 1

   * - Contributor
     - Kit sigma
     - Largest sensitivity a device at 27 C, I / Q
     - Share a channel at 27 C, I / Q (mV)
     - Share a channel at 105 C, I / Q (mV)
   * - LO pair
     - 3.24 mV
     - 0.144 / 0.145 mV/mV
     - 0.94 / 0.94
     - 1.19 / 1.20
   * - type-B
     - 1.27 mV
     - 0.356 / 0.357 mV/mV
     - 0.90 / 0.90
     - 0.93 / 0.94
   * - baseband type-A
     - 0.845 mV
     - 0.431 / 0.428 mV/mV
     - 0.71 / 0.71
     - 0.72 / 0.72
   * - LO-side type-A
     - 1.53 mV
     - 0.205 / 0.205 mV/mV
     - 0.63 / 0.63
     - 0.81 / 0.81
   * - baseband sink
     - 0.117 mV
     - 3.455 / 3.461 mV/mV
     - 0.57 / 0.57
     - 0.50 / 0.50
   * - R_X
     - 0.105 %
     - 0.178 / 0.178 mV/0.1%
     - 0.53 / 0.53
     - 0.56 / 0.56
   * - R_in
     - 0.23 %
     - 0.046 / 0.046 mV/0.1%
     - 0.15 / 0.15
     - 0.03 / 0.03
   * - LO pair tail
     - 0.578 mV
     - 0.010 / 0.006 mV/mV
     - 0.01 / 0.01
     - 0.01 / 0.01
   * - All
     - 
     - 
     - 1.80 / 1.80
     - 2.01 / 2.01

For a resistor the sensitivity is taken per 0.1% of its length, which moves its value a
little less than 0.1% because the contact heads stay. Each R_X leg is shifted on its own, and
a leg's kit sigma is taken on one leg. The LO-side type-A devices (xal1 to xal8) reach the
output through the LA node and the LO pair: their threshold moves the split of the LO current
between their own 1/gm and the LA capacitance, which is why larger LO pairs raised their share
(design notes). At 27 C the budget gives 1.80 mV a channel against the 1.85 mV that the
specification's -25 dBc at the worst of 30 needs with 1.5 dB of margin, and 2.01 mV at 105 C.
The first cut's core gave 2.72 mV at 27 C and 3.85 mV at 105 C (the same target on commit
8cfa608), led by its low-VT type-B devices, its single R_X leg and its baseband sinks, which
left saturation at 105 C. There dcmm_lo's measured sigma over 30 samples was 2.69 mV (I) and
3.39 mV (Q) in the clean-clone sign-off run of that commit.

Bias generator
--------------

.. list-table::
   :header-rows: 1

   * - Output
     - Made by
   * - VTL, VTQ, VQ, VBUF
     - unit diode (nfet_01v8, W 2, L 0.5) on one unit from the constant-gm reference
   * - VLOB
     - one unit through an lvt diode (W 1, L 0.15) above a 22 kohm res_high_po
   * - V_GB (internal)
     - type-B replica of two type-B fingers (W 11.8, L 0.4), 200 uA mirrored from IBIAS plus
       about 25 uA from VDD
   * - VB1
     - lvt diode (W 180, L 0.25) over a regular-VT diode (W 212, L 0.4) and 2.65 kohm of
       res_high_po, three units of the constant-gm current
   * - VSNK
     - OTA of the replica loop

The VB1 stack sets the type-A sources. Both of its diodes run in weak inversion, so at a fixed
current they rise faster at cold than V_GB does and the type-A headroom shrinks at -40 C. The
constant-gm current rises about 35% from -40 to 105 C, and its drop across the 2.65 kohm at
the foot of the stack (about 80 mV at tt) turns that slope the other way. The sources then sit
high enough at 105 C for the baseband sinks to keep 60 mV over VDSAT at ff_cold, and low
enough at cold for the type-A devices (headroom on the schematic, design notes).

The replica combiner is at 1/2 scale, with parts that are whole fingers of the real ones: one
R_X leg (twice R_X), four of the eight fingers of a baseband type-A device and of an LO-side
device, one of the two fingers of an LO pair device, a 9-unit sink on VTL (a quarter of a
36-unit tail) and four fingers of a baseband sink. Four resistors of 16 R_in from the baseband
pins let it see the mean input common mode. The OTA settles the replica's Z node about 40 mV
under V_GB, its systematic offset with the load at the output's voltage, nearly the same at
every corner. A 173 ohm resistor under the replica load (xrrz), whose drop follows the replica
current, puts the core's Z nodes back on V_GB.

The OTA has a degenerated lvt input pair (20 kohm a side) on one unit of tail current and a wide
low-VT PMOS mirror load (W 20), which conducts from about 1.2 V of supply at ss_cold. Degeneration cuts the gm to a quarter, so 30 pF of MIM from VSNK to
VDD, with the 27 pF of sink gates, holds the crossover under 1 MHz at every corner while the
tail can still slew VSNK. The phase margin is close to 90 degrees, because the replica Z node
(16 kohm) sits far above the crossover.

Start-up
--------

Without type-A current every Z node follows VDD and the type-B devices conduct far beyond their
bias, so the sinks and type-A devices have to conduct first. Until the OTA can work, a node rdy
stays low and two PMOS devices hold VSNK and VB1 at VDD. A 5 pF MIM from VB1 to VDD lets VB1
follow a fast ramp before those PMOS devices are on. rdy is made by a replica of the OTA's load
half on one unit of tail current, mirrored 1:1 into 200 kohm, so it rises only once the OTA's
PMOS load can carry its tail. Taking rdy from the reference itself is not enough, because at
ss_cold the reference runs about 0.15 V of supply before the OTA load does. When rdy rises the
pull-ups let go. The OTA then brings VSNK down from above, helped by an lvt device from
VSNK to the replica Z node that conducts only while that node is more than a threshold below
V_GB. Every Z node approaches V_GB from below, and the supply current approaches its final value
from below.

The OTA load must work at the supply where the reference starts. With a narrow PMOS mirror
(W 4) the OTA was starved between 1.2 and 1.35 V at ss_cold, pulled VSNK to 0.1 V and let the
core draw 26 mA in a static supply sweep.
With the regular-VT type-B devices V_GB, and with it the gate of the OTA's input device on the
VSNK side, sits higher, and the regular-VT PMOS load (|VT| about 1.15 V at ss and -40 C) again
let that device pull VSNK to 0.24 V between 1.24 and 1.5 V of supply: 1.27 times the settled
current. The load and its replica in the rdy path are now low-VT.

Without IBIAS, V_GB runs on its start-up share of about 25 uA. The loop then holds the Z nodes
at that lower V_GB, and the supply current of the whole IP with the QVCO off settles 19 to 26%
below its normal value over the corners (bias bench, sign-off run of the second cut).

The bias bench ramps the supply over 10 us. At 5 us the type-B devices at ss_cold still reach
the supply before the sink gates do, and the peak supply current was 1.05 to 1.15 times normal
in earlier versions of the pull-ups. A static supply sweep with and without IBIAS stands for any
slower ramp.

Results of the first cut
------------------------

The figures of the second cut, with the extracted core, are in the README. The ones below are
kept from the first cut (lvt type-A devices at W 40 and L 0.15,
R_X of w 7 and l 42, 28-unit LO tails), for comparison. Its headroom figures were taken at a
common mode of 0.03 to 0.04 V by mistake (see the design notes). Every figure is from the schematic. The bias, headroom and lotoz figures are from the sign-off
run of the first cut (signoff run signoff/upc.toml), and the coredc figures from
``signoff sim signoff/upc.toml coredc --corner C``. The headroom bench runs each corner at -40,
27 and 105 C, and the worst of the three is given.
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
     - 89.30
     - 89.52
     - 89.32
     - 89.11
   * - bias.crossover_mhz
     - at most 1
     - 0.55
     - 0.34
     - 0.47
     - 0.84
   * - bias.settle_us
     - at most 5
     - 1.77
     - 2.84
     - 2.51
     - 1.02
   * - bias.supply_peak_ratio
     - at most 1
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - headroom.vds_margin_mv
     - at least 50
     - 73.2
     - 72.3
     - 72.3
     - 71.0
   * - headroom.sink_vds_min_v
     - at least 0.15
     - 0.28
     - 0.30
     - 0.30
     - 0.25
   * - headroom.tail_vds_min_v
     - at least 0.15
     - 0.178
     - 0.181
     - 0.181
     - 0.172
   * - headroom.z_spread_mv
     - at most 15
     - 10.2
     - 8.1
     - 8.1
     - 13.8
   * - lotoz.mag_ohm
     -
     - 551
     - 454
     - 576
     - 527
   * - lotoz.phase_deg
     -
     - -73.4
     - -83.2
     - -76.8
     - -63.2
   * - coredc.h3
     -
     - 1.268
     - 1.244
     - 1.288
     - 1.252
   * - coredc.kb_ma_per_v2
     -
     - 6.44
     - 4.37
     - 9.91
     - 9.68
   * - coredc.product_per_v
     -
     - -84.0
     - -87.0
     - -145.4
     - -80.5

Every headroom row is met at every corner. The least type-A margin is 71.0 mV, at ff and
-40 C, and the Z nodes stay within 13.8 mV of V_GB, with the largest distance at ff and 105 C.
At ss and -40 C the type-A devices run near weak inversion, so their mean current rises with
the square of the baseband swing, which the replica combiner does not carry. With R_in at
600 ohm that shift stays small, and there the Z nodes sit within 4.8 mV of V_GB with 72.3 mV
of margin.

The lotoz figures are the transimpedance from an LO node to its Z node at 1.89 GHz, with the
sign of the drawn current taken out. The eight combiners agree within 0.003% on the schematic,
so the I/Q spread there only checks the wiring. At tt the magnitude fits a single pole near
0.78 GHz on R_Z = 1.45 kohm, which is about 140 fF on the Z node (type-B gate, two type-A
drains, the R_X end and 10 fF of wire). That pole gives -67.7 degrees, and the LA node adds the
rest of the phase. The 28-unit pair tails carry 260 uA at tt, so a fully switched pair gives
about 166 uA of fundamental LO current and b of at most about 90 mV at tt.

The first cut's coredc bench held the LO nodes at the tt current at every corner. At ss_cold,
where the unit current is 7.5 uA, its Z nodes therefore sat 54 mV under V_GB, and its figures
there are for comparison only.

Interface values of the first cut
---------------------------------

From the operating point of the lotoz bench in the sign-off run of the first cut (bias,
baseband input, core, LO driver and RF amplifier, CM 0.35 V, IBIAS 20 uA).
Currents are per device.

.. list-table::
   :header-rows: 1

   * - Value
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - V_GB (V)
     - 0.729
     - 0.740
     - 0.766
     - 0.719
   * - Z1 (V)
     - 0.744
     - 0.746
     - 0.778
     - 0.739
   * - VB1 (V)
     - 1.077
     - 1.007
     - 1.226
     - 1.109
   * - VSNK (V)
     - 0.767
     - 0.715
     - 0.754
     - 0.815
   * - BIP (V)
     - 0.353
     - 0.312
     - 0.432
     - 0.371
   * - LA1 (V)
     - 0.365
     - 0.287
     - 0.437
     - 0.422
   * - VLOB (V)
     - 0.946
     - 1.009
     - 0.968
     - 0.887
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
     - 0.396
     - 0.235
     - 0.282
     - 0.618
   * - Type-B (mA)
     - 0.471
     - 0.410
     - 0.436
     - 0.537
   * - Baseband sink (mA)
     - 0.787
     - 0.520
     - 0.449
     - 1.197
   * - Supply of these blocks (mA)
     - 8.71
     - 6.85
     - 7.10
     - 11.10
