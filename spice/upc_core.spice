* upc_core: eight type-A and two type-B square-law combiners

.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS

* Com_A1 into Com_B1
xrx1 VDD z1 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ R_X 2 kohm at the 5.73 um precision width, 207 um2 for 0.14% matching with little end capacitance on Z
xab1 z1 VB1 BIP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ regular VT at 10 um2 gives 1.1 mV VT matching with the drain area, and so the Z load, of the lvt first cut
xal1 z1 VB1 LA1 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ 180 uA LO bias; wide so that LA sits about 0.1 V above the baseband source, which keeps the LO pairs and tails out of triode at hot while VB1 is low enough for the cold corners
xb1 OUTP z1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ 0.45 mA at 0.23 V Vov, so a + b stays clear of cut-off at ss_cold; L 0.4 keeps Vov/(Esat L) small, area 9.2 um2

* Com_A2 into Com_B1
xrx2 VDD z2 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab2 z2 VB1 BIN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal2 z2 VB1 LA2 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb2 OUTP z2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A3 into Com_B2
xrx3 VDD z3 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab3 z3 VB1 BIP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal3 z3 VB1 LA3 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb3 OUTN z3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A4 into Com_B2
xrx4 VDD z4 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab4 z4 VB1 BIN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal4 z4 VB1 LA4 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb4 OUTN z4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A5 into Com_B1
xrx5 VDD z5 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab5 z5 VB1 BQP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal5 z5 VB1 LA5 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb5 OUTP z5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A6 into Com_B1
xrx6 VDD z6 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab6 z6 VB1 BQN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal6 z6 VB1 LA6 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb6 OUTP z6 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A7 into Com_B2
xrx7 VDD z7 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab7 z7 VB1 BQP VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal7 z7 VB1 LA7 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb7 OUTN z7 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A8 into Com_B2
xrx8 VDD z8 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=36.15 $ matched to xrx1
xab8 z8 VB1 BQN VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to xab1
xal8 z8 VB1 LA8 VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.62 as=6.65 pd=29.32 ps=43.9 $ matched to xal1
xb8 OUTN z8 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

.ends upc_core
