Enable of the gyrator: EN rises at 1 us, then a 200 us window

* Seven instances: X open; X open with N pulled to each rail through 100 Ohm
* while EN is low, against the block's own hold switch (design review G1);
* and 10 pF and 1 nF from X to VREF, each precharged to each rail through
* 100 Ohm while EN is low. Each pull falls with EN's edge to exactly zero.
* The window holds ten decay times of the 1 nF load at its slowest corner,
* 11 us by the decay bench, after the 1 nF cases have slewed back (G2). A case returns when
* the pin, X and N end within 10 mV of an instance that was never off, the
* operating point zin checks; unless every case returns, settle reads the
* whole window (R1). settle is read on the reference current, the voltage
* across Rb; idd_on in the last 2 us, after X has returned.

.param vref = 0.6

vref vref 0 {vref}
* The points along EN's edge and after it are breakpoints: they keep the
* steps short while the bias starts, where longer ones stopped with
* 'timestep too small'.
ven en 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.010u {vdd * 0.10} 1.015u {vdd * 0.15} 1.020u {vdd * 0.20} 1.025u {vdd * 0.25} 1.030u {vdd * 0.30} 1.035u {vdd * 0.35} 1.040u {vdd * 0.40} 1.045u {vdd * 0.45} 1.050u {vdd * 0.50} 1.055u {vdd * 0.55} 1.060u {vdd * 0.60} 1.065u {vdd * 0.65} 1.070u {vdd * 0.70} 1.075u {vdd * 0.75} 1.080u {vdd * 0.80} 1.085u {vdd * 0.85} 1.090u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.20u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.30u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.40u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.50u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.60u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.70u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.80u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.90u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2.00u {vdd})
vlow low 0 pwl(0 {vdd} 1u {vdd} 1.005u {vdd * 0.95} 1.010u {vdd * 0.90} 1.015u {vdd * 0.85} 1.020u {vdd * 0.80} 1.025u {vdd * 0.75} 1.030u {vdd * 0.70} 1.035u {vdd * 0.65} 1.040u {vdd * 0.60} 1.045u {vdd * 0.55} 1.050u {vdd * 0.50} 1.055u {vdd * 0.45} 1.060u {vdd * 0.40} 1.065u {vdd * 0.35} 1.070u {vdd * 0.30} 1.075u {vdd * 0.25} 1.080u {vdd * 0.20} 1.085u {vdd * 0.15} 1.090u {vdd * 0.10} 1.095u {vdd * 0.05} 1.1u 0 1.12u 0 1.14u 0 1.16u 0 1.18u 0 1.20u 0 1.22u 0 1.24u 0 1.26u 0 1.28u 0 1.30u 0 1.32u 0 1.34u 0 1.36u 0 1.38u 0 1.40u 0 1.42u 0 1.44u 0 1.46u 0 1.48u 0 1.50u 0 1.52u 0 1.54u 0 1.56u 0 1.58u 0 1.60u 0 1.62u 0 1.64u 0 1.66u 0 1.68u 0 1.70u 0 1.72u 0 1.74u 0 1.76u 0 1.78u 0 1.80u 0 1.82u 0 1.84u 0 1.86u 0 1.88u 0 1.90u 0 1.92u 0 1.94u 0 1.96u 0 1.98u 0 2.00u 0)
vrail vrail 0 {vdd}
von on 0 {vdd}

* reference, on from the start
vdd_ref vdd_ref 0 {vdd}
xref x_ref vref on vdd_ref 0 inductor
vdd_open vdd_open 0 {vdd}
xopen x_open vref en vdd_open 0 inductor
vdd_nhi vdd_nhi 0 {vdd}
xnhi x_nhi vref en vdd_nhi 0 inductor
b_nhi xnhi.n vrail i = 0.01 * v(low) / {vdd} * (v(xnhi.n) - v(vrail))
vdd_nlo vdd_nlo 0 {vdd}
xnlo x_nlo vref en vdd_nlo 0 inductor
b_nlo xnlo.n 0 i = 0.01 * v(low) / {vdd} * v(xnlo.n)
vdd_tankhi vdd_tankhi 0 {vdd}
xtankhi x_tankhi vref en vdd_tankhi 0 inductor
c_tankhi x_tankhi vref 10p
b_tankhi x_tankhi vrail i = 0.01 * v(low) / {vdd} * (v(x_tankhi) - v(vrail))
vdd_tanklo vdd_tanklo 0 {vdd}
xtanklo x_tanklo vref en vdd_tanklo 0 inductor
c_tanklo x_tanklo vref 10p
b_tanklo x_tanklo 0 i = 0.01 * v(low) / {vdd} * v(x_tanklo)
vdd_lfhi vdd_lfhi 0 {vdd}
xlfhi x_lfhi vref en vdd_lfhi 0 inductor
c_lfhi x_lfhi vref 1n
b_lfhi x_lfhi vrail i = 0.01 * v(low) / {vdd} * (v(x_lfhi) - v(vrail))
vdd_lflo vdd_lflo 0 {vdd}
xlflo x_lflo vref en vdd_lflo 0 inductor
c_lflo x_lflo vref 1n
b_lflo x_lflo 0 i = 0.01 * v(low) / {vdd} * v(x_lflo)

* Gear integration and a charge tolerance 100 times below the default:
* with either default, ngspice stopped with 'timestep too small' at the bias
* nodes while the precharged tanks rang.
.option method=gear chgtol=1e-16

.control
tran 20n 201u 0 100n

* operating point from the reference
meas tran ref_x find v(x_ref) at=201u
meas tran ref_xi find v(xref.xi) at=201u
meas tran ref_n find v(xref.n) at=201u

* return of the pin, X and N at the window's end, in mV
meas tran open_x_end find v(x_open) at=201u
meas tran open_xi_end find v(xopen.xi) at=201u
meas tran open_n_end find v(xopen.n) at=201u
let open_xxi = ((abs(open_x_end - ref_x)) + (abs(open_xi_end - ref_xi)) + abs((abs(open_x_end - ref_x)) - (abs(open_xi_end - ref_xi)))) / 2
let open_return_mv = 1e3 * ((open_xxi) + (abs(open_n_end - ref_n)) + abs((open_xxi) - (abs(open_n_end - ref_n)))) / 2
meas tran nhi_x_end find v(x_nhi) at=201u
meas tran nhi_xi_end find v(xnhi.xi) at=201u
meas tran nhi_n_end find v(xnhi.n) at=201u
let nhi_xxi = ((abs(nhi_x_end - ref_x)) + (abs(nhi_xi_end - ref_xi)) + abs((abs(nhi_x_end - ref_x)) - (abs(nhi_xi_end - ref_xi)))) / 2
let nhi_return_mv = 1e3 * ((nhi_xxi) + (abs(nhi_n_end - ref_n)) + abs((nhi_xxi) - (abs(nhi_n_end - ref_n)))) / 2
meas tran nlo_x_end find v(x_nlo) at=201u
meas tran nlo_xi_end find v(xnlo.xi) at=201u
meas tran nlo_n_end find v(xnlo.n) at=201u
let nlo_xxi = ((abs(nlo_x_end - ref_x)) + (abs(nlo_xi_end - ref_xi)) + abs((abs(nlo_x_end - ref_x)) - (abs(nlo_xi_end - ref_xi)))) / 2
let nlo_return_mv = 1e3 * ((nlo_xxi) + (abs(nlo_n_end - ref_n)) + abs((nlo_xxi) - (abs(nlo_n_end - ref_n)))) / 2
meas tran tankhi_x_end find v(x_tankhi) at=201u
meas tran tankhi_xi_end find v(xtankhi.xi) at=201u
meas tran tankhi_n_end find v(xtankhi.n) at=201u
let tankhi_xxi = ((abs(tankhi_x_end - ref_x)) + (abs(tankhi_xi_end - ref_xi)) + abs((abs(tankhi_x_end - ref_x)) - (abs(tankhi_xi_end - ref_xi)))) / 2
let tankhi_return_mv = 1e3 * ((tankhi_xxi) + (abs(tankhi_n_end - ref_n)) + abs((tankhi_xxi) - (abs(tankhi_n_end - ref_n)))) / 2
meas tran tanklo_x_end find v(x_tanklo) at=201u
meas tran tanklo_xi_end find v(xtanklo.xi) at=201u
meas tran tanklo_n_end find v(xtanklo.n) at=201u
let tanklo_xxi = ((abs(tanklo_x_end - ref_x)) + (abs(tanklo_xi_end - ref_xi)) + abs((abs(tanklo_x_end - ref_x)) - (abs(tanklo_xi_end - ref_xi)))) / 2
let tanklo_return_mv = 1e3 * ((tanklo_xxi) + (abs(tanklo_n_end - ref_n)) + abs((tanklo_xxi) - (abs(tanklo_n_end - ref_n)))) / 2
meas tran lfhi_x_end find v(x_lfhi) at=201u
meas tran lfhi_xi_end find v(xlfhi.xi) at=201u
meas tran lfhi_n_end find v(xlfhi.n) at=201u
let lfhi_xxi = ((abs(lfhi_x_end - ref_x)) + (abs(lfhi_xi_end - ref_xi)) + abs((abs(lfhi_x_end - ref_x)) - (abs(lfhi_xi_end - ref_xi)))) / 2
let lfhi_return_mv = 1e3 * ((lfhi_xxi) + (abs(lfhi_n_end - ref_n)) + abs((lfhi_xxi) - (abs(lfhi_n_end - ref_n)))) / 2
meas tran lflo_x_end find v(x_lflo) at=201u
meas tran lflo_xi_end find v(xlflo.xi) at=201u
meas tran lflo_n_end find v(xlflo.n) at=201u
let lflo_xxi = ((abs(lflo_x_end - ref_x)) + (abs(lflo_xi_end - ref_xi)) + abs((abs(lflo_x_end - ref_x)) - (abs(lflo_xi_end - ref_xi)))) / 2
let lflo_return_mv = 1e3 * ((lflo_xxi) + (abs(lflo_n_end - ref_n)) + abs((lflo_xxi) - (abs(lflo_n_end - ref_n)))) / 2

* reference current as the voltage across Rb, settled within 1%
let rb_open = v(xopen.x1.rtop) - v(xopen.nb)
meas tran rb_open_final find rb_open at=201u
let rb_open_off = abs(rb_open - rb_open_final) - 0.01 * rb_open_final
meas tran open_settled when rb_open_off=0 cross=last
meas tran open_idd_on avg i(vdd_open) from=199u to=201u
meas tran open_idd_off find i(vdd_open) at=0.9u
let open_idd_on_ua = -1e6 * open_idd_on
let open_idd_off_ua = -1e6 * open_idd_off
let rb_nhi = v(xnhi.x1.rtop) - v(xnhi.nb)
meas tran rb_nhi_final find rb_nhi at=201u
let rb_nhi_off = abs(rb_nhi - rb_nhi_final) - 0.01 * rb_nhi_final
meas tran nhi_settled when rb_nhi_off=0 cross=last
meas tran nhi_idd_on avg i(vdd_nhi) from=199u to=201u
meas tran nhi_idd_off find i(vdd_nhi) at=0.9u
let nhi_idd_on_ua = -1e6 * nhi_idd_on
let nhi_idd_off_ua = -1e6 * nhi_idd_off
let rb_nlo = v(xnlo.x1.rtop) - v(xnlo.nb)
meas tran rb_nlo_final find rb_nlo at=201u
let rb_nlo_off = abs(rb_nlo - rb_nlo_final) - 0.01 * rb_nlo_final
meas tran nlo_settled when rb_nlo_off=0 cross=last
meas tran nlo_idd_on avg i(vdd_nlo) from=199u to=201u
meas tran nlo_idd_off find i(vdd_nlo) at=0.9u
let nlo_idd_on_ua = -1e6 * nlo_idd_on
let nlo_idd_off_ua = -1e6 * nlo_idd_off
let rb_tankhi = v(xtankhi.x1.rtop) - v(xtankhi.nb)
meas tran rb_tankhi_final find rb_tankhi at=201u
let rb_tankhi_off = abs(rb_tankhi - rb_tankhi_final) - 0.01 * rb_tankhi_final
meas tran tankhi_settled when rb_tankhi_off=0 cross=last
meas tran tankhi_idd_on avg i(vdd_tankhi) from=199u to=201u
meas tran tankhi_idd_off find i(vdd_tankhi) at=0.9u
let tankhi_idd_on_ua = -1e6 * tankhi_idd_on
let tankhi_idd_off_ua = -1e6 * tankhi_idd_off
let rb_tanklo = v(xtanklo.x1.rtop) - v(xtanklo.nb)
meas tran rb_tanklo_final find rb_tanklo at=201u
let rb_tanklo_off = abs(rb_tanklo - rb_tanklo_final) - 0.01 * rb_tanklo_final
meas tran tanklo_settled when rb_tanklo_off=0 cross=last
meas tran tanklo_idd_on avg i(vdd_tanklo) from=199u to=201u
meas tran tanklo_idd_off find i(vdd_tanklo) at=0.9u
let tanklo_idd_on_ua = -1e6 * tanklo_idd_on
let tanklo_idd_off_ua = -1e6 * tanklo_idd_off
let rb_lfhi = v(xlfhi.x1.rtop) - v(xlfhi.nb)
meas tran rb_lfhi_final find rb_lfhi at=201u
let rb_lfhi_off = abs(rb_lfhi - rb_lfhi_final) - 0.01 * rb_lfhi_final
meas tran lfhi_settled when rb_lfhi_off=0 cross=last
meas tran lfhi_idd_on avg i(vdd_lfhi) from=199u to=201u
meas tran lfhi_idd_off find i(vdd_lfhi) at=0.9u
let lfhi_idd_on_ua = -1e6 * lfhi_idd_on
let lfhi_idd_off_ua = -1e6 * lfhi_idd_off
let rb_lflo = v(xlflo.x1.rtop) - v(xlflo.nb)
meas tran rb_lflo_final find rb_lflo at=201u
let rb_lflo_off = abs(rb_lflo - rb_lflo_final) - 0.01 * rb_lflo_final
meas tran lflo_settled when rb_lflo_off=0 cross=last
meas tran lflo_idd_on avg i(vdd_lflo) from=199u to=201u
meas tran lflo_idd_off find i(vdd_lflo) at=0.9u
let lflo_idd_on_ua = -1e6 * lflo_idd_on
let lflo_idd_off_ua = -1e6 * lflo_idd_off

* worst case over the seven
let worst_return_worst_mv_0 = ((open_return_mv) + (nhi_return_mv) + abs((open_return_mv) - (nhi_return_mv))) / 2
let worst_return_worst_mv_1 = ((worst_return_worst_mv_0) + (nlo_return_mv) + abs((worst_return_worst_mv_0) - (nlo_return_mv))) / 2
let worst_return_worst_mv_2 = ((worst_return_worst_mv_1) + (tankhi_return_mv) + abs((worst_return_worst_mv_1) - (tankhi_return_mv))) / 2
let worst_return_worst_mv_3 = ((worst_return_worst_mv_2) + (tanklo_return_mv) + abs((worst_return_worst_mv_2) - (tanklo_return_mv))) / 2
let worst_return_worst_mv_4 = ((worst_return_worst_mv_3) + (lfhi_return_mv) + abs((worst_return_worst_mv_3) - (lfhi_return_mv))) / 2
let worst_return_worst_mv_5 = ((worst_return_worst_mv_4) + (lflo_return_mv) + abs((worst_return_worst_mv_4) - (lflo_return_mv))) / 2
let return_worst_mv = worst_return_worst_mv_5
let worst_settled_last_0 = ((open_settled) + (nhi_settled) + abs((open_settled) - (nhi_settled))) / 2
let worst_settled_last_1 = ((worst_settled_last_0) + (nlo_settled) + abs((worst_settled_last_0) - (nlo_settled))) / 2
let worst_settled_last_2 = ((worst_settled_last_1) + (tankhi_settled) + abs((worst_settled_last_1) - (tankhi_settled))) / 2
let worst_settled_last_3 = ((worst_settled_last_2) + (tanklo_settled) + abs((worst_settled_last_2) - (tanklo_settled))) / 2
let worst_settled_last_4 = ((worst_settled_last_3) + (lfhi_settled) + abs((worst_settled_last_3) - (lfhi_settled))) / 2
let worst_settled_last_5 = ((worst_settled_last_4) + (lflo_settled) + abs((worst_settled_last_4) - (lflo_settled))) / 2
let settled_last = worst_settled_last_5
let worst_idd_on_ua_0 = ((open_idd_on_ua) + (nhi_idd_on_ua) + abs((open_idd_on_ua) - (nhi_idd_on_ua))) / 2
let worst_idd_on_ua_1 = ((worst_idd_on_ua_0) + (nlo_idd_on_ua) + abs((worst_idd_on_ua_0) - (nlo_idd_on_ua))) / 2
let worst_idd_on_ua_2 = ((worst_idd_on_ua_1) + (tankhi_idd_on_ua) + abs((worst_idd_on_ua_1) - (tankhi_idd_on_ua))) / 2
let worst_idd_on_ua_3 = ((worst_idd_on_ua_2) + (tanklo_idd_on_ua) + abs((worst_idd_on_ua_2) - (tanklo_idd_on_ua))) / 2
let worst_idd_on_ua_4 = ((worst_idd_on_ua_3) + (lfhi_idd_on_ua) + abs((worst_idd_on_ua_3) - (lfhi_idd_on_ua))) / 2
let worst_idd_on_ua_5 = ((worst_idd_on_ua_4) + (lflo_idd_on_ua) + abs((worst_idd_on_ua_4) - (lflo_idd_on_ua))) / 2
let idd_on_ua = worst_idd_on_ua_5
let worst_idd_off_ua_0 = ((open_idd_off_ua) + (nhi_idd_off_ua) + abs((open_idd_off_ua) - (nhi_idd_off_ua))) / 2
let worst_idd_off_ua_1 = ((worst_idd_off_ua_0) + (nlo_idd_off_ua) + abs((worst_idd_off_ua_0) - (nlo_idd_off_ua))) / 2
let worst_idd_off_ua_2 = ((worst_idd_off_ua_1) + (tankhi_idd_off_ua) + abs((worst_idd_off_ua_1) - (tankhi_idd_off_ua))) / 2
let worst_idd_off_ua_3 = ((worst_idd_off_ua_2) + (tanklo_idd_off_ua) + abs((worst_idd_off_ua_2) - (tanklo_idd_off_ua))) / 2
let worst_idd_off_ua_4 = ((worst_idd_off_ua_3) + (lfhi_idd_off_ua) + abs((worst_idd_off_ua_3) - (lfhi_idd_off_ua))) / 2
let worst_idd_off_ua_5 = ((worst_idd_off_ua_4) + (lflo_idd_off_ua) + abs((worst_idd_off_ua_4) - (lflo_idd_off_ua))) / 2
let idd_off_ua = worst_idd_off_ua_5
let settle_worst_us = 1e6 * (settled_last - 1u)
let settle_us = settle_worst_us
if return_worst_mv > 10
  let settle_us = 200
end
print open_return_mv nhi_return_mv nlo_return_mv tankhi_return_mv tanklo_return_mv lfhi_return_mv lflo_return_mv
print return_worst_mv settle_worst_us settle_us idd_on_ua idd_off_ua
.endc
.end
