Offset trim DAC: input-referred offset of every code of each channel, from the Z nodes at DC

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_ind.spice

* supply, bias current and QVCO enable
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm, stepped by alter for the gains
vbip sbip 0 0.35
vbin sbin 0 0.35
vbqp sbqp 0 0.35
vbqn sbqn 0 0.35
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* trim codes set by alter, each through its two's complement bits (the low six bits of
* code + 64) to the pins through 1 kohm
* Behavioural bit sources in place of twelve voltage sources make each operating point's
* gmin stepping several times faster at tt, and the points agree to within 1e-10 V.
vcodei codei 0 0
vcodeq codeq 0 0
bti0 sti0 0 v = {vdd} * (floor((v(codei) + 64.5) / 1) - 2 * floor((v(codei) + 64.5) / 2))
bti1 sti1 0 v = {vdd} * (floor((v(codei) + 64.5) / 2) - 2 * floor((v(codei) + 64.5) / 4))
bti2 sti2 0 v = {vdd} * (floor((v(codei) + 64.5) / 4) - 2 * floor((v(codei) + 64.5) / 8))
bti3 sti3 0 v = {vdd} * (floor((v(codei) + 64.5) / 8) - 2 * floor((v(codei) + 64.5) / 16))
bti4 sti4 0 v = {vdd} * (floor((v(codei) + 64.5) / 16) - 2 * floor((v(codei) + 64.5) / 32))
bti5 sti5 0 v = {vdd} * (floor((v(codei) + 64.5) / 32) - 2 * floor((v(codei) + 64.5) / 64))
btq0 stq0 0 v = {vdd} * (floor((v(codeq) + 64.5) / 1) - 2 * floor((v(codeq) + 64.5) / 2))
btq1 stq1 0 v = {vdd} * (floor((v(codeq) + 64.5) / 2) - 2 * floor((v(codeq) + 64.5) / 4))
btq2 stq2 0 v = {vdd} * (floor((v(codeq) + 64.5) / 4) - 2 * floor((v(codeq) + 64.5) / 8))
btq3 stq3 0 v = {vdd} * (floor((v(codeq) + 64.5) / 8) - 2 * floor((v(codeq) + 64.5) / 16))
btq4 stq4 0 v = {vdd} * (floor((v(codeq) + 64.5) / 16) - 2 * floor((v(codeq) + 64.5) / 32))
btq5 stq5 0 v = {vdd} * (floor((v(codeq) + 64.5) / 32) - 2 * floor((v(codeq) + 64.5) / 64))
rti0 sti0 trimi0 1k
rti1 sti1 trimi1 1k
rti2 sti2 trimi2 1k
rti3 sti3 trimi3 1k
rti4 sti4 trimi4 1k
rti5 sti5 trimi5 1k
rtq0 stq0 trimq0 1k
rtq1 stq1 trimq1 1k
rtq2 stq2 trimq2 1k
rtq3 stq3 trimq3 1k
rtq4 stq4 trimq4 1k
rtq5 stq5 trimq5 1k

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
xtrim ibias trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 bip bin bqp bqn vdd 0 upc_trim

* The direct Newton start fails at most codes at tt, ss_cold and ff_cold, so we skip it and
* step gmin in halves, which is several times faster there than in tenths.
.options klu noopiter gminfactor=2

.control
set num_threads=1
let swing = 0.005

* Z-node sums of each channel as dcmm_lo takes them: I is (Z1 - Z2) + (Z3 - Z4) and
* Q is (Z6 - Z5) + (Z8 - Z7). Index k of sum_i holds I code k - 32 with Q at 0, and
* sum_q the other way round.
let sum_i = vector(64)
let sum_q = vector(64)
let gain_points = vector(4)
let runs = 0

* channel gains at code 0 from differential steps of plus and minus 5 mV: I up, I down,
* Q up, Q down
let up = 0.35 + swing / 2
let down = 0.35 - swing / 2
let point = 0
while point lt 4
  alter vbip dc = 0.35
  alter vbin dc = 0.35
  alter vbqp dc = 0.35
  alter vbqn dc = 0.35
  if point eq 0
    alter vbip dc = $&up
    alter vbin dc = $&down
  end
  if point eq 1
    alter vbip dc = $&down
    alter vbin dc = $&up
  end
  if point eq 2
    alter vbqp dc = $&up
    alter vbqn dc = $&down
  end
  if point eq 3
    alter vbqp dc = $&down
    alter vbqn dc = $&up
  end
  op
  if point lt 2
    let const.gain_points[point] = (v(xcore.z1) - v(xcore.z2)) + (v(xcore.z3) - v(xcore.z4))
  else
    let const.gain_points[point] = (v(xcore.z6) - v(xcore.z5)) + (v(xcore.z8) - v(xcore.z7))
  end
  setplot const
  destroy all
  let runs = runs + 1
  let point = point + 1
end
alter vbip dc = 0.35
alter vbin dc = 0.35
alter vbqp dc = 0.35
alter vbqn dc = 0.35
let gain_i = (gain_points[0] - gain_points[1]) / (2 * swing)
let gain_q = (gain_points[2] - gain_points[3]) / (2 * swing)

* code sweeps, I then Q
let channel = 0
while channel lt 2
  let index = 0
  while index lt 64
    let code = index - 32
    if channel eq 0
      alter vcodei dc = $&code
    else
      alter vcodeq dc = $&code
    end
    op
    if channel eq 0
      let const.sum_i[index] = (v(xcore.z1) - v(xcore.z2)) + (v(xcore.z3) - v(xcore.z4))
    else
      let const.sum_q[index] = (v(xcore.z6) - v(xcore.z5)) + (v(xcore.z8) - v(xcore.z7))
    end
    setplot const
    destroy all
    let runs = runs + 1
    let index = index + 1
  end
  alter vcodei dc = 0
  alter vcodeq dc = 0
  let channel = channel + 1
end

* input-referred offset of each code in mV, and its figures against the end-point line
let offset_i = 1000 * sum_i / gain_i
let offset_q = 1000 * sum_q / gain_q
let results = vector(10)
let channel = 0
while channel lt 2
  if channel eq 0
    let offsets = offset_i
  else
    let offsets = offset_q
  end
  let lsb = (offsets[63] - offsets[0]) / 63
  let reach = abs(offsets[0] - offsets[32])
  if abs(offsets[63] - offsets[32]) lt reach
    let reach = abs(offsets[63] - offsets[32])
  end
  let dnl = 0
  let inl = 0
  let reversed = 0
  let index = 0
  while index lt 64
    let line_error = abs((offsets[index] - offsets[0]) / lsb - index)
    if line_error gt inl
      let inl = line_error
    end
    if index lt 63
      let next = index + 1
      let rise = offsets[next] - offsets[index]
      if rise le 0
        let reversed = reversed + 1
      end
      let step_error = abs(rise / lsb - 1)
      if step_error gt dnl
        let dnl = step_error
      end
    end
    let index = index + 1
  end
  let first = 5 * channel
  let results[first] = lsb
  let first = first + 1
  let results[first] = reach
  let first = first + 1
  let results[first] = dnl
  let first = first + 1
  let results[first] = inl
  let first = first + 1
  let results[first] = reversed
  let channel = channel + 1
end

* every code as a table line
let index = 0
while index lt 64
  let code = index - 32
  let each_i = offset_i[index]
  let each_q = offset_q[index]
  echo "code $&code $&each_i $&each_q"
  let index = index + 1
end

* print only when both gain steps and all 128 codes were read
if runs eq 132
  let step_i_mv = results[0]
  let range_i_mv = results[1]
  let dnl_i_lsb = results[2]
  let inl_i_lsb = results[3]
  let reversals_i = results[4]
  let step_q_mv = results[5]
  let range_q_mv = results[6]
  let dnl_q_lsb = results[7]
  let inl_q_lsb = results[8]
  let reversals_q = results[9]
  let step_mv = step_i_mv
  if step_q_mv gt step_mv
    let step_mv = step_q_mv
  end
  let range_mv = range_i_mv
  if range_q_mv lt range_mv
    let range_mv = range_q_mv
  end
  let dnl_lsb = dnl_i_lsb
  if dnl_q_lsb gt dnl_lsb
    let dnl_lsb = dnl_q_lsb
  end
  let inl_lsb = inl_i_lsb
  if inl_q_lsb gt inl_lsb
    let inl_lsb = inl_q_lsb
  end
  let reversals = reversals_i + reversals_q
  let offset_i_mv = offset_i[32]
  let offset_q_mv = offset_q[32]
  echo "gain_i = $&gain_i"
  echo "gain_q = $&gain_q"
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
  echo "step_i_mv = $&step_i_mv"
  echo "step_q_mv = $&step_q_mv"
  echo "range_i_mv = $&range_i_mv"
  echo "range_q_mv = $&range_q_mv"
  echo "dnl_i_lsb = $&dnl_i_lsb"
  echo "dnl_q_lsb = $&dnl_q_lsb"
  echo "inl_i_lsb = $&inl_i_lsb"
  echo "inl_q_lsb = $&inl_q_lsb"
  echo "reversals_i = $&reversals_i"
  echo "reversals_q = $&reversals_q"
  echo "step_mv = $&step_mv"
  echo "range_mv = $&range_mv"
  echo "dnl_lsb = $&dnl_lsb"
  echo "inl_lsb = $&inl_lsb"
  echo "reversals = $&reversals"
end
.endc

.end
