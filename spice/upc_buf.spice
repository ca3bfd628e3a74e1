* upc_buf: source-follower output buffer

.subckt upc_buf OUTP OUTN RFP RFN VBUF VDD VSS

* followers
xfp VDD OUTP RFP VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06  $ gain 0.5 into 50 ohm at ss_hot, where wider adds input C faster than gain
xfn VDD OUTN RFN VSS sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=12 ad=20.88 as=24.36 pd=147.48 ps=172.06  $ matches xfp

* sinks
xsp RFP VBUF VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22  $ 160 units of VBUF, 2 mA at tt once the higher VDS than the unit diode is counted
xsn RFN VBUF VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22  $ matches xsp

* wire loads
cwp RFP VSS 20f  $ wire load, 200 um of met4 to the pad
cwn RFN VSS 20f  $ wire load, 200 um of met4 to the pad
.ends upc_buf
