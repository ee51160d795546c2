Wake of the gyrator with 100 pF: EN rises at 1 us, and falls at 10 us for 0.5 us in the dropped case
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
vdropped en_dropped 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.01u {vdd * 0.10} 1.015u {vdd * 0.15} 1.02u {vdd * 0.20} 1.025u {vdd * 0.25} 1.03u {vdd * 0.30} 1.035u {vdd * 0.35} 1.04u {vdd * 0.40} 1.045u {vdd * 0.45} 1.05u {vdd * 0.50} 1.055u {vdd * 0.55} 1.06u {vdd * 0.60} 1.065u {vdd * 0.65} 1.07u {vdd * 0.70} 1.075u {vdd * 0.75} 1.08u {vdd * 0.80} 1.085u {vdd * 0.85} 1.09u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.2u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.3u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.4u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.5u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.6u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.7u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.8u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.9u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2u {vdd} 10u {vdd} 10.005u {vdd * 0.95} 10.01u {vdd * 0.90} 10.015u {vdd * 0.85} 10.02u {vdd * 0.80} 10.025u {vdd * 0.75} 10.03u {vdd * 0.70} 10.035u {vdd * 0.65} 10.04u {vdd * 0.60} 10.045u {vdd * 0.55} 10.05u {vdd * 0.50} 10.055u {vdd * 0.45} 10.06u {vdd * 0.40} 10.065u {vdd * 0.35} 10.07u {vdd * 0.30} 10.075u {vdd * 0.25} 10.08u {vdd * 0.20} 10.085u {vdd * 0.15} 10.09u {vdd * 0.10} 10.095u {vdd * 0.05} 10.1u 0 10.12u 0 10.14u 0 10.16u 0 10.18u 0 10.2u 0 10.22u 0 10.24u 0 10.26u 0 10.28u 0 10.3u 0 10.32u 0 10.34u 0 10.36u 0 10.38u 0 10.4u 0 10.42u 0 10.44u 0 10.46u 0 10.48u 0 10.5u 0 10.52u 0 10.54u 0 10.56u 0 10.58u 0 10.6u 0 10.605u {vdd * 0.05} 10.61u {vdd * 0.10} 10.615u {vdd * 0.15} 10.62u {vdd * 0.20} 10.625u {vdd * 0.25} 10.63u {vdd * 0.30} 10.635u {vdd * 0.35} 10.64u {vdd * 0.40} 10.645u {vdd * 0.45} 10.65u {vdd * 0.50} 10.655u {vdd * 0.55} 10.66u {vdd * 0.60} 10.665u {vdd * 0.65} 10.67u {vdd * 0.70} 10.675u {vdd * 0.75} 10.68u {vdd * 0.80} 10.685u {vdd * 0.85} 10.69u {vdd * 0.90} 10.695u {vdd * 0.95} 10.7u {vdd} 10.72u {vdd} 10.74u {vdd} 10.76u {vdd} 10.78u {vdd} 10.8u {vdd} 10.82u {vdd} 10.84u {vdd} 10.86u {vdd} 10.88u {vdd} 10.9u {vdd} 10.92u {vdd} 10.94u {vdd} 10.96u {vdd} 10.98u {vdd} 11u {vdd} 11.02u {vdd} 11.04u {vdd} 11.06u {vdd} 11.08u {vdd} 11.1u {vdd} 11.12u {vdd} 11.14u {vdd} 11.16u {vdd} 11.18u {vdd} 11.2u {vdd} 11.22u {vdd} 11.24u {vdd} 11.26u {vdd} 11.28u {vdd} 11.3u {vdd} 11.32u {vdd} 11.34u {vdd} 11.36u {vdd} 11.38u {vdd} 11.4u {vdd} 11.42u {vdd} 11.44u {vdd} 11.46u {vdd} 11.48u {vdd} 11.5u {vdd} 11.52u {vdd} 11.54u {vdd} 11.56u {vdd} 11.58u {vdd} 11.6u {vdd})
* The reference's EN rises over the first 0.1 us rather than at DC, because
* with it on at DC ngspice found no operating point for the X-open deck at
* fs_cold.
von on 0 pwl(0 0 0.1u {vdd})

* reference, on from 0.1 us
vdd_ref vdd_ref 0 {vdd}
xref x_ref vref on vdd_ref 0 inductor

* 100 pF, the pin precharged to 0 V
vdd_from_0v vdd_from_0v 0 {vdd}
xfrom_0v x_from_0v vref en vdd_from_0v 0 inductor
c_from_0v x_from_0v vref 100p
b_from_0v x_from_0v 0 i = 0.01 * v(low) / {vdd} * v(x_from_0v)

* 100 pF, the pin precharged to 0.3 V
vdd_from_0v3 vdd_from_0v3 0 {vdd}
xfrom_0v3 x_from_0v3 vref en vdd_from_0v3 0 inductor
c_from_0v3 x_from_0v3 vref 100p
b_from_0v3 x_from_0v3 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v3) - 0.3)

* 100 pF, the pin precharged to 0.9 V
vdd_from_0v9 vdd_from_0v9 0 {vdd}
xfrom_0v9 x_from_0v9 vref en vdd_from_0v9 0 inductor
c_from_0v9 x_from_0v9 vref 100p
b_from_0v9 x_from_0v9 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v9) - 0.9)

* 100 pF, the pin precharged to 1.2 V
vdd_from_1v2 vdd_from_1v2 0 {vdd}
xfrom_1v2 x_from_1v2 vref en vdd_from_1v2 0 inductor
c_from_1v2 x_from_1v2 vref 100p
b_from_1v2 x_from_1v2 0 i = 0.01 * v(low) / {vdd} * (v(x_from_1v2) - 1.2)

* 100 pF, precharged to 0.9 V, EN dropped in the ring
vdd_dropped vdd_dropped 0 {vdd}
xdropped x_dropped vref en_dropped vdd_dropped 0 inductor
c_dropped x_dropped vref 100p
b_dropped x_dropped 0 i = 0.01 * v(low) / {vdd} * (v(x_dropped) - 0.9)

* as in the enable bench
.option method=gear chgtol=1e-16

.control
save v(x_ref) v(x_from_0v) v(x_from_0v3) v(x_from_0v9) v(x_from_1v2) v(x_dropped)
tran 5n 162.6u 0 40n

* the reference's range over the last part
meas tran ref_max max v(x_ref) from=152.6u to=162.6u
meas tran ref_min min v(x_ref) from=152.6u to=162.6u
let ref_middle = (ref_max + ref_min) / 2
let ref_pp_mv = 1e3 * (ref_max - ref_min)
print ref_pp_mv

* each pin's range over the last part, and its centre from the reference's
set cases = ( from_0v from_0v3 from_0v9 from_1v2 dropped )
foreach c $cases
  meas tran {$c}_max max v(x_{$c}) from=152.6u to=162.6u
  meas tran {$c}_min min v(x_{$c}) from=152.6u to=162.6u
  let {$c}_pp_mv = 1e3 * ({$c}_max - {$c}_min)
  let {$c}_offset_mv = 1e3 * (({$c}_max + {$c}_min) / 2 - ref_middle)
  print {$c}_pp_mv {$c}_offset_mv
end
.endc
.end
