* odcw setup/hold deck: {cell} at {corner} ({process}, {vdd} V, {temp} C)
* load models and cell
{models}
.include "{netlist}"
* set seed, temperature and supply
.option seed=1
.temp {temp}
.param vdd={vdd}
* drive the pins
{params}
VVPWR vpwr 0 'vdd'
VVGND vgnd 0 0
{sources}
* place the cell and its loads
XDUT {ports} {cell}
{loads}
* run every point
.control
{points}
echo "ODCW END"
.endc
.end
