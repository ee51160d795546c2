Conveyor figures for the hand calculations, one form at tt
* The test fills in the braces: the netlist, the form, its alpha and beta
* as its conveyor bench takes them, its buffer in the loop, and the copy
* devices' lets.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
.temp 27

vdd vdd 0 1.2
vref vref 0 0.6
ven en 0 1.2

* alpha and beta: Y driven, Z held at VREF, X into 20 kOhm and 50 fF
vy y_alpha 0 dc 0.6 ac 1
xalpha y_alpha x_alpha z_alpha vref en vdd 0 {form}
xralpha1 x_alpha m_alpha 0 rppd w=1u l=38.65u b=0
xralpha2 m_alpha r_alpha 0 rppd w=1u l=38.65u b=0
cx_alpha x_alpha 0 50f
vr_alpha r_alpha vref 0
vz_alpha z_alpha 0 0.6

* copy output conductance: Y at VREF, Z driven
xcopy vref x_copy z_copy vref en vdd 0 {form}
xrcopy1 x_copy m_copy 0 rppd w=1u l=38.65u b=0
xrcopy2 m_copy vref 0 rppd w=1u l=38.65u b=0
vz_copy z_copy 0 dc 0.6 ac 1

* the form's buffer loop broken at the feedback input, bias and buffer alone
xbias en enb nb gref pb ncas pcas ncas1 pcas1 ncasr pcasr rdy rdyb vdd 0 bias
{loop}
xrloop1 x_loop m_loop 0 rppd w=1u l=38.65u b=0
xrloop2 m_loop vref 0 rppd w=1u l=38.65u b=0
cx_loop x_loop 0 50f
lbreak x_loop fb 1G
cbreak fb inj 1
vinj inj 0 dc 0 ac 1

.control
op
{copy}

ac lin 1 10k 10k
let alpha = real({alpha})
let beta = mag({beta})
let gz = -real(i(vz_copy))
print alpha beta gz

ac lin 1 10 10
let loop = -v(x_loop) / v(fb)
let loop_gain = real(loop)
let loop_phase_deg = 180 / pi * cph(loop)
print loop_gain loop_phase_deg
.endc
.end
