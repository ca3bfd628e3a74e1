* upc_core capacitors, z1 carries 0.7 fF more than z5
.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS
X0 BIP VB1 z1 VSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
C0 z1 VSS 6.7f
C1 BIP z1 3e-15
C2 LA1 z1 0.002p
C3 z1 z5 0.1f
C4 z5 VSS 6f
C5 z5 BQP 3f
C6 z5 LA5 2f
C7 VSS z2 6f
C8 z2 BIN 3f
C9 z2 LA2 2f
C10 z6 VSS 6f
C11 z6 BQN 3f
C12 z6 LA6 2f
C13 z3 VSS 6.2f
C14 z3 BIP 3f
C15 z3 LA3 2f
C16 z7 VSS 6f
C17 z7 BQP 3f
C18 z7 LA7 2f
C19 z4 VSS 6f
C20 z4 BIN 3f
C21 z4 LA4 1f
C22 z4 VB1 1f
C23 z8 VSS 6f
C24 z8 BQN 3f
C25 z8 LA8 1f
C26 z8 OUTN 1f
C27 BIP BIN 9f
.ends upc_core

* a capacitor outside the core must not count
.subckt other z1 z5 VSS
C0 z1 VSS 100f
.ends other
