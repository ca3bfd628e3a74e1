RF tank ring-down from a differential kick with the QVCO off

.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_ind.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice

* supply and RF inductor
vsup vdd 0 {vdd}
xlrf OUTP OUTN vdd 0 upc_ind_rf

* blocks under test
xamp OUTP OUTN BAND0 BAND1 BAND2 vq 0 upc_rfamp
xbuf OUTP OUTN RFP RFN vbuf vdd 0 upc_buf
rload RFP RFN 100

* bias and the real core with the QVCO off
.include tank_load.spice

* band code 0
* The highest tank frequency has the least inductor loss, so it is the code closest to oscillation.
rb0 BAND0 0 1k
rb1 BAND1 0 1k
rb2 BAND2 0 1k

* kick of 1 fC, about 1 mV across the tank
ikick OUTN OUTP dc 0 pwl(0 0 1n 0 1.1n 10u 1.2n 0)

* Tight tolerances keep the solver error far below the late-window envelope.
.options reltol=1e-5 abstol=1e-13 vntol=1e-9
.save v(OUTP) v(OUTN)
.control
set num_threads=1
tran 2p 25n 0 2p
let vd = v(outp) - v(outn)
let t = time
let early = vecmax(abs(vd)*(t ge 2n)*(t le 7n))
let late = vecmax(abs(vd)*(t ge 20n)*(t le 25n))
let early_mv = early*1e3
let ratio = late/early
echo early_mv = $&early_mv
echo ring_ratio = $&ratio
.endc
.end
