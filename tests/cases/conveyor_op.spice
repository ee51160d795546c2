Operating point of conveyor_minus at tt, for doc/conveyor.rst

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/conveyor_minus.spice

vdd vdd 0 1.2
ven en 0 1.2
vref vref 0 0.6
vy y 0 0.6
xa y x z vref en vdd 0 conveyor_minus
XR1 x xm 0 rppd w=1u l=38.65u b=0
XR2 xm vref 0 rppd w=1u l=38.65u b=0
vz z 0 0.6

.control
op
let reference_ua = @n.xa.x1.xm4.nsg13_lv_nmos[ids] * 1e6
let constant_gm_ua = @n.xa.x1.xm22.nsg13_lv_nmos[ids] * 1e6
let tail_ua = @n.xa.x2.xm5.nsg13_lv_nmos[ids] * 1e6
let ptail_ua = @n.xa.x2.xm6.nsg13_lv_pmos[ids] * 1e6
let fold_ua = @n.xa.x2.xm25.nsg13_lv_nmos[ids] * 1e6
let output_ua = @n.xa.x2.xm15.nsg13_lv_pmos[ids] * 1e6
let chain_ua = @n.xa.x2.xm20.nsg13_lv_pmos[ids] * 1e6
let clamp_na = @n.xa.x2.xm38.nsg13_lv_pmos[ids] * 1e9
let first_stage_v = v(xa.a)
let ntail_v = v(xa.x2.tn)
let ptail_v = v(xa.x2.tp)
let fold_v = v(xa.x2.dm)
let ncas1_v = v(xa.ncas1)
let pcas1_v = v(xa.pcas1)
let pcas_v = v(xa.pcas)
let ncas_v = v(xa.ncas)
print reference_ua constant_gm_ua tail_ua ptail_ua fold_ua output_ua chain_ua clamp_na first_stage_v ntail_v ptail_v fold_v ncas1_v pcas1_v pcas_v ncas_v
.endc
.end
