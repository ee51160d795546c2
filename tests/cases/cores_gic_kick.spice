Antoniou converter with finite op-amps, kicked at the pin with X open
* The test fills in the braces, as in cores_gic_ac.spice, with no loss at X.

.param g={g} c={c} rs={rs} cx={cx} cinner={inner} cin={input_capacitance}
.param a0={dc_gain} fone={first_pole} ftwo={second_pole} ro={output_resistance}

.subckt amplifier plus minus out
cplus plus 0 {{cin}}
cminus minus 0 {{cin}}
efirst nf1 0 plus minus {{a0}}
rfirst nf1 nf 1
cfirst nf 0 {{1 / (6.283185307179586 * fone)}}
esecond ns1 0 nf 0 1
rsecond ns1 ns 1
csecond ns 0 {{1 / (6.283185307179586 * ftwo)}}
eout no 0 ns 0 1
rout no out {{ro}}
.ends

* kick, 1 uA for 10 ns
ikick 0 pin pwl(0 0 1n 0 1.1n 1u 11n 1u 11.1n 0)
rs pin x {{rs}}
cx x 0 {{cx}}

r1 x n2 {{1 / g}}
r2 n2 n3 {{1 / g}}
r3 n3 n4 {{1 / g}}
c4 n4 n5 {{c}}
r5 n5 0 {{1 / g}}
c2 n2 0 {{cinner}}
c3 n3 0 {{cinner}}
cfour n4 0 {{cinner}}
c5 n5 0 {{cinner}}

xa1 {a1_plus} {a1_minus} n2 amplifier
xa2 {a2_plus} {a2_minus} n4 amplifier

.control
tran {step} {stop} 0 {step} uic
meas tran early max v(x) from={early} to={early_end}
meas tran late max v(x) from={late} to={late_end}
.endc
.end
