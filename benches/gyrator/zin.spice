Zin of the gyrator, with its conveyors, passives and node N measured apart

* Zin is v(x) under a 1 A AC current into X, from 100 kHz to 5 MHz, and
* Re(Yin) is followed up to 500 MHz (design review G7). alpha and beta of
* conveyor A (copy pulled from N) and B (copy pushed into X) come from
* separate conveyor instances with Z held at the block's own N and X
* voltages; Cn and Gn from a node driven like N, into A's Z and B's Y; G, GL
* and the pin resistor from the resistor cell, C from the capacitor cell.
* benches/gyrator_model.py hands them to analysis/model.tcl.

.param vref = 0.6

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vref}

* block
xdut x vref en vdd 0 inductor
iin 0 x dc 0 ac 1

* conveyor A: Y driven, X into 20 kOhm, Z held at N
xa ya xa za vref en vdd 0 conveyor_minus
vya ya 0 dc {vref} ac 1
XRaa xa xma 0 rppd w=1u l=38.65u b=0
XRab xma xra 0 rppd w=1u l=38.65u b=0
vra xra vref 0
vza za 0 {vref}

* conveyor B: Y driven, X into 20 kOhm, Z held at X
xb yb xb zb vref en vdd 0 conveyor_plus
vyb yb 0 dc {vref} ac 1
XRba xb xmb 0 rppd w=1u l=38.65u b=0
XRbb xmb xrb 0 rppd w=1u l=38.65u b=0
vrb xrb vref 0
vzb zb 0 {vref}

* node N alone: A's Z and B's Y on one driven node, the other ports at rest
xna vref xna nn vref en vdd 0 conveyor_minus
XRna xna xmn 0 rppd w=1u l=38.65u b=0
XRnb xmn vref 0 rppd w=1u l=38.65u b=0
xnb nn xnb znb vref en vdd 0 conveyor_plus
XRnc xnb xmm 0 rppd w=1u l=38.65u b=0
XRnd xmm vref 0 rppd w=1u l=38.65u b=0
vznb znb 0 {vref}
vn nn 0 dc {vref} ac 1

* passives: R1, RL and the pin resistor with 0.1 V across, C driven
xres r1p r1n v0 v0 rlp rln pinp pinn 0 resistors
vr1p r1p 0 {vref + 0.05}
vr1n r1n 0 {vref - 0.05}
vrlp rlp 0 {vref + 0.05}
vrln rln 0 {vref - 0.05}
vpinp pinp 0 {vref + 0.05}
vpinn pinn 0 {vref - 0.05}
vv0 v0 0 {vref}
xcap ct vref 0 capacitor
vct ct 0 dc {vref} ac 1

.control
op
let n_op = v(xdut.n)
let x_op = v(xdut.xi)
let g_us = -i(vr1p) / 0.1 * 1e6
let gl_us = -i(vrlp) / 0.1 * 1e6
let rs_ohm = 0.1 / -i(vpinp)
print n_op x_op g_us gl_us rs_ohm
alter vza dc = $&n_op
alter vzb dc = $&x_op
alter vn dc = $&n_op

ac dec 40 10k 500Meg
let zin = v(x)
let omega = 2 * pi * frequency
let phase = 180 / pi * cph(zin)
let lp = imag(zin) / omega
let rp = 1 / real(1 / zin)
let qlf = imag(zin) / real(zin)
meas ac lp_h find lp at=1Meg
meas ac rp_ohm find rp at=1Meg
meas ac ql find qlf at=1Meg
meas ac phase_min_deg min phase from=100k to=5Meg
meas ac phase_max_deg max phase from=100k to=5Meg
let lp_uh = lp_h * 1e6
let rp_kohm = rp_ohm / 1e3
let lp_over_nominal = lp_h / 0.8e-3
print lp_uh rp_kohm lp_over_nominal

* smallest Re(Yin) above the band (design review G7)
let re_yin = real(1 / zin) * 1e6
meas ac re_yin_min_us min re_yin from=5Meg to=500Meg
meas ac re_yin_negative_hz when re_yin=0 cross=1 from=5Meg to=500Meg

* conveyors, with their designed signs
let alpha_a_ac = -i(vza) / i(vra)
let alpha_b_ac = i(vzb) / i(vrb)
let beta_a_ac = v(xa) / v(ya)
let beta_b_ac = v(xb) / v(yb)
let alpha_a_re = real(alpha_a_ac)
let alpha_b_re = real(alpha_b_ac)
let beta_a_re = real(beta_a_ac)
let beta_b_re = real(beta_b_ac)
meas ac alpha_a find alpha_a_re at=10k
meas ac alpha_b find alpha_b_re at=10k
meas ac beta_a find beta_a_re at=10k
meas ac beta_b find beta_b_re at=10k

* node N and the capacitor
let yn = -i(vn)
let gn_ac = real(yn) * 1e6
let cn_ac = imag(yn) / omega * 1e15
meas ac gn_us find gn_ac at=10k
meas ac cn_ff find cn_ac at=1Meg
let c_ac = imag(-i(vct)) / omega * 1e12
meas ac c_pf find c_ac at=1Meg
.endc
.end
