* odcw_strbcap_1 write probe
* load models and cell
* sky130A tt: FET model subset of /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "/opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "../../cells/odcw_strbcap_1.spice"

* set supply and temperature
.param vdd=1.8
.temp 25
.option seed=1

* stimulus timing (s)
.param slew=10p wrd=1n wpgm=10n tdat=0.5n tback=1u
.param ramp='slew/0.6' fast='10p/0.6' rise='4.5n+ramp/2'

* program pair timing: STROBE close (50%), low time, D move 7 ps before the reopening ramp
.param close_pgm='0.5n+ramp/2' low_pgm=4n
.param rise_pgm='close_pgm+low_pgm' tdat_pgm='rise_pgm-ramp/2-7p-fast/2'

* mode levels of the program pair at the operating point, and of each pair after the move
.param op_rden=0 op_pgmen=1
.param rd_rden=1 pgm_rden=0 pgm_pgmen=1

* drive the supplies
Vvpwr vpwr 0 'vdd'
Vvgnd vgnd 0 0

* drive STROBE of the read pair and of the program pair
Vstrobe_rd strobe_rd 0 PWL(0 'vdd' '0.2n-fast/2' 'vdd' '0.2n+fast/2' 0 'rise-ramp/2' 0 'rise+ramp/2' 'vdd'
+ 'max(rise+wrd-ramp/2, rise+ramp/2+1f)' 'vdd' 'rise+wrd+ramp/2' 0)
Vstrobe_pgm strobe_pgm 0 PWL(0 'vdd' 'close_pgm-ramp/2' 'vdd' 'close_pgm+ramp/2' 0
+ 'max(rise_pgm-ramp/2, close_pgm+ramp/2+1f)' 0 'rise_pgm+ramp/2' 'vdd'
+ 'max(rise_pgm+wpgm-ramp/2, rise_pgm+ramp/2+1f)' 'vdd' 'rise_pgm+wpgm+ramp/2' 0)

* move RDEN and PGMEN from each pair's starting mode to its own mode at 0.5 ns
Vrden_rd rden_rd 0 PWL(0 'vdd' '0.5n-fast/2' 'vdd' '0.5n+fast/2' 'rd_rden*vdd')
Vrden_pgm rden_pgm 0 PWL(0 'op_rden*vdd' '0.5n-fast/2' 'op_rden*vdd' '0.5n+fast/2' 'pgm_rden*vdd')
Vpgmen_pgm pgmen_pgm 0 PWL(0 'op_pgmen*vdd' '0.5n-fast/2' 'op_pgmen*vdd' '0.5n+fast/2' 'pgm_pgmen*vdd')

* move D to the new level, at tdat for the read pair and tdat_pgm for the program pair, and back at tback
Vd_fall d_fall 0 PWL(0 'vdd' 'tdat-fast/2' 'vdd' 'tdat+fast/2' 0 'tback-fast/2' 0 'tback+fast/2' 'vdd')
Vd_rise d_rise 0 PWL(0 0 'tdat-fast/2' 0 'tdat+fast/2' 'vdd' 'tback-fast/2' 'vdd' 'tback+fast/2' 0)
Vd_fall_pgm d_fall_pgm 0 PWL(0 'vdd' 'tdat_pgm-fast/2' 'vdd' 'tdat_pgm+fast/2' 0 'tback-fast/2' 0 'tback+fast/2' 'vdd')
Vd_rise_pgm d_rise_pgm 0 PWL(0 0 'tdat_pgm-fast/2' 0 'tdat_pgm+fast/2' 'vdd' 'tback-fast/2' 'vdd' 'tback+fast/2' 0)

* place the read pair (r) and the program pair (p), writing 0 and 1
Xr0 strobe_rd d_fall rden_rd vgnd vgnd vgnd vpwr vpwr q_r0 qn_r0 odcw_strbcap_1
Xr1 strobe_rd d_rise rden_rd vgnd vgnd vgnd vpwr vpwr q_r1 qn_r1 odcw_strbcap_1
Xp0 strobe_pgm d_fall_pgm rden_pgm pgmen_pgm vgnd vgnd vpwr vpwr q_p0 qn_p0 odcw_strbcap_1
Xp1 strobe_pgm d_rise_pgm rden_pgm pgmen_pgm vgnd vgnd vpwr vpwr q_p1 qn_p1 odcw_strbcap_1

* load the outputs
Cq_r0 q_r0 0 2f
Cqn_r0 qn_r0 0 2f
Cq_r1 q_r1 0 2f
Cqn_r1 qn_r1 0 2f
Cq_p0 q_p0 0 2f
Cqn_p0 qn_p0 0 2f
Cq_p1 q_p1 0 2f
Cqn_p1 qn_p1 0 2f

.control
set num_threads=1

* bisect both widths at each STROBE slew
foreach slew 10p 1.5n
  alterparam slew = $slew
  let ramp = $slew/0.6
  let close_pgm = 0.5n + ramp/2

  * close the program pair over both levels and keep STROBE low
  echo "strbcap_write_probe: timing the program low width at STROBE slew $slew"
  let stop_low = close_pgm + ramp/2 + 12n
  let top_low = stop_low - close_pgm
  let lowpgm = ramp
  alterparam low_pgm = $&stop_low
  reset
  tran 10p $&stop_low

  * find the last time x leaves the band about its rail, x_p0 at 0 and x_p1 at vdd
  let rail = v(vpwr)[0]
  let lower_p0 = -0.1*rail
  let upper_p0 = 0.1*rail
  let lower_p1 = 0.9*rail
  let upper_p1 = 1.1*rail
  meas tran min_p0 min v(xp0.x) from=$&close_pgm to=$&stop_low
  meas tran max_p0 max v(xp0.x) from=$&close_pgm to=$&stop_low
  meas tran min_p1 min v(xp1.x) from=$&close_pgm to=$&stop_low
  meas tran max_p1 max v(xp1.x) from=$&close_pgm to=$&stop_low
  meas tran end_p0 find v(xp0.x) at=$&stop_low
  meas tran end_p1 find v(xp1.x) at=$&stop_low
  let back = close_pgm + ramp
  if min_p0 lt lower_p0
    meas tran back_p0 when v(xp0.x)=$&lower_p0 rise=last
    if back_p0 gt back
      let back = back_p0
    end
  end
  if max_p0 gt upper_p0
    meas tran back_p0 when v(xp0.x)=$&upper_p0 fall=last
    if back_p0 gt back
      let back = back_p0
    end
  end
  if min_p1 lt lower_p1
    meas tran back_p1 when v(xp1.x)=$&lower_p1 rise=last
    if back_p1 gt back
      let back = back_p1
    end
  end
  if max_p1 gt upper_p1
    meas tran back_p1 when v(xp1.x)=$&upper_p1 fall=last
    if back_p1 gt back
      let back = back_p1
    end
  end

  * An x still outside its band at the end has no low width, so it reads as the window's length.
  let lowpgm = back - close_pgm
  if end_p0 lt lower_p0 or end_p0 gt upper_p0 or end_p1 lt lower_p1 or end_p1 gt upper_p1
    let lowpgm = top_low
  end
  echo "strbcap_write_probe: low program $slew = $&lowpgm $&ramp $&top_low"
  destroy all

  * reopen the program pair the low width after its close
  echo "strbcap_write_probe: bisecting at STROBE slew $slew"
  alterparam low_pgm = $&lowpgm
  let rise = 4.5n + ramp/2
  let rise_pgm = close_pgm + lowpgm
  let lo_rd = ramp
  let top_rd = ramp + 2n
  let hi_rd = top_rd
  let lo_pgm = ramp
  let top_pgm = ramp + 40n
  let hi_pgm = top_pgm
  let step = 0
  while step < 16
    let w_rd = (lo_rd + hi_rd)/2
    let w_pgm = (lo_pgm + hi_pgm)/2
    alterparam wrd = $&w_rd
    alterparam wpgm = $&w_pgm
    reset
    let end_rd = rise + w_rd + ramp/2 + 10n
    let end_pgm = rise_pgm + w_pgm + ramp/2 + 10n
    let stop = end_pgm + 10p
    if end_rd gt end_pgm
      let stop = end_rd + 10p
    end
    tran 10p $&stop

    * read x, Q and Q_N 10 ns after the STROBE fall ends
    let top = 0.9*v(vpwr)[0]
    let bottom = 0.1*v(vpwr)[0]
    meas tran x_r0 find v(xr0.x) at=$&end_rd
    meas tran x_r1 find v(xr1.x) at=$&end_rd
    meas tran x_p0 find v(xp0.x) at=$&end_pgm
    meas tran x_p1 find v(xp1.x) at=$&end_pgm
    meas tran q_r0 find v(q_r0) at=$&end_rd
    meas tran q_r1 find v(q_r1) at=$&end_rd
    meas tran q_p0 find v(q_p0) at=$&end_pgm
    meas tran q_p1 find v(q_p1) at=$&end_pgm
    meas tran qn_r0 find v(qn_r0) at=$&end_rd
    meas tran qn_r1 find v(qn_r1) at=$&end_rd
    meas tran qn_p0 find v(qn_p0) at=$&end_pgm
    meas tran qn_p1 find v(qn_p1) at=$&end_pgm
    * Compare with gt and lt, because > and < redirect output in the control language.
    let ok_rd = x_r0 gt top and q_r0 lt bottom and qn_r0 gt top and x_r1 lt bottom and q_r1 gt top and qn_r1 lt bottom
    let ok_pgm = x_p0 gt top and q_p0 lt bottom and qn_p0 gt top and x_p1 lt bottom and q_p1 gt top and qn_p1 lt bottom

    * keep the passing width as the upper bound
    if ok_rd
      let hi_rd = w_rd
    else
      let lo_rd = w_rd
    end
    if ok_pgm
      let hi_pgm = w_pgm
    else
      let lo_pgm = w_pgm
    end
    destroy all
    let step = step + 1
  end
  echo "strbcap_write_probe: width read $slew = $&hi_rd $&ramp $&top_rd"
  echo "strbcap_write_probe: width program $slew = $&hi_pgm $&ramp $&top_pgm"
end

* hold through a 20 ns STROBE pulse with RDEN and PGMEN low
echo "strbcap_write_probe: holding through a 20 ns STROBE pulse"
alterparam slew = 10p
alterparam wrd = 20n
alterparam wpgm = 20n
alterparam rd_rden = 0
alterparam pgm_pgmen = 0

* start the program pair in read mode, with STROBE and D on the read pair's times
let low_hold = 4.3n + 10p/1.2
alterparam close_pgm = 0.2n
alterparam low_pgm = $&low_hold
alterparam tdat_pgm = 0.5n
alterparam op_rden = 1
alterparam op_pgmen = 0
reset
let end_hold = 1n + 10p/1.2 + 23n
tran 10p $&end_hold
let top = 0.9*v(vpwr)[0]
let bottom = 0.1*v(vpwr)[0]
meas tran x_r0 find v(xr0.x) at=$&end_hold
meas tran x_r1 find v(xr1.x) at=$&end_hold
meas tran x_p0 find v(xp0.x) at=$&end_hold
meas tran x_p1 find v(xp1.x) at=$&end_hold
meas tran q_r0 find v(q_r0) at=$&end_hold
meas tran q_r1 find v(q_r1) at=$&end_hold
meas tran q_p0 find v(q_p0) at=$&end_hold
meas tran q_p1 find v(q_p1) at=$&end_hold
meas tran qn_r0 find v(qn_r0) at=$&end_hold
meas tran qn_r1 find v(qn_r1) at=$&end_hold
meas tran qn_p0 find v(qn_p0) at=$&end_hold
meas tran qn_p1 find v(qn_p1) at=$&end_hold
meas tran peak_r0 max v(xr0.x) from=1n to=$&end_hold
meas tran peak_p0 max v(xp0.x) from=1n to=$&end_hold
meas tran dip_r1 min v(xr1.x) from=1n to=$&end_hold
meas tran dip_p1 min v(xp1.x) from=1n to=$&end_hold
let ok_hold_0 = x_r0 lt bottom and q_r0 gt top and qn_r0 lt bottom and x_p0 lt bottom and q_p0 gt top and qn_p0 lt bottom
let ok_hold_1 = x_r1 gt top and q_r1 lt bottom and qn_r1 gt top and x_p1 gt top and q_p1 lt bottom and qn_p1 gt top
let ok_hold = ok_hold_0 and ok_hold_1
let bump = vector(4)
let bump[0] = peak_r0
let bump[1] = peak_p0
let bump[2] = v(vpwr)[0] - dip_r1
let bump[3] = v(vpwr)[0] - dip_p1
let worst = vecmax(bump)
echo "strbcap_write_probe: hold = $&ok_hold $&worst"
destroy all

* time program-mode STROBE->Q, then D->Q while STROBE stays high
echo "strbcap_write_probe: timing program-mode delays"
alterparam rd_rden = 1
alterparam pgm_pgmen = 1
alterparam wpgm = 60n
let rise = 4.5n + 10p/1.2
let back = rise + 25n
alterparam tback = $&back
reset
let stop = rise + 55n
tran 10p $&stop
let half = 0.5*v(vpwr)[0]
meas tran strobe_q_fall trig v(strobe_pgm) val=$&half rise=1 targ v(q_p0) val=$&half fall=1
meas tran strobe_q_rise trig v(strobe_pgm) val=$&half rise=1 targ v(q_p1) val=$&half rise=1
meas tran d_q_rise trig v(d_fall_pgm) val=$&half rise=1 targ v(q_p0) val=$&half rise=1
meas tran d_q_fall trig v(d_rise_pgm) val=$&half fall=1 targ v(q_p1) val=$&half fall=1
let last = length(time) - 1
let settled = v(q_p0)[last] gt 1.8*half and v(q_p1)[last] lt 0.2*half
echo "strbcap_write_probe: delay strobe_q = $&strobe_q_rise $&strobe_q_fall"
echo "strbcap_write_probe: delay d_q = $&d_q_rise $&d_q_fall $&settled"
.endc
.end
