* upc_trim: baseband DC-offset trim, one 6-bit current-steering DAC a channel

.subckt upc_trim IBIAS TRIMI0 TRIMI1 TRIMI2 TRIMI3 TRIMI4 TRIMI5 TRIMQ0 TRIMQ1 TRIMQ2 TRIMQ3 TRIMQ4 TRIMQ5 BIP BIN BQP BQN VDD VSS
*.PININFO IBIAS:I TRIMI0:I TRIMI1:I TRIMI2:I TRIMI3:I TRIMI4:I TRIMI5:I TRIMQ0:I TRIMQ1:I TRIMQ2:I TRIMQ3:I TRIMQ4:I TRIMQ5:I BIP:O BIN:O BQP:O BQN:O VDD:B VSS:B

* The code is two's complement. Each bit steers 2^k units into the P node when set and into
* the N node when clear, and one fixed unit always goes to N. Bit 5 steers the other way
* round (offset binary), so P and N carry 32 units each at code 0 and the common-mode
* current never changes with the code. The companion sinks take those 32 units back out of
* every node, so the Z nodes stay where the bias loop puts them.

* Unit reference
xref pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to the 20 uA IBIAS input diode of upc_bias
xpd pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8 nf=50 ad=7.25 as=7.54 pd=64.5 ps=67.08 $ 50 units, about 0.39 uA a unit: the least range (ff_cold) near 13.5 mV, as a larger full scale costs type-A headroom at -40 C; low VT leaves xref 0.6 V of VDS at ss_cold

* Companion sink bias
xcsrc cs pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units, a quarter of the 32 units each node gets
xcd cs cs VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of a companion sink

* Companion sinks
xkip BIP cs VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 4 fingers of xcd, 12 uA at under 0.1 V VDSAT, so it works at the 0.15 V the baseband sinks keep; 80 um2 for 0.4 mV VT matching
xkin BIN cs VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xkip
xkqp BQP cs VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xkip
xkqn BQN cs VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ matched to xkip

* I channel code buffers
xnai0 nbi0 TRIMI0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai0 nbi0 TRIMI0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi0 bi0 nbi0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi0 bi0 nbi0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnai1 nbi1 TRIMI1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai1 nbi1 TRIMI1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi1 bi1 nbi1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi1 bi1 nbi1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnai2 nbi2 TRIMI2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai2 nbi2 TRIMI2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi2 bi2 nbi2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi2 bi2 nbi2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnai3 nbi3 TRIMI3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai3 nbi3 TRIMI3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi3 bi3 nbi3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi3 bi3 nbi3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnai4 nbi4 TRIMI4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai4 nbi4 TRIMI4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi4 bi4 nbi4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi4 bi4 nbi4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnai5 nbi5 TRIMI5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpai5 nbi5 TRIMI5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbi5 bi5 nbi5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbi5 bi5 nbi5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* I channel unit sources
xui0 ai0 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit, 8 um2 for about 2% current matching, so the 63-unit step at the sign change has about 0.17 LSB sigma; L 8 for output resistance
xui1 ai1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 units
xui2 ai2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units
xui3 ai3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units
xui4 ai4 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 units
xui5 ai5 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 units
xuif aif pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit into N

* I channel steering pairs
* Every switch is one unit-wide finger a unit, so each source sees the same drain voltage.
* The P switch of bit 5 takes the true level and its N switch the inverted one.
xspi0 BIP nbi0 ai0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT keeps the unit sources 0.9 V of VSD at ss_cold
xsni0 BIN bi0 ai0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xspi0
xspi1 BIP nbi1 ai1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 switch units
xsni1 BIN bi1 ai1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 switch units
xspi2 BIP nbi2 ai2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 switch units
xsni2 BIN bi2 ai2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 switch units
xspi3 BIP nbi3 ai3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 switch units
xsni3 BIN bi3 ai3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 switch units
xspi4 BIP nbi4 ai4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 switch units
xsni4 BIN bi4 ai4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 switch units
xspi5 BIP bi5 ai5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 switch units
xsni5 BIN nbi5 ai5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 switch units
xsnif BIN VSS aif VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, gives the fixed unit the same drain voltage as the others

* Q channel code buffers
xnaq0 nbq0 TRIMQ0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq0 nbq0 TRIMQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq0 bq0 nbq0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq0 bq0 nbq0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnaq1 nbq1 TRIMQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq1 nbq1 TRIMQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq1 bq1 nbq1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq1 bq1 nbq1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnaq2 nbq2 TRIMQ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq2 nbq2 TRIMQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq2 bq2 nbq2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq2 bq2 nbq2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnaq3 nbq3 TRIMQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq3 nbq3 TRIMQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq3 bq3 nbq3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq3 bq3 nbq3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnaq4 nbq4 TRIMQ4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq4 nbq4 TRIMQ4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq4 bq4 nbq4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq4 bq4 nbq4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnaq5 nbq5 TRIMQ5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpaq5 nbq5 TRIMQ5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xnbq5 bq5 nbq5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xpbq5 bq5 nbq5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* Q channel unit sources
xuq0 aq0 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xui0
xuq1 aq1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 units
xuq2 aq2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 units
xuq3 aq3 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 units
xuq4 aq4 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 units
xuq5 aq5 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=8 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 units
xuqf aqf pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit into N

* Q channel steering pairs
xspq0 BQP nbq0 aq0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xspi0
xsnq0 BQN bq0 aq0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xspi0
xspq1 BQP nbq1 aq1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 switch units
xsnq1 BQN bq1 aq1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 2 switch units
xspq2 BQP nbq2 aq2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 switch units
xsnq2 BQN bq2 aq2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 switch units
xspq3 BQP nbq3 aq3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 switch units
xsnq3 BQN bq3 aq3 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 8 switch units
xspq4 BQP nbq4 aq4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 switch units
xsnq4 BQN bq4 aq4 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22 $ 16 switch units
xspq5 BQP bq5 aq5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 switch units
xsnq5 BQN nbq5 aq5 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=32 ad=4.64 as=4.93 pd=41.28 ps=43.86 $ 32 switch units
xsnqf BQN VSS aqf VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, matched to xsnif

* Wire loads
* the unit gate line runs along both arrays, about 300 um of met1
cwpb pb VSS 30f
cwcs cs VSS 10f
* DAC outputs to the baseband source nodes, about 100 um of met2 each
cwbip BIP VSS 10f
cwbin BIN VSS 10f
cwbqp BQP VSS 10f
cwbqn BQN VSS 10f
* code pins to the buffers, about 100 um of met2 each
cwti0 TRIMI0 VSS 10f
cwti1 TRIMI1 VSS 10f
cwti2 TRIMI2 VSS 10f
cwti3 TRIMI3 VSS 10f
cwti4 TRIMI4 VSS 10f
cwti5 TRIMI5 VSS 10f
cwtq0 TRIMQ0 VSS 10f
cwtq1 TRIMQ1 VSS 10f
cwtq2 TRIMQ2 VSS 10f
cwtq3 TRIMQ3 VSS 10f
cwtq4 TRIMQ4 VSS 10f
cwtq5 TRIMQ5 VSS 10f

.ends upc_trim
