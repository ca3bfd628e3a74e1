#!/usr/bin/env python3
"""Sideband check of the combiner wiring: quadrature baseband and LO into bbin, core and LO driver.

With the LO in its own sequence the USB must lead every other tone. With the Q tank phases
swapped the same wiring must give the image instead, which shows that the sign is the wiring's.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import spectrum  # noqa: E402
from meas.spectrum import MeasurementError  # noqa: E402
from stimulus import SimulationError, baseband_sources, run_ngspice  # noqa: E402

LO_HZ = 1.89e9
BB_HZ = 10e6
PERIODS = 2
START_NS = 20.0
# a QVCO-like tank swing at each LO driver input, through a tank-like source resistance
LO_AMPLITUDE = 0.3


def deck(vdd, q_phases):
    stop = START_NS + PERIODS / BB_HZ * 1e9
    return f"""* sideband check of the combiner wiring
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/spice/upc_ind.spice

vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k
vband sband 0 {vdd}
rband0 sband band0 1k
rband1 sband band1 1k
vbandlow sbandlow 0 0
rband2 sbandlow band2 1k

* baseband
{baseband_sources(BB_HZ)}

* LO stand-in for the QVCO tanks
vtip stip 0 sin({vdd} {LO_AMPLITUDE} {LO_HZ} 0 0 90)
vtin stin 0 sin({vdd} {LO_AMPLITUDE} {LO_HZ} 0 0 270)
vtqp stqp 0 sin({vdd} {LO_AMPLITUDE} {LO_HZ} 0 0 {q_phases[0]})
vtqn stqn 0 sin({vdd} {LO_AMPLITUDE} {LO_HZ} 0 0 {q_phases[1]})
rtip stip tip 100
rtin stin tin 100
rtqp stqp tqp 100
rtqn stqn tqn 100

* bias, baseband input, core and LO driver, loaded by the RF tank and the buffer
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
xrf outp outn band0 band1 band2 vq 0 upc_rfamp
xtank outp outn vdd 0 upc_ind_rf
xbuf outp outn rfp rfn vbuf vdd 0 upc_buf
rload rfp rfn 100

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tip) v(tin) v(rfp) v(rfn)
tran 10p {stop}n 5n 10p
wrdata sideband.txt v(tip) v(tin) v(rfp) v(rfn)
.endc
.end
"""


def run(name, vdd, q_phases):
    folder = Path(os.environ["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    run_ngspice(folder, "sideband", deck(vdd, q_phases))
    table = spectrum.read_table(folder / "sideband.txt", ["time", "v(tip)", "v(tin)", "v(rfp)", "v(rfn)"])
    time = table["time"]
    start = START_NS * 1e-9
    inside = time >= start
    lo_hz = spectrum.lo_frequency(time[inside], (table["v(tip)"] - table["v(tin)"])[inside])
    found = spectrum.envelope_spectrum(time, table["v(rfp)"] - table["v(rfn)"], lo_hz, BB_HZ, start, PERIODS)
    return found, spectrum.band_bins(lo_hz, BB_HZ, PERIODS)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        # Q lags I in the LO's own sequence; swapping the Q tank phases makes Q lead
        found, band = run("own_sequence", vdd, (0, 180))
        print(f"usb_lead_db = {spectrum.lead_db(found, PERIODS, band):.3f}")
        found, band = run("reversed_sequence", vdd, (180, 0))
        print(f"reversed_image_lead_db = {spectrum.lead_db(found, -PERIODS, band):.3f}")
    except (MeasurementError, SimulationError) as error:
        print(f"sideband bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
