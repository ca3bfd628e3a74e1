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

## Results

RESULTS_BODY

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one rail |
| BBIP, BBIN, BBQP, BBQN | input | baseband I and Q, 300 mVpp differential at 10 MHz, common mode 0.30 to 0.40 V, 50 ohm source a pin |
| VTUNE | input | QVCO tuning, 0 V to VDD through 1 kohm |
| BAND0, BAND1, BAND2 | input | static band code shared by the QVCO and the RF tank (code 0 is the highest frequency) |
| EN_QVCO | input | QVCO enable, static CMOS level |
| IBIAS | input | 20 uA into the pin |
| RFP, RFN | output | RF output into 100 ohm differential |

## Use

Two commands do all the set-up and use:

- `make sim` runs the whole circuit at tt, prints its figures and leaves the output
  spectrum in build/sim/spectrum_tt.png.
- `make test` runs the pytest tests of the measurement code and `signoff run` on each
  configuration in signoff/.

`bash .ci/run` installs what these need (Python packages, and Debian packages where the
machine lacks them) and calls `make test`.

The project needs `signoff`, the sign-off command of this workplace, which judges the
benches' figures against the locked limits of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending, the list of what is not met or not built yet, each with
its reason. It also needs ngspice 45 and the SKY130 kit under PDK_ROOT.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, the spiral model upc_ind and the top level upc_top |
| benches/ | ngspice decks and Python command benches, one a figure group |
| meas/ | spectrum measurement (windowed FFT of the mixed-down output) and its plot |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, planted faults, test cases |
| doc/ | design review table, combiner derivation, design notes |

## Status

The circuit is a first cut at transistor level, simulated from the schematics with junction
areas and estimated wire loads. The combiner core is not drawn yet, so no figure comes from
an extracted layout, and the real-number model does not exist yet. The list of what is
open, with the reason for each item, is signoff/pending, which `signoff run` prints. The IP
holds no logic (the band bits and EN_QVCO are static pins), so it has no logic bench, no
timing run and no logic fault.

## Planted fault

| Fault | What it does | Caught by |
|---|---|---|
| tests/faults/qvco_q_coupling_reversed.patch | swaps the two coupling inputs of the Q core, as a mistyped netlist would | row qvco_quadrature, which leaves 85 to 95 degrees |
