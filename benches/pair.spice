Input offset of the common-centroid pair samples

* Each pair carries 5 uA per unit from its tail, with both drains held at
* one voltage. The sweep finds the differential input that balances the two
* drain currents, and benches/worst.py picks the largest offset.

.param unit = 5u
.param vcm = 0.6

vdd vdd 0 {vdd}
vdiff nd 0 0

* NMOS, small units
xns da_ns db_ns ga_ns gb_ns s_ns 0 pair_nmos_small
vans hold_n da_ns 0
vbns hold_n db_ns 0
ins s_ns 0 {4 * unit}
bans ga_ns 0 v = vcm + v(nd) / 2
bbns gb_ns 0 v = vcm - v(nd) / 2
bbalns balance_ns 0 v = 1e4 * (i(vans) - i(vbns))

* NMOS, large units in two rows
xnl da_nl db_nl ga_nl gb_nl s_nl 0 pair_nmos_large
vanl hold_n da_nl 0
vbnl hold_n db_nl 0
inl s_nl 0 {8 * unit}
banl ga_nl 0 v = vcm + v(nd) / 2
bbnl gb_nl 0 v = vcm - v(nd) / 2
bbalnl balance_nl 0 v = 1e4 * (i(vanl) - i(vbnl))

vholdn hold_n 0 0.9

* PMOS, small units
xps da_ps db_ps ga_ps gb_ps s_ps vdd pair_pmos_small
vaps da_ps hold_p 0
vbps db_ps hold_p 0
ips vdd s_ps {4 * unit}
baps ga_ps 0 v = vcm + v(nd) / 2
bbps gb_ps 0 v = vcm - v(nd) / 2
bbalps balance_ps 0 v = 1e4 * (i(vbps) - i(vaps))

vholdp hold_p 0 0.3

.control
dc vdiff -50m 50m 0.05m
meas dc vos_ns when v(balance_ns) = 0
meas dc vos_nl when v(balance_nl) = 0
meas dc vos_ps when v(balance_ps) = 0
let ns = 1000 * vos_ns
let nl = 1000 * vos_nl
let ps = 1000 * vos_ps
echo "offset_ns_mv = $&ns"
echo "offset_nl_mv = $&nl"
echo "offset_ps_mv = $&ps"
.endc

.end
