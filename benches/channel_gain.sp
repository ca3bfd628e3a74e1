Channel gain from the baseband pins to the Z nodes with the LO running, at 27 and 105 C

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

* Baseband pins through 50 ohm, the same stimulus as dcmm_lo's: 40 ns of settling for the
* LO pair gates, then four 7 ns segments (I up, I down, Q up and Q down), each a 10 mV
* differential step with 100 ps edges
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

* Type-B drains held at VDD, so that no tank rings between segments
voutp vdd outp 0
voutn vdd outn 0

.save v(xcore.z1) v(xcore.z2) v(xcore.z3) v(xcore.z4) v(xcore.z5) v(xcore.z6) v(xcore.z7) v(xcore.z8)

.control
set num_threads=1
let gains = vector(4)
let runs = 0
let pass = 0
foreach setting 27 105
  option temp=$setting
  tran 10p 68n 0 10p

  * Z averages over the last ten LO cycles of the I up, I down, Q up and Q down segments
  let cycles = 10 / 1.89e9
  let seg_end = vector(4)
  let seg_end[0] = 47e-9
  let seg_end[1] = 54e-9
  let seg_end[2] = 61e-9
  let seg_end[3] = 68e-9
  let sums = vector(4)
  let s = 0
  while s lt 4
    let last = seg_end[s]
    let first = last - cycles
    meas tran z1 avg v(xcore.z1) from=$&first to=$&last
    meas tran z2 avg v(xcore.z2) from=$&first to=$&last
    meas tran z3 avg v(xcore.z3) from=$&first to=$&last
    meas tran z4 avg v(xcore.z4) from=$&first to=$&last
    meas tran z5 avg v(xcore.z5) from=$&first to=$&last
    meas tran z6 avg v(xcore.z6) from=$&first to=$&last
    meas tran z7 avg v(xcore.z7) from=$&first to=$&last
    meas tran z8 avg v(xcore.z8) from=$&first to=$&last
    if s lt 2
      let sums[s] = (z1 - z2) + (z3 - z4)
    else
      let sums[s] = (z6 - z5) + (z8 - z7)
    end
    let runs = runs + 1
    let s = s + 1
  end
  let index = 2 * pass
  let const.gains[index] = (sums[0] - sums[1]) / 0.02
  let index = index + 1
  let const.gains[index] = (sums[3] - sums[2]) / 0.02
  setplot const
  destroy all
  let pass = pass + 1
end

* print only when both temperatures read all four segments
if runs eq 8
  let gain_i_27 = gains[0]
  let gain_q_27 = gains[1]
  let gain_i_105 = gains[2]
  let gain_q_105 = gains[3]
  let drift_i_pct = 100 * (1 - gain_i_105 / gain_i_27)
  let drift_q_pct = 100 * (1 - gain_q_105 / gain_q_27)
  let drift_pct = abs(drift_i_pct)
  if abs(drift_q_pct) gt drift_pct
    let drift_pct = abs(drift_q_pct)
  end
  echo "gain_i_27 = $&gain_i_27"
  echo "gain_q_27 = $&gain_q_27"
  echo "gain_i_105 = $&gain_i_105"
  echo "gain_q_105 = $&gain_q_105"
  echo "drift_i_pct = $&drift_i_pct"
  echo "drift_q_pct = $&drift_q_pct"
  echo "drift_pct = $&drift_pct"
end
.endc

.end
