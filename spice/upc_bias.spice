* upc_bias: references, combiner bias loop and tail biases

.subckt upc_bias IBIAS EN_QVCO BBIP BBIN BBQP BBQN VB1 VSNK VLOB VTL VTQ VQ VBUF VDD VSS

* Constant-gm reference
xcp1 pb pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long L for mirror accuracy at 10 uA
xcp2 nu pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xcp1
xcn1 nu nu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the unit device itself
xcn2 pb nu cs VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 4x xcn1 for the beta multiplier
xcrs cs VSS VSS sky130_fd_pr__res_high_po w=1 l=22.5 $ sets the unit current to 10 uA at tt

* Reference start-up
* The resistor keeps su high until the reference runs, then xckill holds it near VSS.
xcrsu VDD su VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 9 uA of start-up drive
xckill su nu VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 4 units, pulls su well below VT when running
xcst pb su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak kick, off once su falls

* Unit outputs
xpl VTL pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, matched to xcp1
xnl VTL VTL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the LO tails
xpq VTQ pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, matched to xcp1
xnq VTQ VTQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the QVCO tails
xpe VQ pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, matched to xcp1
xne VQ VQ VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the Q-enhancement tail
xpb VBUF pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, matched to xcp1
xnb VBUF VBUF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for the buffer sinks

* LO gate bias
xpo VLOB pb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, matched to xcp1
xno VLOB VLOB vlr VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ LO pair replica, 1/5 of a 5 um pair device
xro vlr VSS VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ 22 kohm, 0.22 V at one unit, copies the pair common source with 20 mV more tail headroom

* QVCO enable
xei enb EN_QVCO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xep enb EN_QVCO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xeoff VTQ enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the 10 uA unit, VTQ near 20 mV when off

* IBIAS mirror into the V_GB diode
xin1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA input diode, long L for matching
xin2 pg IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 2x, 40 uA
xgp1 pg pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 40 uA diode
xgp2 vgb pg VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 40 uA into the V_GB diode
* The start-up share keeps V_GB alive without IBIAS, at about a third of its normal overdrive.
xgrs VDD vgb VSS sky130_fd_pr__res_high_po w=0.35 l=214 $ about 5 uA start-up share
xgb vgb vgb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.92 l=0.4 nf=1 ad=0.847 as=0.847 pd=6.42 ps=6.42 $ type-B density at 45 uA, wider than 1/10 because a single narrow finger reads low

* Load-tracking current for VB1
* The resistor copies (VDD - V_GB)/R_X at 1/8 scale into a type-B density diode, so it needs no IBIAS.
xtr VDD zc VSS sky130_fd_pr__res_high_po w=1.41 l=68.5 $ 8 R_X, 67 uA at tt
xtd zc zc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.34 l=0.4 nf=1 ad=1.26 as=1.26 pd=9.26 ps=9.26 $ type-B density at 67 uA, so zc sits near V_GB
xtm pv zc VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.34 l=0.4 nf=1 ad=1.26 as=1.26 pd=9.26 ps=9.26 $ 1:1 copy of xtd
xtp1 pv pv VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ 67 uA diode
xtp2 VB1 pv VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half, 33 uA into the VB1 stack

* VB1 stack
xvb VB1 VB1 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=27 l=0.15 nf=4 ad=3.91 as=5.87 pd=1.16 ps=15.2 $ type-A replica at 1/10 density, so VB1 sits Vov_A lower
xvs vbs vbs VSS VSS sky130_fd_pr__nfet_01v8_lvt w=106 l=0.4 nf=8 ad=15.4 as=19.2 pd=2.32 ps=29.4 $ type-B type near VT, puts vbs about 0.25 V under V_GB for the type-A headroom at b near 80 mV

* Replica combiner, 1/8 scale
xrr1 VDD zr1 VSS sky130_fd_pr__res_high_po w=7 l=42 $ eight R_X in series, same geometry as the core loads
xrr2 zr1 zr2 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr3 zr2 zr3 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr4 zr3 zr4 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr5 zr4 zr5 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr6 zr5 zr6 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr7 zr6 zr7 VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xrr8 zr7 zr VSS sky130_fd_pr__res_high_po w=7 l=42 $ matched to xrr1
xra zr VB1 sr VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1/8 of a baseband type-A device
xrl zr VB1 lr VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 nf=1 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ 1/8 of an LO type-A device
xrlp lr VLOB lt VSS sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.15 nf=1 ad=0.508 as=0.508 pd=4.08 ps=4.08 $ 1/8 of an LO pair device, so lt sits where the pair tails do
xrlt lt VTL VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ 1/16 of a 28-unit LO tail of unit-wide fingers, the LO-side share of one combiner at 1/8 scale
xrip BBIP sr VSS sky130_fd_pr__res_high_po w=1 l=117.3 $ 64 R_in from each pin, 16 R_in in parallel senses the mean common mode
xrin BBIN sr VSS sky130_fd_pr__res_high_po w=1 l=117.3 $ matched to xrip
xrqp BBQP sr VSS sky130_fd_pr__res_high_po w=1 l=117.3 $ matched to xrip
xrqn BBQN sr VSS sky130_fd_pr__res_high_po w=1 l=117.3 $ matched to xrip
xrs sr VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ one finger of a baseband sink, 1/16 scale

* Replica loop OTA
xoa od zr oas VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ low VT keeps the tail in saturation at the lowest V_GB
xob VSNK vgb obs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xoa
* Degeneration cuts the gm to a quarter at the same tail current, so VSNK slews four times
* faster for the same crossover.
xora oas ot VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm, gm R near 3
xorb obs ot VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ matched to xora
xoc od od VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ wide for a low VSG, so the OTA works from the reference start-up voltage
xod VSNK od VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xoc
xot ot nu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit tail
* Slew aid: it conducts only while the replica Z node is a threshold or more below V_GB,
* which happens after the pull-ups let go, and it stops well before Z reaches V_GB.
xfast VSNK vgb zr VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=0.58 ps=11.2 $ tens of uA when on even at ss_cold, a few nA of leak at VGS = 0
* The compensation capacitor goes to VDD so that VSNK rises with the supply ramp and the sinks
* start on, which keeps the Z nodes low while the loop settles.
xcc VSNK VDD sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF with the sink gates keeps the crossover under 1 MHz at ff_cold

* Start-up pull-ups
* Until the reference runs, rdy is low and VSNK and VB1 are held at VDD, so the sinks and type-A
* devices conduct before any Z node can rise above the type-B threshold.
* rdy copies a replica of the OTA's load half rather than the reference, because at ss_cold the
* reference runs about 0.15 V of supply before the OTA's PMOS load can carry its tail current.
xrdc rc rc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA load replica at one unit, ten times the load density
xrdn rc vgb rt VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xob, so rc cannot fall below the lowest od
xrdt rt nu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit tail
xrdp rdy rc VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xrdc
xrdr rdy VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm, 2 V at one unit
xsus VSNK rdy VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=4 ad=8.7 as=13 pd=1.16 ps=31.7 $ wide enough to lead the sink gates up a 10 us ramp at ss_cold, L 0.35 to keep its leak at 105 C out of the loop
xcvb VB1 VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, six times the type-A gates, so VB1 follows a fast ramp
xsub VB1 rdy VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds VB1 near VDD until the reference runs

* Wire loads
* V_GB and the replica Z node run about 100 um of met2 to the OTA
cwvgb vgb VSS 10f
cwzr zr VSS 10f
* sense resistors reach the four baseband pins, about 200 um of met2 each
cwsr sr VSS 20f

.ends upc_bias
