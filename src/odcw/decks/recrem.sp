* odcw recovery/removal deck: {cell} at {corner} ({process}, {vdd} V, {temp} C)
* One transient run a point. Each point drives CLK, D, SET_B and RESET_B with PWL sources whose
* times and levels are .params; the .control block alterparams them, resets and re-runs tran.
* Recovery: SET_B (RESET_B) held active from 0, D at the other level, released t before the CLK
* rising edge; pass if Q, Q_N and the slave node take D's levels within 10% of the rails at the end.
* Removal: released t after the CLK rising edge; pass if Q and Q_N never cross half the swing from
* the start of the CLK ramp and all end within 10% of the set (reset) rails ({settle_ns} ns settle).
{models}
.include "{netlist}"
.option seed=1
.temp {temp}
.param vdd={vdd}
{params}
VVPWR vpwr 0 'vdd'
VVGND vgnd 0 0
{sources}
XDUT {ports} {cell}
{loads}
.control
{points}
echo "ODCW END"
.endc
.end
