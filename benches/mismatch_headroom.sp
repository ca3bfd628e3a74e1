Type-A headroom and Z-node bias over one baseband period at CM 0.40 V, for the mismatch run

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_ind.spice

.param cm = 0.40
.param lo_amp = 0.6

* the kit's mismatch switch, for the step below
.csparam mismatch = {MC_MM_SWITCH}

* supply and bias current
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband, I = cos and Q = sin, 150 mVpp a pin through 50 ohm
vbip sbip 0 sin({cm} 0.075 10meg 0 0 90)
vbin sbin 0 sin({cm} 0.075 10meg 0 0 270)
vbqp sbqp 0 sin({cm} 0.075 10meg 0 0 0)
vbqn sbqn 0 sin({cm} 0.075 10meg 0 0 180)
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* QVCO stand-in, I leading Q, tank swing through the tank's own loss resistance. Every
* source starts at VDD, the Q pair a quarter period late, so that no coupling MIM starts
* charged off balance.
vtip stip 0 sin({vdd} {lo_amp} 1.89g 0 0 0)
vtin stin 0 sin({vdd} {lo_amp} 1.89g 0 0 180)
vtqp stqp 0 sin({vdd} {lo_amp} 1.89g {0.25/1.89g} 0 0)
vtqn stqn 0 sin({vdd} {lo_amp} 1.89g {0.25/1.89g} 0 180)
rtip stip tip 100
rtin stin tin 100
rtqp stqp tqp 100
rtqn stqn tqn 100

* blocks under test
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv

* RF tank load
xtank outp outn vdd 0 upc_ind_rf

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

.save v(xcore.z1) v(xcore.z2) v(xcore.z3) v(xcore.z4) v(xcore.z5) v(xcore.z6) v(xcore.z7) v(xcore.z8)
.save v(bip) v(bin) v(bqp) v(bqn) v(la1) v(la2) v(la3) v(la4) v(la5) v(la6) v(la7) v(la8)
.save v(xlo.s12) v(xlo.s34) v(xlo.s56) v(xlo.s78) v(xbias.vgb)
.save @m.xcore.xab1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xab2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xab3.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xab4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xab5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xab6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xab7.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xab8.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xal1.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xal2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xal3.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xal4.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xal5.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xal6.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xcore.xal7.msky130_fd_pr__nfet_01v8[vdsat] @m.xcore.xal8.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1

* One baseband period after 30 ns of LO start-up, which lets the LO pair gates centre. Under
* mismatch the rows read only the margin at -40 C and only the Z-node spread, a mean over the
* period, at 105 C. The margin needs 10 ps (sample 11 reads 0.4 mV above 5 ps, and 0.8 mV at
* 20 ps). The mean takes 20 ps, which reads it within 0.15 mV of 5 ps, where 10 ps reads up
* to 0.55 mV off. Runs without mismatch (the crossings) read every figure, so they keep 10 ps.
if $temp > 50 and mismatch > 0
  tran 20p 130n 30n
else
  tran 10p 130n 30n
end

* Z nodes against V_GB, averaged over the period
meas tran gate_bias avg v(xbias.vgb) from=30n to=130n
meas tran zmean1 avg v(xcore.z1) from=30n to=130n
meas tran zmean2 avg v(xcore.z2) from=30n to=130n
meas tran zmean3 avg v(xcore.z3) from=30n to=130n
meas tran zmean4 avg v(xcore.z4) from=30n to=130n
meas tran zmean5 avg v(xcore.z5) from=30n to=130n
meas tran zmean6 avg v(xcore.z6) from=30n to=130n
meas tran zmean7 avg v(xcore.z7) from=30n to=130n
meas tran zmean8 avg v(xcore.z8) from=30n to=130n
let dz = vector(8)
let dz[0] = abs(zmean1 - gate_bias)
let dz[1] = abs(zmean2 - gate_bias)
let dz[2] = abs(zmean3 - gate_bias)
let dz[3] = abs(zmean4 - gate_bias)
let dz[4] = abs(zmean5 - gate_bias)
let dz[5] = abs(zmean6 - gate_bias)
let dz[6] = abs(zmean7 - gate_bias)
let dz[7] = abs(zmean8 - gate_bias)
let z_spread_mv = 1000 * vecmax(dz)

* least type-A VDS - VDSAT
let each = vector(16)
let each[0] = vecmin(v(xcore.z1) - v(bip) - @m.xcore.xab1.msky130_fd_pr__nfet_01v8[vdsat])
let each[1] = vecmin(v(xcore.z2) - v(bin) - @m.xcore.xab2.msky130_fd_pr__nfet_01v8[vdsat])
let each[2] = vecmin(v(xcore.z3) - v(bip) - @m.xcore.xab3.msky130_fd_pr__nfet_01v8[vdsat])
let each[3] = vecmin(v(xcore.z4) - v(bin) - @m.xcore.xab4.msky130_fd_pr__nfet_01v8[vdsat])
let each[4] = vecmin(v(xcore.z5) - v(bqp) - @m.xcore.xab5.msky130_fd_pr__nfet_01v8[vdsat])
let each[5] = vecmin(v(xcore.z6) - v(bqn) - @m.xcore.xab6.msky130_fd_pr__nfet_01v8[vdsat])
let each[6] = vecmin(v(xcore.z7) - v(bqp) - @m.xcore.xab7.msky130_fd_pr__nfet_01v8[vdsat])
let each[7] = vecmin(v(xcore.z8) - v(bqn) - @m.xcore.xab8.msky130_fd_pr__nfet_01v8[vdsat])
let each[8] = vecmin(v(xcore.z1) - v(la1) - @m.xcore.xal1.msky130_fd_pr__nfet_01v8[vdsat])
let each[9] = vecmin(v(xcore.z2) - v(la2) - @m.xcore.xal2.msky130_fd_pr__nfet_01v8[vdsat])
let each[10] = vecmin(v(xcore.z3) - v(la3) - @m.xcore.xal3.msky130_fd_pr__nfet_01v8[vdsat])
let each[11] = vecmin(v(xcore.z4) - v(la4) - @m.xcore.xal4.msky130_fd_pr__nfet_01v8[vdsat])
let each[12] = vecmin(v(xcore.z5) - v(la5) - @m.xcore.xal5.msky130_fd_pr__nfet_01v8[vdsat])
let each[13] = vecmin(v(xcore.z6) - v(la6) - @m.xcore.xal6.msky130_fd_pr__nfet_01v8[vdsat])
let each[14] = vecmin(v(xcore.z7) - v(la7) - @m.xcore.xal7.msky130_fd_pr__nfet_01v8[vdsat])
let each[15] = vecmin(v(xcore.z8) - v(la8) - @m.xcore.xal8.msky130_fd_pr__nfet_01v8[vdsat])
let margin = vecmin(each)
let sinks = vector(4)
let sinks[0] = vecmin(v(bip))
let sinks[1] = vecmin(v(bin))
let sinks[2] = vecmin(v(bqp))
let sinks[3] = vecmin(v(bqn))
let sink = vecmin(sinks)
let tails = vector(4)
let tails[0] = vecmin(v(xlo.s12))
let tails[1] = vecmin(v(xlo.s34))
let tails[2] = vecmin(v(xlo.s56))
let tails[3] = vecmin(v(xlo.s78))
let tail = vecmin(tails)
let vds_margin_mv = margin * 1000
echo "vds_margin_mv = $&vds_margin_mv"
echo "sink_vds_min_v = $&sink"
echo "tail_vds_min_v = $&tail"
echo "z_spread_mv = $&z_spread_mv"
.endc

.end
