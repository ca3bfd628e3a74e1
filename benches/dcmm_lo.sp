Combiner gain and offset of bbin, core and bias with the LO running, for the mismatch run

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice

.param lo_amp = 0.6
.param edge = 100p

* supply, bias current and QVCO enable
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* Baseband pins through 50 ohm. The rest point is read at the end of 40 ns of settling,
* then come four 7 ns segments: I up, I down, Q up and Q down, each a 10 mV differential
* step with 100 ps edges. The settling covers the LO pair gates, whose mean moves with
* their nonlinear capacitance at a time constant near 6 ns once the LO starts.
vbip sbip 0 pwl(0 0.35 40n 0.35 {40n+edge} 0.355 47n 0.355 {47n+edge} 0.345 54n 0.345 {54n+edge} 0.35)
vbin sbin 0 pwl(0 0.35 40n 0.35 {40n+edge} 0.345 47n 0.345 {47n+edge} 0.355 54n 0.355 {54n+edge} 0.35)
vbqp sbqp 0 pwl(0 0.35 54n 0.35 {54n+edge} 0.355 61n 0.355 {61n+edge} 0.345)
vbqn sbqn 0 pwl(0 0.35 54n 0.35 {54n+edge} 0.345 61n 0.345 {61n+edge} 0.355)
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* QVCO stand-in, I leading Q, tank swing through the tank's own loss resistance. Every
* source starts at VDD, the Q pair a quarter period late: a source that starts at its peak
* charges its coupling MIM off balance, and the pair's gates then take the 20 kohm time
* constant (about 6 ns) to centre.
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

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

* Type-B drains held at VDD through ammeters, so that the output current at the LO is read
* with no tank to ring between segments
voutp vdd outp 0
voutn vdd outn 0

.save v(xcore.z1) v(xcore.z2) v(xcore.z3) v(xcore.z4) v(xcore.z5) v(xcore.z6) v(xcore.z7) v(xcore.z8)
.save v(stip) v(stin) v(stqp) v(stqn) i(voutp) i(voutn) v(xbias.vgb)

.control
set num_threads=1

* 10 ps step: against 2 ps, on a mismatch sample, offset_mv and out_offset_mv read within
* 0.01 mV and the gains within 0.1%. The LO phasors shift by about 0.5 degrees.
tran 10p 68n 0 10p

* output current against the I and Q LO of the sources
let lo_i = (v(stip) - v(stin)) / (2 * 0.6)
let lo_q = (v(stqp) - v(stqn)) / (2 * 0.6)
let out = i(voutp) - i(voutn)
let out_i = out * lo_i
let out_q = out * lo_q

* Each segment is read over the last ten LO cycles before its end.
let cycles = 10 / 1.89e9
let seg_end = vector(5)
let seg_end[0] = 40e-9
let seg_end[1] = 47e-9
let seg_end[2] = 54e-9
let seg_end[3] = 61e-9
let seg_end[4] = 68e-9
let re = vector(5)
let im = vector(5)
let z = vector(40)
let gate_bias = 0
let runs = 0
let s = 0
while s lt 5
  let last = seg_end[s]
  let first = last - cycles
  meas tran seg_re avg out_i from=$&first to=$&last
  meas tran seg_im avg out_q from=$&first to=$&last
  let re[s] = 2 * seg_re
  let im[s] = 2 * seg_im
  let k = 1
  while k le 8
    meas tran seg_z avg v(xcore.z$&k) from=$&first to=$&last
    let z[8 * s + k - 1] = seg_z
    let k = k + 1
  end
  if s eq 0
    meas tran seg_vgb avg v(xbias.vgb) from=$&first to=$&last
    let gate_bias = seg_vgb
  end
  let runs = runs + 1
  let s = s + 1
end

* Gain of each combiner against its own pin, and its Z node against the mean of the eight,
* from the Z averages. Combiners 2, 4, 6 and 8 sit on the pin that moves down in a step up.
let step = 0.01
let z_common = (z[0] + z[1] + z[2] + z[3] + z[4] + z[5] + z[6] + z[7]) / 8
let k = 0
while k lt 8
  let index = k + 1
  let sign = 1 - 2 * (k % 2)
  if k lt 4
    let each_gain = sign * (z[8 + k] - z[16 + k]) / step
  else
    let each_gain = sign * (z[24 + k] - z[32 + k]) / step
  end
  let each_offset_mv = 1000 * (z[k] - z_common)
  echo "gain_$&index = $&each_gain"
  echo "offset_mv_$&index = $&each_offset_mv"
  let k = k + 1
end
let z_vs_vgb_mv = 1000 * (z_common - gate_bias)
echo "z_vs_vgb_mv = $&z_vs_vgb_mv"

* Z-node sums for the LO leakage: I follows (Z1 - Z2) + (Z3 - Z4), Q follows
* (Z6 - Z5) + (Z8 - Z7), each referred to the differential input by its own gain
let sum_i = (z[0] - z[1]) + (z[2] - z[3])
let sum_q = (z[5] - z[4]) + (z[7] - z[6])
let gain_i = ((z[8] - z[9]) + (z[10] - z[11]) - (z[16] - z[17]) - (z[18] - z[19])) / (2 * step)
let gain_q = ((z[29] - z[28]) + (z[31] - z[30]) - (z[37] - z[36]) - (z[39] - z[38])) / (2 * step)
let offset_i_mv = 1000 * sum_i / gain_i
let offset_q_mv = 1000 * sum_q / gain_q
let offset_mv = sqrt(offset_i_mv^2 + offset_q_mv^2)

* Output current at the LO: the rest phasor is G_I o_I + G_Q o_Q, where G_I and G_Q are the
* phasor steps per volt of differential I and Q input. Solving for o_I and o_Q gives the
* input-referred offsets that make the whole LO leakage of the core, type-B mismatch included.
let gi_re = (re[1] - re[2]) / (2 * step)
let gi_im = (im[1] - im[2]) / (2 * step)
let gq_re = (re[3] - re[4]) / (2 * step)
let gq_im = (im[3] - im[4]) / (2 * step)
let det = gi_re * gq_im - gq_re * gi_im
let out_offset_i_mv = 1000 * (re[0] * gq_im - gq_re * im[0]) / det
let out_offset_q_mv = 1000 * (gi_re * im[0] - re[0] * gi_im) / det
let out_offset_mv = sqrt(out_offset_i_mv^2 + out_offset_q_mv^2)
let gain_i_ua = 1e6 * sqrt(gi_re^2 + gi_im^2)
let gain_q_ua = 1e6 * sqrt(gq_re^2 + gq_im^2)
let gain_ratio = (gq_re + j(gq_im)) / (gi_re + j(gi_im))
let quadrature_deg = 180 / pi * ph(gain_ratio)
let iq_gain_pct = 200 * (gain_i_ua - gain_q_ua) / (gain_i_ua + gain_q_ua)

* print only when all five segments were read
if runs eq 5
  echo "gain_i = $&gain_i"
  echo "gain_q = $&gain_q"
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "offset_mv = $&offset_mv"
  echo "out_gain_i_ua_per_v = $&gain_i_ua"
  echo "out_gain_q_ua_per_v = $&gain_q_ua"
  echo "out_quadrature_deg = $&quadrature_deg"
  echo "out_iq_gain_pct = $&iq_gain_pct"
  echo "out_offset_i_mv = $&out_offset_i_mv"
  echo "out_offset_q_mv = $&out_offset_q_mv"
  echo "out_offset_mv = $&out_offset_mv"
end
.endc

.end
