* odcw_plat_1 pulse probe: the internal pulse and the write of x at each CLK slew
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
.include "../../cells/odcw_plat_1.spice"

* set supply and temperature
.param vdd=1.8
.temp 25
.option seed=1

* stimulus timing (s): a 1 ns CLK pulse with 10 ps edges at 0.3 ns stores the old level, D moves at 2 ns, and
* the measured CLK rise has its 50% point at 5 ns
.param slew=10p
.param ramp='slew/0.6' fast='10p/0.6' rise=5n

* drive the supplies
Vvpwr vpwr 0 'vdd'
Vvgnd vgnd 0 0

* drive CLK: the storing pulse, then the measured rise, high to the end
Vclk clk 0 PWL(0 0 '0.3n-fast/2' 0 '0.3n+fast/2' 'vdd' '1.3n-fast/2' 'vdd' '1.3n+fast/2' 0
+ 'rise-ramp/2' 0 'rise+ramp/2' 'vdd')

* move D at 2 ns: d_up writes x high (D falls), d_dn writes x low (D rises)
Vd_up d_up 0 PWL(0 'vdd' '2n-fast/2' 'vdd' '2n+fast/2' 0)
Vd_dn d_dn 0 PWL(0 0 '2n-fast/2' 0 '2n+fast/2' 'vdd')

* place a cell for each direction of x
Xup clk d_up vgnd vgnd vpwr vpwr q_up odcw_plat_1
Xdn clk d_dn vgnd vgnd vpwr vpwr q_dn odcw_plat_1

* load the outputs
Cq_up q_up 0 2f
Cq_dn q_dn 0 2f

.control
set num_threads=1

* at each CLK slew: the pulse p (50% to 50%), and from p's rise the time x takes to reach 10% of
* its new rail, for each direction
foreach slew 10p 100p 500p 1.5n
  alterparam slew = $slew
  reset
  tran 2p 9n
  let half = 0.5*v(vpwr)[0]
  let top = 0.9*v(vpwr)[0]
  let bottom = 0.1*v(vpwr)[0]
  meas tran rise_up when v(xup.p)=$&half rise=2
  meas tran fall_up when v(xup.p)=$&half fall=2
  meas tran rise_dn when v(xdn.p)=$&half rise=2
  meas tran fall_dn when v(xdn.p)=$&half fall=2
  meas tran x_up when v(xup.x)=$&top rise=1 td=3n
  meas tran x_dn when v(xdn.x)=$&bottom fall=1 td=3n
  meas tran end_up find v(xup.x) at=8.9n
  meas tran end_dn find v(xdn.x) at=8.9n
  let pulse_up = fall_up - rise_up
  let pulse_dn = fall_dn - rise_dn
  let write_up = x_up - rise_up
  let write_dn = x_dn - rise_dn
  * Compare with gt and lt, because > and < redirect output in the control language.
  let held = end_up gt top and end_dn lt bottom
  echo "plat_pulse_probe: $slew = $&pulse_up $&write_up $&pulse_dn $&write_dn $&held"
  destroy all
end
.endc
.end
