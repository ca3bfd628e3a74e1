RF band switch stress at full tank swing, every band code

.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_ind.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice

* supply and RF inductor
vsup vdd 0 {vdd}
xlrf OUTP OUTN vdd 0 upc_ind_rf

* blocks under test
xamp OUTP OUTN BAND0 BAND1 BAND2 vq 0 upc_rfamp
xbuf OUTP OUTN RFP RFN vbuf vdd 0 upc_buf
rload RFP RFN 100

* bias and the real core with the QVCO off
.include tank_load.spice

* band bits through 1 kohm
vb0 bs0 0 dc 0
vb1 bs1 0 dc 0
vb2 bs2 0 dc 0
rb0 bs0 BAND0 1k
rb1 bs1 BAND1 1k
rb2 bs2 BAND2 1k

* Tank drive at 1.89 GHz from a floating source through 1 kohm a side
* The source impedance is well above the tank's, so it drives a current as the type-B
* drains do. Its amplitude is set for each code from an AC run.
vdrive dp dn dc 0 ac 1 sin(0 0.1 1.89g)
rdp dp OUTP 1k
rdn dn OUTN 1k

.save v(OUTP) v(OUTN) v(BAND0) v(BAND1) v(BAND2)
.save v(xamp.b0p) v(xamp.b0n) v(xamp.b1p) v(xamp.b1n) v(xamp.b2p) v(xamp.b2n)
.control
set num_threads=1
let vdd_v = @vsup[dc]

* differential tank amplitude, 20% above the whole circuit's largest (ff_cold)
let target = 0.6

* gate-to-plate peaks, index 2 * bit + plate
let stress_off = vector(6) * 0
let stress_on = vector(6) * 0
let trough_vgs = -1e6
let least_swing = 1e6
let runs = 0

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  alter vb0 dc = bit0 * vdd_v
  alter vb1 dc = bit1 * vdd_v
  alter vb2 dc = bit2 * vdd_v

  * drive level for the target swing
  ac lin 1 1.89g 1.89g
  let drive = target / mag(v(outp) - v(outn))
  set drive_level = "$&drive"
  destroy
  alter @vdrive[sin] = [ 0 $drive_level 1.89g ]

  tran 5p 12n
  let vd = v(outp) - v(outn)
  let swing = 0
  meas tran swing max vd from=6n
  let least_swing = min(least_swing, swing)

  let index = 0
  foreach bit 0 1 2
    let state = floor($code / 2^$bit) % 2
    foreach plate p n
      let vgate = v(band$bit) - v(xamp.b$bit$plate)
      let gate_high = 0
      let gate_low = 0
      meas tran gate_high max vgate from=6n
      meas tran gate_low min vgate from=6n
      let peak_gate = max(abs(gate_high), abs(gate_low))
      if state = 1
        let stress_on[index] = max(stress_on[index], peak_gate)
      else
        let stress_off[index] = max(stress_off[index], peak_gate)
        let trough_vgs = max(trough_vgs, gate_high)
      end
      let index = index + 1
    end
  end
  let runs = runs + 1
  destroy
end

if runs = 8
  let index = 0
  let off_peak = 0
  let on_peak = 0
  foreach bit 0 1 2
    foreach plate p n
      let value_off = stress_off[index]
      let value_on = stress_on[index]
      echo rf_switch_b{$bit}{$plate}_off_peak_v = $&value_off
      echo rf_switch_b{$bit}{$plate}_on_peak_v = $&value_on
      let off_peak = max(off_peak, value_off)
      let on_peak = max(on_peak, value_on)
      let index = index + 1
    end
  end
  let switch_peak = max(off_peak, on_peak)
  echo least_swing_v = $&least_swing
  echo rf_off_trough_vgs_v = $&trough_vgs
  echo rf_switch_off_peak_v = $&off_peak
  echo rf_switch_on_peak_v = $&on_peak
  echo rf_switch_peak_v = $&switch_peak
end
.endc
.end
