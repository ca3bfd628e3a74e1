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

The figures below are from the bench runs of `bash .ci/run` on clean clones of commits f62ae92
and 8cfa608, which read the same
(extracted core, trim codes at 0); every binding row that the transistors carry is met at
every corner:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| USB power (dBm) | at least -22 | -11.4 | -19.9 | -9.7 | -5.3 |
| USB power, model (dBm) | (stretch: -22 to 10) | -11.9 | -20.1 | -9.4 | -4.4 |
| Model against transistors (dB) | at most 1.5 | 0.52 | 0.20 | 0.25 | 0.93 |
| Image (dBc) | at most -35 | -73.8 | -75.5 | -76.4 | -79.7 |
| LO leakage, no mismatch (dBc) | (model row under mismatch) | -68.8 | -78.3 | -78.6 | -72.4 |
| LO-3BB (dBc) | at most -38 | -47.3 | -59.2 | -40.2 | -44.9 |
| Supply power (mW) | at most 36 at tt | 34.98 | 27.99 | 25.75 | 44.36 |
| LO distance from 1.89 GHz over the window (MHz) | at most 1 | 0.67 | 0.15 | 0.66 | 0.08 |
| Band code chosen |  | 3 | 1 | 1 | 4 |
| VTUNE (V) |  | 0.93 | 0.94 | 0.85 | 0.69 |
| QVCO start-up (ns) | at most 100 | 6.8 | 8.3 | 7.6 | 5.5 |
| QVCO phase (deg) | 85 to 95 | 90.02 | 90.01 | 89.99 | 90.02 |
| RF tank least Re(Y), QVCO off (mS) | at least 0 | 0.810 | 0.989 | 0.766 | 0.693 |
| Bias loop phase margin (deg) | at least 45 | 89.5 | 89.8 | 89.6 | 89.2 |
| Bias settling after ramp (us) | at most 5 | 1.60 | 2.88 | 2.28 | 0.80 |
| Peak supply current over normal, abnormal start-up cases | at most 1.0 | 0.9858 | 0.9855 | 0.9808 | 0.9848 |

Mismatch at tt, 30 fixed seeds, same run (extracted core):

| Figure | Limit | Worst | Samples outside |
|---|---|---|---|
| Image ratio, model (dBc) | at most -30 | -36.1 (sample 26) | 0 |
| LO leakage, model (dBc) | at most -25 | -23.0 (sample 6) | 2 |
| LO leakage, model, after its own trim (dBc) | (trim aim -45) | -53.5 (sample 6) | 0 |

The other mismatch rows (QVCO quadrature, offsets, LO-to-Z spreads, headroom and Z-node bias
under mismatch, the trim search) are on the datasheet page and, where they miss, in the
pending list with their figures.

The output power spreads 14.6 dB over the corners on the transistors and 15.7 dB in the model,
against the stretch target of 3 dB (pending). The model's LO leakage before trim misses the
specification's row (pending, upc:spec:model_lo_leak): by the sums of the review of the offset
trim the offset budget is about 2.7 mV a channel against the 1.85 mV that the row needs with
margin, and the core is to be resized for it. The offset trim takes it out at 27 C
(trim_lo_leak) but not over temperature (pending). The whole circuit under 8 seeds
(`make mismatch-top` on commit 677e573) reads LO leakage of -24.3 dBc at worst before trim and
-51.2 dBc at worst with the codes that the trim search finds; the datasheet's mismatch section
has each seed. The datasheet's other tables are from the second cut's sign-off run unless they
name another.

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
| trim_search | the whole IP at rest with its QVCO running | one code step on each channel and a baseband step, then the codes found, at 27 C and held at -40 and 105 C | trim codes, LO leakage untrimmed and trimmed, range over the offset found |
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
machine lacks them) and calls `make test`. On a clean clone of commit 8cfa608 `make test`
took 2800 s on 8 cores, within the hour and over the 45 minutes that stand in the pending list
(signoff_time); the benches with 30 mismatch samples, the trim search, the top bench and tune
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

The circuit is the second cut at transistor level with a baseband offset trim. The combiner
core is drawn in Magic from the kit's generators (signoff/upc_core.toml: zero DRC errors, LVS
match, Z-node wiring within 0.014 fF between I and Q, SIGNOFF PASS), with every shared net fed
on the mirror axis of its taps and a full-width type-B source strap; its R+C extraction
(signoff/upc_core_rc.toml, SIGNOFF PASS) shows a systematic P-against-N offset of 0.05 mV and
type-B sources within 0.9 mV of each other at tt, against 22.7 mV and 21.2 mV when the core
was fed from its left end. Every bench simulates the core's capacitance-only extraction; the
other blocks are schematics. The offset trim (upc_trim, 6 bits a channel, 0.44 to 0.59 mV a
code over the corners, no reversed step in any corner or mismatch sample) is found from the
output at rest, as a radio's calibration would: over the 30 mismatch samples at tt the LO leakage at rest
went from -23.6 dBc at worst to -53.5 dBc (clean-clone run of commit 9532ef5, with the search
then at 5 ps). Codes found at 27 C do not hold at 105 C (worst -29.3 dBc), which stands in the
pending list. The real-number model
(model/upc_model.sv, described on the Behavioural model page) takes its parameters from block
benches at each corner. Its mismatch run meets the image row and misses the LO leakage row
before trim (-23.0 dBc at worst of 30 against -25 dBc), which stands in the pending list; with
its own trim calibration it reads -53.5 dBc.
Under mismatch the LO-to-Z spread, the type-A headroom and the Z-node bias rows miss, and the
untrimmed offset a channel is above the 2.2 mV aimed for; each of these stands in
signoff/pending with its figure and reason, which `signoff run` prints, as do the output power
spread, the model's LO leakage against the transistors, the trim over temperature and at full
scale, the whole circuit trimmed under 8 seeds, the sign-off time and two misses outside the
sign-off corners. The IP holds no logic (the band bits, trim codes and EN_QVCO are static
pins), so it has no logic bench, no timing run and no logic fault; the serial control register
is in the pending list.

## Planted faults

| Fault | What it does | Caught by |
|---|---|---|
| tests/faults/qvco_q_coupling_reversed.patch | swaps the two coupling inputs of the Q core, as a mistyped netlist would | row qvco_quadrature, which leaves 85 to 95 degrees |
| tests/faults/layout_z1_detour.patch | takes combiner 1's Z line the long way round in the layout script, which LVS cannot see | row z_cap_i_q of signoff/upc_core.toml |
| tests/faults/bbin_rqp_length_slip.patch | drops a digit of the BQP input resistor's length (l=3.5 for 13.5), so two Q combiners gain too much | row model_image_typical (the model at tt without mismatch), through the short benches of model_mc |
| tests/faults/trim_i_bit_weights_swapped.patch | gives the I trim's bit 3 the sources of bit 4 and bit 4 those of bit 3 | row trim_monotonic, through the trimdac bench |
