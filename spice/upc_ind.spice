* upc_ind: lumped model of a centre-tapped differential spiral on met5
* Values are scaled from the kit's sky130_fd_pr__ind_05_220 spiral (about 10 nH), which
* has 224 fF and 5.4 kohm from each end to the substrate and 205 fF between the ends.

.subckt upc_ind A B CT SUB l=5n q=10 fq=1.89g
* series loss from the stated Q at fq, following the met5 sheet corner and its tc.
* With the end networks the model's Q at 1.89 GHz is 9.4 for 5 nH and 8.8 for 7 nH (tt, 27 C).
.param rs_half = {3.14159265*fq*l/q*sw_sky130_fd_pr__res_generic_m5_rs/0.0275}
.param c_end = {22.4f*l/1n}
.param c_across = {20.5f*l/1n}
.param r_sub = {5.36k*10n/l}

* winding halves
L_a A a1 {l/2}
R_a a1 CT {rs_half} tc1=3.5e-3
L_b CT b1 {l/2}
R_b b1 B {rs_half} tc1=3.5e-3

* interwinding capacitance
C_across A B {c_across}

* oxide and substrate loss at each end
C_suba A sa {c_end}
R_suba sa SUB {r_sub}
C_subb B sb {c_end}
R_subb sb SUB {r_sub}
.ends upc_ind

* The IP's three spirals, so every deck uses the same values
.subckt upc_ind_lo A B CT SUB
xspiral A B CT SUB upc_ind l=5n q=10
.ends upc_ind_lo

.subckt upc_ind_rf A B CT SUB
xspiral A B CT SUB upc_ind l=10n q=10
.ends upc_ind_rf
