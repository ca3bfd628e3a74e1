QVCO tuning range per band with the LO driver load, kicked start
.include ../spice/upc_ind.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice

* Supply, tanks and the blocks
vsupply vdd 0 {vdd}
xli tip tin vdd 0 upc_ind_lo
xlq tqp tqn vdd 0 upc_ind_lo
xqvco tip tin tqp tqn vtune band0 band1 band2 vtq vdd 0 upc_qvco
xlodrv tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv

* Tuning voltage and band bits through 1 kohm
vtune tune_src 0 0.1
rtune tune_src vtune 1k
vband0 band0_src 0 0
rband0 band0_src band0 1k
vband1 band1_src 0 0
rband1 band1_src band1 1k
vband2 band2_src 0 0
rband2 band2_src band2 1k

* Tail biases, one unit device each
itq vdd vtq 10u
xdtq vtq vtq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
itl vdd vtl 10u
xdtl vtl vtl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LO pair gate bias replica
ilob vdd vlob 10u
xdlob vlob vlob lob_r 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrlob lob_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=21

* Type-A stand-ins on the LA nodes
* VB1 comes from a diode copy of the stand-in at the LO-side current above 8.5 kohm,
* which holds every LA node near 0.4 V at each corner as the core's own bias does.
ivb1 vdd vb1 50u
xdvb1 vb1 vb1 vb1_r 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrvb1 vb1_r 0 0 sky130_fd_pr__res_high_po w=0.35 l=8.4
.subckt lo_load la vb1 vdd
xa drain vb1 la 0 sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr vdd drain 0 sky130_fd_pr__res_high_po w=0.35 l=1.2
.ends lo_load
xload1 la1 vb1 vdd lo_load
xload2 la2 vb1 vdd lo_load
xload3 la3 vb1 vdd lo_load
xload4 la4 vb1 vdd lo_load
xload5 la5 vb1 vdd lo_load
xload6 la6 vb1 vdd lo_load
xload7 la7 vb1 vdd lo_load
xload8 la8 vb1 vdd lo_load

* Differential kick on the I tank
* A larger kick drives a DC current through the inductor that rings far above the
* settled swing, so the kick is kept small and the varactor peak is read after 5 ns.
.ic v(tip)={vdd+0.01} v(tin)={vdd-0.01}

.save v(tip) v(tin) v(vtune) v(xqvco.vgip) v(xqvco.vgqn)

* Band search
* Runs start at code 3 and step toward the DECT band while the margin improves, then
* codes 0 and 7 are run if the search has not reached them. Every step is a count.
.control
let vdd_v = @vsupply[dc]
let vt_low = 0.1
let vt_high = vdd_v - 0.1
let done = vector(8) * 0
let fmin_all = vector(8) * 0
let fmax_all = vector(8) * 0
let cover = -1e6
let vpeak = 0
let failed = 0

let next = 3
let direction = 0
let searching = 1
let best = -1e6
let count = 0
while count < 8
  let count = count + 1
  let margin = -1e6

  if done[next] = 0
    let bit0 = next % 2
    let bit1 = floor(next / 2) % 2
    let bit2 = floor(next / 4)
    alter vband0 dc = bit0 * vdd_v
    alter vband1 dc = bit1 * vdd_v
    alter vband2 dc = bit2 * vdd_v

    foreach tune_end 0 1
      if $tune_end = 0
        alter vtune dc = vt_low
      else
        alter vtune dc = vt_high
      end
      tran 2p 11n
      let vi = v(tip) - v(tin)
      let vcp = v(xqvco.vgip) - v(vtune)
      let vcn = v(xqvco.vgqn) - v(vtune)
      let peak_p = 0
      let peak_n = 0
      let low_p = 0
      let low_n = 0
      meas tran peak_p max vcp from=5n
      meas tran peak_n max vcn from=5n
      meas tran low_p min vcp from=5n
      meas tran low_n min vcn from=5n
      let t_first = 0
      let t_last = 0
      meas tran t_first when vi=0 rise=1 td=5n
      meas tran t_last when vi=0 rise=9 td=5n
      let f_run = 0
      if t_last > t_first
        let f_run = 8 / (t_last - t_first) / 1e6
      else
        let failed = 1
      end
      if peak_p > vpeak
        let vpeak = peak_p
      end
      if peak_n > vpeak
        let vpeak = peak_n
      end
      if -low_p > vpeak
        let vpeak = -low_p
      end
      if -low_n > vpeak
        let vpeak = -low_n
      end
      if $tune_end = 0
        let fmin_all[next] = f_run
      else
        let fmax_all[next] = f_run
      end
      destroy tran1
    end

    let done[next] = 1
    let margin = 1880 - fmin_all[next]
    if fmax_all[next] - 1900 < margin
      let margin = fmax_all[next] - 1900
    end
    if margin > cover
      let cover = margin
    end
  end

  * pick the next band
  if searching = 1
    if direction = 0
      if fmin_all[next] + fmax_all[next] > 3780
        let direction = 1
      else
        let direction = -1
      end
      let best = margin
    else
      if margin > best
        let best = margin
      else
        let searching = 0
      end
    end
    let candidate = next + direction
    if candidate < 0
      let searching = 0
    end
    if candidate > 7
      let searching = 0
    end
    if searching = 1
      let next = candidate
    end
  end
  if searching = 0
    if done[0] = 0
      let next = 0
    else
      if done[7] = 0
        let next = 7
      else
        break
      end
    end
  end
end

* report every band run
if failed = 0
  let band = 0
  while band < 8
    if done[band] = 1
      let span = fmax_all[band] - fmin_all[band]
      let f_low = fmin_all[band]
      let f_high = fmax_all[band]
      set band_name = "$&band"
      set name = span_b{$band_name}_mhz
      echo $name = $&span
      set name = flow_b{$band_name}_mhz
      echo $name = $&f_low
      set name = fhigh_b{$band_name}_mhz
      echo $name = $&f_high
    end
    let band = band + 1
  end
  echo varactor_peak_v = $&vpeak
  echo cover_mhz = $&cover
end
.endc

.end
