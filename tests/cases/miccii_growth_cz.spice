Capacitance of the specified conveyor at Z, at tt
* The test fills in the netlist. Y at VREF and X into 20 kOhm of rppd to
* VREF, as benches/miccii/conveyor.spice measures the copy's output
* conductance.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27

vdd vdd 0 1.2
ven en 0 1.2
vref vref 0 0.6

xmi vref x z vref en vdd 0 conveyor_miccii
xra x m 0 rppd w=1u l=38.65u b=0
xrb m vref 0 rppd w=1u l=38.65u b=0
vz z 0 dc 0.6 ac 1

.control
ac dec 20 100k 10Meg
let cz = -imag(i(vz)) / (2 * pi * frequency) * 1e15
meas ac cz_ff find cz at=1Meg
.endc
.end
