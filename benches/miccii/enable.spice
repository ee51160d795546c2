Enable of the specified block: EN rises at 1 us, then a 30 us window
* Written by tools/enable_bench.py; edit its tables, not this file.

* One instance a case, each under its comment. Each pull falls with EN's
* edge to exactly zero.
* The block latches in every case at every corner, Z near a rail, and the
* latch shows within 20 us, so a longer window fails the same rows (plan, CI
* time, step 3). A case returns when X, Y and Z end within 10 mV of VREF, the
* operating point that
* zin checks; unless every case returns, settle reads the whole window, so a
* block that wakes into a second state fails it (R1). settle is the last time
* any bias branch current leaves its 1% band, the reference, the constant-gm
* loop, the cascode lines, both tails, the sink chain and the copy's constant
* source (L1), over the cases that start at the operating point. The rail
* cases print their own time and are judged by their return. idd_on is read
* in the last 2 us.

.param vref = 0.6

vref vref 0 {vref}
* The points along EN's edge and after it are breakpoints: they keep the
* steps short while the bias starts, where longer ones stopped with
* 'timestep too small'.
ven en 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.010u {vdd * 0.10} 1.015u {vdd * 0.15} 1.020u {vdd * 0.20} 1.025u {vdd * 0.25} 1.030u {vdd * 0.30} 1.035u {vdd * 0.35} 1.040u {vdd * 0.40} 1.045u {vdd * 0.45} 1.050u {vdd * 0.50} 1.055u {vdd * 0.55} 1.060u {vdd * 0.60} 1.065u {vdd * 0.65} 1.070u {vdd * 0.70} 1.075u {vdd * 0.75} 1.080u {vdd * 0.80} 1.085u {vdd * 0.85} 1.090u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.20u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.30u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.40u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.50u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.60u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.70u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.80u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.90u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2.00u {vdd})
vlow low 0 pwl(0 {vdd} 1u {vdd} 1.005u {vdd * 0.95} 1.010u {vdd * 0.90} 1.015u {vdd * 0.85} 1.020u {vdd * 0.80} 1.025u {vdd * 0.75} 1.030u {vdd * 0.70} 1.035u {vdd * 0.65} 1.040u {vdd * 0.60} 1.045u {vdd * 0.55} 1.050u {vdd * 0.50} 1.055u {vdd * 0.45} 1.060u {vdd * 0.40} 1.065u {vdd * 0.35} 1.070u {vdd * 0.30} 1.075u {vdd * 0.25} 1.080u {vdd * 0.20} 1.085u {vdd * 0.15} 1.090u {vdd * 0.10} 1.095u {vdd * 0.05} 1.1u 0 1.12u 0 1.14u 0 1.16u 0 1.18u 0 1.20u 0 1.22u 0 1.24u 0 1.26u 0 1.28u 0 1.30u 0 1.32u 0 1.34u 0 1.36u 0 1.38u 0 1.40u 0 1.42u 0 1.44u 0 1.46u 0 1.48u 0 1.50u 0 1.52u 0 1.54u 0 1.56u 0 1.58u 0 1.60u 0 1.62u 0 1.64u 0 1.66u 0 1.68u 0 1.70u 0 1.72u 0 1.74u 0 1.76u 0 1.78u 0 1.80u 0 1.82u 0 1.84u 0 1.86u 0 1.88u 0 1.90u 0 1.92u 0 1.94u 0 1.96u 0 1.98u 0 2.00u 0)
vrail vrail 0 {vdd}

* X open
vdd_open vdd_open 0 {vdd}
xopen x_open vref en vdd_open 0 miccii_inductor

* 10 pF at X left at VREF (L1)
vdd_tankvref vdd_tankvref 0 {vdd}
xtankvref x_tankvref vref en vdd_tankvref 0 miccii_inductor
c_tankvref x_tankvref vref 10p

* 10 pF at X precharged to VDD through 100 Ohm while EN is low
vdd_tankhi vdd_tankhi 0 {vdd}
xtankhi x_tankhi vref en vdd_tankhi 0 miccii_inductor
c_tankhi x_tankhi vref 10p
b_tankhi x_tankhi vrail i = 0.01 * v(low) / {vdd} * (v(x_tankhi) - v(vrail))

* 10 pF at X precharged to VSS through 100 Ohm while EN is low
vdd_tanklo vdd_tanklo 0 {vdd}
xtanklo x_tanklo vref en vdd_tanklo 0 miccii_inductor
c_tanklo x_tanklo vref 10p
b_tanklo x_tanklo 0 i = 0.01 * v(low) / {vdd} * v(x_tanklo)

* 1 nF at X precharged to VDD through 100 Ohm while EN is low
vdd_lfhi vdd_lfhi 0 {vdd}
xlfhi x_lfhi vref en vdd_lfhi 0 miccii_inductor
c_lfhi x_lfhi vref 1n
b_lfhi x_lfhi vrail i = 0.01 * v(low) / {vdd} * (v(x_lfhi) - v(vrail))

* 1 nF at X precharged to VSS through 100 Ohm while EN is low
vdd_lflo vdd_lflo 0 {vdd}
xlflo x_lflo vref en vdd_lflo 0 miccii_inductor
c_lflo x_lflo vref 1n
b_lflo x_lflo 0 i = 0.01 * v(low) / {vdd} * v(x_lflo)

* Gear integration and a charge tolerance 100 times below the default:
* with either default, ngspice stopped with 'timestep too small' at the
* bias nodes while the precharged tanks rang.
.option method=gear chgtol=1e-16

.control
* bias branches and the device that carries each
set cases = ( open tankvref tankhi tanklo lfhi lflo )
set branches = ( reference pmos_line ncas pcas ncas1 pcas1 loop loop_diode ncasr pcasr tail_1 tail_2 sink chain_p chain_n copy_source )
set devices = ( x1.x1.xm4.nsg13_lv_nmos x1.x1.xm7.nsg13_lv_pmos x1.x1.xm10.nsg13_lv_nmos x1.x1.xm13.nsg13_lv_pmos x1.x1.xm17.nsg13_lv_nmos x1.x1.xm20.nsg13_lv_pmos x1.x1.xm23.nsg13_lv_nmos x1.x1.xm22.nsg13_lv_nmos x1.x1.xm50.nsg13_lv_nmos x1.x1.xm54.nsg13_lv_pmos x1.x2.xm5.nsg13_lv_nmos x1.x2.xm6.nsg13_lv_nmos x1.x2.xm17.nsg13_lv_nmos x1.x2.xm20.nsg13_lv_pmos x1.x2.xm22.nsg13_lv_nmos x1.x3.xm7.nsg13_lv_pmos )
foreach c $cases
  save v(x_{$c}) v(x{$c}.y) v(x{$c}.z) i(vdd_{$c})
  foreach d $devices
    save @n.x{$c}.{$d}[ids]
  end
end

tran 20n 31u 0 100n

* return of each probed node at the window's end, in mV, and the supply
foreach c $cases
  meas tran {$c}_x_end find v(x_{$c}) at=31u
  meas tran {$c}_y_end find v(x{$c}.y) at=31u
  meas tran {$c}_z_end find v(x{$c}.z) at=31u
  let {$c}_return_0 = ((abs({$c}_x_end - 0.6)) + (abs({$c}_y_end - 0.6)) + abs((abs({$c}_x_end - 0.6)) - (abs({$c}_y_end - 0.6)))) / 2
  let {$c}_return = (({$c}_return_0) + (abs({$c}_z_end - 0.6)) + abs(({$c}_return_0) - (abs({$c}_z_end - 0.6)))) / 2
  let {$c}_return_mv = 1e3 * {$c}_return
  meas tran {$c}_idd_on avg i(vdd_{$c}) from=29u to=31u
  meas tran {$c}_idd_off find i(vdd_{$c}) at=0.9u
  let {$c}_idd_on_ua = -1e6 * {$c}_idd_on
  let {$c}_idd_off_ua = -1e6 * {$c}_idd_off
  let k = 0
  foreach d $devices
    let k = k + 1
    set b = $branches[$&k]
    let i_{$c}_{$b} = abs(@n.x{$c}.{$d}[ids])
  end
end

* last entry of each branch into its 1% band about the mean of the last 2 us
set quiet = ( open tankvref )
let settle_worst_us = 0
set settle_case = none
set settle_branch = none
foreach c $quiet
  let last = 0
  set slowest = none
  foreach b $branches
    meas tran {$c}_{$b}_final avg i_{$c}_{$b} from=29u to=31u
    let {$c}_{$b}_band = abs(i_{$c}_{$b} - {$c}_{$b}_final) - 0.01 * abs({$c}_{$b}_final)
    meas tran {$c}_{$b}_settled when {$c}_{$b}_band=0 cross=last
    let settled = {$c}_{$b}_settled
    let band_end = {$c}_{$b}_band[length({$c}_{$b}_band) - 1]
    if band_end > 0
      let settled = 3.1e-05
    end
    let value = 1e6 * (settled - 1e-06)
    echo {$c}_{$b}_settle_us = $&value
    if settled > last
      let last = settled
      set slowest = $b
    end
  end
  let {$c}_settle_us = 1e6 * (last - 1e-06)
  let value = {$c}_settle_us
  echo {$c}_settle_us = $&value
  echo {$c} slowest branch: $slowest
  if value > settle_worst_us
    let settle_worst_us = value
    set settle_case = $c
    set settle_branch = $slowest
  end
end
echo settle read on branch $settle_branch in case $settle_case

* the rail cases, printed only
set rail = ( tankhi tanklo lfhi lflo )
foreach c $rail
  let last = 0
  set slowest = none
  foreach b $branches
    meas tran {$c}_{$b}_final avg i_{$c}_{$b} from=29u to=31u
    let {$c}_{$b}_band = abs(i_{$c}_{$b} - {$c}_{$b}_final) - 0.01 * abs({$c}_{$b}_final)
    meas tran {$c}_{$b}_settled when {$c}_{$b}_band=0 cross=last
    let settled = {$c}_{$b}_settled
    let band_end = {$c}_{$b}_band[length({$c}_{$b}_band) - 1]
    if band_end > 0
      let settled = 3.1e-05
    end
    let value = 1e6 * (settled - 1e-06)
    echo {$c}_{$b}_settle_us = $&value
    if settled > last
      let last = settled
      set slowest = $b
    end
  end
  let {$c}_settle_us = 1e6 * (last - 1e-06)
  let value = {$c}_settle_us
  echo {$c}_settle_us = $&value
  echo {$c} slowest branch: $slowest
end

* worst case over the cases
let return_worst_mv = open_return_mv
foreach c $cases
  let value = {$c}_return_mv
  if value > return_worst_mv
    let return_worst_mv = value
  end
end
let idd_on_ua = open_idd_on_ua
foreach c $cases
  let value = {$c}_idd_on_ua
  if value > idd_on_ua
    let idd_on_ua = value
  end
end
let idd_off_ua = open_idd_off_ua
foreach c $cases
  let value = {$c}_idd_off_ua
  if value > idd_off_ua
    let idd_off_ua = value
  end
end
let settle_us = settle_worst_us
if return_worst_mv > 10
  let settle_us = 30
end
print open_return_mv tankvref_return_mv tankhi_return_mv tanklo_return_mv lfhi_return_mv lflo_return_mv
print return_worst_mv settle_worst_us settle_us idd_on_ua idd_off_ua
.endc
.end
