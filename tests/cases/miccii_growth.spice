Growth of the specified block after its release, X open, at tt
* The test fills in the netlist. Z is held through a 1 kOhm switch until
* 1 us and released as 1 nA for 10 ns enters X. The growth rate comes from
* the times the departures of Z and X from their held values cross 0.1 mV
* and 3 mV, well inside the linear range.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27

vdd vdd 0 1.2
ven en 0 1.2
vref vref 0 0.6

xdut x vref en vdd 0 miccii_inductor

* hold of Z, released at 1 us
.model release sw vt=0.5 vh=0.1 ron=1k roff=1e15
vrelease release 0 pwl(0 1 1u 1 1.001u 0)
shold held xdut.z release 0 release
vheld held 0 0.6

* kick
ikick 0 x pwl(0 0 1u 0 1.001u 1n 1.011u 1n 1.012u 0)

.control
* Z's own equilibrium sits about 2 mV above VREF. Held at VREF the switch
* carries 0.12 uA, and the release steps that current into Z, a kick far
* larger than the 10 fC at X. One secant step from VREF and VREF + 1 mV
* moves the hold to where it carries no current.
op
alter vheld dc = 0.601
op
let trim = 0.6 + 0.001 * op1.vheld#branch / (op1.vheld#branch - op2.vheld#branch)
alter vheld dc = $&trim

tran 0.1n 1.15u 0 0.1n

* held values, just before the release
meas tran z_held find v(xdut.z) at=0.9u
meas tran x_held find v(x) at=0.9u
meas tran hold_current find i(vheld) at=0.9u

* crossings after the kick
let z_departure = abs(v(xdut.z) - z_held)
let x_departure = abs(v(x) - x_held)
meas tran z_low when z_departure=1e-4 rise=1 from=1.012u
meas tran z_high when z_departure=3e-3 rise=1 from=1.012u
meas tran x_low when x_departure=1e-4 rise=1 from=1.012u
meas tran x_high when x_departure=3e-3 rise=1 from=1.012u

let z_growth_per_us = ln(3e-3 / 1e-4) / (z_high - z_low) * 1e-6
let x_growth_per_us = ln(3e-3 / 1e-4) / (x_high - x_low) * 1e-6
let hold_current_na = hold_current * 1e9
let held_offset_mv = (z_held - 0.6) * 1e3
print z_growth_per_us x_growth_per_us hold_current_na held_offset_mv
.endc
.end
