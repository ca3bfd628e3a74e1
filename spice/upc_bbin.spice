* upc_bbin: baseband input resistors and DC sinks

.subckt upc_bbin BBIP BBIN BBQP BBQN BIP BIN BQP BQN VSNK VSS

* Input resistors
xrip BBIP BIP VSS sky130_fd_pr__res_high_po w=8 l=13.5 $ R_in 600 ohm sets h3 near 1.3, 108 um2 for matching
xrin BBIN BIN VSS sky130_fd_pr__res_high_po w=8 l=13.5 $ matched to xrip
xrqp BBQP BQP VSS sky130_fd_pr__res_high_po w=8 l=13.5 $ matched to xrip
xrqn BBQN BQN VSS sky130_fd_pr__res_high_po w=8 l=13.5 $ matched to xrip

* DC sinks
* Each sink takes the current of two type-A devices plus the R_in current, about 1.2 mA at tt.
xsip BIP VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=2.5 nf=16 ad=46.4 as=52.2 pd=4.64 ps=45.2 $ 800 um2 and Vov near 0.25 V for 0.2% current matching
xsin BIN VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=2.5 nf=16 ad=46.4 as=52.2 pd=4.64 ps=45.2 $ matched to xsip
xsqp BQP VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=2.5 nf=16 ad=46.4 as=52.2 pd=4.64 ps=45.2 $ matched to xsip
xsqn BQN VSNK VSS VSS sky130_fd_pr__nfet_01v8 w=320 l=2.5 nf=16 ad=46.4 as=52.2 pd=4.64 ps=45.2 $ matched to xsip

* Wire loads
* pads to the input resistors, about 100 um of met2 each
cwbbip BBIP VSS 10f
cwbbin BBIN VSS 10f
cwbbqp BBQP VSS 10f
cwbbqn BBQN VSS 10f
* VSNK runs across the four sink gates, about 200 um of met2
cwvsnk VSNK VSS 20f

.ends upc_bbin
