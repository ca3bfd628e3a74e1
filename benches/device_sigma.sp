Gate-referred mismatch of each device kind of the offset budget, alone at its design current

* Each transistor is diode-connected at its design current (block notes and the current
* budget at tt; the baseband type-A current is the sinks' less the baseband sources', over
* eight), so its VGS moves by its threshold
* mismatch and by its current factor's share at that overdrive, as the device does in place.
* Each resistor takes a fixed current, and its voltage moves by its own mismatch.
vsupply vdd 0 {vdd}

* type-B, 0.45 mA
ib_b vdd g_b dc 450u
xb g_b g_b 0 0 sky130_fd_pr__nfet_01v8 w=23 l=0.4 nf=4

* baseband-side type-A, 0.33 mA
ib_ab vdd g_ab dc 330u
xab g_ab g_ab 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.35 nf=8

* LO-side type-A, 0.18 mA
ib_al vdd g_al dc 180u
xal g_al g_al 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=8

* LO pair device, 0.18 mA
ib_m vdd g_m dc 180u
xm g_m g_m 0 0 sky130_fd_pr__nfet_01v8_lvt w=18 l=0.15 nf=2

* LO pair tail, 0.36 mA
ib_t vdd g_t dc 360u
xt g_t g_t 0 0 sky130_fd_pr__nfet_01v8 w=72 l=0.5 nf=36

* baseband sink, 0.78 mA
ib_s vdd g_s dc 780u
xs g_s g_s 0 0 sky130_fd_pr__nfet_01v8 w=320 l=2.5 nf=16

* R_X leg and R_in, 100 uA each
ir_x 0 n_rx dc 100u
xrx n_rx 0 0 sky130_fd_pr__res_high_po_5p73 w=5.73 l=73.58
ir_in 0 n_rin dc 100u
xrin n_rin 0 0 sky130_fd_pr__res_high_po w=8 l=13.5

.control
set num_threads=1
op
let vgs_b_mv = 1000 * v(g_b)
let vgs_ab_mv = 1000 * v(g_ab)
let vgs_al_mv = 1000 * v(g_al)
let vgs_m_mv = 1000 * v(g_m)
let vgs_t_mv = 1000 * v(g_t)
let vgs_s_mv = 1000 * v(g_s)
let r_x_ohm = v(n_rx) / 100u
let r_in_ohm = v(n_rin) / 100u
echo "vgs_b_mv = $&vgs_b_mv"
echo "vgs_ab_mv = $&vgs_ab_mv"
echo "vgs_al_mv = $&vgs_al_mv"
echo "vgs_m_mv = $&vgs_m_mv"
echo "vgs_t_mv = $&vgs_t_mv"
echo "vgs_s_mv = $&vgs_s_mv"
echo "r_x_ohm = $&r_x_ohm"
echo "r_in_ohm = $&r_in_ohm"
.endc

.end
