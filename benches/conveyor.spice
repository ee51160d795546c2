Conveyor characterisation, the gyrator's two forms

* a and b are the gyrator's conveyors with their copies pulled from and
* pushed into Z (alpha = Iout/I(R) with its designed sign). Each form has
* instances for the AC figures with Z at its operating voltage and 0.15 V
* either side, for the copy output conductance, for Rx, and with EN low. X
* drives 20 kOhm of rppd to VREF, two of the block's units, with 50 fF of
* wiring beside it. One more instance of each form shares a Y source that
* the dc sweep at the end takes from 0 to 1.2 V, for the output range at X.
* The specified block's MICCII- has its own deck, benches/miccii/conveyor.spice.

.param vref = 0.6
.param zswing = 0.15

vref vref 0 {vref}
ven en 0 {vdd}
voff off 0 0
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
* output range: Y swept by dc, X into R1, Z at VREF
vdd_range vdd_range 0 {vdd}
vy_range y_range 0 {vref}
xarange y_range x_arange z_arange vref en vdd_range 0 conveyor_minus
XRarangea x_arange xm_arange 0 rppd w=1u l=38.65u b=0
XRarangeb xm_arange vref 0 rppd w=1u l=38.65u b=0
vz_arange z_arange 0 {vref}
xbrange y_range x_brange z_brange vref en vdd_range 0 conveyor_plus
XRbrangea x_brange xm_brange 0 rppd w=1u l=38.65u b=0
XRbrangeb xm_brange vref 0 rppd w=1u l=38.65u b=0
vz_brange z_brange 0 {vref}
* gyrator follower loop, broken at the feedback input
vdd_gyrator vdd_gyrator 0 {vdd}
vyl_gyrator yl_gyrator 0 {vref}
xbias_gyrator en enb_gyrator nb_gyrator gref_gyrator pb_gyrator ncas_gyrator pcas_gyrator ncas1_gyrator pcas1_gyrator ncasr_gyrator pcasr_gyrator rdy_gyrator rdyb_gyrator vdd_gyrator 0 bias
xfol_gyrator yl_gyrator fb_gyrator xl_gyrator a_gyrator nb_gyrator gref_gyrator ncas_gyrator pcas1_gyrator pcas_gyrator qp_gyrator qn_gyrator en enb_gyrator vdd_gyrator 0 follower
XRl_gyratora xl_gyrator xml_gyrator 0 rppd w=1u l=38.65u b=0
XRl_gyratorb xml_gyrator vref 0 rppd w=1u l=38.65u b=0
cl_gyrator xl_gyrator 0 50f
lbreak_gyrator xl_gyrator fb_gyrator 1G
cbreak_gyrator fb_gyrator inj_gyrator 1
vinj_gyrator inj_gyrator 0 dc 0 ac 1
.control
op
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
let loop_gyrator = -v(xl_gyrator) / v(fb_gyrator)
let loop_gyrator_db = db(loop_gyrator)
let loop_gyrator_phase = 180 / pi * cph(loop_gyrator)
meas ac gyrator_loop_dc_db find loop_gyrator_db at=1k
meas ac gyrator_crossing when loop_gyrator_db=0 fall=1
meas ac gyrator_crossing_phase find loop_gyrator_phase when loop_gyrator_db=0 fall=1
let gyrator_pm_deg = 180 + gyrator_crossing_phase
let gyrator_crossing_mhz = gyrator_crossing / 1e6
print gyrator_pm_deg gyrator_crossing_mhz
* Output range: the lowest and highest X over the contiguous part of the
* sweep around Y = VREF where X follows Y within 10 mV of its offset at
* VREF, each end interpolated between the last point inside and the first
* outside. We walk out from VREF in place of meas when, which counts
* crossings from the sweep's start and so picks the wrong one where the
* error leaves the band and comes back. ngspice reads an index past a
* vector's end as its last element with only a warning, so every walk stops
* at the sweep's ends. tests/test_conveyor_range.py runs the lines from the
* dc sweep to the end on known followers.
dc vy_range 0 1.2 10m
let range_tolerance = 10e-3
let range_y = v(y_range)
let range_vref = v(vref)[0]
let range_last = length(range_y) - 1
let a_range_x = v(x_arange)
let a_range_error = v(x_arange) - v(y_range)
let b_range_x = v(x_brange)
let b_range_error = v(x_brange) - v(y_range)
foreach form a b
  let range_x = {$form}_range_x
  let range_error = {$form}_range_error

  * sweep point at VREF
  let range_centre = 0
  while range_centre < range_last
    if range_y[range_centre] > range_vref - 1e-6
      break
    end
    let range_centre = range_centre + 1
  end

  * An Error line voids the run, and no figure is printed.
  if abs(range_y[range_centre] - range_vref) > 1e-6
    echo Error: the output range sweep of $form has no point at VREF
  else
    let range_deviation = abs(range_error - range_error[range_centre])

    * down from VREF
    let range_down = range_centre
    while range_down > 0
      if range_deviation[range_down - 1] > range_tolerance
        break
      end
      let range_down = range_down - 1
    end
    let range_down_x = range_x[range_down]
    if range_down > 0
      let range_inside = range_deviation[range_down]
      let range_share = (range_tolerance - range_inside) / (range_deviation[range_down - 1] - range_inside)
      let range_down_x = range_x[range_down] + range_share * (range_x[range_down - 1] - range_x[range_down])
    end

    * up from VREF
    let range_up = range_centre
    while range_up < range_last
      if range_deviation[range_up + 1] > range_tolerance
        break
      end
      let range_up = range_up + 1
    end
    let range_up_x = range_x[range_up]
    if range_up < range_last
      let range_inside = range_deviation[range_up]
      let range_share = (range_tolerance - range_inside) / (range_deviation[range_up + 1] - range_inside)
      let range_up_x = range_x[range_up] + range_share * (range_x[range_up + 1] - range_x[range_up])
    end

    * lowest and highest X in the range
    let range_low = vecmin(range_x[range_down, range_up])
    let range_high = vecmax(range_x[range_down, range_up])
    if range_down_x < range_low
      let range_low = range_down_x
    end
    if range_up_x < range_low
      let range_low = range_up_x
    end
    if range_down_x > range_high
      let range_high = range_down_x
    end
    if range_up_x > range_high
      let range_high = range_up_x
    end

    let {$form}_x_low_v = range_low
    let {$form}_x_high_v = range_high
    let {$form}_x_at_y0_v = range_x[0]
    let {$form}_x_at_y1v2_v = range_x[range_last]
    print {$form}_x_low_v {$form}_x_high_v {$form}_x_at_y0_v {$form}_x_at_y1v2_v
  end

  * nothing carries over to the next form
  unlet range_x range_error range_deviation range_centre range_down range_up
  unlet range_down_x range_up_x range_inside range_share range_low range_high
end
.endc
.end
