RF tank ring-down from a differential kick with the QVCO off

.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_ind.spice

* supply and RF inductor
vsup vdd 0 {vdd}
xlrf OUTP OUTN vdd 0 upc_ind l=8n q=10

* blocks under test
xamp OUTP OUTN BAND0 BAND1 BAND2 vq 0 upc_rfamp
xbuf OUTP OUTN RFP RFN vbuf vdd 0 upc_buf
rload RFP RFN 100

* unit bias devices
iq vdd vq 10u
xdq vq vq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibuf vdd vbuf 10u
xdbuf vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* type-B stand-in, four devices a side at 0.45 mA each
* The replica diode runs at 0.4 mA because its VDS is well below that of the tank-side devices.
igb vdd vgb 0.4m
xdgb vgb vgb 0 0 sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.subckt typeb d vgb vss
* Z node as R_X and its capacitance
rz vgb z 2k
cz z vss 60f
xm d z vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
.ends typeb
xbp1 OUTP vgb 0 typeb
xbp2 OUTP vgb 0 typeb
xbp3 OUTP vgb 0 typeb
xbp4 OUTP vgb 0 typeb
xbn1 OUTN vgb 0 typeb
xbn2 OUTN vgb 0 typeb
xbn3 OUTN vgb 0 typeb
xbn4 OUTN vgb 0 typeb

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
