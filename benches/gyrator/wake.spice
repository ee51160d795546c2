Wake-up of the gyrator with 10 pF at X precharged to each rail, with X open, and after an overload of the open pin, 40 us

* A study bench that no row reads, for the recorded attempts in
* analysis/wake/: the enable bench's two cases with 10 pF precharged to a
* rail and its X-open case, alone and over a shorter window, and two blocks
* that are on from the start with X open, driven to each rail through 100
* Ohm from 2 to 6 us and released, as the ringdown bench's overload cases.
* The precharge is the enable bench's. A case that returns ends with the
* pin's peak-to-peak below a millivolt.

.param vref = 0.6

vref vref 0 {vref}
ven en 0 pwl(0 0 1u 0 1.1u {vdd})
vlow low 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
vrail vrail 0 {vdd}
von on 0 {vdd}

* reference, on from the start
vdd_ref vdd_ref 0 {vdd}
xref x_ref vref on vdd_ref 0 inductor
vdd_high vdd_high 0 {vdd}
xhigh x_high vref en vdd_high 0 inductor
c_high x_high vref 10p
b_high x_high vrail i = 0.01 * v(low) / {vdd} * (v(x_high) - v(vrail))
vdd_low vdd_low 0 {vdd}
xlow x_low vref en vdd_low 0 inductor
c_low x_low vref 10p
b_low x_low 0 i = 0.01 * v(low) / {vdd} * v(x_low)
vdd_open vdd_open 0 {vdd}
xopen x_open vref en vdd_open 0 inductor

* overload of the open pin while on
vpull pull 0 pwl(0 0 2u 0 2.01u 1 6u 1 6.01u 0)
vdd_overhigh vdd_overhigh 0 {vdd}
xoverhigh x_overhigh vref on vdd_overhigh 0 inductor
b_overhigh x_overhigh vrail i = 0.01 * v(pull) * (v(x_overhigh) - v(vrail))
vdd_overlow vdd_overlow 0 {vdd}
xoverlow x_overlow vref on vdd_overlow 0 inductor
b_overlow x_overlow 0 i = 0.01 * v(pull) * v(x_overlow)

* as in the enable bench
.option method=gear chgtol=1e-16

.control
tran 5n 41u 0 20n

meas tran ref_x find v(x_ref) at=41u
meas tran ref_n find v(xref.n) at=41u
meas tran vref_level find v(vref) at=41u
meas tran high_max max v(x_high) from=36u to=41u
meas tran high_min min v(x_high) from=36u to=41u
meas tran low_max max v(x_low) from=36u to=41u
meas tran low_min min v(x_low) from=36u to=41u
let high_pp_mv = 1e3 * (high_max - high_min)
let low_pp_mv = 1e3 * (low_max - low_min)
meas tran open_max max v(x_open) from=36u to=41u
meas tran open_min min v(x_open) from=36u to=41u
let open_pp_mv = 1e3 * (open_max - open_min)
meas tran overhigh_reached find v(x_overhigh) at=5.9u
meas tran overlow_reached find v(x_overlow) at=5.9u
meas tran overhigh_max max v(x_overhigh) from=36u to=41u
meas tran overhigh_min min v(x_overhigh) from=36u to=41u
meas tran overlow_max max v(x_overlow) from=36u to=41u
meas tran overlow_min min v(x_overlow) from=36u to=41u
let overhigh_pp_mv = 1e3 * (overhigh_max - overhigh_min)
let overlow_pp_mv = 1e3 * (overlow_max - overlow_min)
let ref_n_offset_mv = 1e3 * (ref_n - vref_level)

* ranges of N and of each buffer's X in the high case
meas tran n_max max v(xhigh.n) from=36u to=41u
meas tran n_min min v(xhigh.n) from=36u to=41u
meas tran xa_max max v(xhigh.xa) from=36u to=41u
meas tran xa_min min v(xhigh.xa) from=36u to=41u
meas tran xb_max max v(xhigh.xb) from=36u to=41u
meas tran xb_min min v(xhigh.xb) from=36u to=41u
print high_pp_mv low_pp_mv open_pp_mv overhigh_pp_mv overlow_pp_mv overhigh_reached overlow_reached ref_n_offset_mv
.endc
.end
