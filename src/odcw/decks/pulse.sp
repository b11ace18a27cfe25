* odcw min_pulse_width deck: {cell} at {corner} ({process}, {vdd} V, {temp} C)
* One transient run a point. Each point drives CLK, D, SET_B and RESET_B with PWL sources whose
* times and levels are .params; the .control block alterparams them, resets and re-runs tran.
* A point: fix the stored level with SET_B or RESET_B, then a trapezoid pulse of 50% width W whose
* ramps reach the rails (0-100% in slew/0.6); read Q, Q_N and the slave node at the end of the
* settle window ({settle_ns} ns after the pulse). Pass: each within 10% of its rail.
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
