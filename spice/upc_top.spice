* upc_top: the whole quadrature upconverter, blocks and inductors

.subckt upc_top VDD VSS BBIP BBIN BBQP BBQN VTUNE IBIAS BAND0 BAND1 BAND2 EN_QVCO RFP RFN
+ TRIMI0 TRIMI1 TRIMI2 TRIMI3 TRIMI4 TRIMI5 TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 TRIMQ4 TRIMQ5

* bias and references
xbias IBIAS EN_QVCO BBIP BBIN BBQP BBQN VB1 VSNK VLOB VTL VTQ VQ VBUF VDD VSS upc_bias

* quadrature LO
xqvco TIP TIN TQP TQN VTUNE BAND0 BAND1 BAND2 VTQ VDD VSS upc_qvco
xtank_i TIP TIN VDD VSS upc_ind_lo
xtank_q TQP TQN VDD VSS upc_ind_lo
xlodrv TIP TIN TQP TQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VLOB VTL VSS upc_lodrv

* baseband input and combiner core
xbbin BBIP BBIN BBQP BBQN BIP BIN BQP BQN VSNK VSS upc_bbin
xcore BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS upc_core

* RF tank, Q enhancement and output buffer
xrfamp OUTP OUTN BAND0 BAND1 BAND2 VQ VSS upc_rfamp
xtank_rf OUTP OUTN VDD VSS upc_ind_rf
xbuf OUTP OUTN RFP RFN VBUF VDD VSS upc_buf

* baseband offset trim
xtrim IBIAS TRIMI0 TRIMI1 TRIMI2 TRIMI3 TRIMI4 TRIMI5 TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 TRIMQ4 TRIMQ5 BIP BIN BQP BQN VDD VSS upc_trim

* wire loads between blocks
* QVCO to LO driver, about 100 um of met3 each
c_wire_tip TIP VSS 8f
c_wire_tin TIN VSS 8f
c_wire_tqp TQP VSS 8f
c_wire_tqn TQN VSS 8f
* LO driver to core, about 60 um of met2 each
c_wire_la1 LA1 VSS 5f
c_wire_la2 LA2 VSS 5f
c_wire_la3 LA3 VSS 5f
c_wire_la4 LA4 VSS 5f
c_wire_la5 LA5 VSS 5f
c_wire_la6 LA6 VSS 5f
c_wire_la7 LA7 VSS 5f
c_wire_la8 LA8 VSS 5f
* baseband source nodes, about 40 um of met2 each
c_wire_bip BIP VSS 3f
c_wire_bin BIN VSS 3f
c_wire_bqp BQP VSS 3f
c_wire_bqn BQN VSS 3f
* tank nodes to the RF inductor and buffer, about 150 um of met4 each
c_wire_outp OUTP VSS 12f
c_wire_outn OUTN VSS 12f
.ends upc_top
