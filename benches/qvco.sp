QVCO start-up from rest and quadrature phase with the LO driver load
.include ../spice/upc_ind.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice

* QVCO supply apart from the bench circuits, so its current can be read
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
xli tip tin vdd 0 upc_ind_lo
xlq tqp tqn vdd 0 upc_ind_lo
xqvco tip tin tqp tqn vtune band0 band1 band2 vtq vdd 0 upc_qvco
xlodrv tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv

* Mid-range tuning voltage and band code 3 through 1 kohm
vtune tune_src 0 {vdd/2}
rtune tune_src vtune 1k
vband0 band0_src 0 {vdd}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd}
rband1 band1_src band1 1k
vband2 band2_src 0 0
rband2 band2_src band2 1k

* Tail biases, one unit device each
itq vdd_bench vtq 10u
xdtq vtq vtq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itl vdd_bench vtl 10u
xdtl vtl vtl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO pair gate bias replica
ilob vdd_bench vlob 10u
xdlob vlob vlob lob_r 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlob lob_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=21

* Type-A stand-ins on the LA nodes, LA1 through an ammeter
* VB1 comes from a diode copy of the stand-in at the LO-side current above 8.5 kohm,
* which holds every LA node near 0.4 V at each corner as the core's own bias does.
ivb1 vdd_bench vb1 50u
xdvb1 vb1 vb1 vb1_r 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvb1 vb1_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=8.4
.subckt lo_load la vb1 vdd
xa drain vb1 la 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr vdd drain 0 sky130_fd_pr__res_high_po w=0.35 l=1.2
.ends lo_load
vla1 la1 la1_load 0
xload1 la1_load vb1 vdd_bench lo_load
xload2 la2 vb1 vdd_bench lo_load
xload3 la3 vb1 vdd_bench lo_load
xload4 la4 vb1 vdd_bench lo_load
xload5 la5 vb1 vdd_bench lo_load
xload6 la6 vb1 vdd_bench lo_load
xload7 la7 vb1 vdd_bench lo_load
xload8 la8 vb1 vdd_bench lo_load

* Seeded tank noise
* Gaussian current steps every 10 ps across each tank. The step size is set below from
* the .noise run, so both tanks start from their own thermal noise floor.
.param noise_sigma = 1u
inoise_i tin tip dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
inoise_q tqn tqp dc 0 trrandom(2 10p 0 {noise_sigma} 0)

.save v(tip) v(tin) v(tqp) v(tqn) i(vsupply) i(vla1)

.control
* Noise floor of the I tank with the tails off, referred to a current across it
* The noise outputs are dropped by the .save list, so everything is saved for this
* run alone.
alter itq dc = 0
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
alter itq dc = 10u
save none
save v(tip) v(tin) v(tqp) v(tqn) i(vsupply) i(vla1)

* Start from the bias-on operating point, noise seeded by the run
tran 2p 60n

let vi = v(tip) - v(tin)
let vq = v(tqp) - v(tqn)
let a_late = 0
let a_final = 0
meas tran a_late max vi from=40n to=50n
meas tran a_final max vi from=50n to=60n
let level = 0.9 * a_final
let t_start = 0
meas tran t_start when vi=level rise=1

* Phase of Q against I over five cycles after settling
let t_i1 = 0
let t_i6 = 0
meas tran t_i1 when vi=0 rise=1 td=50n
meas tran t_i6 when vi=0 rise=6 td=50n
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
  meas tran t_i when vi=0 rise=$&cycle td=50n
  meas tran t_q when vq=0 rise=1 td=$&t_i
  if t_q <= t_i
    let phase_ok = 0
  end
  let lag = lag + (t_q - t_i) / period * 360 / 5
  let cycle = cycle + 1
end

let settled = abs(a_final - a_late) / a_final
let supply_ma = 0
meas tran supply_ma avg i(vsupply) from=50n to=60n
let f_osc = 1 / period
let tip_max = 0
let tip_min = 0
meas tran tip_max max v(tip) from=50n to=60n
meas tran tip_min min v(tip) from=50n to=60n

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

if a_final > 0.2
  if settled < 0.05
    if t_start * phase_ok > 0
      let start_ns = t_start * 1e9
      let f_mhz = f_osc / 1e6
      let qvco_ma = -supply_ma * 1e3
      echo start_ns = $&start_ns
      echo phase_deg = $&lag
      echo f_mhz = $&f_mhz
      echo qvco_current_ma = $&qvco_ma
      echo tip_max_v = $&tip_max
      echo tip_min_v = $&tip_min
      echo amplitude_diff_v = $&a_final
      echo lo_current_ua = $&lo_ua
      echo lo_switch_ratio = $&lo_ratio
    end
  end
end
.endc

.end
