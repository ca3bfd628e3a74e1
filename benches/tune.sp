QVCO tuning range and band switch stress per band in the whole IP, kicked start
.include ../spice/upc_ind.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice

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
vband0 band0_src 0 0
rband0 band0_src band0 1k
vband1 band1_src 0 0
rband1 band1_src band1 1k
vband2 band2_src 0 0
rband2 band2_src band2 1k

* Differential kick on the I tank
* A larger kick drives a DC current through the inductor that rings far above the
* settled swing, so the kick is kept small and the peaks are read after 5 ns.
.ic v(tip)={vdd+0.01} v(tin)={vdd-0.01}

.save v(tip) v(tin) v(vtune) v(xqvco.vgip) v(xqvco.vgqn) v(band0) v(band1) v(band2)
.save v(xqvco.kia0) v(xqvco.kib0) v(xqvco.kqa0) v(xqvco.kqb0)
.save v(xqvco.kia1) v(xqvco.kib1) v(xqvco.kqa1) v(xqvco.kqb1)
.save v(xqvco.kia2) v(xqvco.kib2) v(xqvco.kqa2) v(xqvco.kqb2)

* Band search
* Runs start at code 3 and step toward the DECT band while the margin improves, then
* codes 0 and 7 are run if the search has not reached them. Every step is a count.
* After the kick the frequency creeps by up to 6 MHz as the tail bias, the amplitude and
* the varactor gates' bias (40 kohm) settle, with a time constant near 25 ns. Three counts
* of 15 periods from 22, 34 and 46 ns give the settled frequency by Aitken's extrapolation
* of that exponential, f3 - d2^2 / (d2 - d1). On 88 ns runs of band 2 (both VTUNE ends at
* tt, the upper end at ss_hot, ss_cold and ff_cold) it read -0.08 to +0.23 MHz from a count
* from 78 ns, which still reads up to a few tenths low where the frequency rises; counts
* from 10, 22 and 34 ns read up to 1.4 MHz high at ff_cold, where a second, slower term
* shows. Where the three counts do not close in on one value, the end is run again for
* 88 ns and counted from 78 ns.
.control
set num_threads=1
let vdd_v = @vsupply[dc]
let vt_low = 0.1
let vt_high = vdd_v - 0.1
let done = vector(8) * 0
let fmin_all = vector(8) * 0
let fmax_all = vector(8) * 0
let cover = -1e6
let vpeak = 0
let failed = 0

* band switch stress, gate to each plate, index 4 * bit + plate
let stress_off = vector(12) * 0
let stress_on = vector(12) * 0
let on_vgs_min = 1e6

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
      tran 5p 58n
      let vi = v(tip) - v(tin)
      let f_count = vector(3) * 0
      let slot = 0
      foreach count_from 22n 34n 46n
        let t_first = 0
        let t_last = 0
        meas tran t_first when vi=0 rise=1 td=$count_from
        meas tran t_last when vi=0 rise=16 td=$count_from
        if t_last > t_first
          let f_count[slot] = 15 / (t_last - t_first) / 1e6
        end
        let slot = slot + 1
      end
      let d1 = f_count[1] - f_count[0]
      let d2 = f_count[2] - f_count[1]
      let f_run = 0
      let closing = 0
      if f_count[0] > 0 and f_count[1] > 0 and f_count[2] > 0
        if abs(d1) < 0.1 and abs(d2) < 0.1
          let f_run = f_count[2]
          let closing = 1
        end
        if closing = 0 and d1 * d2 > 0 and abs(d2) < 0.8 * abs(d1)
          let f_run = f_count[2] - d2 * d2 / (d2 - d1)
          let closing = 1
        end
      end
      if closing = 0
        destroy all
        tran 5p 88n
        let vi = v(tip) - v(tin)
        let f_run = 0
        let t_first = 0
        let t_last = 0
        meas tran t_first when vi=0 rise=1 td=78n
        meas tran t_last when vi=0 rise=16 td=78n
        if t_last > t_first
          let f_run = 15 / (t_last - t_first) / 1e6
        else
          let failed = 1
        end
      end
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

      * gate-to-plate peaks of every band switch, kept apart for on and off
      let index = 0
      foreach bit 0 1 2
        let state = floor(next / 2^$bit) % 2
        foreach plate kia kib kqa kqb
          let vgate = v(band$bit) - v(xqvco.$plate$bit)
          let gate_high = 0
          let gate_low = 0
          let gate_mean = 0
          meas tran gate_high max vgate from=5n
          meas tran gate_low min vgate from=5n
          meas tran gate_mean avg vgate from=46n
          let peak_gate = max(abs(gate_high), abs(gate_low))
          if state = 1
            if peak_gate > stress_on[index]
              let stress_on[index] = peak_gate
            end
            if gate_mean < on_vgs_min
              let on_vgs_min = gate_mean
            end
          else
            if peak_gate > stress_off[index]
              let stress_off[index] = peak_gate
            end
          end
          let index = index + 1
        end
      end

      if $tune_end = 0
        let fmin_all[next] = f_run
      else
        let fmax_all[next] = f_run
      end
      destroy all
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

* Every switch must have been seen both on and off, which codes 0 and 7 ensure.
let seen = done[0] * done[7]

* report every band run
if failed = 0
  if seen = 1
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

    let index = 0
    let off_peak = 0
    let on_peak = 0
    foreach bit 0 1 2
      foreach plate kia kib kqa kqb
        let value_off = stress_off[index]
        let value_on = stress_on[index]
        echo switch_{$plate}{$bit}_off_peak_v = $&value_off
        echo switch_{$plate}{$bit}_on_peak_v = $&value_on
        let off_peak = max(off_peak, value_off)
        let on_peak = max(on_peak, value_on)
        let index = index + 1
      end
    end
    let switch_peak = max(off_peak, on_peak)
    echo switch_off_peak_v = $&off_peak
    echo switch_on_peak_v = $&on_peak
    echo switch_on_vgs_min_v = $&on_vgs_min
    echo switch_peak_v = $&switch_peak
    echo varactor_peak_v = $&vpeak
    echo cover_mhz = $&cover
  end
end
.endc

.end
