RF tank admittance with the QVCO off, all band codes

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

* differential test current into the tank
iin OUTN OUTP dc 0 ac 1

.save v(OUTP) v(OUTN) v(RFP) v(RFN) @vsup[i]
.control
set num_threads=1
set vhi = $&@vsup[dc]

* DC levels
op
let outp_dc = v(outp)
let rfp_dc = v(rfp)
let idd = -@vsup[i]*1e3
echo outp_dc_v = $&outp_dc
echo rfp_dc_v = $&rfp_dc
echo idd_ma = $&idd
destroy

* one AC sweep per band code
let remin = 1e9
let runs = 0
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  alter vb0 dc = $&bit0*$vhi
  alter vb1 dc = $&bit1*$vhi
  alter vb2 dc = $&bit2*$vhi
  ac lin 1001 1.5g 2.5g
  let z = v(outp) - v(outn)
  let zm = mag(z)
  let rey = real(1/z)*1e3
  let f = real(frequency)
  let fpk = vecmax(f*(zm ge vecmax(zm)))/1e6
  let z1900 = vecmax(zm*(abs(f - 1.9e9) lt 1e3))
  let reymin = vecmin(rey)
  let remin = min(remin, reymin)
  let runs = runs + 1
  echo peak_b{$code}_mhz = $&fpk
  echo zmag1900_b{$code}_ohm = $&z1900
  echo rey_b{$code}_ms = $&reymin
  destroy
end
if runs = 8
  echo re_y_min_ms = $&remin
end
.endc
.end
