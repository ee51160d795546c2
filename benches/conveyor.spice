Conveyor characterisation, all three forms

* Forms: mi is the specified block's MICCII- (alpha = Iz/(-2 Ix), currents
* into the terminals, so -i(vz)/(2 i(vr)) here), a and b are the gyrator's
* conveyors with their copies pulled from and pushed into Z (alpha =
* Iout/I(R) with its designed sign). Each form has instances for
* the AC figures with Z at its operating voltage and 0.15 V either side, for
* the copy output conductance, for Rx, and with EN low. X drives 20 kOhm of
* rppd to VREF, two of the block's units, with 50 fF of wiring beside it.

.param vref = 0.6
.param zswing = 0.15

vref vref 0 {vref}
ven en 0 {vdd}
voff off 0 0
* mi: conveyor_miccii
vdd_mi vdd_mi 0 {vdd}
vy_mi y_mi 0 dc {vref} ac 1
xmi y_mi x_mi z_mi vref en vdd_mi 0 conveyor_miccii
XRmia x_mi xm_mi 0 rppd w=1u l=38.65u b=0
XRmib xm_mi xr_mi 0 rppd w=1u l=38.65u b=0
cx_mi x_mi 0 50f
vr_mi xr_mi vref 0
vz_mi z_mi 0 {vref}
vdd_milo vdd_milo 0 {vdd}
vy_milo y_milo 0 dc {vref} ac 1
xmilo y_milo x_milo z_milo vref en vdd_milo 0 conveyor_miccii
XRmiloa x_milo xm_milo 0 rppd w=1u l=38.65u b=0
XRmilob xm_milo xr_milo 0 rppd w=1u l=38.65u b=0
vr_milo xr_milo vref 0
vz_milo z_milo 0 {vref - zswing}
vdd_mihi vdd_mihi 0 {vdd}
vy_mihi y_mihi 0 dc {vref} ac 1
xmihi y_mihi x_mihi z_mihi vref en vdd_mihi 0 conveyor_miccii
XRmihia x_mihi xm_mihi 0 rppd w=1u l=38.65u b=0
XRmihib xm_mihi xr_mihi 0 rppd w=1u l=38.65u b=0
vr_mihi xr_mihi vref 0
vz_mihi z_mihi 0 {vref + zswing}
vdd_migz vdd_migz 0 {vdd}
xmigz vref x_migz z_migz vref en vdd_migz 0 conveyor_miccii
XRmigza x_migz xm_migz 0 rppd w=1u l=38.65u b=0
XRmigzb xm_migz vref 0 rppd w=1u l=38.65u b=0
vz_migz z_migz 0 dc {vref} ac 1
vdd_mirx vdd_mirx 0 {vdd}
xmirx vref x_mirx z_mirx vref en vdd_mirx 0 conveyor_miccii
ix_mirx 0 x_mirx dc 0 ac 1
vz_mirx z_mirx 0 {vref}
vdd_mioff vdd_mioff 0 {vdd}
xmioff vref x_mioff z_mioff vref off vdd_mioff 0 conveyor_miccii
XRmioffa x_mioff xm_mioff 0 rppd w=1u l=38.65u b=0
XRmioffb xm_mioff vref 0 rppd w=1u l=38.65u b=0
vz_mioff z_mioff 0 {vref}
* a: conveyor_minus
vdd_a vdd_a 0 {vdd}
vy_a y_a 0 dc {vref} ac 1
xa y_a x_a z_a vref en vdd_a 0 conveyor_minus
XRaa x_a xm_a 0 rppd w=1u l=38.65u b=0
XRab xm_a xr_a 0 rppd w=1u l=38.65u b=0
cx_a x_a 0 50f
vr_a xr_a vref 0
vz_a z_a 0 {vref}
vdd_alo vdd_alo 0 {vdd}
vy_alo y_alo 0 dc {vref} ac 1
xalo y_alo x_alo z_alo vref en vdd_alo 0 conveyor_minus
XRaloa x_alo xm_alo 0 rppd w=1u l=38.65u b=0
XRalob xm_alo xr_alo 0 rppd w=1u l=38.65u b=0
vr_alo xr_alo vref 0
vz_alo z_alo 0 {vref - zswing}
vdd_ahi vdd_ahi 0 {vdd}
vy_ahi y_ahi 0 dc {vref} ac 1
xahi y_ahi x_ahi z_ahi vref en vdd_ahi 0 conveyor_minus
XRahia x_ahi xm_ahi 0 rppd w=1u l=38.65u b=0
XRahib xm_ahi xr_ahi 0 rppd w=1u l=38.65u b=0
vr_ahi xr_ahi vref 0
vz_ahi z_ahi 0 {vref + zswing}
vdd_agz vdd_agz 0 {vdd}
xagz vref x_agz z_agz vref en vdd_agz 0 conveyor_minus
XRagza x_agz xm_agz 0 rppd w=1u l=38.65u b=0
XRagzb xm_agz vref 0 rppd w=1u l=38.65u b=0
vz_agz z_agz 0 dc {vref} ac 1
vdd_arx vdd_arx 0 {vdd}
xarx vref x_arx z_arx vref en vdd_arx 0 conveyor_minus
ix_arx 0 x_arx dc 0 ac 1
vz_arx z_arx 0 {vref}
vdd_aoff vdd_aoff 0 {vdd}
xaoff vref x_aoff z_aoff vref off vdd_aoff 0 conveyor_minus
XRaoffa x_aoff xm_aoff 0 rppd w=1u l=38.65u b=0
XRaoffb xm_aoff vref 0 rppd w=1u l=38.65u b=0
vz_aoff z_aoff 0 {vref}
* b: conveyor_plus
vdd_b vdd_b 0 {vdd}
vy_b y_b 0 dc {vref} ac 1
xb y_b x_b z_b vref en vdd_b 0 conveyor_plus
XRba x_b xm_b 0 rppd w=1u l=38.65u b=0
XRbb xm_b xr_b 0 rppd w=1u l=38.65u b=0
cx_b x_b 0 50f
vr_b xr_b vref 0
vz_b z_b 0 {vref}
vdd_blo vdd_blo 0 {vdd}
vy_blo y_blo 0 dc {vref} ac 1
xblo y_blo x_blo z_blo vref en vdd_blo 0 conveyor_plus
XRbloa x_blo xm_blo 0 rppd w=1u l=38.65u b=0
XRblob xm_blo xr_blo 0 rppd w=1u l=38.65u b=0
vr_blo xr_blo vref 0
vz_blo z_blo 0 {vref - zswing}
vdd_bhi vdd_bhi 0 {vdd}
vy_bhi y_bhi 0 dc {vref} ac 1
xbhi y_bhi x_bhi z_bhi vref en vdd_bhi 0 conveyor_plus
XRbhia x_bhi xm_bhi 0 rppd w=1u l=38.65u b=0
XRbhib xm_bhi xr_bhi 0 rppd w=1u l=38.65u b=0
vr_bhi xr_bhi vref 0
vz_bhi z_bhi 0 {vref + zswing}
vdd_bgz vdd_bgz 0 {vdd}
xbgz vref x_bgz z_bgz vref en vdd_bgz 0 conveyor_plus
XRbgza x_bgz xm_bgz 0 rppd w=1u l=38.65u b=0
XRbgzb xm_bgz vref 0 rppd w=1u l=38.65u b=0
vz_bgz z_bgz 0 dc {vref} ac 1
vdd_brx vdd_brx 0 {vdd}
xbrx vref x_brx z_brx vref en vdd_brx 0 conveyor_plus
ix_brx 0 x_brx dc 0 ac 1
vz_brx z_brx 0 {vref}
vdd_boff vdd_boff 0 {vdd}
xboff vref x_boff z_boff vref off vdd_boff 0 conveyor_plus
XRboffa x_boff xm_boff 0 rppd w=1u l=38.65u b=0
XRboffb xm_boff vref 0 rppd w=1u l=38.65u b=0
vz_boff z_boff 0 {vref}
* follower buffer loop, broken at the feedback input
vdd_follower vdd_follower 0 {vdd}
vyl_follower yl_follower 0 {vref}
xbias_follower en enb_follower nb_follower gref_follower pb_follower ncas_follower pcas_follower ncas1_follower pcas1_follower ncasr_follower pcasr_follower rdy_follower rdyb_follower vdd_follower 0 bias
xbuf_follower vref yl_follower fb_follower xl_follower a_follower vref nb_follower gref_follower ncas_follower ncas1_follower pcas1_follower pcas_follower qp_follower qn_follower en enb_follower vdd_follower 0 buffer
XRl_followera xl_follower xml_follower 0 rppd w=1u l=38.65u b=0
XRl_followerb xml_follower vref 0 rppd w=1u l=38.65u b=0
cl_follower xl_follower 0 50f
lbreak_follower xl_follower fb_follower 1G
cbreak_follower fb_follower inj_follower 1
vinj_follower inj_follower 0 dc 0 ac 1
* tank buffer loop into the specified block's X with a 10 pF tank
* behind the 100 Ohm pin resistor (design review finding 13)
vdd_tank vdd_tank 0 {vdd}
vyl_tank yl_tank 0 {vref}
xbias_tank en enb_tank nb_tank gref_tank pb_tank ncas_tank pcas_tank ncas1_tank pcas1_tank ncasr_tank pcasr_tank rdy_tank rdyb_tank vdd_tank 0 bias
xbuf_tank yl_tank vref fb_tank xl_tank a_tank vref nb_tank gref_tank ncas_tank ncas1_tank pcas1_tank pcas_tank qp_tank qn_tank en enb_tank vdd_tank 0 buffer
XRl_tanka xl_tank xml_tank 0 rppd w=1u l=38.65u b=0
XRl_tankb xml_tank vref 0 rppd w=1u l=38.65u b=0
XRl_tankc xl_tank pin_tank 0 rppd w=3u l=0.84u b=0
cl_tank pin_tank vref 10p
lbreak_tank xl_tank fb_tank 1G
cbreak_tank fb_tank inj_tank 1
vinj_tank inj_tank 0 dc 0 ac 1
.control
op
let mi_idd_on_ua = -i(vdd_mi) * 1e6
let mi_idd_off_ua = -i(vdd_mioff) * 1e6
let mi_offset_mv = (v(x_mi) + v(y_mi) - 2 * v(vref)) * 1e3
let mi_dc_error_ua = i(vz_mi) * 1e6
print mi_idd_on_ua mi_idd_off_ua mi_offset_mv mi_dc_error_ua
let a_idd_on_ua = -i(vdd_a) * 1e6
let a_idd_off_ua = -i(vdd_aoff) * 1e6
let a_offset_mv = (v(x_a) - v(y_a)) * 1e3
let a_dc_error_ua = i(vz_a) * 1e6
print a_idd_on_ua a_idd_off_ua a_offset_mv a_dc_error_ua
let b_idd_on_ua = -i(vdd_b) * 1e6
let b_idd_off_ua = -i(vdd_boff) * 1e6
let b_offset_mv = (v(x_b) - v(y_b)) * 1e3
let b_dc_error_ua = i(vz_b) * 1e6
print b_idd_on_ua b_idd_off_ua b_offset_mv b_dc_error_ua
let gyrator_idd_on_ua = a_idd_on_ua + b_idd_on_ua
print gyrator_idd_on_ua
ac dec 20 1k 2G
let mi_alpha_ac = -i(vz_mi)/(2*i(vr_mi))
let mi_alpha_mag = mag(mi_alpha_ac)
let mi_alpha_lo_mag = mag(-i(vz_milo)/(2*i(vr_milo)))
let mi_alpha_hi_mag = mag(-i(vz_mihi)/(2*i(vr_mihi)))
let mi_beta_ac = -1 * v(x_mi) / v(y_mi)
let mi_beta_mag = mag(mi_beta_ac)
let mi_alpha_phase = 180 / pi * cph(mi_alpha_ac)
meas ac mi_alpha find mi_alpha_mag at=10k
meas ac mi_alpha_lo find mi_alpha_lo_mag at=10k
meas ac mi_alpha_hi find mi_alpha_hi_mag at=10k
meas ac mi_beta find mi_beta_mag at=10k
meas ac mi_alpha_phase_1m_deg find mi_alpha_phase at=1Meg
meas ac mi_alpha_phase_5m_deg find mi_alpha_phase at=5Meg
let mi_alpha_db = db(mi_alpha_mag) - db(mi_alpha)
let mi_beta_db = db(mi_beta_mag) - db(mi_beta)
let mi_alpha_dev = abs(mi_alpha_db)
meas ac mi_alpha_bw when mi_alpha_dev=3 rise=1
meas ac mi_beta_bw when mi_beta_db=-3 fall=1
let mi_alpha_bw_mhz = mi_alpha_bw / 1e6
let mi_beta_bw_mhz = mi_beta_bw / 1e6
let mi_gz_mag = mag(i(vz_migz)) * 1e6
meas ac mi_gz_us find mi_gz_mag at=10k
let mi_rx_mag = mag(v(x_mirx))
meas ac mi_rx_ohm find mi_rx_mag at=10k
let mi_cy = imag(-i(vy_mi)) / (2 * pi * frequency) * 1e15
meas ac mi_cy_ff find mi_cy at=1Meg
print mi_alpha_bw_mhz mi_beta_bw_mhz
let a_alpha_ac = -i(vz_a)/i(vr_a)
let a_alpha_mag = mag(a_alpha_ac)
let a_alpha_lo_mag = mag(-i(vz_alo)/i(vr_alo))
let a_alpha_hi_mag = mag(-i(vz_ahi)/i(vr_ahi))
let a_beta_ac = 1 * v(x_a) / v(y_a)
let a_beta_mag = mag(a_beta_ac)
let a_alpha_phase = 180 / pi * cph(a_alpha_ac)
meas ac a_alpha find a_alpha_mag at=10k
meas ac a_alpha_lo find a_alpha_lo_mag at=10k
meas ac a_alpha_hi find a_alpha_hi_mag at=10k
meas ac a_beta find a_beta_mag at=10k
meas ac a_alpha_phase_1m_deg find a_alpha_phase at=1Meg
meas ac a_alpha_phase_5m_deg find a_alpha_phase at=5Meg
let a_alpha_db = db(a_alpha_mag) - db(a_alpha)
let a_beta_db = db(a_beta_mag) - db(a_beta)
let a_alpha_dev = abs(a_alpha_db)
meas ac a_alpha_bw when a_alpha_dev=3 rise=1
meas ac a_beta_bw when a_beta_db=-3 fall=1
let a_alpha_bw_mhz = a_alpha_bw / 1e6
let a_beta_bw_mhz = a_beta_bw / 1e6
let a_gz_mag = mag(i(vz_agz)) * 1e6
meas ac a_gz_us find a_gz_mag at=10k
let a_rx_mag = mag(v(x_arx))
meas ac a_rx_ohm find a_rx_mag at=10k
let a_cy = imag(-i(vy_a)) / (2 * pi * frequency) * 1e15
meas ac a_cy_ff find a_cy at=1Meg
print a_alpha_bw_mhz a_beta_bw_mhz
let b_alpha_ac = i(vz_b)/i(vr_b)
let b_alpha_mag = mag(b_alpha_ac)
let b_alpha_lo_mag = mag(i(vz_blo)/i(vr_blo))
let b_alpha_hi_mag = mag(i(vz_bhi)/i(vr_bhi))
let b_beta_ac = 1 * v(x_b) / v(y_b)
let b_beta_mag = mag(b_beta_ac)
let b_alpha_phase = 180 / pi * cph(b_alpha_ac)
meas ac b_alpha find b_alpha_mag at=10k
meas ac b_alpha_lo find b_alpha_lo_mag at=10k
meas ac b_alpha_hi find b_alpha_hi_mag at=10k
meas ac b_beta find b_beta_mag at=10k
meas ac b_alpha_phase_1m_deg find b_alpha_phase at=1Meg
meas ac b_alpha_phase_5m_deg find b_alpha_phase at=5Meg
let b_alpha_db = db(b_alpha_mag) - db(b_alpha)
let b_beta_db = db(b_beta_mag) - db(b_beta)
let b_alpha_dev = abs(b_alpha_db)
meas ac b_alpha_bw when b_alpha_dev=3 rise=1
meas ac b_beta_bw when b_beta_db=-3 fall=1
let b_alpha_bw_mhz = b_alpha_bw / 1e6
let b_beta_bw_mhz = b_beta_bw / 1e6
let b_gz_mag = mag(i(vz_bgz)) * 1e6
meas ac b_gz_us find b_gz_mag at=10k
let b_rx_mag = mag(v(x_brx))
meas ac b_rx_ohm find b_rx_mag at=10k
let b_cy = imag(-i(vy_b)) / (2 * pi * frequency) * 1e15
meas ac b_cy_ff find b_cy at=1Meg
print b_alpha_bw_mhz b_beta_bw_mhz
let loop_follower = -v(xl_follower) / v(fb_follower)
let loop_follower_db = db(loop_follower)
let loop_follower_phase = 180 / pi * cph(loop_follower)
meas ac follower_loop_dc_db find loop_follower_db at=1k
meas ac follower_crossing when loop_follower_db=0 fall=1
meas ac follower_crossing_phase find loop_follower_phase when loop_follower_db=0 fall=1
let follower_pm_deg = 180 + follower_crossing_phase
let follower_crossing_mhz = follower_crossing / 1e6
print follower_pm_deg follower_crossing_mhz
let loop_tank = -v(xl_tank) / v(fb_tank)
let loop_tank_db = db(loop_tank)
let loop_tank_phase = 180 / pi * cph(loop_tank)
meas ac tank_loop_dc_db find loop_tank_db at=1k
meas ac tank_crossing when loop_tank_db=0 fall=1
meas ac tank_crossing_phase find loop_tank_phase when loop_tank_db=0 fall=1
let tank_pm_deg = 180 + tank_crossing_phase
let tank_crossing_mhz = tank_crossing / 1e6
print tank_pm_deg tank_crossing_mhz
.endc
.end
