* Everything of the IP around a running QVCO, wired as upc_top wires it.
* Decks that include it name their supply node vdd, the tank nodes tip tin tqp tqn and
* the band pins band0 band1 band2, and instance the QVCO with its two inductors.

* bias current and enable
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm
vcm scm 0 0.35
rbbip scm bbip 50
rbbin scm bbin 50
rbbqp scm bbqp 50
rbbqn scm bbqn 50

* bias, LO driver, baseband input and core, LA1 through an ammeter
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xlodrv tip tin tqp tqn la1_drive la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
vla1 la1 la1_drive 0
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core

* RF tank, Q enhancement, buffer and load
xrfamp outp outn band0 band1 band2 vq 0 upc_rfamp
xtank_rf outp outn vdd 0 upc_ind_rf
xbuf outp outn rfp rfn vbuf vdd 0 upc_buf
rload rfp rfn 100

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim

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
