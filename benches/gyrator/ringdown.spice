Ringdown of the gyrator: a 1 uA, 10 ns kick into X, and X released from each rail

* Kick cases: X open, 10 pF and 1 nF from X to VREF. The departures are
* those of the pin, of X (the inner node, Y of A and Z of B) and of N (Z of
* A and Y of B). Each starts from the equilibrium: a bench conductance of
* 1 mS holds N, at the voltage two secant steps find to carry no current,
* and falls to exactly zero as the kick enters X at 1 us. A block that
* latched would otherwise start, and stay, in its latch, where no departure
* shows (design review finding 2).
*
* Overload cases: the same loads from the same held start, with EN high,
* and a switched 100 Ohm that holds X at VDD or at VSS from 2 us to the
* release. op_shift_mv, the largest final departure of any case, is
* printed only if X was within 50 mV of its rail at the release in every
* overload case, so a pull that never reached the rail fails ring_op.

.param vref = 0.6
* 1 us of pull, ten time constants of 100 Ohm and 1 nF
.param release = 3u
* 1 nF window after the release: ten decay times at the slowest corner (10.9 us, ss_hot_rcmax) and the slew from VDD (42 us, ss_cold_rcmax)
.param lf_window = 152u
* 10 pF window after the release: ten decay times at the slowest corner measured (2.7 us) and the slew, rounded up
.param tank_window = 30u
.csparam release_at = {release}
.csparam lf_end = {release + lf_window}
.csparam lf_last_from = {release + lf_window - 10u}
.csparam tank_end = {release + tank_window}
* X open: to the end of the kick's residual window
.csparam open_end = 21u

* Each load runs alone, as every instance costs every time point of its
* run. load 0 builds one instance for the trim of N's hold; 1, 2 and 3 the
* kick and both overloads of 1 nF, 10 pF and X open.
.param load = 0

vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vref}

* hold of N, released at 1 us, and the pulls on X, closed from 2 us to the release
vhold hold 0 pwl(0 1 1u 1 1.001u 0)
vpull pull 0 pwl(0 0 2u 0 2.001u 1 {release} 1 {release + 1n} 0)

.if (load == 0)

xtrim x_trim vref en vdd 0 inductor
vntrim nh_trim 0 {vref}
bntrim nh_trim xtrim.n i = 1e-3 * v(hold) * (v(nh_trim) - v(xtrim.n))

.elseif (load == 1)

* 1 nF, kicked
xlf x_lf vref en vdd 0 inductor
vnlf nh_lf 0 {vref}
bnlf nh_lf xlf.n i = 1e-3 * v(hold) * (v(nh_lf) - v(xlf.n))
clf x_lf vref 1n
ilf 0 x_lf pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

* 1 nF, pulled to VDD
xlf_hi x_lf_hi vref en vdd 0 inductor
vnlf_hi nh_lf_hi 0 {vref}
bnlf_hi nh_lf_hi xlf_hi.n i = 1e-3 * v(hold) * (v(nh_lf_hi) - v(xlf_hi.n))
clf_hi x_lf_hi vref 1n
bplf_hi x_lf_hi vdd i = 0.01 * v(pull) * (v(x_lf_hi) - v(vdd))

* 1 nF, pulled to VSS
xlf_lo x_lf_lo vref en vdd 0 inductor
vnlf_lo nh_lf_lo 0 {vref}
bnlf_lo nh_lf_lo xlf_lo.n i = 1e-3 * v(hold) * (v(nh_lf_lo) - v(xlf_lo.n))
clf_lo x_lf_lo vref 1n
bplf_lo x_lf_lo 0 i = 0.01 * v(pull) * v(x_lf_lo)

.elseif (load == 2)

* 10 pF, kicked
xtank x_tank vref en vdd 0 inductor
vntank nh_tank 0 {vref}
bntank nh_tank xtank.n i = 1e-3 * v(hold) * (v(nh_tank) - v(xtank.n))
ctank x_tank vref 10p
itank 0 x_tank pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

* 10 pF, pulled to VDD
xtank_hi x_tank_hi vref en vdd 0 inductor
vntank_hi nh_tank_hi 0 {vref}
bntank_hi nh_tank_hi xtank_hi.n i = 1e-3 * v(hold) * (v(nh_tank_hi) - v(xtank_hi.n))
ctank_hi x_tank_hi vref 10p
bptank_hi x_tank_hi vdd i = 0.01 * v(pull) * (v(x_tank_hi) - v(vdd))

* 10 pF, pulled to VSS
xtank_lo x_tank_lo vref en vdd 0 inductor
vntank_lo nh_tank_lo 0 {vref}
bntank_lo nh_tank_lo xtank_lo.n i = 1e-3 * v(hold) * (v(nh_tank_lo) - v(xtank_lo.n))
ctank_lo x_tank_lo vref 10p
bptank_lo x_tank_lo 0 i = 0.01 * v(pull) * v(x_tank_lo)

.else

* X open, kicked
xopen x_open vref en vdd 0 inductor
vnopen nh_open 0 {vref}
bnopen nh_open xopen.n i = 1e-3 * v(hold) * (v(nh_open) - v(xopen.n))
iopen 0 x_open pwl(0 0 1u 0 1.001u 1u 1.011u 1u 1.012u 0)

* X open, pulled to VDD
xopen_hi x_open_hi vref en vdd 0 inductor
vnopen_hi nh_open_hi 0 {vref}
bnopen_hi nh_open_hi xopen_hi.n i = 1e-3 * v(hold) * (v(nh_open_hi) - v(xopen_hi.n))
bpopen_hi x_open_hi vdd i = 0.01 * v(pull) * (v(x_open_hi) - v(vdd))

* X open, pulled to VSS
xopen_lo x_open_lo vref en vdd 0 inductor
vnopen_lo nh_open_lo 0 {vref}
bnopen_lo nh_open_lo xopen_lo.n i = 1e-3 * v(hold) * (v(nh_open_lo) - v(xopen_lo.n))
bpopen_lo x_open_lo 0 i = 0.01 * v(pull) * v(x_open_lo)

.endif

* Gear integration and tighter tolerances: with the defaults, the latching
* transients stopped with 'timestep too small' at up to five corners, and
* with chgtol=1e-13 so did X open just after its release at ss_hot_rcmax.
.option method=gear abstol=1e-10 vntol=1e-5 chgtol=1e-16

.control
* hold voltage with no current: two secant steps from VREF and VREF + 1 mV
op
alter vntrim dc = 0.601
op
let trim = 0.6 + 0.001 * op1.vntrim#branch / (op1.vntrim#branch - op2.vntrim#branch)
alter vntrim dc = $&trim
op
let trim2 = op2.trim - op3.vntrim#branch * (op2.trim - 0.601) / (op3.vntrim#branch - op2.vntrim#branch)
set hold = $&trim2

* The worst shift and the counts live in the const plot, which the plot of
* every run sees, so a let in any run updates them there.
setplot const
let op_shift_mv = 0
set shift_case = none
let runs = 0
let ended = 0
let cases = 0
let finals = 0
let overloads = 0
let reached = 0

* Largest time step of each run. 40 ns steps damp the 1 nF ring, 5.6 us or
* longer, by under 0.5% over the window.
set loads = ( lf tank open )
set steps = ( 40n 20n 20n )

foreach run 1 2 3
  set load = $loads[$run]
  alterparam load = $run
  reset
  set kicked = $load
  set high = {$load}_hi
  set low = {$load}_lo
  foreach c $kicked $high $low
    alter vn{$c} dc = $hold
  end
  let stop = {$load}_end
  tran 2n $&stop 0 $steps[$run]

  * A run that ngspice stopped short of its end gives no final shift.
  let runs = runs + 1
  let value = time[length(time) - 1]
  if value gt stop - 1e-9
    let ended = ended + 1
  else
    echo the $load run stopped at $&value s
  end

  * largest departure of X, Y or Z from the operating point at 0.9 us
  foreach c $kicked $high $low
    meas tran {$c}_x0 find v(x_{$c}) at=0.9u
    meas tran {$c}_y0 find v(x{$c}.xi) at=0.9u
    meas tran {$c}_z0 find v(x{$c}.n) at=0.9u
    let dx_{$c} = abs(v(x_{$c}) - {$c}_x0)
    let dy_{$c} = abs(v(x{$c}.xi) - {$c}_y0)
    let dz_{$c} = abs(v(x{$c}.n) - {$c}_z0)
    let dxy_{$c} = (dx_{$c} + dy_{$c} + abs(dx_{$c} - dy_{$c})) / 2
    let d_{$c} = (dxy_{$c} + dz_{$c} + abs(dxy_{$c} - dz_{$c})) / 2
  end

  * Final shift of each case, and the largest. Where a case's vectors are
  * missing, value keeps its default, which fails.
  foreach c $kicked $high $low
    let {$c}_shift_mv = 1e3 * d_{$c}[length(d_{$c}) - 1]
    print {$c}_shift_mv
    let cases = cases + 1
    let value = -1
    let value = {$c}_shift_mv
    if value ge 0
      let finals = finals + 1
    else
      echo no final shift in case $c
    end
    if value gt op_shift_mv
      let op_shift_mv = value
      set shift_case = $c
    end
  end

  * X at the release, and its distance from the rail, with a failing default
  foreach c $high $low
    meas tran {$c}_release_v find v(x_{$c}) at=$&release_at
  end
  foreach c $high
    let {$c}_from_rail = v(vdd)[0] - {$c}_release_v
  end
  foreach c $low
    let {$c}_from_rail = {$c}_release_v
  end
  foreach c $high $low
    let overloads = overloads + 1
    let value = 1
    let value = {$c}_from_rail
    if value lt 0.05
      let reached = reached + 1
    else
      echo X released 50 mV or more from its rail in case $c
    end
  end

  * 1 nF: last over first amplitude of X, in 10 us after the kick and the last 10 us
  if $run = 1
    meas tran lf_first max dx_lf from=1u to=11u
    meas tran lf_last max dx_lf from=$&lf_last_from to=$&stop
    let lf_growth = lf_last / lf_first
    print lf_growth
  end

  * 10 pF and X open: residual in the last 2 us of the 20 us after the kick
  if $run = 2
    meas tran tank_residual max d_tank from=19u to=21u
    let tank_residual_mv = tank_residual * 1e3
    print tank_residual_mv
  end
  if $run = 3
    meas tran open_residual max d_open from=19u to=21u
    let open_residual_mv = open_residual * 1e3
    print open_residual_mv
  end
end

* largest final shift of any case, if every run reached its end, every case gave a shift and every pull reached its rail
setplot const
echo op_shift_mv set by case $shift_case
let complete = (ended eq runs) * (finals eq cases) * (reached eq overloads)
if complete
  print op_shift_mv
else
  echo op_shift_mv left out
end
.endc
.end
