LO node to Z node transimpedance at 1.89 GHz, all eight combiners

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_ind.spice
.include ../spice/upc_rfamp.spice

* supply and bias current
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ren 0 en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm
vbb sbb 0 0.35
rbip sbb bbip 50
rbin sbb bbin 50
rbqp sbb bbqp 50
rbqn sbb bbqn 50

* tank nodes at rest, through the tank's DC path
rtip vdd tip 1
rtin vdd tin 1
rtqp vdd tqp 1
rtqn vdd tqn 1

* blocks under test, with the LO pairs and the RF tank in place
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
xtank outp outn vdd 0 upc_ind_rf
xrf outp outn band0 band1 band2 vq 0 upc_rfamp

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

* band code 3, which holds 1.89 GHz at tt
rband0 vdd band0 1k
rband1 vdd band1 1k
rband2 0 band2 1k

* Z-node capacitance step, held at zero until the last run
cstep xcore.z1 0 0

* test currents drawn from each LO node, as the pair drain does
iinj1 la1 0 dc 0 ac 0
iinj2 la2 0 dc 0 ac 0
iinj3 la3 0 dc 0 ac 0
iinj4 la4 0 dc 0 ac 0
iinj5 la5 0 dc 0 ac 0
iinj6 la6 0 dc 0 ac 0
iinj7 la7 0 dc 0 ac 0
iinj8 la8 0 dc 0 ac 0

.save v(xcore.z1) v(xcore.z2) v(xcore.z3) v(xcore.z4) v(xcore.z5) v(xcore.z6) v(xcore.z7) v(xcore.z8)
.save v(xbias.vgb) v(vb1) v(vsnk) v(bip) v(la1) v(vlob) v(vtl) i(vsup)
.save @m.xbias.xnl.msky130_fd_pr__nfet_01v8[id] @m.xbbin.xsip.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1

* operating point handed to the other blocks
op
let unit_ua = @m.xbias.xnl.msky130_fd_pr__nfet_01v8[id] * 1e6
let sink_ma = @m.xbbin.xsip.msky130_fd_pr__nfet_01v8[id] * 1e3
let supply_ma = -i(vsup) * 1e3
echo "vgb_v = $&v(xbias.vgb)"
echo "vb1_v = $&v(vb1)"
echo "vsnk_v = $&v(vsnk)"
echo "bip_v = $&v(bip)"
echo "la1_v = $&v(la1)"
echo "z1_v = $&v(xcore.z1)"
echo "vlob_v = $&v(vlob)"
echo "vtl_v = $&v(vtl)"
echo "unit_ua = $&unit_ua"
echo "sink_ma = $&sink_ma"
echo "supply_ma = $&supply_ma"
setplot const

let mags = vector(8)
let phases = vector(8)
setplot const
let k = 1
while k le 8
  alter iinj$&k acmag = 1
  ac lin 1 1.89g 1.89g
  * drawing current lowers Z, so the sign is taken out of the phase
  let zt = -v(xcore.z$&k)
  let const.mags[k - 1] = mag(zt)
  let const.phases[k - 1] = 180 / pi * ph(zt)
  alter iinj$&k acmag = 0
  setplot const
  let k = k + 1
end

let k = 0
while k lt 8
  let index = k + 1
  let magnitude = mags[k]
  let phase = phases[k]
  echo "mag_ohm_$&index = $&magnitude"
  echo "phase_deg_$&index = $&phase"
  let k = k + 1
end

* I combiners are 1 to 4, Q combiners 5 to 8
let mag_i = (mags[0] + mags[1] + mags[2] + mags[3]) / 4
let mag_q = (mags[4] + mags[5] + mags[6] + mags[7]) / 4
let phase_i = (phases[0] + phases[1] + phases[2] + phases[3]) / 4
let phase_q = (phases[4] + phases[5] + phases[6] + phases[7]) / 4
let iq_gain_pct = 200 * abs(mag_i - mag_q) / (mag_i + mag_q)
let iq_phase_deg = abs(phase_i - phase_q)
let spread_pct = 100 * (vecmax(mags) - vecmin(mags)) / vecmin(mags)
let phase_spread_deg = vecmax(phases) - vecmin(phases)
let mean_mag = mean(mags)
echo "mag_ohm = $&mean_mag"
echo "phase_deg = $&phase_i"
echo "iq_gain_pct = $&iq_gain_pct"
echo "iq_phase_deg = $&iq_phase_deg"
echo "spread_pct = $&spread_pct"
echo "phase_spread_deg = $&phase_spread_deg"

* the same transimpedance of combiner 1 with 0.5 fF more on its Z node
let step_mag = 0
let step_phase = 0
alter cstep = 0.5f
alter iinj1 acmag = 1
ac lin 1 1.89g 1.89g
let zt = -v(xcore.z1)
let const.step_mag = mag(zt)
let const.step_phase = 180 / pi * ph(zt)
setplot const
let half_ff_mag_pct = 100 * abs(step_mag - mags[0]) / mags[0]
let half_ff_phase_deg = abs(step_phase - phases[0])
echo "half_ff_mag_pct = $&half_ff_mag_pct"
echo "half_ff_phase_deg = $&half_ff_phase_deg"
.endc

.end
