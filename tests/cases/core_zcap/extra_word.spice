* upc_core capacitors with one line of five words
.subckt upc_core BIP BIN BQP BQN LA1 LA2 LA3 LA4 LA5 LA6 LA7 LA8 VB1 OUTP OUTN VDD VSS
C0 z1 VSS 6.3f
C1 z1 BIP 3f
C2 z1 LA1 2f
C3 z5 VSS 6f
C4 z5 BQP 3f
C5 z5 LA5 2f
C6 z2 VSS 6f
C7 z2 BIN 3f
C8 z2 LA2 2f
C9 z6 VSS 6f
C10 z6 BQN 3f
C11 z6 LA6 2f
C12 z3 VSS 6f
C13 z3 BIP 3f 2f
C14 z3 LA3 2f
C15 z7 VSS 7f
C16 z7 BQP 3f
C17 z7 LA7 2f
C18 z4 VSS 6f
C19 z4 BIN 3f
C20 z4 LA4 2f
C21 z8 VSS 6f
C22 z8 BQN 3f
C23 z8 LA8 2f
.ends upc_core
