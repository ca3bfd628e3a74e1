Core from its R+C extraction with bbin, bias, the LO driver and the RF inductor, LO running, CM 0.30 to 0.40 V

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_ind.spice

.param cm = 0.35
.param lo_amp = 0.6

* supply and bias current
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband, I = cos and Q = sin, 150 mVpp a pin through 50 ohm
vbip sbip 0 sin({cm} 0.075 10meg 0 0 90)
vbin sbin 0 sin({cm} 0.075 10meg 0 0 270)
vbqp sbqp 0 sin({cm} 0.075 10meg 0 0 0)
vbqn sbqn 0 sin({cm} 0.075 10meg 0 0 180)
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* QVCO stand-in, I leading Q, tank swing through the tank's own loss resistance. Every
* source starts at VDD, the Q pair a quarter period late, so that no coupling MIM starts
* charged off balance.
vtip stip 0 sin({vdd} {lo_amp} 1.89g 0 0 0)
vtin stin 0 sin({vdd} {lo_amp} 1.89g 0 0 180)
vtqp stqp 0 sin({vdd} {lo_amp} 1.89g {0.25/1.89g} 0 0)
vtqn stqn 0 sin({vdd} {lo_amp} 1.89g {0.25/1.89g} 0 180)
rtip stip tip 100
rtin stin tin 100
rtqp stqp tqp 100
rtqn stqn tqn 100

* blocks under test
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv

* RF tank load
xtank outp outn vdd 0 upc_ind_rf

* The runs at each common mode and the probes of each finger's terminals are added by
* core_rc.py, which finds the pieces in the extracted netlist.

.end
