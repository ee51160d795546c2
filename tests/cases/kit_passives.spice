Kit rppd and cap_cmim at one corner
* The test fills in the braces.

.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.temp {temp}

vr a 0 0.1
xr a 0 0 rppd w={width}u l={length}u b=0
vc p 0 dc 0 ac 1
xc p 0 cap_cmim w={side}u l={side}u

.control
op
let r = 0.1 / abs(i(vr))
echo "resistance = $&r"
ac lin 1 1e6 1e6
let cap = abs(imag(i(vc))) / (2 * pi * 1e6)
echo "capacitance = $&cap"
.endc
.end
