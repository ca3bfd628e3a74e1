Behavioural model
=================

The real-number model (model/upc_model.sv) computes the output as the combiners do. Each of
the eight type-A combiners k puts the sum of its baseband pin and its LO on a Z node::

   z_k = h3_k (v_bb,k + o_k) + b_k lo_k

where v_bb,k is the pin voltage about the common mode, o_k the combiner's input-referred
offset, b_k the LO amplitude at the Z node and lo_k the LO phase that the pin table gives it
(LA1 +LOI, LA2 -LOI, LA3 -LOI, LA4 +LOI, LA5 -LOQ, LA6 +LOQ, LA7 +LOQ, LA8 -LOQ), delayed by
the combiner's own LO-to-Z phase theta_k. The QVCO's quadrature error enters on the Q side,
LOQ = sin(w t - eps). Each type-B device draws::

   i_k = g_lin z_k + g1 z_k^2 + g3 z_k^3

about its rest point, and the two sides B1 (combiners 1, 2, 5, 6) and B2 (3, 4, 7, 8) sum
their devices' currents. Half their difference drives the RF tank, a parallel G, C and L,
which is stepped by the trapezoidal rule with its step pre-warped so that the resonator is
exact at the LO. The buffer copies the tank voltage to the load with its gain at 1.89 GHz.

With matched combiners only the product term of the square survives at the USB, and the
tank current there is 8 g1 h3 A b for a pin amplitude A. An offset o_k moves the
operating point of its type-B device, so that its linear term no longer cancels against the
other side and the LO leaks through, at 20 log(O / 2A) for a differential offset O.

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
       against the I tank
   * - h3_k
     - the same run
     - both channels stepped by 10 mV differential up (40 to 46 ns) and down (46 to 52 ns);
       the Z means over the last 3 ns of each step
   * - g_lin, o_k
     - the same run
     - each type-B device's g_m (its fingers summed) at the operating point, moved along the
       curve by the shift of its Z mean once the LO runs; g_lin is the mean, and o_k refers
       each device's distance from it to the input through 2 g1 h3_k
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

The rest run instances the whole IP exactly as the top bench does, so that in a mismatch
run every device draws the same mismatch as in the top bench's run of that seed (ngspice
draws a device's mismatch in the order in which it expands the netlist). Its output pins
are never read. The top bench's output is used only for the comparison (model_err_db); a fit
to it would absorb an error in h3 or in the tank gain and make the agreement automatic
(case S2 of the design review).

The model_mc bench runs the same block benches for each of 30 mismatch samples at tt, in
band 3 and at VTUNE = VDD/2, and prints the model's image and LO leakage (rows model_image
and model_lo_leak) beside every parameter of the sample.

Agreement with the transistors
------------------------------

The top bench runs the model at each corner after its own whole run and prints model_usb_dbm
and model_err_db, the distance of the model's USB power from the transistors'. The figures
below are from the sign-off run named in the README's results (``signoff run
signoff/upc.toml``, extracted core); h3 and b are those of combiner 1.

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
     - -11.75
     - 0.46
     - 6.32
     - 1.258
     - 110.2
   * - ss_hot
     - -19.83
     - -20.00
     - 0.16
     - 4.41
     - 1.184
     - 91.9
   * - ss_cold
     - -9.58
     - -9.28
     - 0.30
     - 8.69
     - 1.331
     - 94.4
   * - ff_cold
     - -5.40
     - -4.63
     - 0.77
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

In the sign-off run the model's worst image over 30 samples is -36.4 dBc (row at most -30)
and its worst LO leakage -26.0 dBc (row at most -25). The datasheet sets these beside the
whole circuit for 8 of the same seeds. The planted fault tests/faults/bbin_rqp_length_slip.patch
(the BQP input resistor at l 3.5 for 13.5) moves the model's image to -16 to -20 dBc in every
sample and fails model_image.

Known limits
------------

- The type-B curve is a cubic fitted over 0.2 V either side of rest, so the compression of
  the USB at the largest a + b is only as good as that fit. The fourth-order term is left
  out.
- The tank fit misses the tank's impedance by up to 0.18 dB over 60 MHz at tt.
- The buffer is linear and its gain is taken at 1.89 GHz.
- Only the LO's fundamental reaches the Z nodes in the model. The LO pairs' duty offsets leave
  5 to 8 mV of second harmonic on each Z node, which the type-B square mixes with the
  fundamental into the LO bin, so the model reads LO leakage 0.3 to 0.7 dB low on that count
  alone (datasheet, mismatch section). Against the whole circuit under mismatch it reads
  0.5 to 3.7 dB low, and the rest of that gap is not found.
- The rest window lies before the QVCO's quadrature has fully settled (above).

Tests
-----

tests/test_model.py checks the module against known answers: matched combiners with exact
quadrature give an image and LO leakage below -80 dBc and the USB power that 8 g1 h3 A b
through the tank and buffer gives (within 0.1 dB); 2% more gain on one combiner, or 2 degrees
of quadrature error, gives the image of the textbook formula within 0.5 dB; 4 mV of I offset
and 2.5 mV of Q offset give 20 log(O / 2A) within 0.5 dB; a reversed LO sequence gives the
lower sideband 40 dB above the upper; the tank fit recovers a known resonator; and a missing
parameter, a missing file and four kinds of garbled file fail with their messages.
tests/test_model_params.py feeds the parameter extraction synthetic Z-node and tank waveforms
with known LO amplitudes, phases, gains, quadrature error and device g_m, and checks that
they come back, with the sign of the quadrature error, and that a stopped LO fails.
