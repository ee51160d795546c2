Gyrator of two resistor-defined transconductors, AC at the pin
* The test fills in the braces. Each amplifier is a VCVS of the DC gain
* with two poles made of 1 Ohm and a capacitor, a buffer and the output
* resistance. It forces its input's voltage on E across 1/G, and the copy
* of its output current, with one pole, leaves through a VCCS.

.param g={g} c={c} rs={rs} cx={cx} cinner={inner} cin={input_capacitance}
.param a0={dc_gain} fone={first_pole} ftwo={second_pole} ro={output_resistance}
.param gloss={loss} gx={x_conductance} gn={n_conductance} fcopy={copy_bandwidth}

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
rx x 0 {{1 / gx}}
cn n 0 {{c + cinner}}
rn n 0 {{1 / gn}}

* gm1, from X into N
xa1 x e1 o1 amplifier
vsense1 o1 e1 0
re1 e1 0 {{1 / g}}
ce1 e1 0 {{cinner}}
fcopy1 0 k1 vsense1 1
rk1 k1 0 1
ck1 k1 0 {{1 / (6.283185307179586 * fcopy)}}
gout1 n 0 k1 0 -1

* gm2, from N out of X
xa2 n e2 o2 amplifier
vsense2 o2 e2 0
re2 e2 0 {{1 / g}}
ce2 e2 0 {{cinner}}
fcopy2 0 k2 vsense2 1
rk2 k2 0 1
ck2 k2 0 {{1 / (6.283185307179586 * fcopy)}}
gout2 x 0 k2 0 1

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
let e1_high = mag(v(e1)[4])
let e2_high = mag(v(e2)[4])
let n_high = mag(v(n)[4])
let gm1_high = mag(i(vsense1)[4])
let gm2_high = mag(i(vsense2)[4])
echo "pin_5mhz = $&pin_high"
echo "x_5mhz = $&x_high"
echo "e1_5mhz = $&e1_high"
echo "e2_5mhz = $&e2_high"
echo "n_5mhz = $&n_high"
echo "gm1_5mhz = $&gm1_high"
echo "gm2_5mhz = $&gm2_high"
.endc
.end
