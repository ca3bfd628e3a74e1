Behavioural model
=================

The real-number model (model/upc_model.sv) computes the output as the combiners do. Each of
the eight type-A combiners k puts the sum of its baseband pin and its LO on a Z node::

   z_k = h3_k (v_bb,k + o_k) + b_k lo_k + b2_k lo2_k

where v_bb,k is the pin voltage about the common mode, o_k the combiner's input-referred
offset, b_k the LO amplitude at the Z node and lo_k the LO phase that the pin table gives it
(LA1 +LOI, LA2 -LOI, LA3 -LOI, LA4 +LOI, LA5 -LOQ, LA6 +LOQ, LA7 +LOQ, LA8 -LOQ), delayed by
the combiner's own LO-to-Z phase theta_k. The QVCO's quadrature error enters on the Q side,
LOQ = sin(w t - eps). b2_k is the LO's second harmonic at the Z node, which the LO pairs'
duty offsets leave there (5 to 8 mV at tt), at twice the phase of the combiner's own tank
plus theta2_k. Each type-B device draws::

   i_k = g_lin z_k + g1 z_k^2 + g3 z_k^3

about its rest point, and the two sides B1 (combiners 1, 2, 5, 6) and B2 (3, 4, 7, 8) sum
their devices' currents. Half their difference drives the RF tank, a parallel G, C and L,
which is stepped by the trapezoidal rule with its step pre-warped so that the resonator is
exact at the LO. The buffer copies the tank voltage to the load with its gain at 1.89 GHz.

With matched combiners only the product term of the square survives at the USB, and the
tank current there is 8 g1 h3 A b for a pin amplitude A. An offset o_k moves the
operating point of its type-B device, so that its linear term no longer cancels against the
other side and the LO leaks through, at 20 log(O / 2A) for a differential offset O.

The baseband offset trim adds a differential input offset to its channel (trim_offset_i_v
and trim_offset_q_v, zero when a bench leaves them out). Half of it lands on each pin, with
the pin's sign, so a positive trim acts like BBIP raised against BBIN.

Running it
----------

model/upc_model.py writes the parameters to a file (one "name value" line each, in the
order that the module reads them), compiles the module with ``iverilog -g2012`` and runs it
with vvp. The model steps at 32 samples per LO cycle through a 40 ns lead-in, which the tank
needs to settle, and two baseband periods. It writes its output and both LO phases, and
meas/spectrum.py measures them exactly as it measures the transistors: the output is mixed
down by the LO's own phase and a Hann window spans the two baseband periods. The spectrum code
interpolates onto its FFT grid and needs at least 20 samples a cycle for that, so the model
runs at 32 and not at a handful. A run takes about half a second.

upc_model.calibrate_trim() finds the trim codes as a radio would, from the output alone. It
runs the model untrimmed and with each channel alone at code 8, takes the complex LO bin at
the output from each run, and solves the 2x2 real system in which the LO phasor is linear in
the two codes. The codes are rounded, held within the code range (-32 to +31 for the 6-bit
trim) and confirmed by one more run, whose LO leakage is returned with them. A step per code
that is missing, not a number or not positive stops it.

The module stops with a clear message on a missing parameter file, a line that is not
"name value", a name out of order, a line after the last parameter, or a frequency, record
or tank value that is not positive.

Parameter sources
-----------------

Every parameter comes from a block bench at the same corner, and in a mismatch run from the
same sample, run inside the command bench that uses the model (benches/model_params.py).
Each bench prints every parameter, so a model figure can be traced to its source.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench
     - How
   * - g1, g3
     - coredc (bias, bbin, core and the LO driver at rest)
     - Z1 is forced over 0.2 V either side of its rest value and the OUTP current is
       fitted with a cubic
   * - b_k, theta_k, eps
     - the IP at rest with the QVCO running, in the band and at the VTUNE of the search
     - fundamental of each Z node and of both tanks over the whole LO cycles of 30 to 40 ns,
       against the I tank, less the part that the tank's own LO feeds back (below)
   * - b2_k, theta2_k
     - the same run
     - second harmonic of each Z node over the same cycles, against twice its tank's phase
   * - h3_k
     - the same run
     - both channels stepped by 10 mV differential up (40 to 46 ns) and down (46 to 52 ns);
       the Z means over the last 3 ns of each step
   * - g_lin, o_k
     - the same run
     - each type-B device's LO gain (its LO current against its Z node's LO), from its g_m
       (fingers summed) and Z voltage over the rest window, less the model's own cubic and
       b2 share; g_lin is the mean, and o_k refers each device's distance from it to the
       input through 2 g1 h3_k
   * - Z-node feedback
     - rftank's deck (below), at the LO
     - each Z node's voltage against the tank's differential voltage
   * - tank G, C, L
     - rftank (RF tank, bank, buffer and the core with bias, QVCO off) with the band code of
       the search
     - a parallel resonator fitted to the impedance at the LO and 10, 20 and 30 MHz either
       side
   * - buffer gain
     - buf
     - gain into 100 ohm at 1.89 GHz
   * - LO frequency
     - the rest run
     - from the I tank's crossings in the rest window

The LO gain of a device comes from its own g_m because the fundamental of i = F(z) over
whole LO cycles is the integral of g_m dz e^(-jwt) / (jwT), whatever the curve and the shape
of z. The operating-point g_m that the first model used missed each device's own
curvature under the 125 mV of LO, which moved the LO leakage at rest by up to 1 dB
either way (design notes). g1 still comes from a single coredc device, drawn in a deck of
another order and so with another mismatch. The slope of the eight devices' LO gain
between the steps reads 1 to 7% above it at tt and 9% above it at the cold corners, but
taken as g1 it put the model's USB 1.6 dB over the transistors at ff_cold, because it is
the curvature at rest and not over the baseband swing. It is printed as a note
(lo_gain_slope_a_per_v2).

The tank's LO leakage reaches each Z node through the type-B gate-drain capacitance, about
2.4% of the tank's differential voltage at 22 degrees (the B2 nodes reversed), so the rest
run's b_k carries it. The tank fit carries the same path, since its AC run has the core in
place, so the model would count it twice, which read the LO leakage 2.4 dB low against the
transistors. The tank bench therefore also prints each Z node's voltage against the tank's
at the LO, and without_output_feedback() takes that share out of b_k and theta_k. The
tank's LO at rest that it needs is the model's own: V solves V = model(b - feedback V), which
is linear in the real and imaginary parts of V and is solved from three model runs at rest
and confirmed by a fourth. No output of the transistors enters.

The rest run instances the whole IP exactly as the top bench does, so that in a mismatch
run every device draws the same mismatch as in the top bench's run of that seed (ngspice
draws a device's mismatch in the order in which it expands the netlist). Its tank and
output pins are read only for the check below. The top bench's output is used only for the comparison (model_err_db); a fit
to it would absorb an error in h3 or in the tank gain and make the agreement automatic
(case S2 of the design review).

The model_mc bench runs the same block benches for each of 30 mismatch samples at tt, in
band 3 and at VTUNE = VDD/2, and prints the model's image and LO leakage (rows model_image
and model_lo_leak) beside every parameter of the sample. With SIGNOFF_TRIM_STEP_MV set
(the trim's input-referred millivolts per code) it also calibrates the trim of each sample
and prints trim_code_i, trim_code_q and trimmed_lo_leak_dbc; without it, it says so on
stderr and prints none of them. A value that is not a positive number fails the bench.

As a check, and never as a parameter, every bench that takes the parameters prints the
transistors' LO at the tank over the rest window beside the model's own at rest
(rest_lo_tank_transistors_mv, rest_lo_tank_mv and rest_lo_tank_gap_db).

Agreement with the transistors
------------------------------

The top bench runs the model at each corner after its own whole run and prints model_usb_dbm
and model_err_db, the distance of the model's USB power from the transistors'. The figures
below are from ``signoff sim signoff/upc.toml top --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 -j 3`` on the extracted core, with the model as described here; h3 and b are
those of combiner 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - USB, transistors (dBm)
     - USB, model (dBm)
     - Difference (dB)
     - g1 (mA/V²)
     - h3
     - b (mV)
   * - tt
     - -11.30
     - -11.82
     - 0.53
     - 6.32
     - 1.258
     - 110.2
   * - ss_hot
     - -19.83
     - -20.03
     - 0.20
     - 4.41
     - 1.184
     - 91.9
   * - ss_cold
     - -9.58
     - -9.31
     - 0.27
     - 8.69
     - 1.331
     - 94.4
   * - ff_cold
     - -5.40
     - -4.58
     - 0.82
     - 9.23
     - 1.327
     - 119.8

The model's own image and LO leakage without mismatch (-54 to -60 and -54 to -64 dBc) are
well above the transistors' (-74 to -80 and -69 to -84 dBc). The rest run reads the LO at
30 to 40 ns, where the QVCO's quadrature is still 0.1 to 0.25 degrees from where it settles
after about 110 ns in the whole run, and the Z-node phases of the eight combiners spread by
about 0.1 degree there. Both are small against the spread that mismatch brings (0.64 degrees
of quadrature sigma), and a longer rest run would double the time of the mismatch run.

Under mismatch
--------------

Over 30 samples (``SIGNOFF_TRIM_STEP_MV=0.75 signoff sim signoff/upc.toml model_mc --corner
tt --samples 30 -j 3``) the model's worst image is -36.2 dBc (row at most -30) and its worst
LO leakage -23.1 dBc at sample 6 and -24.0 dBc at sample 21, over the row's -25 dBc. The
first model met that row at -26.0 dBc only because it read LO leakage 0.6 to 3.7 dB low. The
trim takes it out: with 0.75 mV a code the codes run from -14 to +13 and the trimmed LO
leakage is -50.0 dBc at worst. The planted fault tests/faults/bbin_rqp_length_slip.patch
(the BQP input resistor at l 3.5 for 13.5) moves the model's image to -16.7 to -18.0 dBc in
samples 1 to 3 and fails model_image.

The whole circuit and the model for 8 of the same seeds (``signoff sim
mismatch/upc_mismatch_top.toml top --corner tt -j 3``, the command of ``make mismatch-top``),
LO leakage in dBc:

.. list-table::
   :header-rows: 1

   * - Seed
     - Transistors
     - Model
     - First model
   * - 1
     - -29.8
     - -28.8
     - -32.3
   * - 2
     - -27.6
     - -26.7
     - -28.4
   * - 3
     - -35.0
     - -32.8
     - -36.4
   * - 4
     - -35.3
     - -34.7
     - -39.0
   * - 5
     - -33.6
     - -32.3
     - -36.0
   * - 6
     - -24.3
     - -23.1
     - -26.1
   * - 7
     - -33.4
     - -32.2
     - -35.2
   * - 8
     - -28.4
     - -27.1
     - -29.0

The model now reads 0.7 to 2.2 dB high, within 1.5 dB at every seed but seed 3. Its USB is
0.2 to 1.0 dB under the transistors' in seven seeds, which raises its dBc by as much; at
rest its tank LO is within 0.44 dB of the transistors' at every seed. At seed 3 the model's
LO at the output is 1.6 dB over the transistors' in the whole run, which the rest window
does not show (design notes).

Known limits
------------

- The type-B curve is a cubic fitted over 0.2 V either side of rest, so the compression of
  the USB at the largest a + b is only as good as that fit. The fourth-order term is left
  out.
- The tank fit misses the tank's impedance by up to 0.18 dB over 60 MHz at tt.
- The buffer is linear and its gain is taken at 1.89 GHz.
- Harmonics of the LO above the second are left out at the Z nodes.
- Each device's LO gain is taken at rest. Under the baseband swing the transistors' LO gain
  falls by 128 to 153 uS a device, of which the model's cubic carries about 60 uS.
- g1 is one device's, of another mismatch draw (above).
- The rest window lies before the QVCO's quadrature has fully settled (above).

Tests
-----

tests/test_model.py checks the module against known answers: matched combiners with exact
quadrature give an image and LO leakage below -80 dBc and the USB power that 8 g1 h3 A b
through the tank and buffer gives (within 0.1 dB); 2% more gain on one combiner, or 2 degrees
of quadrature error, gives the image of the textbook formula within 0.5 dB; 4 mV of I offset
and 2.5 mV of Q offset give 20 log(O / 2A) within 0.5 dB; 5 mV of second harmonic on one
combiner gives the LO leakage of g1 b b2 against 8 g1 h3 A b, and cancels on two combiners
of opposite LO on one side; a reversed LO sequence gives the lower sideband 40 dB above the
upper; the tank fit recovers a known resonator; and a missing parameter, a missing file and
four kinds of garbled file fail with their messages. For the trim, an offset planted on
either channel is cancelled below -60 dBc by the opposite trim and doubled (6 dB) by the same
one, a positive trim matches the P pin's combiners raised, the calibration finds the codes of
planted I and Q offsets of unequal size and both signs, in both orders, within one code (and
within 0.2 code before rounding), stops at the end of the code range, and fails on a missing
or garbled step or code range.

tests/test_model_params.py feeds the parameter extraction synthetic Z-node, tank and g_m
waveforms with known LO amplitudes, phases and second harmonics, gains, quadrature error and
cubic devices of unequal linear and square terms, and checks that they come back, with the
sign of the quadrature error, that a stopped LO fails, and that the LO gain of a square-law
device is its g_m. The output feedback is checked on the model itself: the Z-node LO of a
known model with 5% feedback added moves its LO by more than 3 dB, and taking it out gives
back b_k and theta_k within 0.01% and 0.01 degree and the LO within 1%; with no feedback
nothing moves, and a missing or garbled feedback line fails. tests/test_model_mc.py checks
that model_mc reads the trim step in millivolts and refuses an empty, unitful, non-finite,
zero or negative one.
