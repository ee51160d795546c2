Capacitance of the capacitor array samples

* Each array's top is driven with 1 V at 1 MHz on top of {vdd}, with its
* ring at ground. The current that reaches its bottom, held at ground
* through a 0 V source, gives the capacitance between the plates. A second
* copy, driven from the bottom, gives the bottom plate's capacitance to ground.
* Drawn value: the active units times the kit's cap_cmim at tt, 1.5 fF/um2
* of plate area plus 0.04 fF/um of plate perimeter.

vdd vdd 0 {vdd}

* Small array, 2 by 3 units of 6 um
xs top_s bottom_s 0 capacitors_small
vs top_s vdd dc 0 ac 1
vsb bottom_s 0 dc 0
xsr top_sr bottom_sr 0 capacitors_small
vsr bottom_sr vdd dc 0 ac 1
vsrt top_sr 0 dc 0

* Block array, 4 by 4 units of 9.08 um
xb top_b bottom_b 0 capacitors_block
vb top_b vdd dc 0 ac 1
vbb bottom_b 0 dc 0
xbr top_br bottom_br 0 capacitors_block
vbr bottom_br vdd dc 0 ac 1
vbrt top_br 0 dc 0

.control
ac lin 1 1e6 1e6
let omega = 2 * pi * 1e6

let c_small = imag(i(vsb)) / omega * 1e15
let drawn_small = 6 * (1.5 * 6 * 6 + 0.04 * 4 * 6)
let error_small = 100 * (c_small / drawn_small - 1)
let top_small = -imag(i(vs)) / omega * 1e15 - c_small
let bottom_small = -imag(i(vsr)) / omega * 1e15 - imag(i(vsrt)) / omega * 1e15
echo "c_small_ff = $&c_small"
echo "drawn_small_ff = $&drawn_small"
echo "error_small_pct = $&error_small"
echo "top_ground_small_ff = $&top_small"
echo "bottom_ground_small_ff = $&bottom_small"

let c_block = imag(i(vbb)) / omega * 1e15
let drawn_block = 16 * (1.5 * 9.08 * 9.08 + 0.04 * 4 * 9.08)
let error_block = 100 * (c_block / drawn_block - 1)
let top_block = -imag(i(vb)) / omega * 1e15 - c_block
let bottom_block = -imag(i(vbr)) / omega * 1e15 - imag(i(vbrt)) / omega * 1e15
echo "c_block_ff = $&c_block"
echo "drawn_block_ff = $&drawn_block"
echo "error_block_pct = $&error_block"
echo "top_ground_block_ff = $&top_block"
echo "bottom_ground_block_ff = $&bottom_block"
.endc

.end
