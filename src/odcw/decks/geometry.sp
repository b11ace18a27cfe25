* odcw geometry check deck: {cell}, {label} netlist ({process}, {vdd} V, {temp} C)
* load models and cell
{models}
.include "{netlist}"
* set seed, temperature and supply
.option seed=1
.temp {temp}
.param vdd={vdd}
* drive the pins: RESET_B releases, a CLK pulse stores !dnew, D moves to dnew, CLK rises at clk_t
.param clk_r=1e-11 clk_t=6e-9 cload=1e-15 dnew=1
VVPWR vpwr 0 'vdd'
VVGND vgnd 0 0
VRESET_B reset_b 0 PWL(0 0 {reset_start} 0 {reset_end} 'vdd')
VCLK clk 0 PWL(0 0 {pre_rise_start} 0 {pre_rise_end} 'vdd' {pre_fall_start} 'vdd' {pre_fall_end} 0 'clk_t-clk_r/2' 0 'clk_t+clk_r/2' 'vdd')
VD d 0 PWL(0 '(1-dnew)*vdd' {d_start} '(1-dnew)*vdd' {d_end} 'dnew*vdd')
* place the cell and its load
XDUT {ports} {cell}
CQ q 0 'cload'
* run every point
.control
{points}
echo "ODCW END"
.endc
.end
