Decay of the gyrator's slowest mode, 1 nF from X to VREF

* A study bench that no row reads. As in the ringdown bench, a 1 mS bench
* conductance holds N at the voltage where it carries no current and falls
* to zero as the kick enters X at 1 us. The kick is 10 uA for 100 ns, 1 mV
* on the 1 nF, so that the ring stays far above the solver's tolerances.
* The decay rate comes from the ring's half peak-to-peak in two windows of
* 6 us, longer than its 5.6 us period, 30 us apart.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 0.6

xdut x vref en vdd 0 inductor
cload x vref 1n

* hold of N, released at 1 us
vhold hold 0 pwl(0 1 1u 1 1.001u 0)
vheld held 0 0.6
bhold held xdut.n i = 1e-3 * v(hold) * (v(held) - v(xdut.n))

* kick
ikick 0 x pwl(0 0 1u 0 1.001u 10u 1.101u 10u 1.102u 0)

.option method=gear abstol=1e-10 vntol=1e-6 chgtol=1e-14

.control
* hold voltage with no current, two secant steps
op
alter vheld dc = 0.601
op
let trim = 0.6 + 0.001 * op1.vheld#branch / (op1.vheld#branch - op2.vheld#branch)
alter vheld dc = $&trim
op
let trim2 = op2.trim - op3.vheld#branch * (op2.trim - 0.601) / (op3.vheld#branch - op2.vheld#branch)
alter vheld dc = $&trim2

tran 5n 48u 0 20n

* ring in two windows
meas tran early_max max v(x) from=11u to=17u
meas tran early_min min v(x) from=11u to=17u
meas tran late_max max v(x) from=41u to=47u
meas tran late_min min v(x) from=41u to=47u
meas tran hold_current find i(vheld) at=0.9u

let early_mv = 1e3 * (early_max - early_min) / 2
let late_mv = 1e3 * (late_max - late_min) / 2
let decay_per_us = ln(early_mv / late_mv) / 30
let hold_current_na = hold_current * 1e9
print early_mv late_mv decay_per_us hold_current_na
.endc
.end
