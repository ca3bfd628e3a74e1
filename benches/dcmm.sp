Combiner gain and offset of bbin, core and bias at DC, for the mismatch run

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_ind.spice

* supply, bias current and QVCO enable
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm, stepped by alter
vbip sbip 0 0.35
vbin sbin 0 0.35
vbqp sbqp 0 0.35
vbqn sbqn 0 0.35
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* LO driver at rest, tank nodes at VDD through the tank's DC path
rtip vdd tip 1
rtin vdd tin 1
rtqp vdd tqp 1
rtqn vdd tqn 1

* blocks under test, type-B drains on the RF inductor
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
xtank outp outn vdd 0 upc_ind_rf

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

.control
set num_threads=1

* Five operating points: at rest, then I and Q differential steps of plus and minus 10 mV.
* Column 0 of each vector is the rest point.
let step = 0.01
let z = vector(8)
let zip = vector(8)
let zin = vector(8)
let zqp = vector(8)
let zqn = vector(8)
let gm = vector(8)
let gmip = vector(8)
let gmin = vector(8)
let gmqp = vector(8)
let gmqn = vector(8)
let gate_bias = 0
let runs = 0

* 0 rest, 1 and 2 the I steps, 3 and 4 the Q steps
foreach point 0 1 2 3 4
  if $point eq 1
    alter vbip dc = 0.355
    alter vbin dc = 0.345
  end
  if $point eq 2
    alter vbip dc = 0.345
    alter vbin dc = 0.355
  end
  if $point eq 3
    alter vbip dc = 0.35
    alter vbin dc = 0.35
    alter vbqp dc = 0.355
    alter vbqn dc = 0.345
  end
  if $point eq 4
    alter vbqp dc = 0.345
    alter vbqn dc = 0.355
  end
  op
  let nodes = vector(8)
  let nodes[0] = v(xcore.z1)
  let nodes[1] = v(xcore.z2)
  let nodes[2] = v(xcore.z3)
  let nodes[3] = v(xcore.z4)
  let nodes[4] = v(xcore.z5)
  let nodes[5] = v(xcore.z6)
  let nodes[6] = v(xcore.z7)
  let nodes[7] = v(xcore.z8)
  * type-B transconductance, which carries the type-B threshold and K mismatch
  let slopes = vector(8)
  let slopes[0] = @m.xcore.xb1.msky130_fd_pr__nfet_01v8[gm]
  let slopes[1] = @m.xcore.xb2.msky130_fd_pr__nfet_01v8[gm]
  let slopes[2] = @m.xcore.xb3.msky130_fd_pr__nfet_01v8[gm]
  let slopes[3] = @m.xcore.xb4.msky130_fd_pr__nfet_01v8[gm]
  let slopes[4] = @m.xcore.xb5.msky130_fd_pr__nfet_01v8[gm]
  let slopes[5] = @m.xcore.xb6.msky130_fd_pr__nfet_01v8[gm]
  let slopes[6] = @m.xcore.xb7.msky130_fd_pr__nfet_01v8[gm]
  let slopes[7] = @m.xcore.xb8.msky130_fd_pr__nfet_01v8[gm]
  if $point eq 0
    let const.gate_bias = v(xbias.vgb)
  end
  let k = 0
  while k lt 8
    if $point eq 0
      let const.z[k] = nodes[k]
      let const.gm[k] = slopes[k]
    end
    if $point eq 1
      let const.zip[k] = nodes[k]
      let const.gmip[k] = slopes[k]
    end
    if $point eq 2
      let const.zin[k] = nodes[k]
      let const.gmin[k] = slopes[k]
    end
    if $point eq 3
      let const.zqp[k] = nodes[k]
      let const.gmqp[k] = slopes[k]
    end
    if $point eq 4
      let const.zqn[k] = nodes[k]
      let const.gmqn[k] = slopes[k]
    end
    let k = k + 1
  end
  setplot const
  let runs = runs + 1
end

* Gain of each combiner against its own pin (Z1 to Z4 on I, Z5 to Z8 on Q), and its Z node
* against the mean of all eight at rest. The pin of combiners 2, 4, 6 and 8 moves down in a
* positive differential step, hence the sign.
let gain = vector(8)
let gain[0] = (zip[0] - zin[0]) / step
let gain[1] = -(zip[1] - zin[1]) / step
let gain[2] = (zip[2] - zin[2]) / step
let gain[3] = -(zip[3] - zin[3]) / step
let gain[4] = (zqp[4] - zqn[4]) / step
let gain[5] = -(zqp[5] - zqn[5]) / step
let gain[6] = (zqp[6] - zqn[6]) / step
let gain[7] = -(zqp[7] - zqn[7]) / step
let z_common = mean(z)
let k = 0
while k lt 8
  let index = k + 1
  let each_gain = gain[k]
  let each_offset_mv = 1000 * (z[k] - z_common)
  echo "gain_$&index = $&each_gain"
  echo "offset_mv_$&index = $&each_offset_mv"
  let k = k + 1
end
let z_vs_vgb_mv = 1000 * (z_common - gate_bias)
echo "z_vs_vgb_mv = $&z_vs_vgb_mv"

* LO leakage sums. Each Z offset beats with its combiner's own LO sign, and the Com_B2 side
* enters the output with a minus sign: I follows (Z1 - Z2) + (Z3 - Z4) and Q follows
* (Z6 - Z5) + (Z8 - Z7). Each sum is referred to the differential input by its own gain.
let sum_i = (z[0] - z[1]) + (z[2] - z[3])
let sum_q = (z[5] - z[4]) + (z[7] - z[6])
let gain_i = ((zip[0] - zip[1]) + (zip[2] - zip[3]) - (zin[0] - zin[1]) - (zin[2] - zin[3])) / (2 * step)
let gain_q = ((zqp[5] - zqp[4]) + (zqp[7] - zqp[6]) - (zqn[5] - zqn[4]) - (zqn[7] - zqn[6])) / (2 * step)
let offset_i_mv = 1000 * sum_i / gain_i
let offset_q_mv = 1000 * sum_q / gain_q
let offset_mv = sqrt(offset_i_mv^2 + offset_q_mv^2)

* The same sums of type-B transconductance, which also hold type-B threshold and K mismatch
let sum_gm_i = (gm[0] - gm[1]) + (gm[2] - gm[3])
let sum_gm_q = (gm[5] - gm[4]) + (gm[7] - gm[6])
let gain_gm_i = ((gmip[0] - gmip[1]) + (gmip[2] - gmip[3]) - (gmin[0] - gmin[1]) - (gmin[2] - gmin[3])) / (2 * step)
let gain_gm_q = ((gmqp[5] - gmqp[4]) + (gmqp[7] - gmqp[6]) - (gmqn[5] - gmqn[4]) - (gmqn[7] - gmqn[6])) / (2 * step)
let typeb_i_mv = 1000 * sum_gm_i / gain_gm_i
let typeb_q_mv = 1000 * sum_gm_q / gain_gm_q
let typeb_mv = sqrt(typeb_i_mv^2 + typeb_q_mv^2)

* print only when all five points ran
if runs eq 5
  echo "gain_i = $&gain_i"
  echo "gain_q = $&gain_q"
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "offset_mv = $&offset_mv"
  echo "typeb_offset_i_mv = $&typeb_i_mv"
  echo "typeb_offset_q_mv = $&typeb_q_mv"
  echo "typeb_offset_mv = $&typeb_mv"
end
.endc

.end
