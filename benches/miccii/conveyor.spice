Conveyor characterisation, the specified block's MICCII-

* mi is the specified block's MICCII- (alpha = Iz/(-2 Ix), currents into
* the terminals, so -i(vz)/(2 i(vr)) here). It has instances for the AC
* figures with Z at its operating voltage and 0.15 V either side, for the
* copy output conductance, for Rx, and with EN low. X drives 20 kOhm of rppd
* to VREF, two of the block's units, with 50 fF of wiring beside it. One more
* instance has its Y swept by the dc sweep at the end from 0 to 1.2 V, for
* the output range at X. The gyrator's forms have their own deck,
* benches/conveyor.spice.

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
* output range: Y swept by dc, X into R1, Z at VREF
vdd_range vdd_range 0 {vdd}
vy_range y_range 0 {vref}
xmirange y_range x_mirange z_mirange vref en vdd_range 0 conveyor_miccii
XRmirangea x_mirange xm_mirange 0 rppd w=1u l=38.65u b=0
XRmirangeb xm_mirange vref 0 rppd w=1u l=38.65u b=0
vz_mirange z_mirange 0 {vref}
* follower buffer loop, broken at the feedback input
vdd_follower vdd_follower 0 {vdd}
vyl_follower yl_follower 0 {vref}
xbias_follower en enb_follower nb_follower gref_follower pb_follower ncas_follower pcas_follower ncas1_follower pcas1_follower ncasr_follower pcasr_follower rdy_follower rdyb_follower vdd_follower 0 bias
xbuf_follower vref yl_follower fb_follower xl_follower a_follower vref vref nb_follower gref_follower ncas_follower ncas1_follower pcas1_follower pcas_follower qp_follower qn_follower en enb_follower vdd_follower 0 buffer
XRl_followera xl_follower xml_follower 0 rppd w=1u l=38.65u b=0
XRl_followerb xml_follower vref 0 rppd w=1u l=38.65u b=0
cl_follower xl_follower 0 50f
lbreak_follower xl_follower fb_follower 1G
cbreak_follower fb_follower inj_follower 1
vinj_follower inj_follower 0 dc 0 ac 1
* tank buffer loop into the specified block's X with a 10 pF tank
* behind the block's pin resistor (design review finding 13)
vdd_tank vdd_tank 0 {vdd}
vyl_tank yl_tank 0 {vref}
xbias_tank en enb_tank nb_tank gref_tank pb_tank ncas_tank pcas_tank ncas1_tank pcas1_tank ncasr_tank pcasr_tank rdy_tank rdyb_tank vdd_tank 0 bias
xbuf_tank yl_tank vref fb_tank xl_tank a_tank vref vref nb_tank gref_tank ncas_tank ncas1_tank pcas1_tank pcas_tank qp_tank qn_tank en enb_tank vdd_tank 0 buffer
XRl_tanka xl_tank xml_tank 0 rppd w=1u l=38.65u b=0
XRl_tankb xml_tank vref 0 rppd w=1u l=38.65u b=0
XRl_tankc xl_tank pin_tank 0 rppd w=2u l=1.32u b=0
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
let mi_range_x = v(x_mirange)
let mi_range_error = v(x_mirange) + v(y_range) - 2 * v(vref)
foreach form mi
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
