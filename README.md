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

RESULTS

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one rail |
| BBIP, BBIN, BBQP, BBQN | input | baseband I and Q, 300 mVpp differential at 10 MHz, common mode 0.30 to 0.40 V, 50 ohm source a pin |
| VTUNE | input | QVCO tuning, 0 V to VDD through 1 kohm |
| BAND0, BAND1, BAND2 | input | static band code shared by the QVCO and the RF tank (code 0 is the highest frequency); a set bit draws about 4 uA into the RF bank's plate-bias divider |
| EN_QVCO | input | QVCO enable, static CMOS level |
| IBIAS | input | 20 uA into the pin |
| RFP, RFN | output | RF output into 100 ohm differential |

## Benches

Every bench simulates the combiner core from its extracted netlist. The whole IP runs in the
top and bias benches. The block benches take their biases from upc_bias fed with IBIAS and
load each block with the real next stage; some of them stand ideal sources in for the QVCO
(marked below), and their figures judge the blocks under that drive only.

| Bench | Blocks | Drive | Prints |
|---|---|---|---|
| top | the whole IP | baseband through 50 ohm, VTUNE and band bits through 1 kohm, IBIAS | USB, image, LO leakage, LO-3BB, supply power, LO drift |
| bias | the whole IP | supply ramps and sweeps, IBIAS absent or late | loop phase margin, settling, peak supply current |
| tune, qvco | QVCO with bias, LO driver, core, bbin, RF tank and buffer | kicked tank; seeded tank noise | tuning per band, switch stress, start-up, quadrature |
| stress_rf | RF tank, bank and buffer | stand-in source through 1 kohm a side | RF switch stress |
| rftank, rfkick, buf | RF tank, bank, buffer, core with bias, QVCO off | AC test current, 1 fC kick | least Re(Y), ring-down, buffer gain |
| lotoz | bias, bbin, core, LO driver, RF tank | AC test current at each LA node | LO-to-Z transimpedance and its spread |
| headroom, mismatch_headroom | bias, bbin, core, LO driver, RF inductor | stand-in LO sine sources through 100 ohm | type-A, sink and tail headroom, Z-node bias |
| dcmm_lo, dcmm | bias, bbin, core, LO driver | stand-in LO sine sources (dcmm: LO at rest) | combiner gain and offset, input-referred offset |
| sideband | bias, bbin, core, LO driver, RF tank, buffer | stand-in LO in both sequences | USB lead, image lead |
| coredc | bias, bbin, core | LO nodes held by current sinks | combiner coefficients (run by hand) |
| core_zcap (signoff/upc_core.toml) | extracted core | none | Z-node wiring capacitance, I against Q |

## Use

- `make sim` runs the whole circuit at tt and leaves the output spectrum in
  build/sim/spectrum_tt.png.
- `make test` runs the pytest tests of the measurement code and `signoff run` on each
  configuration in signoff/, after `make layout` has drawn the core from layout/upc_core.tcl.
- `make crossings` runs each block's shortest bench at the crossings of the specification's
  ranges, and `make mismatch-top` the whole circuit at tt for 8 mismatch seeds. Both run
  outside CI; their results are in doc/crossings.rst and doc/design_review.rst.

`bash .ci/run` installs what these need (Python packages, and Debian packages where the
machine lacks them) and calls `make test`. CI_TIME

The project needs `signoff`, the sign-off command of this workplace, which judges the
benches' figures against the locked limits of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, the list of what is not met or not built yet, each with
its reason. It also needs ngspice 45, Magic and the SKY130 kit under PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the spiral model upc_ind and the top level upc_top |
| layout/ | the Magic script that draws the combiner core, and the script of its picture |
| benches/ | ngspice decks and Python command benches |
| meas/ | spectrum measurement (demodulation by the QVCO's own phase, windowed FFT) and its plot |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/, mismatch/ | configurations for the runs outside CI |
| tests/ | pytest tests of the measurement code, planted faults, test cases |
| doc/ | design review, combiner derivation and budgets, crossings, design notes |

![Combiner core layout](doc/img/layout_core.png)

The layout picture is drawn by layout/plot_layout.py from the GDS that `make layout` writes.

## Status

STATUS

## Planted faults

| Fault | What it does | Caught by |
|---|---|---|
| tests/faults/qvco_q_coupling_reversed.patch | swaps the two coupling inputs of the Q core, as a mistyped netlist would | row qvco_quadrature, which leaves 85 to 95 degrees |
| tests/faults/layout_z1_detour.patch | takes combiner 1's Z line the long way round in the layout script, which LVS cannot see | row z_cap_i_q of signoff/upc_core.toml |
