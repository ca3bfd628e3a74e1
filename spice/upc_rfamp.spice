* upc_rfamp: band bank and Q enhancement on the shared RF tank

.subckt upc_rfamp OUTP OUTN BAND0 BAND1 BAND2 VQ VSS

* fixed tank capacitance
* Split into two crossed MIMs so that each tank node carries one bottom plate.
xcfp OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55  $ puts each band about 1% above the same QVCO band (band 3 near 1.92 GHz at tt), so the USB and not LO-3BB sits nearest the tank peak
xcfn OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55  $ same as xcfp, for symmetry

* band bank
* Each switch's plates are held through 40 kohm at a twentieth of its own band bit, taken by
* a divider from the pin (4 uA from a set bit, none from the supply). An off switch sits
* with its gate and plates at VSS, so the plate swing stays well inside a diode drop and
* below VT. An on switch keeps its plates near 0.1 V, because the tank ripple on them
* would otherwise lift its gate-to-plate peak above VDD.

* band bit 0
xc0p OUTP b0p sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28  $ 37 fF a side, one LSB of about 24 MHz near 1.89 GHz with 10 nH
xc0n OUTN b0n sky130_fd_pr__cap_mim_m3_1 w=4.28 l=4.28  $ matches xc0p
xs0 b0p BAND0 b0n VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ Q of the branch above 20 at ss_hot
xr0p b0p pb0 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ 40 kohm plate bias, far above the tank Rp
xr0n b0n pb0 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ matches xr0p
xt0 BAND0 pb0 VSS sky130_fd_pr__res_high_po w=0.35 l=474 $ 475 kohm, top of the plate bias divider
xd0 pb0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 25 kohm, plates at VDD/20 when the bit is set

* band bit 1
xc1p OUTP b1p sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05  $ two LSBs
xc1n OUTN b1n sky130_fd_pr__cap_mim_m3_1 w=6.05 l=6.05  $ matches xc1p
xs1 b1p BAND1 b1n VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice bit 0, same branch Q
xr1p b1p pb1 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ as bit 0
xr1n b1n pb1 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ as bit 0
xt1 BAND1 pb1 VSS sky130_fd_pr__res_high_po w=0.35 l=474 $ 475 kohm, top of the plate bias divider
xd1 pb1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 25 kohm, plates at VDD/20 when the bit is set

* band bit 2
xc2p OUTP b2p sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55  $ four LSBs
xc2n OUTN b2n sky130_fd_pr__cap_mim_m3_1 w=8.55 l=8.55  $ matches xc2p
xs2 b2p BAND2 b2n VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four times bit 0, same branch Q
xr2p b2p pb2 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ as bit 0
xr2n b2n pb2 VSS sky130_fd_pr__res_high_po w=0.35 l=43  $ as bit 0
xt2 BAND2 pb2 VSS sky130_fd_pr__res_high_po w=0.35 l=474 $ 475 kohm, top of the plate bias divider
xd2 pb2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=24.5 $ 25 kohm, plates at VDD/20 when the bit is set

* Q enhancement
xqp OUTP OUTN qs VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ 0.8 times the 8 nH sizing (-gm/2 at 78% of the loss at ff_cold and 2.5 GHz), as the 10 nH inductor's loss conductance is 0.8 times lower
xqn OUTN OUTP qs VSS sky130_fd_pr__nfet_01v8 w=2.3 l=0.5 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18  $ matches xqp
xqt qs VQ VSS VSS sky130_fd_pr__nfet_01v8 w=42 l=0.5 nf=3 ad=8.12 as=8.12 pd=57.16 ps=57.16  $ 21 units of VQ, 0.24 mA at tt once the higher VDS than the unit diode is counted

* wire loads
cwp OUTP VSS 10f  $ wire load, 100 um of met4 to the core and buffer
cwn OUTN VSS 10f  $ wire load, 100 um of met4 to the core and buffer
.ends upc_rfamp
