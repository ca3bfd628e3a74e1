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

All figures below are from the schematics (every block at transistor level, with junction
areas and estimated wire loads; no layout is extracted yet), from the sign-off run of the
first cut, one whole run of `signoff run signoff/upc.toml` on 8 cores that took 12.9 minutes
and ended SIGNOFF OPEN. LO at 1.89 GHz, baseband 300 mVpp differential at 10 MHz, CM 0.35 V,
100 ohm load.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| USB power (dBm) | at least -22 | -13.3 | -21.9 | -12.2 | -8.3 |
| Image (dBc) | at most -35 | -79.6 | -71.2 | -95.1 | -95.7 |
| LO leakage, no mismatch (dBc) | (model row under mismatch) | -46.6 | -56.4 | -59.4 | -79.0 |
| LO-3BB (dBc) | at most -38 | -51.5 | -61.9 | -41.2 | -43.5 |
| USB lead, 1.7 to 2.1 GHz (dB) | at least 20 | 46.6 | 56.0 | 41.2 | 43.5 |
| Supply power (mW) | at most 36 at tt | 34.8 | 27.5 | 25.5 | 44.3 |
| LO frequency (MHz) |  | 1890.4 | 1889.4 | 1893.0 | 1893.7 |
| Band code chosen |  | 3 | 0 | 1 | 3 |
| VTUNE (V) |  | 0.83 | 0.59 | 0.90 | 0.10 |
| LO quadrature, I leads Q (deg) |  | 90.03 | 90.03 | 90.01 | 90.00 |
| Tuning margin, best band (MHz) | at least 0 | 17.9 | 27.2 | 14.9 | 20.9 |
| Varactor peak abs V(c0,c1) (V) | at most 2.07 | 1.37 | 1.11 | 1.37 | 1.62 |
| QVCO start-up (ns) | at most 100 | 6.5 | 8.0 | 6.2 | 5.2 |
| QVCO phase (deg) | 85 to 95 | 90.00 | 90.00 | 90.00 | 90.00 |
| RF tank least Re(Y), QVCO off (mS) | at least 0 | 0.795 | 1.062 | 0.739 | 0.555 |
| RF tank ring-down ratio | at most 0.5 | 3.0e-06 | 1.2e-07 | 1.0e-05 | 2.3e-04 |
| Bias loop phase margin (deg) | at least 45 | 89.3 | 89.5 | 89.3 | 89.1 |
| Bias settling after ramp (us) | at most 5 | 1.77 | 2.84 | 2.51 | 1.02 |
| Peak over normal supply current | at most 1.0 | 1.000 | 1.000 | 1.000 | 1.000 |
| Type-A VDS - VDSAT, -40 to 105 C (mV) | at least 50 | 73.2 | 72.3 | 72.3 | 71.0 |
| Baseband sink VDS (V) | at least 0.15 | 0.276 | 0.298 | 0.298 | 0.245 |
| LO tail VDS (V) | at least 0.15 | 0.178 | 0.181 | 0.181 | 0.172 |
| Z node against V_GB (mV) | at most 15 | 10.2 | 8.1 | 8.1 | 13.8 |
| LO-to-Z spread at 1.89 GHz (%) | at most 0.45 | 0.0001 | 0.0027 | 0.0002 | 0.0003 |
| Buffer gain into 100 ohm | at least 0.45 | 0.506 | 0.475 | 0.540 | 0.584 |
| Sideband check, USB lead (dB) | at least 20 | 52.5 | 63.3 | 39.9 | 46.8 |
| Same, LO reversed, image lead (dB) | at least 20 | 52.1 | 64.8 | 42.8 | 42.2 |

The corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 105 C, res and cap high), ss_cold
(1.62 V, -40 C, res and cap high) and ff_cold (1.98 V, -40 C, res and cap low). The top bench
first finds the band and VTUNE that put the QVCO at 1.89 GHz and then runs the whole IP from
rest. flo is the LO frequency measured in the window of the spectrum, which drifts up to 4 MHz
from the search result while the varactor bias settles. The headroom rows take the worst of
-40, 27 and 105 C at the corner's process and supply, so ss_hot and ss_cold show the same
figures and ff_cold covers ff at 1.98 V and 105 C. USB power at ss_hot is met by 0.06 dB
only, and LO-3BB at ss_cold by 3.2 dB. The peak-over-normal supply ratio is given to 0.1%,
the relative tolerance of the transient, and the normal ramp is one of its cases, so it reads
1.000 wherever no start-up case draws more than the normal current.

Outside the sign-off corners, the headroom bench at ff, 1.62 V and 105 C misses its own Z-node
row (17.1 mV against 15 mV, `signoff sim signoff/upc.toml headroom --corner ff_cold --at
vdd=1.62`) and meets the LO tail row by 0.05 mV. Both stand in the pending list.

![Output spectrum at tt](doc/img/spectrum_tt.png)

The spectrum (tt, schematic) is drawn by meas/plot_spectrum.py from the spectrum.csv that the
top bench left in that run.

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
machine lacks them) and calls `make test`. On a fresh clone with an empty HOME and 8 cores,
the CI run of the first cut took 12.6 minutes (752 s in `make test`, nearly all of it the
sign-off run with its planted fault), against an aim of 25 minutes.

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
