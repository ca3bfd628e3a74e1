* small core in the form of an R+C extraction, two fingers a device, written by make_cases.py
.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS
X0 VSS__b1s1 z1__g1 OUTP__d11 VSS__w1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X1 z1__a11 VB1__v BIP__s11 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X2 z1__l11 VB1 LA1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X3 OUTP__d12 z1__g1 VSS__b1s2 VSS__w1 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X4 BIP__s12 VB1__v z1__a12 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X5 z1__l12 VB1 LA1 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X6 VDD__t1 z1__r1 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw1 z1 z1__g1 1.5
X7 VSS__b2s1 z2__g2 OUTP__d21 VSS__w2 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X8 z2__a21 VB1__v BIN__s21 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X9 z2__l21 VB1 LA2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X10 OUTP__d22 z2__g2 VSS__b2s2 VSS__w2 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X11 BIN__s22 VB1__v z2__a22 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X12 z2__l22 VB1 LA2 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X13 VDD__t2 z2__r2 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw2 z2 z2__g2 1.5
X14 VSS__b3s1 z3__g3 OUTN__d31 VSS__w3 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X15 z3__a31 VB1__v BIP__s31 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X16 z3__l31 VB1 LA3 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X17 OUTN__d32 z3__g3 VSS__b3s2 VSS__w3 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X18 BIP__s32 VB1__v z3__a32 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X19 z3__l32 VB1 LA3 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X20 VDD__t3 z3__r3 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw3 z3 z3__g3 1.5
X21 VSS__b4s1 z4__g4 OUTN__d41 VSS__w4 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X22 z4__a41 VB1__v BIN__s41 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X23 z4__l41 VB1 LA4 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X24 OUTN__d42 z4__g4 VSS__b4s2 VSS__w4 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X25 BIN__s42 VB1__v z4__a42 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X26 z4__l42 VB1 LA4 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X27 VDD__t4 z4__r4 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw4 z4 z4__g4 1.5
X28 VSS__b5s1 z5__g5 OUTP__d51 VSS__w5 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X29 z5__a51 VB1__v BQP__s51 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X30 z5__l51 VB1 LA5 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X31 OUTP__d52 z5__g5 VSS__b5s2 VSS__w5 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X32 BQP__s52 VB1__v z5__a52 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X33 z5__l52 VB1 LA5 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X34 VDD__t5 z5__r5 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw5 z5 z5__g5 1.5
X35 VSS__b6s1 z6__g6 OUTP__d61 VSS__w6 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X36 z6__a61 VB1__v BQN__s61 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X37 z6__l61 VB1 LA6 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X38 OUTP__d62 z6__g6 VSS__b6s2 VSS__w6 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X39 BQN__s62 VB1__v z6__a62 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X40 z6__l62 VB1 LA6 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X41 VDD__t6 z6__r6 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw6 z6 z6__g6 1.5
X42 VSS__b7s1 z7__g7 OUTN__d71 VSS__w7 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X43 z7__a71 VB1__v BQP__s71 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X44 z7__l71 VB1 LA7 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X45 OUTN__d72 z7__g7 VSS__b7s2 VSS__w7 sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5.75 l=0.4
X46 BQP__s72 VB1__v z7__a72 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X47 z7__l72 VB1 LA7 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X48 VDD__t7 z7__r7 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw7 z7 z7__g7 1.5
X50 z8__a81 VB1__v BQN__s81 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X51 z8__l81 VB1 LA8 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X53 BQN__s82 VB1__v z8__a82 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.25
X54 z8__l82 VB1 LA8 VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=7 l=0.15
X55 VDD__t8 z8__r8 VSS sky130_fd_pr__res_high_po_5p73 l=36.15
Rw8 z8 z8__g8 1.5
X56 VSS__d VSS__d VSS__d VSS sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=0 ps=0 w=5.75 l=0.4
Cw0 z1__g1 VSS 1e-15
.ends upc_core
