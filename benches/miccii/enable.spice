Enable of the specified block: EN rises at 1 us, then a 400 us window

* Five instances: X open, and 10 pF and 1 nF from X to VREF, each
* precharged to each rail through 100 Ohm while EN is low. The precharge
* conductance falls with EN's edge to exactly zero, as a smooth switch. The
* window is ten decay times of the 1 nF load (design review G2). A case
* returns when X, Y and Z end within 10 mV of VREF, the operating point
* that zin checks; unless every case returns, settle reads the whole
* window, so a block that wakes into a second state fails it (R1).
* settle is read on the reference current, the voltage across Rb; idd_on
* in the last 2 us, after X has returned.

.param vref = 0.6

vref vref 0 {vref}
* The flat points after EN's edge are breakpoints: they keep the steps short
* while the bias starts, where longer ones stopped with 'timestep too small'.
ven en 0 pwl(0 0 1u 0 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.20u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.30u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.40u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.50u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.60u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.70u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.80u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.90u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2.00u {vdd})
vlow low 0 pwl(0 {vdd} 1u {vdd} 1.1u 0 1.12u 0 1.14u 0 1.16u 0 1.18u 0 1.20u 0 1.22u 0 1.24u 0 1.26u 0 1.28u 0 1.30u 0 1.32u 0 1.34u 0 1.36u 0 1.38u 0 1.40u 0 1.42u 0 1.44u 0 1.46u 0 1.48u 0 1.50u 0 1.52u 0 1.54u 0 1.56u 0 1.58u 0 1.60u 0 1.62u 0 1.64u 0 1.66u 0 1.68u 0 1.70u 0 1.72u 0 1.74u 0 1.76u 0 1.78u 0 1.80u 0 1.82u 0 1.84u 0 1.86u 0 1.88u 0 1.90u 0 1.92u 0 1.94u 0 1.96u 0 1.98u 0 2.00u 0)
vrail vrail 0 {vdd}
vdd_open vdd_open 0 {vdd}
xopen x_open vref en vdd_open 0 miccii_inductor
vdd_tankhi vdd_tankhi 0 {vdd}
xtankhi x_tankhi vref en vdd_tankhi 0 miccii_inductor
c_tankhi x_tankhi vref 10p
b_tankhi x_tankhi vrail i = 0.01 * v(low) / {vdd} * (v(x_tankhi) - v(vrail))
vdd_tanklo vdd_tanklo 0 {vdd}
xtanklo x_tanklo vref en vdd_tanklo 0 miccii_inductor
c_tanklo x_tanklo vref 10p
b_tanklo x_tanklo 0 i = 0.01 * v(low) / {vdd} * (v(x_tanklo) - v(0))
vdd_lfhi vdd_lfhi 0 {vdd}
xlfhi x_lfhi vref en vdd_lfhi 0 miccii_inductor
c_lfhi x_lfhi vref 1n
b_lfhi x_lfhi vrail i = 0.01 * v(low) / {vdd} * (v(x_lfhi) - v(vrail))
vdd_lflo vdd_lflo 0 {vdd}
xlflo x_lflo vref en vdd_lflo 0 miccii_inductor
c_lflo x_lflo vref 1n
b_lflo x_lflo 0 i = 0.01 * v(low) / {vdd} * (v(x_lflo) - v(0))
* Gear integration and a charge tolerance 100 times below the default:
* with either default, the latching transients stopped with 'timestep too
* small' at the bias nodes.
.option method=gear chgtol=1e-16

.control
tran 20n 401u 0 40n

* return of X, Y and Z at the window's end, in mV
meas tran open_x_end find v(x_open) at=401u
meas tran open_y_end find v(xopen.y) at=401u
meas tran open_z_end find v(xopen.z) at=401u
let open_xy = ((abs(open_x_end - 0.6)) + (abs(open_y_end - 0.6)) + abs((abs(open_x_end - 0.6)) - (abs(open_y_end - 0.6)))) / 2
let open_return_mv = 1e3 * ((open_xy) + (abs(open_z_end - 0.6)) + abs((open_xy) - (abs(open_z_end - 0.6)))) / 2
meas tran tankhi_x_end find v(x_tankhi) at=401u
meas tran tankhi_y_end find v(xtankhi.y) at=401u
meas tran tankhi_z_end find v(xtankhi.z) at=401u
let tankhi_xy = ((abs(tankhi_x_end - 0.6)) + (abs(tankhi_y_end - 0.6)) + abs((abs(tankhi_x_end - 0.6)) - (abs(tankhi_y_end - 0.6)))) / 2
let tankhi_return_mv = 1e3 * ((tankhi_xy) + (abs(tankhi_z_end - 0.6)) + abs((tankhi_xy) - (abs(tankhi_z_end - 0.6)))) / 2
meas tran tanklo_x_end find v(x_tanklo) at=401u
meas tran tanklo_y_end find v(xtanklo.y) at=401u
meas tran tanklo_z_end find v(xtanklo.z) at=401u
let tanklo_xy = ((abs(tanklo_x_end - 0.6)) + (abs(tanklo_y_end - 0.6)) + abs((abs(tanklo_x_end - 0.6)) - (abs(tanklo_y_end - 0.6)))) / 2
let tanklo_return_mv = 1e3 * ((tanklo_xy) + (abs(tanklo_z_end - 0.6)) + abs((tanklo_xy) - (abs(tanklo_z_end - 0.6)))) / 2
meas tran lfhi_x_end find v(x_lfhi) at=401u
meas tran lfhi_y_end find v(xlfhi.y) at=401u
meas tran lfhi_z_end find v(xlfhi.z) at=401u
let lfhi_xy = ((abs(lfhi_x_end - 0.6)) + (abs(lfhi_y_end - 0.6)) + abs((abs(lfhi_x_end - 0.6)) - (abs(lfhi_y_end - 0.6)))) / 2
let lfhi_return_mv = 1e3 * ((lfhi_xy) + (abs(lfhi_z_end - 0.6)) + abs((lfhi_xy) - (abs(lfhi_z_end - 0.6)))) / 2
meas tran lflo_x_end find v(x_lflo) at=401u
meas tran lflo_y_end find v(xlflo.y) at=401u
meas tran lflo_z_end find v(xlflo.z) at=401u
let lflo_xy = ((abs(lflo_x_end - 0.6)) + (abs(lflo_y_end - 0.6)) + abs((abs(lflo_x_end - 0.6)) - (abs(lflo_y_end - 0.6)))) / 2
let lflo_return_mv = 1e3 * ((lflo_xy) + (abs(lflo_z_end - 0.6)) + abs((lflo_xy) - (abs(lflo_z_end - 0.6)))) / 2

* reference current as the voltage across Rb, settled within 1%
let rb_open = v(xopen.x1.x1.rtop) - v(xopen.x1.nb)
meas tran rb_open_final find rb_open at=401u
let rb_open_off = abs(rb_open - rb_open_final) - 0.01 * rb_open_final
meas tran open_settled when rb_open_off=0 cross=last
meas tran open_idd_on avg i(vdd_open) from=399u to=401u
meas tran open_idd_off find i(vdd_open) at=0.9u
let open_idd_on_ua = -1e6 * open_idd_on
let open_idd_off_ua = -1e6 * open_idd_off
let rb_tankhi = v(xtankhi.x1.x1.rtop) - v(xtankhi.x1.nb)
meas tran rb_tankhi_final find rb_tankhi at=401u
let rb_tankhi_off = abs(rb_tankhi - rb_tankhi_final) - 0.01 * rb_tankhi_final
meas tran tankhi_settled when rb_tankhi_off=0 cross=last
meas tran tankhi_idd_on avg i(vdd_tankhi) from=399u to=401u
meas tran tankhi_idd_off find i(vdd_tankhi) at=0.9u
let tankhi_idd_on_ua = -1e6 * tankhi_idd_on
let tankhi_idd_off_ua = -1e6 * tankhi_idd_off
let rb_tanklo = v(xtanklo.x1.x1.rtop) - v(xtanklo.x1.nb)
meas tran rb_tanklo_final find rb_tanklo at=401u
let rb_tanklo_off = abs(rb_tanklo - rb_tanklo_final) - 0.01 * rb_tanklo_final
meas tran tanklo_settled when rb_tanklo_off=0 cross=last
meas tran tanklo_idd_on avg i(vdd_tanklo) from=399u to=401u
meas tran tanklo_idd_off find i(vdd_tanklo) at=0.9u
let tanklo_idd_on_ua = -1e6 * tanklo_idd_on
let tanklo_idd_off_ua = -1e6 * tanklo_idd_off
let rb_lfhi = v(xlfhi.x1.x1.rtop) - v(xlfhi.x1.nb)
meas tran rb_lfhi_final find rb_lfhi at=401u
let rb_lfhi_off = abs(rb_lfhi - rb_lfhi_final) - 0.01 * rb_lfhi_final
meas tran lfhi_settled when rb_lfhi_off=0 cross=last
meas tran lfhi_idd_on avg i(vdd_lfhi) from=399u to=401u
meas tran lfhi_idd_off find i(vdd_lfhi) at=0.9u
let lfhi_idd_on_ua = -1e6 * lfhi_idd_on
let lfhi_idd_off_ua = -1e6 * lfhi_idd_off
let rb_lflo = v(xlflo.x1.x1.rtop) - v(xlflo.x1.nb)
meas tran rb_lflo_final find rb_lflo at=401u
let rb_lflo_off = abs(rb_lflo - rb_lflo_final) - 0.01 * rb_lflo_final
meas tran lflo_settled when rb_lflo_off=0 cross=last
meas tran lflo_idd_on avg i(vdd_lflo) from=399u to=401u
meas tran lflo_idd_off find i(vdd_lflo) at=0.9u
let lflo_idd_on_ua = -1e6 * lflo_idd_on
let lflo_idd_off_ua = -1e6 * lflo_idd_off

* worst case over the five
let worst_return_worst_mv_0 = ((open_return_mv) + (tankhi_return_mv) + abs((open_return_mv) - (tankhi_return_mv))) / 2
let worst_return_worst_mv_1 = ((worst_return_worst_mv_0) + (tanklo_return_mv) + abs((worst_return_worst_mv_0) - (tanklo_return_mv))) / 2
let worst_return_worst_mv_2 = ((worst_return_worst_mv_1) + (lfhi_return_mv) + abs((worst_return_worst_mv_1) - (lfhi_return_mv))) / 2
let worst_return_worst_mv_3 = ((worst_return_worst_mv_2) + (lflo_return_mv) + abs((worst_return_worst_mv_2) - (lflo_return_mv))) / 2
let return_worst_mv = worst_return_worst_mv_3
let worst_settled_last_0 = ((open_settled) + (tankhi_settled) + abs((open_settled) - (tankhi_settled))) / 2
let worst_settled_last_1 = ((worst_settled_last_0) + (tanklo_settled) + abs((worst_settled_last_0) - (tanklo_settled))) / 2
let worst_settled_last_2 = ((worst_settled_last_1) + (lfhi_settled) + abs((worst_settled_last_1) - (lfhi_settled))) / 2
let worst_settled_last_3 = ((worst_settled_last_2) + (lflo_settled) + abs((worst_settled_last_2) - (lflo_settled))) / 2
let settled_last = worst_settled_last_3
let worst_idd_on_ua_0 = ((open_idd_on_ua) + (tankhi_idd_on_ua) + abs((open_idd_on_ua) - (tankhi_idd_on_ua))) / 2
let worst_idd_on_ua_1 = ((worst_idd_on_ua_0) + (tanklo_idd_on_ua) + abs((worst_idd_on_ua_0) - (tanklo_idd_on_ua))) / 2
let worst_idd_on_ua_2 = ((worst_idd_on_ua_1) + (lfhi_idd_on_ua) + abs((worst_idd_on_ua_1) - (lfhi_idd_on_ua))) / 2
let worst_idd_on_ua_3 = ((worst_idd_on_ua_2) + (lflo_idd_on_ua) + abs((worst_idd_on_ua_2) - (lflo_idd_on_ua))) / 2
let idd_on_ua = worst_idd_on_ua_3
let worst_idd_off_ua_0 = ((open_idd_off_ua) + (tankhi_idd_off_ua) + abs((open_idd_off_ua) - (tankhi_idd_off_ua))) / 2
let worst_idd_off_ua_1 = ((worst_idd_off_ua_0) + (tanklo_idd_off_ua) + abs((worst_idd_off_ua_0) - (tanklo_idd_off_ua))) / 2
let worst_idd_off_ua_2 = ((worst_idd_off_ua_1) + (lfhi_idd_off_ua) + abs((worst_idd_off_ua_1) - (lfhi_idd_off_ua))) / 2
let worst_idd_off_ua_3 = ((worst_idd_off_ua_2) + (lflo_idd_off_ua) + abs((worst_idd_off_ua_2) - (lflo_idd_off_ua))) / 2
let idd_off_ua = worst_idd_off_ua_3
let settle_worst_us = 1e6 * (settled_last - 1u)
let settle_us = settle_worst_us
if return_worst_mv > 10
  let settle_us = 400
end
print open_return_mv tankhi_return_mv tanklo_return_mv lfhi_return_mv lflo_return_mv
print return_worst_mv settle_worst_us settle_us idd_on_ua idd_off_ua
.endc
.end
