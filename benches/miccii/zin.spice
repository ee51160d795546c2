Zin of the specified block, with its conveyor, G and C measured apart

* Zin is v(x) under a 1 A AC current into X, from 100 kHz to 5 MHz. alpha,
* beta and Gz come from separate conveyor_miccii instances with Z held at the
* block's own Z voltage (copied in after the operating point), G from R1 of
* a separate miccii_resistors instance and C from a separate capacitor
* instance. benches/zin_model.py hands them to analysis/model.tcl.

.param vref = 0.6

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vref}

* block. With X open the copy's DC loop gain is 2.2, so Z sees about -60 uS
* and the solver lands on a latched twin of the operating point with Z near
* a rail. A 1 GH inductor holds Z at VREF for the operating point only, so
* the AC figures are linearised about the equilibrium; at 10 kHz it is
* 63 GOhm beside Z.
xdut x vref en vdd 0 miccii_inductor
iin 0 x dc 0 ac 1
lhold zhold xdut.z 1G
vhold zhold 0 {vref}

* alpha: X driven by a current, Y at VREF, Z held
xalpha vref xa za vref en vdd 0 conveyor_miccii
ia 0 xa dc 0 ac 1
vza za 0 {vref}

* beta: Y driven, X unloaded, Z held
xbeta yb xb zb vref en vdd 0 conveyor_miccii
vyb yb 0 dc {vref} ac 1
vzb zb 0 {vref}

* Gz: X unloaded, Z driven
xgz vref xg zg vref en vdd 0 conveyor_miccii
vzg zg 0 dc {vref} ac 1

* G: R1 of the resistor cell, 0.1 V across it
xres ra rb vref vref vref vref 0 miccii_resistors
vra ra 0 {vref + 0.05}
vrb rb 0 {vref - 0.05}

* C: the capacitor cell driven at its top plate, read as the current out
* of its bottom plate, so that a plate's capacitance to the substrate,
* which lands on Z or Y in the block and not between them, stays out of C
xcap ct cb 0 capacitor
vct ct 0 dc {vref} ac 1
vcb cb vref 0

.control
op
let z_op = v(xdut.z)
let g_us = -i(vra) / 0.1 * 1e6
print z_op g_us
alter vza dc = $&z_op
alter vzb dc = $&z_op
alter vzg dc = $&z_op

ac dec 40 10k 5Meg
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

* alpha = Iz/(-2 Ix) with currents into the terminals, Iz = -i(vza)
let alpha_ac = i(vza) / 2
let alpha_re = real(alpha_ac)
meas ac alpha find alpha_re at=10k
let beta_ac = -v(xb) / v(yb)
let beta_re = real(beta_ac)
meas ac beta find beta_re at=10k
let gz_ac = real(-i(vzg)) * 1e6
meas ac gz_us find gz_ac at=10k
let c_ac = imag(i(vcb)) / omega * 1e12
meas ac c_pf find c_ac at=1Meg
.endc
.end
