* Core side of the RF tank with the QVCO off: bias, baseband input at rest, core and LO driver.
* Decks that include it name their supply node vdd and their tank nodes OUTP and OUTN.

* bias current and controls, QVCO disabled
ibias 0 ibias 20u
rbias ibias 0 1meg
ven sen 0 0
ren sen en_qvco 1k

* baseband pins at the nominal common mode through 50 ohm
vcm scm 0 0.35
rbbip scm bbip 50
rbbin scm bbin 50
rbbqp scm bbqp 50
rbbqn scm bbqn 50

xbias ibias en_qvco bbip bbin bbqp bbqn vb1 vsnk vlob vtl vtq vq vbuf vdd 0 upc_bias
xbbin bbip bbin bbqp bbqn bip bin bqp bqn vsnk 0 upc_bbin
xcore bip bin bqp bqn la1 la2 la3 la4 la5 la6 la7 la8 vb1 OUTP OUTN vdd 0 upc_core

* LO driver with its inputs at the idle QVCO tank voltage
xlo vdd vdd vdd vdd la1 la2 la3 la4 la5 la6 la7 la8 vlob vtl 0 upc_lodrv

* offset trim at code 0
xtrim ibias 0 0 0 0 0 0 0 0 0 0 0 0 bip bin bqp bqn vdd 0 upc_trim
