Antoniou converter with finite op-amps, AC at the pin
* The test fills in the braces. Each op-amp is a VCVS of the DC gain with
* two poles, each made with a 1 Ohm resistor and a capacitor of 1/omega
* farads, a buffer and the output resistance.

.param g={g} c={c} rs={rs} cx={cx} cinner={inner} cin={input_capacitance}
.param a0={dc_gain} fone={first_pole} ftwo={second_pole} ro={output_resistance} gloss={loss}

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

iin 0 pin dc 0 ac 1
rs pin x {{rs}}
cx x 0 {{cx}}
rloss x 0 {{1 / gloss}}

* Z1, Z2, Z3 and Z5 of 1/G, Z4 = C
r1 x n2 {{1 / g}}
r2 n2 n3 {{1 / g}}
r3 n3 n4 {{1 / g}}
c4 n4 n5 {{c}}
r5 n5 0 {{1 / g}}
c2 n2 0 {{cinner}}
c3 n3 0 {{cinner}}
cfour n4 0 {{cinner}}
c5 n5 0 {{cinner}}

* op-amps, output current sensed into n2 and n4
xa1 {a1_plus} {a1_minus} o1 amplifier
vsense1 o1 n2 0
xa2 {a2_plus} {a2_minus} o2 amplifier
vsense2 o2 n4 0

.control
ac lin 5 1e6 5e6
let z = v(pin)
let re_low = real(z[0])
let im_low = imag(z[0])
let re_high = real(z[4])
let im_high = imag(z[4])
echo "re_1mhz = $&re_low"
echo "im_1mhz = $&im_low"
echo "re_5mhz = $&re_high"
echo "im_5mhz = $&im_high"
let pin_high = mag(v(pin)[4])
let x_high = mag(v(x)[4])
let n2_high = mag(v(n2)[4])
let n3_high = mag(v(n3)[4])
let n4_high = mag(v(n4)[4])
let n5_high = mag(v(n5)[4])
let a1_high = mag(i(vsense1)[4])
let a2_high = mag(i(vsense2)[4])
echo "pin_5mhz = $&pin_high"
echo "x_5mhz = $&x_high"
echo "n2_5mhz = $&n2_high"
echo "n3_5mhz = $&n3_high"
echo "n4_5mhz = $&n4_high"
echo "n5_5mhz = $&n5_high"
echo "a1_5mhz = $&a1_high"
echo "a2_5mhz = $&a2_high"
.endc
.end
