Output buffer gain into 100 ohm and input capacitance at 1.89 GHz

.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_ind.spice

* supplies, the buffer on its own so its current can be read
vsup vdd 0 {vdd}
vsupb vddb 0 {vdd}

* RF tank at band code 3
xlrf tp tn vdd 0 upc_ind_rf
xamp tp tn BAND0 BAND1 BAND2 vq 0 upc_rfamp
rb0 bs BAND0 1k
rb1 bs BAND1 1k
rb2 BAND2 0 1k
vbs bs 0 {vdd}

* gate current sense
vsensep tp OUTP dc 0
vsensen tn OUTN dc 0

* block under test
xbuf OUTP OUTN RFP RFN vbuf vddb 0 upc_buf
rload RFP RFN 100

* unit bias devices
iq vdd vq 10u
xdq vq vq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibuf vdd vbuf 10u
xdbuf vbuf vbuf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* differential test current into the tank
iin tn tp dc 0 ac 1

.save v(OUTP) v(OUTN) v(RFP) v(RFN) @vsupb[i] i(vsensep) i(vsensen)
.control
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
