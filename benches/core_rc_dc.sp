Core from its R+C extraction with bbin, bias and the LO driver at rest, for the P-against-N offset

.include ../spice/upc_core.spice
.include ../spice/upc_bbin.spice
.include ../spice/upc_bias.spice
.include ../spice/upc_lodrv.spice
.include ../spice/upc_trim.spice
.include ../spice/upc_ind.spice

* supply, bias current and QVCO enable
vsup vdd 0 {vdd}
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 {vdd}
ren sen en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm, stepped by alter
vbip sbip 0 0.35
vbin sbin 0 0.35
vbqp sbqp 0 0.35
vbqn sbqn 0 0.35
rbip sbip bbip 50
rbin sbin bbin 50
rbqp sbqp bbqp 50
rbqn sbqn bbqn 50

* LO driver at rest, tank nodes at VDD through the tank's DC path
rtip vdd tip 1
rtin vdd tin 1
rtqp vdd tqp 1
rtqn vdd tqn 1

* blocks under test, type-B drains on the RF inductor
xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 outp outn vdd 0 upc_core
xlo tip tin tqp tqn la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv
xtank outp outn vdd 0 upc_ind_rf

* The operating points and the probes of each finger's terminals are added by core_rc.py,
* which finds the pieces in the extracted netlist.

.end
