* upc_core: eight type-A and two type-B square-law combiners

.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS

* Com_A1 into Com_B1
xrx1a VDD z1 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ R_X 2 kohm as two 4.25 kohm legs in parallel, 843 um2 for 0.08% matching
xrx1b VDD z1 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab1 z1 VB1 BIP VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ 19.6 um2 at L 0.35 for 0.85 mV of VGS sigma, W/L as in the first cut
xal1 z1 VB1 LA1 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ 180 uA LO bias; wide, so LA sits above the baseband source for the LO tails, and its 1/gm against the LA capacitance halves its share of the offset
xb1 OUTP z1 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ 0.45 mA at 0.23 V Vov, so a + b stays clear of cut-off at ss_cold; L 0.4 keeps Vov/(Esat L) small; regular VT gives 1.27 mV of sigma at 9.2 um2 against 1.81 in low VT

* Com_A2 into Com_B1
xrx2a VDD z2 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx2b VDD z2 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab2 z2 VB1 BIN VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal2 z2 VB1 LA2 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb2 OUTP z2 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A3 into Com_B2
xrx3a VDD z3 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx3b VDD z3 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab3 z3 VB1 BIP VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal3 z3 VB1 LA3 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb3 OUTN z3 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A4 into Com_B2
xrx4a VDD z4 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx4b VDD z4 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab4 z4 VB1 BIN VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal4 z4 VB1 LA4 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb4 OUTN z4 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A5 into Com_B1
xrx5a VDD z5 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx5b VDD z5 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab5 z5 VB1 BQP VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal5 z5 VB1 LA5 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb5 OUTP z5 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A6 into Com_B1
xrx6a VDD z6 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx6b VDD z6 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab6 z6 VB1 BQN VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal6 z6 VB1 LA6 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb6 OUTP z6 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A7 into Com_B2
xrx7a VDD z7 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx7b VDD z7 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab7 z7 VB1 BQP VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal7 z7 VB1 LA7 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb7 OUTN z7 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

* Com_A8 into Com_B2
xrx8a VDD z8 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xrx8b VDD z8 VSS sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58 $ matched to xrx1a
xab8 z8 VB1 BQN VSS sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xab1
xal8 z8 VB1 LA8 VSS sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=59.25 ps=74.06 $ matched to xal1
xb8 OUTN z8 VSS VSS sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4 ad=3.335 as=5.0025 pd=24.16 ps=36.24 $ matched to xb1

.ends upc_core
