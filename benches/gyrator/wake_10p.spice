Wake of the gyrator with 10 pF: EN rises at 1 us, and falls at 5 us for 0.5 us in the dropped case
* Written by tools/wake_bench.py. Edit its tables, not this file.

* A study bench that no row reads, one of four decks of make wake-study.
* Each pull holds the pin through 100 Ohm while EN is low, and falls with
* EN's first edge to exactly zero.

.param vref = 0.6

vref vref 0 {vref}
* The points along each edge of EN and after it are breakpoints, as in
* the enable bench: longer steps there stopped with 'timestep too small'.
ven en 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.01u {vdd * 0.10} 1.015u {vdd * 0.15} 1.02u {vdd * 0.20} 1.025u {vdd * 0.25} 1.03u {vdd * 0.30} 1.035u {vdd * 0.35} 1.04u {vdd * 0.40} 1.045u {vdd * 0.45} 1.05u {vdd * 0.50} 1.055u {vdd * 0.55} 1.06u {vdd * 0.60} 1.065u {vdd * 0.65} 1.07u {vdd * 0.70} 1.075u {vdd * 0.75} 1.08u {vdd * 0.80} 1.085u {vdd * 0.85} 1.09u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.2u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.3u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.4u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.5u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.6u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.7u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.8u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.9u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2u {vdd})
vlow low 0 pwl(0 {vdd} 1u {vdd} 1.005u {vdd * 0.95} 1.01u {vdd * 0.90} 1.015u {vdd * 0.85} 1.02u {vdd * 0.80} 1.025u {vdd * 0.75} 1.03u {vdd * 0.70} 1.035u {vdd * 0.65} 1.04u {vdd * 0.60} 1.045u {vdd * 0.55} 1.05u {vdd * 0.50} 1.055u {vdd * 0.45} 1.06u {vdd * 0.40} 1.065u {vdd * 0.35} 1.07u {vdd * 0.30} 1.075u {vdd * 0.25} 1.08u {vdd * 0.20} 1.085u {vdd * 0.15} 1.09u {vdd * 0.10} 1.095u {vdd * 0.05} 1.1u 0 1.12u 0 1.14u 0 1.16u 0 1.18u 0 1.2u 0 1.22u 0 1.24u 0 1.26u 0 1.28u 0 1.3u 0 1.32u 0 1.34u 0 1.36u 0 1.38u 0 1.4u 0 1.42u 0 1.44u 0 1.46u 0 1.48u 0 1.5u 0 1.52u 0 1.54u 0 1.56u 0 1.58u 0 1.6u 0 1.62u 0 1.64u 0 1.66u 0 1.68u 0 1.7u 0 1.72u 0 1.74u 0 1.76u 0 1.78u 0 1.8u 0 1.82u 0 1.84u 0 1.86u 0 1.88u 0 1.9u 0 1.92u 0 1.94u 0 1.96u 0 1.98u 0 2u 0)
vdropped en_dropped 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.01u {vdd * 0.10} 1.015u {vdd * 0.15} 1.02u {vdd * 0.20} 1.025u {vdd * 0.25} 1.03u {vdd * 0.30} 1.035u {vdd * 0.35} 1.04u {vdd * 0.40} 1.045u {vdd * 0.45} 1.05u {vdd * 0.50} 1.055u {vdd * 0.55} 1.06u {vdd * 0.60} 1.065u {vdd * 0.65} 1.07u {vdd * 0.70} 1.075u {vdd * 0.75} 1.08u {vdd * 0.80} 1.085u {vdd * 0.85} 1.09u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.2u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.3u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.4u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.5u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.6u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.7u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.8u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.9u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2u {vdd} 5u {vdd} 5.005u {vdd * 0.95} 5.01u {vdd * 0.90} 5.015u {vdd * 0.85} 5.02u {vdd * 0.80} 5.025u {vdd * 0.75} 5.03u {vdd * 0.70} 5.035u {vdd * 0.65} 5.04u {vdd * 0.60} 5.045u {vdd * 0.55} 5.05u {vdd * 0.50} 5.055u {vdd * 0.45} 5.06u {vdd * 0.40} 5.065u {vdd * 0.35} 5.07u {vdd * 0.30} 5.075u {vdd * 0.25} 5.08u {vdd * 0.20} 5.085u {vdd * 0.15} 5.09u {vdd * 0.10} 5.095u {vdd * 0.05} 5.1u 0 5.12u 0 5.14u 0 5.16u 0 5.18u 0 5.2u 0 5.22u 0 5.24u 0 5.26u 0 5.28u 0 5.3u 0 5.32u 0 5.34u 0 5.36u 0 5.38u 0 5.4u 0 5.42u 0 5.44u 0 5.46u 0 5.48u 0 5.5u 0 5.52u 0 5.54u 0 5.56u 0 5.58u 0 5.6u 0 5.605u {vdd * 0.05} 5.61u {vdd * 0.10} 5.615u {vdd * 0.15} 5.62u {vdd * 0.20} 5.625u {vdd * 0.25} 5.63u {vdd * 0.30} 5.635u {vdd * 0.35} 5.64u {vdd * 0.40} 5.645u {vdd * 0.45} 5.65u {vdd * 0.50} 5.655u {vdd * 0.55} 5.66u {vdd * 0.60} 5.665u {vdd * 0.65} 5.67u {vdd * 0.70} 5.675u {vdd * 0.75} 5.68u {vdd * 0.80} 5.685u {vdd * 0.85} 5.69u {vdd * 0.90} 5.695u {vdd * 0.95} 5.7u {vdd} 5.72u {vdd} 5.74u {vdd} 5.76u {vdd} 5.78u {vdd} 5.8u {vdd} 5.82u {vdd} 5.84u {vdd} 5.86u {vdd} 5.88u {vdd} 5.9u {vdd} 5.92u {vdd} 5.94u {vdd} 5.96u {vdd} 5.98u {vdd} 6u {vdd} 6.02u {vdd} 6.04u {vdd} 6.06u {vdd} 6.08u {vdd} 6.1u {vdd} 6.12u {vdd} 6.14u {vdd} 6.16u {vdd} 6.18u {vdd} 6.2u {vdd} 6.22u {vdd} 6.24u {vdd} 6.26u {vdd} 6.28u {vdd} 6.3u {vdd} 6.32u {vdd} 6.34u {vdd} 6.36u {vdd} 6.38u {vdd} 6.4u {vdd} 6.42u {vdd} 6.44u {vdd} 6.46u {vdd} 6.48u {vdd} 6.5u {vdd} 6.52u {vdd} 6.54u {vdd} 6.56u {vdd} 6.58u {vdd} 6.6u {vdd})
* The reference's EN rises over the first 0.1 us rather than at DC, because
* with it on at DC ngspice found no operating point for the X-open deck at
* fs_cold.
von on 0 pwl(0 0 0.1u {vdd})

* reference, on from 0.1 us
vdd_ref vdd_ref 0 {vdd}
xref x_ref vref on vdd_ref 0 inductor

* 10 pF, the pin precharged to 0 V
vdd_from_0v vdd_from_0v 0 {vdd}
xfrom_0v x_from_0v vref en vdd_from_0v 0 inductor
c_from_0v x_from_0v vref 10p
b_from_0v x_from_0v 0 i = 0.01 * v(low) / {vdd} * v(x_from_0v)

* 10 pF, the pin precharged to 0.3 V
vdd_from_0v3 vdd_from_0v3 0 {vdd}
xfrom_0v3 x_from_0v3 vref en vdd_from_0v3 0 inductor
c_from_0v3 x_from_0v3 vref 10p
b_from_0v3 x_from_0v3 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v3) - 0.3)

* 10 pF, the pin precharged to 0.9 V
vdd_from_0v9 vdd_from_0v9 0 {vdd}
xfrom_0v9 x_from_0v9 vref en vdd_from_0v9 0 inductor
c_from_0v9 x_from_0v9 vref 10p
b_from_0v9 x_from_0v9 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v9) - 0.9)

* 10 pF, the pin precharged to 1.2 V
vdd_from_1v2 vdd_from_1v2 0 {vdd}
xfrom_1v2 x_from_1v2 vref en vdd_from_1v2 0 inductor
c_from_1v2 x_from_1v2 vref 10p
b_from_1v2 x_from_1v2 0 i = 0.01 * v(low) / {vdd} * (v(x_from_1v2) - 1.2)

* 10 pF, precharged to 0.9 V, EN dropped in the ring
vdd_dropped vdd_dropped 0 {vdd}
xdropped x_dropped vref en_dropped vdd_dropped 0 inductor
c_dropped x_dropped vref 10p
b_dropped x_dropped 0 i = 0.01 * v(low) / {vdd} * (v(x_dropped) - 0.9)

* as in the enable bench
.option method=gear chgtol=1e-16

.control
save v(x_ref) v(x_from_0v) v(x_from_0v3) v(x_from_0v9) v(x_from_1v2) v(x_dropped)
tran 5n 35.6u 0 20n

* the reference's range over the last part
meas tran ref_max max v(x_ref) from=30.6u to=35.6u
meas tran ref_min min v(x_ref) from=30.6u to=35.6u
let ref_middle = (ref_max + ref_min) / 2
let ref_pp_mv = 1e3 * (ref_max - ref_min)
print ref_pp_mv

* each pin's range over the last part, and its centre from the reference's
set cases = ( from_0v from_0v3 from_0v9 from_1v2 dropped )
foreach c $cases
  meas tran {$c}_max max v(x_{$c}) from=30.6u to=35.6u
  meas tran {$c}_min min v(x_{$c}) from=30.6u to=35.6u
  let {$c}_pp_mv = 1e3 * ({$c}_max - {$c}_min)
  let {$c}_offset_mv = 1e3 * (({$c}_max + {$c}_min) / 2 - ref_middle)
  print {$c}_pp_mv {$c}_offset_mv
end
.endc
.end
