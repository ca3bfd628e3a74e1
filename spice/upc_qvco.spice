* upc_qvco: quadrature LC VCO, two cross-coupled cores in a coupled ring

.subckt upc_qvco TIP TIN TQP TQN VTUNE BAND0 BAND1 BAND2 VTQ VDD VSS

* I core, cross-coupled pair
xmi1 TIP TIN si VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ wide for gm/Id in moderate inversion
xmi2 TIN TIP si VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ matched to xmi1
xmi3 si VTQ VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 200 units, 2.5 mA at tt, so the LO pairs still switch fully at ss_hot

* Q core, cross-coupled pair
xmq1 TQP TQN sq VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ same as the I core
xmq2 TQN TQP sq VSS sky130_fd_pr__nfet_01v8 w=128 l=0.15 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ same as the I core
xmq3 sq VTQ VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 $ 200 units, 2.5 mA at tt, as the I core

* Q into I coupling, non-inverting
xci1 TIP gqp sci VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ coupling gm about 1/5 of the core
xci2 TIN gqn sci VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ matched to xci1
xci3 sci VTQ VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40 units, 0.5 mA at tt

* I into Q coupling, inverting
xcq1 TQP gin scq VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ same as the I side
xcq2 TQN gip scq VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ same as the I side
xcq3 scq VTQ VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40 units, 0.5 mA at tt

* Coupling gate delay
* The RC lags each coupling gate by about 50 degrees at 1.89 GHz. That lag is what
* makes the I-leads-Q sequence the one with the lower start-up threshold. A mismatch of
* the lag shows up directly as quadrature error, and a narrow res_high_po is dominated
* by its contact heads (about 3% sigma at w 0.35), so the resistors are wide.
xrgqp TQP gqp VSS sky130_fd_pr__res_high_po w=2.85 l=27.3 $ 3.3 kohm, 0.26% sigma with the heads, lag with the gate and MIM capacitance
xrgqn TQN gqn VSS sky130_fd_pr__res_high_po w=2.85 l=27.3 $ matched
xrgip TIP gip VSS sky130_fd_pr__res_high_po w=2.85 l=27.3 $ matched
xrgin TIN gin VSS sky130_fd_pr__res_high_po w=2.85 l=27.3 $ matched
xcgqp gqp VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, sets the lag beside the gate and the 4.4 fF of resistor body
xcgqn gqn VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched
xcgip gip VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched
xcgin gin VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matched

* Varactor gate bias at 0.6 VDD, band plate biases at VDD/2 and VDD/10
* The varactor bias sits above VDD/2 because the varactor's C-V step is centred near +0.3 V
* gate to well, so the VTUNE range lands on the steep part of the curve.
xrvb1 VDD vmid VSS sky130_fd_pr__res_high_po w=0.35 l=72 $ 73 kohm, top of the divider, 10 uA
xrvb2 vmid vhalf VSS sky130_fd_pr__res_high_po w=0.35 l=17.55 $ 18.5 kohm, vmid at 0.6 VDD
xrvb3 vhalf vlow VSS sky130_fd_pr__res_high_po w=0.35 l=72.22 $ 72.9 kohm, vhalf at 0.5 VDD
xrvb4 vlow VSS VSS sky130_fd_pr__res_high_po w=0.35 l=17.33 $ 18.2 kohm, vlow at 0.1 VDD
xcvmid vmid VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vmid against 2f ripple
xcvhalf vhalf VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vhalf against 2f ripple
xcvlow vlow VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, holds vlow against 2f ripple

* Fixed tank capacitance
xcfi TIP TIN sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ 0.84 pF, centres band 3 near 1.89 GHz
xcfq TQP TQN sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5 $ matched

* Varactors, AC-coupled
* Varactor mismatch was the largest quadrature error term (about 0.2 degrees for 1% of one
* varactor). Its share of the tuning range goes with area and its mismatch with the square
* root of area, so the varactors are four times larger behind smaller coupling MIMs.
xccip TIP vgip sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ 0.63 pF, so the large varactor tunes about as far as a quarter of it would behind 1.46 pF
xccin TIN vgin sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ matched
xccqp TQP vgqp sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ matched
xccqn TQN vgqn sky130_fd_pr__cap_mim_m3_1 w=17.8 l=17.8 $ matched
xvip vgip VTUNE VSS sky130_fd_pr__cap_var_lvt w=15 l=1 vm=16 $ 240 um2, about 0.9% sigma of C, span over 60 MHz at ff_cold
xvin vgin VTUNE VSS sky130_fd_pr__cap_var_lvt w=15 l=1 vm=16 $ matched
xvqp vgqp VTUNE VSS sky130_fd_pr__cap_var_lvt w=15 l=1 vm=16 $ matched
xvqn vgqn VTUNE VSS sky130_fd_pr__cap_var_lvt w=15 l=1 vm=16 $ matched
xrvip vgip vmid VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm, negligible tank loss
xrvin vgin vmid VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ matched
xrvqp vgqp vmid VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ matched
xrvqn vgqn vmid VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ matched

* Band bit inverters
* Each switch's plates are biased to the inverted bit through 40 kohm, and the inverter runs
* between vlow and vhalf. An off switch keeps its plates at mid-supply, so the tank swing on
* them stays clear of its grounded gate at the troughs and the oxide sees about 1.7 V at the
* crests. An on switch keeps its plates at vlow, because the tank's common-mode ripple
* rides on them and would otherwise lift its gate-to-plate peak above VDD. The PMOS sits in
* its own well at vhalf.
xbp0 bn0 BAND0 vhalf vhalf sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load only, well at its source
xbn0 bn0 BAND0 vlow VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load only
xbp1 bn1 BAND1 vhalf vhalf sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load only, well at its source
xbn1 bn1 BAND1 vlow VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load only
xbp2 bn2 BAND2 vhalf vhalf sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static load only, well at its source
xbn2 bn2 BAND2 vlow VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static load only

* Band bank, I tank
xkia0 TIP kia0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 95 fF, one code step
xkib0 TIN kib0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ matched
xsi0 kia0 BAND0 kib0 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ branch Q about 40 at ss_hot
xria0 kia0 bn0 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrib0 kib0 bn0 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xkia1 TIP kia1 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ 190 fF, two code steps
xkib1 TIN kib1 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ matched
xsi1 kia1 BAND1 kib1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ twice bit 0
xria1 kia1 bn1 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrib1 kib1 bn1 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xkia2 TIP kia2 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ 380 fF, four code steps
xkib2 TIN kib2 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ matched
xsi2 kia2 BAND2 kib2 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ four times bit 0
xria2 kia2 bn2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrib2 kib2 bn2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias

* Band bank, Q tank
xkqa0 TQP kqa0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 95 fF, one code step
xkqb0 TQN kqb0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ matched
xsq0 kqa0 BAND0 kqb0 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ branch Q about 40 at ss_hot
xrqa0 kqa0 bn0 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrqb0 kqb0 bn0 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xkqa1 TQP kqa1 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ 190 fF, two code steps
xkqb1 TQN kqb1 sky130_fd_pr__cap_mim_m3_1 w=9.75 l=9.75 $ matched
xsq1 kqa1 BAND1 kqb1 VSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ twice bit 0
xrqa1 kqa1 bn1 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrqb1 kqb1 bn1 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xkqa2 TQP kqa2 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ 380 fF, four code steps
xkqb2 TQN kqb2 sky130_fd_pr__cap_mim_m3_1 w=13.8 l=13.8 $ matched
xsq2 kqa2 BAND2 kqb2 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ four times bit 0
xrqa2 kqa2 bn2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias
xrqb2 kqb2 bn2 VSS sky130_fd_pr__res_high_po w=0.35 l=43 $ 40 kohm off-state bias

* Wire loads
* tank nets run to the inductors and across to the other core, about 100 um of met2 each
cwip TIP VSS 10f
cwin TIN VSS 10f
cwqp TQP VSS 10f
cwqn TQN VSS 10f
* coupling gate nets cross between the cores, about 50 um of met1 each
cwgqp gqp VSS 5f
cwgqn gqn VSS 5f
cwgip gip VSS 5f
cwgin gin VSS 5f
* VTUNE and VTQ spread over both cores, about 100 um each
cwtune VTUNE VSS 10f
cwvtq VTQ VSS 10f

.ends upc_qvco
