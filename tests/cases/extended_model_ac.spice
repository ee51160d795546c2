Extended MICCII- terminal model, AC at the pin
* The test fills in the braces. Beta and alpha each have one pole, made
* with a 1 Ohm resistor and a capacitor of 1/omega farads.

.param alpha={alpha} beta={beta} g={g} c={c} rx={rx} rs={rs} gz={gz}
.param cx={cx} cy={cy} cz={cz} falpha={falpha} fbeta={fbeta}

vin pin 0 dc 0 ac 1
rs pin x {{rs}}
cx x 0 {{cx}}

* buffer, Vx = -beta(s) Vy + Rx Ix
eb nb1 0 y 0 {{-beta}}
rb nb1 nb 1
cb nb 0 {{1 / (6.283185307179586 * fbeta)}}
eout nout 0 nb 0 1
rx x xr {{rx}}
vsense xr nout 0

* copy, Iz = -2 alpha(s) Ix + (Gz + s Cz) Vz
fa 0 na vsense 1
ra na 0 1
ca na 0 {{1 / (6.283185307179586 * falpha)}}
gcopy z 0 na 0 {{-2 * alpha}}
rz z 0 {{1 / gz}}
cz z 0 {{cz}}
cy y 0 {{cy}}

* passives
r1 x z {{1 / g}}
r2 y 0 {{1 / (2 * g)}}
c3 z y {{c}}

.control
ac lin 5 1e6 5e6
let z = -1 / i(vin)
let re_low = real(z[0])
let im_low = imag(z[0])
let re_high = real(z[4])
let im_high = imag(z[4])
echo "re_1mhz = $&re_low"
echo "im_1mhz = $&im_low"
echo "re_5mhz = $&re_high"
echo "im_5mhz = $&im_high"
.endc
.end
