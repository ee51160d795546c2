Wake of the gyrator with 1 nF: EN rises at 1 us, and falls at 12 us for 0.5 us in the dropped case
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
vdropped en_dropped 0 pwl(0 0 1u 0 1.005u {vdd * 0.05} 1.01u {vdd * 0.10} 1.015u {vdd * 0.15} 1.02u {vdd * 0.20} 1.025u {vdd * 0.25} 1.03u {vdd * 0.30} 1.035u {vdd * 0.35} 1.04u {vdd * 0.40} 1.045u {vdd * 0.45} 1.05u {vdd * 0.50} 1.055u {vdd * 0.55} 1.06u {vdd * 0.60} 1.065u {vdd * 0.65} 1.07u {vdd * 0.70} 1.075u {vdd * 0.75} 1.08u {vdd * 0.80} 1.085u {vdd * 0.85} 1.09u {vdd * 0.90} 1.095u {vdd * 0.95} 1.1u {vdd} 1.12u {vdd} 1.14u {vdd} 1.16u {vdd} 1.18u {vdd} 1.2u {vdd} 1.22u {vdd} 1.24u {vdd} 1.26u {vdd} 1.28u {vdd} 1.3u {vdd} 1.32u {vdd} 1.34u {vdd} 1.36u {vdd} 1.38u {vdd} 1.4u {vdd} 1.42u {vdd} 1.44u {vdd} 1.46u {vdd} 1.48u {vdd} 1.5u {vdd} 1.52u {vdd} 1.54u {vdd} 1.56u {vdd} 1.58u {vdd} 1.6u {vdd} 1.62u {vdd} 1.64u {vdd} 1.66u {vdd} 1.68u {vdd} 1.7u {vdd} 1.72u {vdd} 1.74u {vdd} 1.76u {vdd} 1.78u {vdd} 1.8u {vdd} 1.82u {vdd} 1.84u {vdd} 1.86u {vdd} 1.88u {vdd} 1.9u {vdd} 1.92u {vdd} 1.94u {vdd} 1.96u {vdd} 1.98u {vdd} 2u {vdd} 12u {vdd} 12.005u {vdd * 0.95} 12.01u {vdd * 0.90} 12.015u {vdd * 0.85} 12.02u {vdd * 0.80} 12.025u {vdd * 0.75} 12.03u {vdd * 0.70} 12.035u {vdd * 0.65} 12.04u {vdd * 0.60} 12.045u {vdd * 0.55} 12.05u {vdd * 0.50} 12.055u {vdd * 0.45} 12.06u {vdd * 0.40} 12.065u {vdd * 0.35} 12.07u {vdd * 0.30} 12.075u {vdd * 0.25} 12.08u {vdd * 0.20} 12.085u {vdd * 0.15} 12.09u {vdd * 0.10} 12.095u {vdd * 0.05} 12.1u 0 12.12u 0 12.14u 0 12.16u 0 12.18u 0 12.2u 0 12.22u 0 12.24u 0 12.26u 0 12.28u 0 12.3u 0 12.32u 0 12.34u 0 12.36u 0 12.38u 0 12.4u 0 12.42u 0 12.44u 0 12.46u 0 12.48u 0 12.5u 0 12.52u 0 12.54u 0 12.56u 0 12.58u 0 12.6u 0 12.605u {vdd * 0.05} 12.61u {vdd * 0.10} 12.615u {vdd * 0.15} 12.62u {vdd * 0.20} 12.625u {vdd * 0.25} 12.63u {vdd * 0.30} 12.635u {vdd * 0.35} 12.64u {vdd * 0.40} 12.645u {vdd * 0.45} 12.65u {vdd * 0.50} 12.655u {vdd * 0.55} 12.66u {vdd * 0.60} 12.665u {vdd * 0.65} 12.67u {vdd * 0.70} 12.675u {vdd * 0.75} 12.68u {vdd * 0.80} 12.685u {vdd * 0.85} 12.69u {vdd * 0.90} 12.695u {vdd * 0.95} 12.7u {vdd} 12.72u {vdd} 12.74u {vdd} 12.76u {vdd} 12.78u {vdd} 12.8u {vdd} 12.82u {vdd} 12.84u {vdd} 12.86u {vdd} 12.88u {vdd} 12.9u {vdd} 12.92u {vdd} 12.94u {vdd} 12.96u {vdd} 12.98u {vdd} 13u {vdd} 13.02u {vdd} 13.04u {vdd} 13.06u {vdd} 13.08u {vdd} 13.1u {vdd} 13.12u {vdd} 13.14u {vdd} 13.16u {vdd} 13.18u {vdd} 13.2u {vdd} 13.22u {vdd} 13.24u {vdd} 13.26u {vdd} 13.28u {vdd} 13.3u {vdd} 13.32u {vdd} 13.34u {vdd} 13.36u {vdd} 13.38u {vdd} 13.4u {vdd} 13.42u {vdd} 13.44u {vdd} 13.46u {vdd} 13.48u {vdd} 13.5u {vdd} 13.52u {vdd} 13.54u {vdd} 13.56u {vdd} 13.58u {vdd} 13.6u {vdd})
* The reference's EN rises over the first 0.1 us rather than at DC, because
* with it on at DC ngspice found no operating point for the X-open deck at
* fs_cold.
von on 0 pwl(0 0 0.1u {vdd})

* reference, on from 0.1 us
vdd_ref vdd_ref 0 {vdd}
xref x_ref vref on vdd_ref 0 inductor

* 1 nF, the pin precharged to 0 V
vdd_from_0v vdd_from_0v 0 {vdd}
xfrom_0v x_from_0v vref en vdd_from_0v 0 inductor
c_from_0v x_from_0v vref 1n
b_from_0v x_from_0v 0 i = 0.01 * v(low) / {vdd} * v(x_from_0v)

* 1 nF, the pin precharged to 0.3 V
vdd_from_0v3 vdd_from_0v3 0 {vdd}
xfrom_0v3 x_from_0v3 vref en vdd_from_0v3 0 inductor
c_from_0v3 x_from_0v3 vref 1n
b_from_0v3 x_from_0v3 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v3) - 0.3)

* 1 nF, the pin precharged to 0.9 V
vdd_from_0v9 vdd_from_0v9 0 {vdd}
xfrom_0v9 x_from_0v9 vref en vdd_from_0v9 0 inductor
c_from_0v9 x_from_0v9 vref 1n
b_from_0v9 x_from_0v9 0 i = 0.01 * v(low) / {vdd} * (v(x_from_0v9) - 0.9)

* 1 nF, the pin precharged to 1.2 V
vdd_from_1v2 vdd_from_1v2 0 {vdd}
xfrom_1v2 x_from_1v2 vref en vdd_from_1v2 0 inductor
c_from_1v2 x_from_1v2 vref 1n
b_from_1v2 x_from_1v2 0 i = 0.01 * v(low) / {vdd} * (v(x_from_1v2) - 1.2)

* 1 nF, precharged to 0.9 V, EN dropped in the ring
vdd_dropped vdd_dropped 0 {vdd}
xdropped x_dropped vref en_dropped vdd_dropped 0 inductor
c_dropped x_dropped vref 1n
b_dropped x_dropped 0 i = 0.01 * v(low) / {vdd} * (v(x_dropped) - 0.9)

* as in the enable bench
.option method=gear chgtol=1e-16

.control
save v(x_ref) v(x_from_0v) v(x_from_0v3) v(x_from_0v9) v(x_from_1v2) v(x_dropped)
tran 5n 164.6u 0 100n

* the reference's range over the last part
meas tran ref_max max v(x_ref) from=154.6u to=164.6u
meas tran ref_min min v(x_ref) from=154.6u to=164.6u
let ref_middle = (ref_max + ref_min) / 2
let ref_pp_mv = 1e3 * (ref_max - ref_min)
print ref_pp_mv

* each pin's range over the last part, and its centre from the reference's
set cases = ( from_0v from_0v3 from_0v9 from_1v2 dropped )
foreach c $cases
  meas tran {$c}_max max v(x_{$c}) from=154.6u to=164.6u
  meas tran {$c}_min min v(x_{$c}) from=154.6u to=164.6u
  let {$c}_pp_mv = 1e3 * ({$c}_max - {$c}_min)
  let {$c}_offset_mv = 1e3 * (({$c}_max + {$c}_min) / 2 - ref_middle)
  print {$c}_pp_mv {$c}_offset_mv
end
.endc
.end
