Supply current of each block with the QVCO running, read where each block returns to ground

.include ../spice/upc_ind.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_qvco.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_core.spice
.include ../spice/upc_rfamp.spice
.include ../spice/upc_buf.spice
.include ../spice/upc_trim.spice

* supply, bias current and enable
vdd vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband pins at rest through 50 ohm, band 3 and mid-range VTUNE through 1 kohm
vcm scm 0 0.35
rbbip scm bbip 50
rbbin scm bbin 50
rbbqp scm bbqp 50
rbbqn scm bbqn 50
vtune stune 0 {vdd/2}
rtune stune vtune 1k
vband sband 0 {vdd}
rband0 sband band0 1k
rband1 sband band1 1k
rband2 0 band2 1k

* the blocks as upc_top wires them, each with its own ground ammeter
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd gnd_bias upc_bias
xqvco tip tin tqp tqn vtune band0 band1 band2 vtq vdd gnd_qvco upc_qvco
xtank_i tip tin vdd 0 upc_ind_lo
xtank_q tqp tqn vdd 0 upc_ind_lo
xlodrv tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl gnd_lodrv upc_lodrv
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk gnd_bbin upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd gnd_core upc_core
xrfamp outp outn band0 band1 band2 vq gnd_rfamp upc_rfamp
xtank_rf outp outn vdd 0 upc_ind_rf
xbuf outp outn rfp rfn vbuf vdd gnd_buf upc_buf
rload rfp rfn 100
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd gnd_trim upc_trim
vg_bias gnd_bias 0 0
vg_qvco gnd_qvco 0 0
vg_lodrv gnd_lodrv 0 0
vg_bbin gnd_bbin 0 0
vg_core gnd_core 0 0
vg_rfamp gnd_rfamp 0 0
vg_buf gnd_buf 0 0
vg_trim gnd_trim 0 0

* wire loads between blocks, as in upc_top
c_wire_tip tip 0 8f
c_wire_tin tin 0 8f
c_wire_tqp tqp 0 8f
c_wire_tqn tqn 0 8f
c_wire_la1 la1 0 5f
c_wire_la2 la2 0 5f
c_wire_la3 la3 0 5f
c_wire_la4 la4 0 5f
c_wire_la5 la5 0 5f
c_wire_la6 la6 0 5f
c_wire_la7 la7 0 5f
c_wire_la8 la8 0 5f
c_wire_bip bip 0 3f
c_wire_bin bin 0 3f
c_wire_bqp bqp 0 3f
c_wire_bqn bqn 0 3f
c_wire_outp outp 0 12f
c_wire_outn outn 0 12f

* a 1 mV imbalance of the I tank starts the QVCO
.ic v(tip)={vdd+0.0005} v(tin)={vdd-0.0005}

.save i(vcm) i(vdd) i(vg_bias) i(vg_qvco) i(vg_lodrv) i(vg_bbin) i(vg_core) i(vg_rfamp) i(vg_buf) i(vg_trim) v(tip) v(tin)
.control
set num_threads=1
tran 5p 40n 0 5p
let total = 0
meas tran i_bias avg i(vg_bias) from=30n to=40n
let bias_ma = i_bias * 1e3
let total = total + i_bias
echo i_bias_ma = $&bias_ma
meas tran i_qvco avg i(vg_qvco) from=30n to=40n
let qvco_ma = i_qvco * 1e3
let total = total + i_qvco
echo i_qvco_ma = $&qvco_ma
meas tran i_lodrv avg i(vg_lodrv) from=30n to=40n
let lodrv_ma = i_lodrv * 1e3
let total = total + i_lodrv
echo i_lodrv_ma = $&lodrv_ma
meas tran i_bbin avg i(vg_bbin) from=30n to=40n
let bbin_ma = i_bbin * 1e3
let total = total + i_bbin
echo i_bbin_ma = $&bbin_ma
meas tran i_core avg i(vg_core) from=30n to=40n
let core_ma = i_core * 1e3
let total = total + i_core
echo i_core_ma = $&core_ma
meas tran i_rfamp avg i(vg_rfamp) from=30n to=40n
let rfamp_ma = i_rfamp * 1e3
let total = total + i_rfamp
echo i_rfamp_ma = $&rfamp_ma
meas tran i_buf avg i(vg_buf) from=30n to=40n
let buf_ma = i_buf * 1e3
let total = total + i_buf
echo i_buf_ma = $&buf_ma
meas tran i_trim avg i(vg_trim) from=30n to=40n
let trim_ma = i_trim * 1e3
let total = total + i_trim
echo i_trim_ma = $&trim_ma
meas tran supply avg i(vdd) from=30n to=40n
let supply_ma = -supply * 1e3
let total_ma = total * 1e3
let supply_v = @vdd[dc]
let power_mw = -supply * supply_v * 1e3
echo supply_ma = $&supply_ma
meas tran baseband avg i(vcm) from=30n to=40n
let baseband_ma = -baseband * 1e3
echo baseband_ma = $&baseband_ma
echo blocks_ma = $&total_ma
echo power_mw = $&power_mw
.endc
.end
