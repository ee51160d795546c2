Extended MICCII- terminal model, kicked at the pin
* The test fills in the braces, and the termination's elements at pin.
* A lag that is absent has a pole at 1e15 Hz.

.param alpha={alpha} beta={beta} g={g} c={c} rx={rx} rs={rs} gz={gz}
.param cx={cx} cy={cy} cz={cz} falpha={falpha} fbeta={fbeta}

* kick, 1 uA for 10 ns
ikick 0 pin pwl(0 0 1n 0 1.1n 1u 11n 1u 11.1n 0)
{termination}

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
tran {step} {stop} 0 {step} uic
meas tran early find v(z) at={early}
meas tran late find v(z) at={late}
.endc
.end
