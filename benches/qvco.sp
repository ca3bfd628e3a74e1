QVCO start-up from rest and quadrature phase in the whole IP
.include ../spice/upc_ind.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice

* QVCO supply apart from the rest of the IP, so its current can be read
vsupply vddq 0 {vdd}
vbench vdd 0 {vdd}
xli tip tin vddq 0 upc_ind_lo
xlq tqp tqn vddq 0 upc_ind_lo
xqvco tip tin tqp tqn vtune band0 band1 band2 vtq vddq 0 upc_qvco

* Bias, LO driver, core, RF tank and buffer
.include qvco_load.spice

* Mid-range tuning voltage and band code 3 through 1 kohm
vtune tune_src 0 {vdd/2}
rtune tune_src vtune 1k
vband0 band0_src 0 {vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd}
rband1 band1_src band1 1k
vband2 band2_src 0 0
rband2 band2_src band2 1k

* Seeded tank noise
* Gaussian current steps every 10 ps across each tank. The step size is set below from
* the .noise run, so both tanks start from their own thermal noise floor.
.param noise_sigma = 1u
inoise_i tin tip dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
inoise_q tqn tqp dc 0 trrandom(2 10p 0 {noise_sigma} 0)

.save v(tip) v(tin) v(tqp) v(tqn) i(vsupply) i(vla1) v(xqvco.gqp) v(xqvco.gqn)
.save v(la1) v(la2) v(la3) v(la4) v(la5) v(la6) v(la7) v(la8) v(outn) v(outp) v(rfn) v(rfp) v(tin) v(tip) v(tqn) v(tqp) v(vdd) v(xlodrv.gin) v(xlodrv.gip) v(xlodrv.gqn) v(xlodrv.gqp) v(xlodrv.s12) v(xlodrv.s34) v(xlodrv.s56) v(xlodrv.s78) v(xqvco.gin) v(xqvco.gip) v(xqvco.gqn) v(xqvco.gqp) v(xqvco.sci) v(xqvco.scq) v(xqvco.si) v(xqvco.sq)

.control
set num_threads=1
* Noise floor of the I tank with the QVCO disabled, referred to a current across it
* The noise outputs are dropped by the .save list, so everything is saved for this
* run alone.
set vdd_level = $&@vbench[dc]
alter ven dc = 0
save all
op
noise v(tip,tin) inoise_i lin 21 1.8g 2g
setplot noise1
let density = mean(inoise_spectrum)
let sigma = density / sqrt(2 * 10e-12)
let density_pa = density * 1e12
echo noise_density_pa = $&density_pa
alterparam noise_sigma = $&sigma
reset
alter ven dc = $vdd_level
save none
save v(tip) v(tin) v(tqp) v(tqn) i(vsupply) i(vla1) v(xqvco.gqp) v(xqvco.gqn)
save v(la1) v(la2) v(la3) v(la4) v(la5) v(la6) v(la7) v(la8) v(outn) v(outp) v(rfn) v(rfp) v(tin) v(tip) v(tqn) v(tqp) v(vdd) v(xlodrv.gin) v(xlodrv.gip) v(xlodrv.gqn) v(xlodrv.gqp) v(xlodrv.s12) v(xlodrv.s34) v(xlodrv.s56) v(xlodrv.s78) v(xqvco.gin) v(xqvco.gip) v(xqvco.gqn) v(xqvco.gqp) v(xqvco.sci) v(xqvco.scq) v(xqvco.si) v(xqvco.sq)

* Start from the bias-on operating point, noise seeded by the run
* 5 ps: against 2 ps the phase reads the same within 0.003 degrees and the start within
* 0.02 ns. The phase has settled by 25 ns, while the amplitude still falls by about 3% in
* 10 ns, within the 5% that the settled check allows. The run ends at 35 ns: the phase
* reads six I crossings from 30 ns, and up to 35 ns the record is that of a 40 ns run.
tran 5p 35n

let vi = v(tip) - v(tin)
let vq = v(tqp) - v(tqn)
let a_late = 0
let a_final = 0
meas tran a_late max vi from=20n to=30n
meas tran a_final max vi from=30n to=35n
let level = 0.9 * a_final
let t_start = 0
meas tran t_start when vi=level rise=1

* Phase of Q against I over five cycles after settling
let t_i1 = 0
let t_i6 = 0
meas tran t_i1 when vi=0 rise=1 td=30n
meas tran t_i6 when vi=0 rise=6 td=30n
let period = (t_i6 - t_i1) / 5
let lag = 0
let phase_ok = 1
if period <= 0
  let phase_ok = 0
  let period = 1
end
let cycle = 1
while cycle <= 5
  let t_i = 0
  let t_q = 0
  meas tran t_i when vi=0 rise=$&cycle td=30n
  meas tran t_q when vq=0 rise=1 td=$&t_i
  if t_q <= t_i
    let phase_ok = 0
  end
  let lag = lag + (t_q - t_i) / period * 360 / 5
  let cycle = cycle + 1
end

* Lag of the Q-into-I coupling gates behind the Q tank
let vgate = v(xqvco.gqp) - v(xqvco.gqn)
let t_qtank = 0
let t_gate = 0
meas tran t_qtank when vq=0 rise=1 td=30n
meas tran t_gate when vgate=0 rise=1 td=$&t_qtank
let coupling_lag = (t_gate - t_qtank) / period * 360

let settled = abs(a_final - a_late) / a_final
let supply_ma = 0
meas tran supply_ma avg i(vsupply) from=30n to=35n
let f_osc = 1 / period
let tip_max = 0
let tip_min = 0
meas tran tip_max max v(tip) from=30n to=35n
meas tran tip_min min v(tip) from=30n to=35n

* LO current fundamental into LA1 over the five cycles
let phase_t = 2 * pi * f_osc * time
let la_cos = i(vla1) * cos(phase_t)
let la_sin = i(vla1) * sin(phase_t)
let sum_cos = 0
let sum_sin = 0
meas tran sum_cos integ la_cos from=$&t_i1 to=$&t_i6
meas tran sum_sin integ la_sin from=$&t_i1 to=$&t_i6
let lo_ua = 2 / (5 * period) * sqrt(sum_cos^2 + sum_sin^2) * 1e6
let la_mean = 0
meas tran la_mean avg i(vla1) from=$&t_i1 to=$&t_i6
let lo_ratio = lo_ua / (4 / pi * abs(la_mean) * 1e6)

* Terminal voltage peaks of the large-signal devices over the settled window
let settled_window = time ge 30n
let cross_vds = 0
let cross_vgs = 0
let cross_vgd = 0
let cross_vds = max(cross_vds, vecmax(abs(v(tip) - v(xqvco.si)) * settled_window))
let cross_vgs = max(cross_vgs, vecmax(abs(v(tin) - v(xqvco.si)) * settled_window))
let cross_vgd = max(cross_vgd, vecmax(abs(v(tin) - v(tip)) * settled_window))
let cross_vds = max(cross_vds, vecmax(abs(v(tin) - v(xqvco.si)) * settled_window))
let cross_vgs = max(cross_vgs, vecmax(abs(v(tip) - v(xqvco.si)) * settled_window))
let cross_vgd = max(cross_vgd, vecmax(abs(v(tip) - v(tin)) * settled_window))
let cross_vds = max(cross_vds, vecmax(abs(v(tqp) - v(xqvco.sq)) * settled_window))
let cross_vgs = max(cross_vgs, vecmax(abs(v(tqn) - v(xqvco.sq)) * settled_window))
let cross_vgd = max(cross_vgd, vecmax(abs(v(tqn) - v(tqp)) * settled_window))
let cross_vds = max(cross_vds, vecmax(abs(v(tqn) - v(xqvco.sq)) * settled_window))
let cross_vgs = max(cross_vgs, vecmax(abs(v(tqp) - v(xqvco.sq)) * settled_window))
let cross_vgd = max(cross_vgd, vecmax(abs(v(tqp) - v(tqn)) * settled_window))
let coupling_vds = 0
let coupling_vgs = 0
let coupling_vgd = 0
let coupling_vds = max(coupling_vds, vecmax(abs(v(tip) - v(xqvco.sci)) * settled_window))
let coupling_vgs = max(coupling_vgs, vecmax(abs(v(xqvco.gqp) - v(xqvco.sci)) * settled_window))
let coupling_vgd = max(coupling_vgd, vecmax(abs(v(xqvco.gqp) - v(tip)) * settled_window))
let coupling_vds = max(coupling_vds, vecmax(abs(v(tin) - v(xqvco.sci)) * settled_window))
let coupling_vgs = max(coupling_vgs, vecmax(abs(v(xqvco.gqn) - v(xqvco.sci)) * settled_window))
let coupling_vgd = max(coupling_vgd, vecmax(abs(v(xqvco.gqn) - v(tin)) * settled_window))
let coupling_vds = max(coupling_vds, vecmax(abs(v(tqp) - v(xqvco.scq)) * settled_window))
let coupling_vgs = max(coupling_vgs, vecmax(abs(v(xqvco.gin) - v(xqvco.scq)) * settled_window))
let coupling_vgd = max(coupling_vgd, vecmax(abs(v(xqvco.gin) - v(tqp)) * settled_window))
let coupling_vds = max(coupling_vds, vecmax(abs(v(tqn) - v(xqvco.scq)) * settled_window))
let coupling_vgs = max(coupling_vgs, vecmax(abs(v(xqvco.gip) - v(xqvco.scq)) * settled_window))
let coupling_vgd = max(coupling_vgd, vecmax(abs(v(xqvco.gip) - v(tqn)) * settled_window))
let lo_pair_vds = 0
let lo_pair_vgs = 0
let lo_pair_vgd = 0
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la1) - v(xlodrv.s12)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gip) - v(xlodrv.s12)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gip) - v(la1)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la2) - v(xlodrv.s12)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gin) - v(xlodrv.s12)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gin) - v(la2)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la4) - v(xlodrv.s34)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gip) - v(xlodrv.s34)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gip) - v(la4)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la3) - v(xlodrv.s34)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gin) - v(xlodrv.s34)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gin) - v(la3)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la6) - v(xlodrv.s56)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gqp) - v(xlodrv.s56)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gqp) - v(la6)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la5) - v(xlodrv.s56)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gqn) - v(xlodrv.s56)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gqn) - v(la5)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la7) - v(xlodrv.s78)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gqp) - v(xlodrv.s78)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gqp) - v(la7)) * settled_window))
let lo_pair_vds = max(lo_pair_vds, vecmax(abs(v(la8) - v(xlodrv.s78)) * settled_window))
let lo_pair_vgs = max(lo_pair_vgs, vecmax(abs(v(xlodrv.gqn) - v(xlodrv.s78)) * settled_window))
let lo_pair_vgd = max(lo_pair_vgd, vecmax(abs(v(xlodrv.gqn) - v(la8)) * settled_window))
let follower_vds = 0
let follower_vgs = 0
let follower_vgd = 0
let follower_vds = max(follower_vds, vecmax(abs(v(vdd) - v(rfp)) * settled_window))
let follower_vgs = max(follower_vgs, vecmax(abs(v(outp) - v(rfp)) * settled_window))
let follower_vgd = max(follower_vgd, vecmax(abs(v(outp) - v(vdd)) * settled_window))
let follower_vds = max(follower_vds, vecmax(abs(v(vdd) - v(rfn)) * settled_window))
let follower_vgs = max(follower_vgs, vecmax(abs(v(outn) - v(rfn)) * settled_window))
let follower_vgd = max(follower_vgd, vecmax(abs(v(outn) - v(vdd)) * settled_window))

if a_final > 0.2
  if settled < 0.05
    if t_start * phase_ok > 0
      let start_ns = t_start * 1e9
      let f_mhz = f_osc / 1e6
      let qvco_ma = -supply_ma * 1e3
      echo start_ns = $&start_ns
      echo phase_deg = $&lag
      echo coupling_lag_deg = $&coupling_lag
      echo f_mhz = $&f_mhz
      echo qvco_current_ma = $&qvco_ma
      echo tip_max_v = $&tip_max
      echo tip_min_v = $&tip_min
      echo amplitude_diff_v = $&a_final
      echo lo_current_ua = $&lo_ua
      echo lo_switch_ratio = $&lo_ratio
      echo cross_vds_peak_v = $&cross_vds
      echo cross_vgs_peak_v = $&cross_vgs
      echo cross_vgd_peak_v = $&cross_vgd
      echo coupling_vds_peak_v = $&coupling_vds
      echo coupling_vgs_peak_v = $&coupling_vgs
      echo coupling_vgd_peak_v = $&coupling_vgd
      echo lo_pair_vds_peak_v = $&lo_pair_vds
      echo lo_pair_vgs_peak_v = $&lo_pair_vgs
      echo lo_pair_vgd_peak_v = $&lo_pair_vgd
      echo follower_vds_peak_v = $&follower_vds
      echo follower_vgs_peak_v = $&follower_vgs
      echo follower_vgd_peak_v = $&follower_vgd
    end
  end
end
.endc

.end
