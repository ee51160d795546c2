Mirror ratio of the primitive sample cells

* Each mirror takes 5 uA per input unit. Its output is held at the input's
* voltage, and in a second copy 0.25 V further from the source. Cascode
* gates sit 0.25 V above the input. Each cell prints its ratio and its error
* against the drawn ratio, and benches/worst.py picks the largest error.

.param unit = 5u
.param shift = 0.25

vdd vdd 0 {vdd}

* NMOS 1:1, small units
xns in_ns out_ns 0 0 nmos_1to1_small
ins vdd in_ns {2 * unit}
vns out_ns hold_ns 0
bns hold_ns 0 v = v(in_ns)
xnsh in_nsh out_nsh 0 0 nmos_1to1_small
insh vdd in_nsh {2 * unit}
vnsh out_nsh hold_nsh 0
bnsh hold_nsh 0 v = v(in_nsh) + shift

* NMOS 1:1, large units
xnl in_nl out_nl 0 0 nmos_1to1_large
inl vdd in_nl {2 * unit}
vnl out_nl hold_nl 0
bnl hold_nl 0 v = v(in_nl)
xnlh in_nlh out_nlh 0 0 nmos_1to1_large
inlh vdd in_nlh {2 * unit}
vnlh out_nlh hold_nlh 0
bnlh hold_nlh 0 v = v(in_nlh) + shift

* NMOS 5:11, small units
xzs in_zs out_zs 0 0 nmos_5to11_small
izs vdd in_zs {5 * unit}
vzs out_zs hold_zs 0
bzs hold_zs 0 v = v(in_zs)
xzsh in_zsh out_zsh 0 0 nmos_5to11_small
izsh vdd in_zsh {5 * unit}
vzsh out_zsh hold_zsh 0
bzsh hold_zsh 0 v = v(in_zsh) + shift

* NMOS 5:11, large units
xzl in_zl out_zl 0 0 nmos_5to11_large
izl vdd in_zl {5 * unit}
vzl out_zl hold_zl 0
bzl hold_zl 0 v = v(in_zl)
xzlh in_zlh out_zlh 0 0 nmos_5to11_large
izlh vdd in_zlh {5 * unit}
vzlh out_zlh hold_zlh 0
bzlh hold_zlh 0 v = v(in_zlh) + shift

* NMOS 5:11, cascoded
xzc in_zc out_zc 0 cas_zc 0 nmos_5to11_cascode
izc vdd in_zc {5 * unit}
bzcc cas_zc 0 v = v(in_zc) + shift
vzc out_zc hold_zc 0
bzc hold_zc 0 v = v(in_zc)
xzch in_zch out_zch 0 cas_zch 0 nmos_5to11_cascode
izch vdd in_zch {5 * unit}
bzchc cas_zch 0 v = v(in_zch) + shift
vzch out_zch hold_zch 0
bzch hold_zch 0 v = v(in_zch) + shift

* PMOS 1:2, small units
xps in_ps out_ps vdd vdd pmos_1to2_small
ips in_ps 0 {2 * unit}
vps out_ps hold_ps 0
bps hold_ps 0 v = v(in_ps)
xpsh in_psh out_psh vdd vdd pmos_1to2_small
ipsh in_psh 0 {2 * unit}
vpsh out_psh hold_psh 0
bpsh hold_psh 0 v = v(in_psh) - shift

* PMOS 1:2, large units
xpl in_pl out_pl vdd vdd pmos_1to2_large
ipl in_pl 0 {2 * unit}
vpl out_pl hold_pl 0
bpl hold_pl 0 v = v(in_pl)
xplh in_plh out_plh vdd vdd pmos_1to2_large
iplh in_plh 0 {2 * unit}
vplh out_plh hold_plh 0
bplh hold_plh 0 v = v(in_plh) - shift

.control
op
let unit = 5u

let ratio_n1s = abs(i(vns)) / (2 * unit)
let hi_n1s = abs(i(vnsh)) / (2 * unit)
let error_n1s = 100 * (ratio_n1s / (2 / 2) - 1)
let hi_error_n1s = 100 * (hi_n1s / (2 / 2) - 1)
echo "ratio_n1s = $&ratio_n1s"
echo "error_n1s_pct = $&error_n1s"
echo "hi_error_n1s_pct = $&hi_error_n1s"

let ratio_n1l = abs(i(vnl)) / (2 * unit)
let hi_n1l = abs(i(vnlh)) / (2 * unit)
let error_n1l = 100 * (ratio_n1l / (2 / 2) - 1)
let hi_error_n1l = 100 * (hi_n1l / (2 / 2) - 1)
echo "ratio_n1l = $&ratio_n1l"
echo "error_n1l_pct = $&error_n1l"
echo "hi_error_n1l_pct = $&hi_error_n1l"

let ratio_z5s = abs(i(vzs)) / (5 * unit)
let hi_z5s = abs(i(vzsh)) / (5 * unit)
let error_z5s = 100 * (ratio_z5s / (11 / 5) - 1)
let hi_error_z5s = 100 * (hi_z5s / (11 / 5) - 1)
echo "ratio_z5s = $&ratio_z5s"
echo "error_z5s_pct = $&error_z5s"
echo "hi_error_z5s_pct = $&hi_error_z5s"

let ratio_z5l = abs(i(vzl)) / (5 * unit)
let hi_z5l = abs(i(vzlh)) / (5 * unit)
let error_z5l = 100 * (ratio_z5l / (11 / 5) - 1)
let hi_error_z5l = 100 * (hi_z5l / (11 / 5) - 1)
echo "ratio_z5l = $&ratio_z5l"
echo "error_z5l_pct = $&error_z5l"
echo "hi_error_z5l_pct = $&hi_error_z5l"

let ratio_z5c = abs(i(vzc)) / (5 * unit)
let hi_z5c = abs(i(vzch)) / (5 * unit)
let error_z5c = 100 * (ratio_z5c / (11 / 5) - 1)
let hi_error_z5c = 100 * (hi_z5c / (11 / 5) - 1)
echo "ratio_z5c = $&ratio_z5c"
echo "error_z5c_pct = $&error_z5c"
echo "hi_error_z5c_pct = $&hi_error_z5c"

let ratio_p2s = abs(i(vps)) / (2 * unit)
let hi_p2s = abs(i(vpsh)) / (2 * unit)
let error_p2s = 100 * (ratio_p2s / (4 / 2) - 1)
let hi_error_p2s = 100 * (hi_p2s / (4 / 2) - 1)
echo "ratio_p2s = $&ratio_p2s"
echo "error_p2s_pct = $&error_p2s"
echo "hi_error_p2s_pct = $&hi_error_p2s"

let ratio_p2l = abs(i(vpl)) / (2 * unit)
let hi_p2l = abs(i(vplh)) / (2 * unit)
let error_p2l = 100 * (ratio_p2l / (4 / 2) - 1)
let hi_error_p2l = 100 * (hi_p2l / (4 / 2) - 1)
echo "ratio_p2l = $&ratio_p2l"
echo "error_p2l_pct = $&error_p2l"
echo "hi_error_p2l_pct = $&hi_error_p2l"

echo "vin_z5s = $&v(in_zs)"
.endc

.end
