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
xgp2 vgb pg VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=2.9 ps=16.2 $ 5x the 40 uA diode, 200 uA into the V_GB diode
* The start-up share keeps V_GB alive without IBIAS, at about a third of its normal overdrive.
xgrs VDD vgb VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ about 25 uA start-up share
xgb vgb vgb VSS VSS sky130_fd_pr__nfet_01v8 w=11.8 l=0.4 nf=2 ad=1.71 as=3.42 pd=6.19 ps=12.4 $ two type-B fingers at type-B density, 225 uA, 4.7 um2 for 1.8 mV VT matching

* VB1 stack
* Its current comes from the constant-gm reference, which rises about 35% from -40 to 105 C.
* The two weak-inversion diodes then rise less at cold than a fixed current would make them,
* which keeps the type-A sources low enough at -40 C and high enough for the LO tails at 105 C.
xtp2 VB1 pb VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ three units, 30 uA at tt
xvb VB1 VB1 vbs VSS sky130_fd_pr__nfet_01v8_lvt w=180 l=0.25 nf=16 ad=26.1 as=29.4 pd=185 ps=208 $ low VT at about 1/50 of the type-A density, a VT step under the regular-VT type-A device
xvs vbs vbs vsr VSS sky130_fd_pr__nfet_01v8 w=212 l=0.4 nf=16 ad=30.7 as=34.6 pd=217 ps=244 $ type-B device type in weak inversion, puts vbs about 0.3 V under V_GB for the type-A headroom
xvr vsr VSS VSS sky130_fd_pr__res_high_po w=1 l=7 $ 2.65 kohm, about 80 mV at tt, lifts the baseband sources at hot with the constant-gm current

* Replica combiner, 1/2 scale
xrr VDD zt VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ one leg of a core load, so twice R_X at half the current
xrrz zt zr VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=2.02 $ 173 ohm, about 40 mV at the replica current: the OTA holds zr that far under where the core Z nodes need it
xra zr VB1 sr VSS sky130_fd_pr__nfet_01v8 w=28 l=0.35 nf=4 ad=4.06 as=6.09 pd=1.16 ps=16.2 $ four of the eight fingers of a baseband type-A device
xrl zr VB1 lr VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=1.16 ps=16.2 $ four of the eight fingers of an LO type-A device
xrlp lr VLOB lt VSS sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 nf=1 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ one of the two fingers of an LO pair device, so lt sits where the pair tails do
xrlt lt VTL VSS VSS sky130_fd_pr__nfet_01v8 w=18 l=0.5 nf=9 ad=2.61 as=2.9 pd=20.6 ps=22.9 $ 9 unit-wide fingers, a quarter of a 36-unit LO tail, the LO-side share of one combiner at 1/2 scale
xrip BBIP sr VSS sky130_fd_pr__res_high_po w=1 l=29.3 $ 16 R_in from each pin, 4 R_in in parallel senses the mean common mode
xrin BBIN sr VSS sky130_fd_pr__res_high_po w=1 l=29.3 $ matched to xrip
xrqp BBQP sr VSS sky130_fd_pr__res_high_po w=1 l=29.3 $ matched to xrip
xrqn BBQN sr VSS sky130_fd_pr__res_high_po w=1 l=29.3 $ matched to xrip
xrs sr VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2.5 nf=4 ad=11.6 as=17.4 pd=1.16 ps=40.6 $ four fingers of a baseband sink, 1/4 scale

* Replica loop OTA
xoa od zr oas VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ low VT keeps the tail in saturation at the lowest V_GB
xob VSNK vgb obs VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xoa
* Degeneration cuts the gm to a quarter at the same tail current, so VSNK slews four times
* faster for the same crossover.
xora oas ot VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm, gm R near 3
xorb obs ot VSS sky130_fd_pr__res_high_po w=0.35 l=19 $ matched to xora
xoc od od VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ wide and low VT for a low VSG, so the OTA holds VSNK from about 1.2 V of supply at ss_cold, before xsus lets go
xod VSNK od VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xoc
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
xrdc rc rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ OTA load replica at one unit, ten times the load density
xrdn rc vgb rt VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=1.16 ps=21.2 $ matched to xob, so rc cannot fall below the lowest od
xrdt rt nu VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit tail
xrdp rdy rc VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 copy of xrdc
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
