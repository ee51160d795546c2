Resistor ratio of the primitive sample cells

* Each array resistor has vdd across it, from its a port to its b port,
* and a zero-volt source at the b port measures its current. The pin
* resistor of the block gets a tenth of vdd, near what it sees in use.
* Each cell prints its ratio R1/R2 and its error against the drawn ratio,
* and benches/resistors_worst.py picks the largest error.

vdd vdd 0 {vdd}
vpin pin 0 {vdd / 10}

* Small units: r1 one unit, r2 two units in parallel, drawn ratio 2
xsmall vdd small_1 vdd small_2 0 resistors_small
vsmall1 small_1 0 0
vsmall2 small_2 0 0

* Large units: r1 three units in series, r2 two in parallel, drawn ratio 6
xlarge vdd large_1 vdd large_2 0 resistors_large
vlarge1 large_1 0 0
vlarge2 large_2 0 0

* Block: r1 two units in series, r2 one unit, drawn ratio 2, and the pin
xblock vdd block_1 vdd block_2 pin block_pin 0 resistors_block
vblock1 block_1 0 0
vblock2 block_2 0 0
vblockpin block_pin 0 0

.control
op

let ratio_small = i(vsmall2) / i(vsmall1)
let error_small = 100 * (ratio_small / 2 - 1)
echo "ratio_small = $&ratio_small"
echo "error_small_pct = $&error_small"

let ratio_large = i(vlarge2) / i(vlarge1)
let error_large = 100 * (ratio_large / 6 - 1)
echo "ratio_large = $&ratio_large"
echo "error_large_pct = $&error_large"

let ratio_block = i(vblock2) / i(vblock1)
let error_block = 100 * (ratio_block / 2 - 1)
echo "ratio_block = $&ratio_block"
echo "error_block_pct = $&error_block"

let block_r1 = v(vdd) / i(vblock1) / 1000
let block_r2 = v(vdd) / i(vblock2) / 1000
let block_pin = v(pin) / i(vblockpin)
echo "block_r1_kohm = $&block_r1"
echo "block_r2_kohm = $&block_r2"
echo "block_pin_ohm = $&block_pin"
.endc

.end
