QVCO tuning curve of one band in the whole IP, kicked start
.include ../spice/upc_ind.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice

* The band code comes from the command line (--at band=0,1,2,3,4,5,6,7), one run a band.
.param band=3

* Supply, QVCO and its tanks
vsupply vdd 0 {vdd}
xli tip tin vdd 0 upc_ind_lo
xlq tqp tqn vdd 0 upc_ind_lo
xqvco tip tin tqp tqn vtune band0 band1 band2 vtq vdd 0 upc_qvco

* Bias, LO driver, core, RF tank and buffer
.include qvco_load.spice

* Tuning voltage and band bits through 1 kohm
vtune tune_src 0 0.1
rtune tune_src vtune 1k
vband0 band0_src 0 {vdd * (band - 2 * floor(band / 2))}
rband0 band0_src band0 1k
vband1 band1_src 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
rband1 band1_src band1 1k
vband2 band2_src 0 {vdd * floor(band / 4)}
rband2 band2_src band2 1k

* Differential kick on the I tank, as in the tune bench
.ic v(tip)={vdd+0.01} v(tin)={vdd-0.01}

.save v(tip) v(tin)

* KLU gives the same counts as the default solver here, about a sixth faster.
.options klu

* Seven VTUNE points, each from its own kicked start
* A step of VTUNE in a running QVCO couples through the varactors onto their gate bias,
* which takes hundreds of ns to recover, so every point starts again from rest. The count
* window is the tune bench's (15 cycles from 78 ns), so the band ends match its figures.
.control
set num_threads=1
let vdd_v = @vsupply[dc]
let code = floor((@vband0[dc] + 2 * @vband1[dc] + 4 * @vband2[dc]) / vdd_v + 0.5)
set code_name = "$&code"

foreach index 0 1 2 3 4 5 6
  let vt = 0.1 + $index * (vdd_v - 0.2) / 6
  alter vtune dc = vt
  tran 5p 88n

  let vi = v(tip) - v(tin)
  let t_first = 0
  let t_last = 0
  meas tran t_first when vi=0 rise=1 td=78n
  meas tran t_last when vi=0 rise=16 td=78n
  if t_last > t_first
    let f_run = 15 / (t_last - t_first) / 1e6
    echo f_b{$code_name}_v{$index}_mhz = $&f_run
  else
    echo count failed in band $code_name at VTUNE index $index
  end
  echo vtune_v{$index}_v = $&vt
  destroy all
end
.endc

.end
