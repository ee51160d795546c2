Ringdown of the gyrator: a 1 uA, 10 ns kick into X

* Three instances: X open, 10 pF and 1 nF from X to VREF. The departures
* are those of the pin, of X (the inner node, Y of A and Z of B) and of N
* (Z of A and Y of B). Each starts from the equilibrium: a bench
* conductance of 1 mS holds N, at the voltage two secant steps find to
* carry no current, and falls to exactly zero as the kick enters X at 1 us.
* A block that latched would otherwise start, and stay, in its latch, where
* no departure shows (design review finding 2).

.param vref = 0.6

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vref}


vhold hold 0 pwl(0 1 1u 1 1.001u 0)

xopen xo vref en vdd 0 inductor
vnopen nho 0 {vref}
bnopen nho xopen.n i = 1e-3 * v(hold) * (v(nho) - v(xopen.n))
iopen 0 xo pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

xtank xt vref en vdd 0 inductor
vntank nht 0 {vref}
bntank nht xtank.n i = 1e-3 * v(hold) * (v(nht) - v(xtank.n))
ctank xt vref 10p
itank 0 xt pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

xlf xl vref en vdd 0 inductor
vnlf nhl 0 {vref}
bnlf nhl xlf.n i = 1e-3 * v(hold) * (v(nhl) - v(xlf.n))
clf xl vref 1n
ilf 0 xl pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

* Gear integration and tighter tolerances: with the defaults, the latching
* transients stopped with 'timestep too small' at up to five corners.
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-13

.control
* hold voltage with no current: two secant steps from VREF and VREF + 1 mV
op
alter vnopen dc = 0.601
op
let trim = 0.6 + 0.001 * op1.vnopen#branch / (op1.vnopen#branch - op2.vnopen#branch)
alter vnopen dc = $&trim
op
let trim2 = op2.trim - op3.vnopen#branch * (op2.trim - 0.601) / (op3.vnopen#branch - op2.vnopen#branch)
alter vnopen dc = $&trim2
alter vntank dc = $&trim2
alter vnlf dc = $&trim2

tran 2n 201u 0 20n

* operating point, just before the kick
meas tran xo0 find v(xo) at=0.9u
meas tran yo0 find v(xopen.xi) at=0.9u
meas tran zo0 find v(xopen.n) at=0.9u
meas tran xt0 find v(xt) at=0.9u
meas tran yt0 find v(xtank.xi) at=0.9u
meas tran zt0 find v(xtank.n) at=0.9u
meas tran xl0 find v(xl) at=0.9u
meas tran yl0 find v(xlf.xi) at=0.9u
meas tran zl0 find v(xlf.n) at=0.9u

* largest departure of X, Y or Z, as (a + b + |a - b|)/2 taken twice
let dxo = abs(v(xo) - xo0)
let dyo = abs(v(xopen.xi) - yo0)
let dzo = abs(v(xopen.n) - zo0)
let dxyo = (dxo + dyo + abs(dxo - dyo)) / 2
let dopen = (dxyo + dzo + abs(dxyo - dzo)) / 2
let dxt = abs(v(xt) - xt0)
let dyt = abs(v(xtank.xi) - yt0)
let dzt = abs(v(xtank.n) - zt0)
let dxyt = (dxt + dyt + abs(dxt - dyt)) / 2
let dtank = (dxyt + dzt + abs(dxyt - dzt)) / 2
let dxl = abs(v(xl) - xl0)
let dyl = abs(v(xlf.xi) - yl0)
let dzl = abs(v(xlf.n) - zl0)
let dxyl = (dxl + dyl + abs(dxl - dyl)) / 2
let dlf = (dxyl + dzl + abs(dxyl - dzl)) / 2

* residuals in the last 2 us of the 20 us after the kick
meas tran open_residual max dopen from=19u to=21u
meas tran tank_residual max dtank from=19u to=21u
let open_residual_mv = open_residual * 1e3
let tank_residual_mv = tank_residual * 1e3

* 1 nF: last over first amplitude of X within 200 us
meas tran lf_first max dxl from=1u to=11u
meas tran lf_last max dxl from=191u to=201u
let lf_growth = lf_last / lf_first

* final shift of any node in any case
meas tran open_final find dopen at=201u
meas tran tank_final find dtank at=201u
meas tran lf_final find dlf at=201u
let shift_ot = (open_final + tank_final + abs(open_final - tank_final)) / 2
let op_shift_mv = 1e3 * (shift_ot + lf_final + abs(shift_ot - lf_final)) / 2
print open_residual_mv tank_residual_mv lf_growth op_shift_mv
.endc
.end
