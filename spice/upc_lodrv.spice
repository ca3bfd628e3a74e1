* upc_lodrv: four switched LO pairs driven by the QVCO tanks

.subckt upc_lodrv TIP TIN TQP TQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VLOB VTL VSS

* Tank coupling and gate bias
xcip TIP gip sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ 260 fF, about 4x the two gates and wiring it drives, so the pairs switch fully at ss_hot
xcin TIN gin sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ matched
xcqp TQP gqp sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ matched
xcqn TQN gqn sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4 $ matched
xrip gip VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ 20 kohm, corner far below the LO
xrin gin VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ matched
xrqp gqp VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ matched
xrqn gqn VLOB VSS sky130_fd_pr__res_high_po w=0.35 l=21 $ matched

* Pair LA1/LA2 on TIP/TIN
xm1 LA1 gip s12 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ 180 uA at the VLOB replica density
xm2 LA2 gin s12 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xt12 s12 VTL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 $ 36 units in unit-wide fingers for b at 1.89 GHz through the Z node, and so the bias replica of the LO share tracks it

* Pair LA4/LA3 on TIP/TIN
xm4 LA4 gip s34 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xm3 LA3 gin s34 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xt34 s34 VTL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 $ 36 units in unit-wide fingers for b at 1.89 GHz through the Z node, and so the bias replica of the LO share tracks it

* Pair LA6/LA5 on TQP/TQN
xm6 LA6 gqp s56 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xm5 LA5 gqn s56 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xt56 s56 VTL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 $ 36 units in unit-wide fingers for b at 1.89 GHz through the Z node, and so the bias replica of the LO share tracks it

* Pair LA7/LA8 on TQP/TQN
xm7 LA7 gqp s78 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xm8 LA8 gqn s78 VSS sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 $ matched
xt78 s78 VTL VSS VSS sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36 ad=10.44 as=11.02 pd=82.44 ps=87.02 $ 36 units in unit-wide fingers for b at 1.89 GHz through the Z node, and so the bias replica of the LO share tracks it

* Wire loads
* gate nets run from the QVCO edge to the pairs beside the core, about 100 um of met2
cwgip gip VSS 10f
cwgin gin VSS 10f
cwgqp gqp VSS 10f
cwgqn gqn VSS 10f
* LA nets run into the core array, about 100 um of met2 each
cwla1 LA1 VSS 10f
cwla2 LA2 VSS 10f
cwla3 LA3 VSS 10f
cwla4 LA4 VSS 10f
cwla5 LA5 VSS 10f
cwla6 LA6 VSS 10f
cwla7 LA7 VSS 10f
cwla8 LA8 VSS 10f

.ends upc_lodrv
