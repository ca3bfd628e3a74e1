# newquadupconverter

newquadupconverter is a direct-conversion quadrature upconverter IP for the DECT band
(1.88 to 1.90 GHz) on SKY130, drawn at transistor level. It takes differential baseband I
and Q, makes its own quadrature LO in an LC QVCO, and delivers the upper sideband near
1.89 GHz into a 100 ohm differential load. The modulator is a square-law combiner core:
eight source-driven type-A combiners add one baseband and one LO signal each, and two
gate-driven type-B combiners square and sum them on one shared LC tank, where only the
products BBI·LOI − BBQ·LOQ survive.

```
 BBIP/BBIN ─► bbin ─► BIP BIN BQP BQN ─┐                     ┌─ OUTP ─► buf ─► RFP
 BBQP/BBQN ─► (R_in, long sinks)       ├─► core ─► Com_B1/B2 ─┤          (SF)
                                       │ 16 type-A, 8 type-B  │  rfamp: band bank,
 VTUNE, BAND[2:0] ─► qvco ─► lodrv ─► LA1..LA8 ─┘  8 R_X      └─ OUTN   -gm pair, L_rf
        (2 LC cores in a ring)  (4 switched pairs)
 IBIAS, EN_QVCO ─► bias: start-up, constant-gm ref, V_GB, replica loop ─► VB1 VSNK VTL VTQ VQ VBUF
```

## Key parameters

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| LO frequency (with one band setting) | 1880 | 1890 | 1900 | MHz |
| USB output power into 100 ohm | -22 | | | dBm |
| Image ratio | | | -35 | dBc |
| LO-3BB | | | -38 | dBc |
| Supply power at 1.8 V, 27 C | | | 36 | mW |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 105 | C |
| Baseband, differential per channel (10 MHz, 50 ohm a pin) | | 300 | | mVpp |
| Baseband common mode | 0.30 | 0.35 | 0.40 | V |
| VTUNE (through 1 kohm) | 0 | | VDD | V |
| IBIAS (from a source with 1 Mohm in parallel) | | 20 | | uA |
| Load between RFP and RFN | | 100 | | ohm |

## Results

The figures below are from the sign-off run of commit 860bedd (extracted core, trim codes at
0), the resized core. Every binding row that the transistors carry is met at every corner but
the LO's distance from 1.89 GHz at ss_cold, which the top bench's VTUNE correction left 2.8 MHz
off at the top of band 2; the bench now chooses another band there (see Status):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| USB power (dBm) | at least -22 | -13.0 | -20.8 | -12.9 | -6.7 |
| USB power, model (dBm) | (stretch: -22 to 10) | -13.6 | -21.3 | -13.1 | -7.1 |
| Model against transistors (dB) | at most 1.5 | 0.65 | 0.47 | 0.25 | 0.48 |
| Image (dBc) | at most -35 | -66.9 | -67.8 | -68.3 | -70.1 |
| LO leakage, no mismatch (dBc) | (model row under mismatch) | -68.4 | -76.3 | -71.2 | -70.0 |
| LO-3BB (dBc) | at most -38 | -56.7 | -62.4 | -43.2 | -45.7 |
| Supply power (mW) | at most 36 at tt | 33.65 | 26.84 | 24.75 | 42.70 |
| LO distance from 1.89 GHz over the window (MHz) | at most 1 | 0.67 | 0.16 | 2.79 | 0.19 |
| Band code chosen |  | 3 | 1 | 2 | 4 |
| VTUNE (V) |  | 0.92 | 0.93 | 1.48 | 0.65 |
| QVCO start-up (ns) | at most 100 | 7.7 | 9.2 | 8.0 | 5.9 |
| QVCO phase (deg) | 85 to 95 | 90.01 | 90.00 | 90.00 | 90.01 |
| RF tank least Re(Y), QVCO off, 1.5 to 2.5 GHz (mS) | at least 0 | 0.663 | 0.858 | 0.598 | 0.527 |
| Bias loop phase margin (deg) | at least 45 | 89.6 | 90.7 | 90.2 | 89.1 |
| Bias settling after ramp (us) | at most 5 | 1.22 | 2.87 | 2.52 | 0.69 |
| Peak supply current over normal, abnormal start-up cases | at most 1.0 | 0.9841 | 0.9837 | 0.9786 | 0.9831 |
| Channel gain change from 27 to 105 C (%) | at most 5 | 4.35 | 5.68 | 5.68 | 5.38 |
| Sink VDS - VDSAT, least of -40, 27, 105 C (mV) | at least 50 | 141.6 | 231.3 | 231.3 | 61.4 |
| LO tail VDS - VDSAT, least of -40, 27, 105 C (mV) | at least 50 | 94.1 | 100.0 | 100.0 | 83.0 |

Mismatch at tt, 30 fixed seeds, same run (extracted core):

| Figure | Limit | Worst | Samples outside |
|---|---|---|---|
| Image ratio, model (dBc) | at most -30 | -36.3 (sample 17) | 0 |
| LO leakage, model (dBc) | at most -25 | -29.1 (sample 22) | 0 |
| LO leakage after the trim search, transistors (dBc) | at most -45 | -50.1 (sample 29) | 0 |
| Same, codes held at -40 and 105 C (dBc) | at most -35 | -40.1 (sample 5) | 0 |

The other mismatch rows (QVCO quadrature, offsets, LO-to-Z spreads, headroom and Z-node bias
under mismatch, the trim search) are on the datasheet page and, where they miss, in the
pending list with their figures.

The core was resized for the offset budget of LO leakage (combiner page, offset budget by
contributor): regular-VT type-B devices, baseband type-A devices at 56/0.35, LO-side type-A
devices at twice the width and R_X in two legs give 1.80 mV a channel at 27 C, against 2.72 mV
before and the 1.85 mV that the model's row needs with margin. The regular-VT type-B devices
also hold the baseband sinks in saturation at 105 C. The output power spreads 14.2 dB over the
corners on the transistors and 14.1 dB in the model, against the stretch target of 3 dB
(pending). The datasheet's tables name their runs; those from before the resizing say so.

![Output spectrum at tt](doc/img/spectrum_tt.png)

The spectrum (tt, extracted core) is drawn by meas/plot_spectrum.py from the spectrum.csv that
the top bench left in the second cut's sign-off run.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one rail |
| BBIP, BBIN, BBQP, BBQN | input | baseband I and Q, 300 mVpp differential at 10 MHz, common mode 0.30 to 0.40 V, 50 ohm source a pin |
| VTUNE | input | QVCO tuning, 0 V to VDD through 1 kohm |
| BAND0, BAND1, BAND2 | input | static band code shared by the QVCO and the RF tank (code 0 is the highest frequency); a set bit draws about 4 uA into the RF bank's plate-bias divider |
| EN_QVCO | input | QVCO enable, static CMOS level |
| TRIMI0 to TRIMI5, TRIMQ0 to TRIMQ5 | input | baseband offset trim codes of I and Q, static CMOS levels, 6-bit two's complement with bit 5 the sign (-32 to +31); all low adds no offset |
| IBIAS | input | 20 uA into the pin; the bias and the offset trim mirror it |
| RFP, RFN | output | RF output into 100 ohm differential |

## Benches

Every bench simulates the combiner core from its extracted netlist. The whole IP runs in the
top and bias benches. The block benches take their biases from upc_bias fed with IBIAS and
load each block with the real next stage; some of them stand ideal sources in for the QVCO
(marked below), and their figures judge the blocks under that drive only.

| Bench | Blocks | Drive | Prints |
|---|---|---|---|
| top | the whole IP | baseband through 50 ohm, VTUNE and band bits through 1 kohm, IBIAS | USB, image, LO leakage, LO-3BB, supply power, LO drift; the model's USB, image and LO leakage from block benches at the same corner, and its distance from the transistors |
| bias | the whole IP | supply ramps and sweeps, IBIAS absent or late | loop phase margin, settling, peak supply current |
| tune, qvco | QVCO with bias, LO driver, core, bbin, RF tank and buffer | kicked tank; seeded tank noise | tuning per band, switch stress, start-up, quadrature |
| stress_rf | RF tank, bank and buffer | stand-in source through 1 kohm a side | RF switch stress |
| rftank, rfkick, buf | RF tank, bank, buffer, core with bias, QVCO off | AC test current, 1 fC kick | least Re(Y), ring-down, buffer gain |
| lotoz | bias, bbin, core, LO driver, RF tank | AC test current at each LA node | LO-to-Z transimpedance and its spread |
| headroom, mismatch_headroom | bias, bbin, core, LO driver, RF inductor | stand-in LO sine sources through 100 ohm | type-A, sink and tail headroom, sink and tail VDS - VDSAT, Z-node bias |
| channel_gain | bias, bbin, core, LO driver | stand-in LO sine sources through 100 ohm | channel gain at 27 and 105 C |
| dcmm_lo, dcmm | bias, bbin, core, LO driver | stand-in LO sine sources (dcmm: LO at rest) | combiner gain and offset, input-referred offset |
| sideband | bias, bbin, core, LO driver, RF tank, buffer | stand-in LO in both sequences | USB lead, image lead |
| model_mc | the whole IP at rest with its QVCO running, coredc, RF tank, buffer, trimdac | baseband steps of 10 mV; one run a mismatch sample | every model parameter, the model's image and LO leakage, untrimmed and after the model's own trim calibration |
| trimdac | bias, bbin, core, LO driver at rest, offset trim | every code of each channel, DC | trim step, range, DNL, INL, reversals |
| trim_search | the whole IP at rest with its QVCO running | one code step on each channel and a baseband step, then the codes found, at 27 C and held at -40 and 105 C, with the code steps again at 105 C | trim codes, LO leakage untrimmed and trimmed, range over the offset found at 27 and 105 C |
| rc_dc, rc_headroom (signoff/upc_core_rc.toml) | bias, bbin, core from its R+C extraction, LO driver, offset trim at code 0 | LO at rest; stand-in LO | systematic P-against-N offset, type-B source potentials |
| coredc | bias, bbin, core, LO driver at rest | DC sweeps, Z1 forced over 0.4 V | combiner coefficients and the type-B curve (also run inside top and model_mc) |
| core_zcap (signoff/upc_core.toml) | extracted core | none | Z-node wiring capacitance, I against Q |

## Use

- `make sim` runs the whole circuit at tt and leaves the output spectrum in
  build/sim/spectrum_tt.png.
- `make test` runs the pytest tests of the measurement code and `signoff run` on each
  configuration in signoff/, after `make layout` has drawn the core from layout/upc_core.tcl.
- `make crossings` runs each block's shortest bench at the crossings of the specification's
  ranges, `make mismatch-top` the whole circuit at tt for 8 mismatch seeds beside the model's
  figures for each seed, `make offset-budget` each device's share of the offset a channel, and
  `make datasheet` the benches behind the datasheet's pictures and current budget (the QVCO
  tuning curves alone take about 70 minutes on 2 cores). They run outside CI; their results
  are in the datasheet, on the Crossings and combiner pages and in the design review.

`bash .ci/run` installs what these need (Python packages, and Debian packages where the
machine lacks them) and calls `make test`. On a clean clone of commit 1b574b0 `make test`
took 2286 s on 8 cores, within the 45 minutes. On the slower machine of the latest runs a
clean clone of commit ebdf35e took 5554 s, over the 45 minutes (pending list,
signoff_time). The top bench, the trim search, tune and the benches with 30 mismatch samples
take most of it (design notes, sign-off time).

The project needs `signoff`, the sign-off command of this workplace, which judges the
benches' figures against the locked limits of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, the list of what is not met or not built yet, each with
its reason. It also needs ngspice 45, Magic, Icarus Verilog (iverilog and vvp) and the SKY130 kit under PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the spiral model upc_ind and the top level upc_top |
| layout/ | the Magic script that draws the combiner core, and the script of its picture |
| benches/ | ngspice decks and Python command benches |
| meas/ | spectrum measurement (demodulation by the QVCO's own phase, windowed FFT) and its plot |
| model/ | the real-number SystemVerilog model and the Python that runs it in Icarus |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, mismatch/ | configurations for the runs outside CI |
| tests/ | pytest tests of the measurement code and the model, planted faults, test cases |
| doc/ | datasheet, design review, combiner derivation and budgets, behavioural model, crossings, design notes |

![Combiner core layout](doc/img/layout_core.png)

The layout picture is drawn by layout/plot_layout.py from the GDS that `make layout` writes.

## Status

The circuit is the second cut at transistor level with a baseband offset trim, and its core
resized for the offset budget of LO leakage. The combiner core is drawn in Magic from the
kit's generators (signoff/upc_core.toml: zero DRC errors, LVS match, Z-node wiring within
0.018 fF between I and Q, SIGNOFF PASS), with every shared net fed on the mirror axis of its
taps and a full-width type-B source strap; its R+C extraction (signoff/upc_core_rc.toml,
SIGNOFF PASS) shows a systematic P-against-N offset of 0.056 mV and type-B sources within
0.90 mV of each other at tt. Every bench simulates the core's capacitance-only extraction; the
other blocks are schematics. The offset trim (upc_trim, 6 bits a channel, 0.44 to 0.59 mV a
code over the corners, no reversed step in any corner or mismatch sample) is found from the
output at rest, as a radio's calibration would: over the 30 mismatch samples at tt the trimmed
LO leakage at rest is -50.1 dBc at worst, and the codes found at 27 C hold to -40.1 dBc at -40
and 105 C (sign-off run of commit 860bedd). The real-number model (model/upc_model.sv,
described on the Behavioural model page) takes its parameters from block benches at each
corner; its mismatch run meets the image and LO-leakage rows before trim.

In that run the top bench's VTUNE correction, a single step by the search's slope, left the
LO 2.8 MHz off at ss_cold, where band 2 sits near the top of its VTUNE range and the varactor
flattens; the bench now passes such a band over for the next one up in frequency, and takes
a second and third settled run where the first correction falls short. The channel gain still falls up to 5.7% from 27 to 105 C against 5%, and under
mismatch the LO-to-Z phase spread and the Z-node bias miss; each of these stands in
signoff/pending with its figure and reason, which `signoff run` prints, as do the output power
spread, the model's LO leakage against the transistors, the trim at full scale, the whole
circuit under 8 seeds on the resized core, two misses outside the sign-off corners and the
sign-off time on the slower machine of the latest runs. The IP holds no logic (the band bits, trim
codes and EN_QVCO are static pins), so it has no logic bench, no timing run and no logic
fault; the serial control register is in the pending list.

## Planted faults

| Fault | What it does | Caught by |
|---|---|---|
| tests/faults/qvco_q_coupling_reversed.patch | swaps the two coupling inputs of the Q core, as a mistyped netlist would | row qvco_quadrature, which leaves 85 to 95 degrees |
| tests/faults/layout_z1_detour.patch | takes combiner 1's Z line the long way round in the layout script, which LVS cannot see | row z_cap_i_q of signoff/upc_core.toml |
| tests/faults/bbin_rqp_length_slip.patch | drops a digit of the BQP input resistor's length (l=3.5 for 13.5), so two Q combiners gain too much | row model_image_typical (the model at tt without mismatch), through the short benches of model_mc |
| tests/faults/trim_i_bit_weights_swapped.patch | gives the I trim's bit 3 the sources of bit 4 and bit 4 those of bit 3 | row trim_monotonic, through the trimdac bench |
