# Timed path: tt_025C_1v80

Made by `python3 -m odcw.timedpath --corner tt_025C_1v80 --lib build/lib/odcw__tt_025C_1v80.lib --report reports/timed-path-tt_025C_1v80.md` on 2026-12-22 with OpenSTA 3.1.0 and ngspice-45 (tt, 1.8 V, 25 C).

The design is tests/cases/path_top.v. Three odcw_dfsr_1 form a chain on clock clk: ff1 takes
port d, ff2 takes the Q of ff1, and ff3 takes the Q of ff2 and drives port q. Port sb drives the
SET_B of ff2 and port rb the RESET_B of ff3. The other SET_B and RESET_B pins are tied to constant
1, which the ngspice deck connects to VPWR. The pulse latch pl1 (odcw_plat_1) takes q as D and
drives port qp. It is clocked from its own port clkp, which the SDC defines as a second clock with
the period and waveform of clk.

Four odcw_strbcap_1 carry read-mode and program-mode paths into a following cell. sr (RDEN at 1,
PGMEN at 0) and sp (RDEN at 0, PGMEN at 1) capture port ds on clock strobe. tr and tp are held
open in read mode (STROBE and RDEN at 1, PGMEN at 0) and take the Q of sr and sp to ports qs and
qsp. The D->Q delay of tr and tp depends on the transition at their D, so the tr/Q and tp/Q rows
check the transition that OpenSTA gives the Q of sr and sp in each mode. ds is launched from the
strobe fall, which is why its input delay below includes the 20 ns of strobe high, and it arrives
while sr and sp are closed. OpenSTA then times no D->Q path from ds through them.
tests/cases/path_top.sdc sets the bench, and the table below is what OpenSTA reports back from it:

| setting | value |
|---|---|
| clock clk | ideal, period 10 ns, rising at 0 ns, transition 0.1 ns |
| clock clkp | ideal, period 10 ns, rising at 0 ns, transition 0.1 ns |
| clock strobe | ideal, period 40 ns, rising at 0 ns, transition 0.1 ns |
| input d | transition 0.2 ns, input delay 0.5 ns |
| input ds | transition 0.2 ns, input delay 20.6 ns |
| input rb | transition 0.2 ns, input delay 0.3 ns |
| input sb | transition 0.2 ns, input delay 0.4 ns |
| output q | load 0.01 pF |
| output qp | load 0.01 pF |
| output qs | load 0.01 pF |
| output qsp | load 0.01 pF |

sta/timed_path.tcl reads build/lib/odcw__tt_025C_1v80.lib and prints the arrival that OpenSTA computes at every D and Q
pin, rise and fall, for each path that reaches the pin. A path is named by the cell input it came
through last (CLK, STROBE, SET_B, RESET_B or D), or `input` where a port drives the pin. Paths
through preset and clear arcs are enabled for this.

One ngspice run of the same netlist, built from cells/odcw_dfsr_1.spice, cells/odcw_plat_1.spice
and cells/odcw_strbcap_1.spice, drives every port with PWL ramps whose 20-80% time is the
transition above, 5 ns apart. d toggles through the chain on clk edges. sb and rb are each
pulsed low once with CLK low and once with CLK high, and the slower of the two is compared, as
OpenSTA's arrival is the worst over the CLK level. After that, one clkp pulse loads pl1 with a low
q, and two more take a high q and a low q, each 10 ns after the clk edge that moved q. pl1 has its
own clock port because it holds its D open past the CLK edge by its hold requirement, which
exceeds the CLK->Q of ff3 at some corners. On a shared clk edge, pl1 could then take the new q in
the same cycle, and its CLK->Q arrival would not be defined. Last, a strobe pulse with ds low
writes sr and sp, whose state is unknown until then, and two more take a high and a low ds
through both into tr and tp. Each strobe pulse is 20 ns long, because a program write needs
STROBE high for its program width and the program-mode arrivals take several ns at a slow corner.

Each arrival is the 50% crossing of the pin, taken from the 50% time of the clock edge that
launched it, or from the edge of d, sb, rb or ds less its input delay. Note that ports d and ds
drive ff1/D, sr/D and sp/D directly, so both sides give these pins exactly the input delay of
the port, and that pl1/D, tr/D and tp/D are the nets q, sq1 and sq2, so their rows repeat those
of ff3/Q, sr/Q and sp/Q. A row passes when |OpenSTA - ngspice| <= 10% of ngspice. The
gate passes when every row passes and no pin or edge is missing from either side.

## Running the gate

You run every corner of the Makefile with `make timed-path`, or one corner with:

```
python3 -m odcw.timedpath --corner tt_025C_1v80 --lib build/lib/odcw__tt_025C_1v80.lib --report reports/timed-path-tt_025C_1v80.md
```

The command exits 0 when the gate passes, 1 when it fails and 2 when a run or its output cannot
be used. OpenSTA's output and the ngspice deck and log are kept in build/run/timed_path/<corner>.

## Arrivals

| pin | edge | path | OpenSTA (ps) | ngspice (ps) | error (%) | verdict |
|---|---|---|---|---|---|---|
| ff1/D | rise | input | 500.0 | 500.0 | +0.0 | pass |
| ff1/D | fall | input | 500.0 | 500.0 | +0.0 | pass |
| ff1/Q | rise | CLK | 364.1 | 361.2 | +0.8 | pass |
| ff1/Q | fall | CLK | 395.7 | 389.9 | +1.5 | pass |
| ff2/D | rise | CLK | 364.1 | 361.2 | +0.8 | pass |
| ff2/D | fall | CLK | 395.7 | 389.9 | +1.5 | pass |
| ff2/Q | rise | CLK | 364.1 | 361.3 | +0.8 | pass |
| ff2/Q | rise | SET_B | 884.7 | 882.6 | +0.2 | pass |
| ff2/Q | fall | CLK | 395.7 | 389.9 | +1.5 | pass |
| ff3/D | rise | CLK | 364.1 | 361.3 | +0.8 | pass |
| ff3/D | rise | SET_B | 884.7 | 882.6 | +0.2 | pass |
| ff3/D | fall | CLK | 395.7 | 389.9 | +1.5 | pass |
| ff3/Q | rise | CLK | 500.4 | 501.6 | -0.2 | pass |
| ff3/Q | fall | CLK | 547.3 | 545.5 | +0.3 | pass |
| ff3/Q | fall | RESET_B | 1203.5 | 1196.6 | +0.6 | pass |
| pl1/D | rise | CLK | 500.4 | 501.6 | -0.2 | pass |
| pl1/D | fall | CLK | 547.3 | 545.5 | +0.3 | pass |
| pl1/D | fall | RESET_B | 1203.5 | 1196.6 | +0.6 | pass |
| pl1/Q | rise | CLK | 390.1 | 391.5 | -0.4 | pass |
| pl1/Q | fall | CLK | 363.6 | 365.0 | -0.4 | pass |
| sp/D | rise | input | 20600.0 | 20600.0 | +0.0 | pass |
| sp/D | fall | input | 20600.0 | 20600.0 | +0.0 | pass |
| sp/Q | rise | STROBE | 2836.1 | 2833.8 | +0.1 | pass |
| sp/Q | fall | STROBE | 4289.5 | 4284.3 | +0.1 | pass |
| sr/D | rise | input | 20600.0 | 20600.0 | +0.0 | pass |
| sr/D | fall | input | 20600.0 | 20600.0 | +0.0 | pass |
| sr/Q | rise | STROBE | 379.4 | 377.9 | +0.4 | pass |
| sr/Q | fall | STROBE | 415.2 | 411.5 | +0.9 | pass |
| tp/D | rise | STROBE | 2836.1 | 2833.8 | +0.1 | pass |
| tp/D | fall | STROBE | 4289.5 | 4284.3 | +0.1 | pass |
| tp/Q | rise | D | 3147.2 | 3149.6 | -0.1 | pass |
| tp/Q | fall | D | 4651.2 | 4646.8 | +0.1 | pass |
| tr/D | rise | STROBE | 379.4 | 377.9 | +0.4 | pass |
| tr/D | fall | STROBE | 415.2 | 411.5 | +0.9 | pass |
| tr/Q | rise | D | 690.5 | 693.2 | -0.4 | pass |
| tr/Q | fall | D | 776.9 | 767.4 | +1.2 | pass |

The gate passes.

## SET_B and RESET_B at each CLK level

The ngspice arrival of the table above is the greater of these.

| pin | edge | path | CLK during the pulse | ngspice (ps) |
|---|---|---|---|---|
| ff2/Q | rise | SET_B | low | 809.8 |
| ff2/Q | rise | SET_B | high | 882.6 |
| ff3/D | rise | SET_B | low | 809.8 |
| ff3/D | rise | SET_B | high | 882.6 |
| ff3/Q | fall | RESET_B | low | 887.5 |
| ff3/Q | fall | RESET_B | high | 1196.6 |
| pl1/D | fall | RESET_B | low | 887.5 |
| pl1/D | fall | RESET_B | high | 1196.6 |
