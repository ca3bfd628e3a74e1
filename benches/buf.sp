Output buffer gain into 100 ohm and input capacitance at 1.89 GHz

.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_ind.spice
.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_lodrv.spice

* supplies, the buffer on its own so its current can be read
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

* RF tank at band code 3
xlrf OUTP OUTN vdd 0 upc_ind_rf
xamp OUTP OUTN BAND0 BAND1 BAND2 vq 0 upc_rfamp
rb0 bs BAND0 1k
rb1 bs BAND1 1k
rb2 BAND2 0 1k
vbs bs 0 {vdd}

* gate current sense
vsensep OUTP INP dc 0
vsensen OUTN INN dc 0

* block under test
xbuf INP INN RFP RFN vbuf vddb 0 upc_buf
rload RFP RFN 100

* Bias and the real core on the tank, QVCO off
* The buffer sinks take VBUF from the IP's own bias, which does not depend on the enable.
.include tank_load.spice

* differential test current into the tank
iin OUTN OUTP dc 0 ac 1

.save v(OUTP) v(OUTN) v(RFP) v(RFN) @vsupb[i] i(vsensep) i(vsensen)
.control
set num_threads=1
op
let outp_dc = v(outp)
let rfp_dc = v(rfp)
let side = -@vsupb[i]*1e3/2
echo outp_dc_v = $&outp_dc
echo rfp_dc_v = $&rfp_dc
echo side_ma = $&side
destroy
ac lin 1 1.89g 1.89g
let vin = v(outp) - v(outn)
let gain_v = mag((v(rfp) - v(rfn))/vin)
let yin = (i(vsensep) - i(vsensen))/2/vin
let cin = imag(yin)/(2*pi*1.89e9)*1e15
let gin = real(yin)*1e6
echo gain = $&gain_v
echo cin_ff = $&cin
echo gin_us = $&gin
.endc
.end
