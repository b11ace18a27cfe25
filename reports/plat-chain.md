# Back-to-back pulse latches

A pulse latch (odcw_plat_1) stays open while its internal pulse lasts after CLK rises, so D must
be held until the pulse has ended. When one latch drives the next with no logic between,
the new Q of the first reaches the second after one CLK->Q delay, while the second may still be
open. The hold check between them is therefore the one a pulse latch finds hardest, and the ratio
of the hold requirement to the CLK->Q delay shows how close a chain comes to failing it.

Made by `python3 -m odcw.platchain --lib lib/odcw__hot_low_supply.lib --lib lib/odcw__tt_025C_1v80.lib --lib lib/odcw__cold_high_supply.lib --report reports/plat-chain.md` on 2026-12-21 with OpenSTA 3.1.0.

## Design and constraints

The design is tests/cases/plat_chain.v. plat1 takes port d, plat2 takes plat1/Q and drives port q,
and both are clocked by port clk. tests/cases/plat_chain.sdc sets the clock below. Its input and
output settings do not reach the path from plat1 to plat2.

| setting | value |
|---|---|
| clock | clk, ideal, period 10 ns, rising at 0 ns |
| clock transition | 0.1 ns rise, 0.1 ns fall |

## Running the study

You time each corner's library with one command, one `--lib` a library:

```
python3 -m odcw.platchain --lib lib/odcw__tt_025C_1v80.lib --lib lib/odcw__hot_low_supply.lib \
    --lib lib/odcw__cold_high_supply.lib --report reports/plat-chain.md
```

sta/plat_chain.tcl reads one library under `sta -no_init -exit` and prints the min path (hold)
and the max path (setup) from plat1/CLK to plat2/D, once for D rising and once for D falling. Each
slack must equal the sum of the figures printed with it within 1 ps. The table below gives the
edge of least slack. OpenSTA's output is kept in build/run/plat_chain/<corner>/sta.out. The
command exits 0 when every library was timed and 2 when a run or its output cannot be used. An
edge of D whose table the library lacks is not timed, and the report names it. OpenSTA finding no
path for an edge whose table the library holds is an error. A negative slack is a result, not an
error.

## Results

Both latches are clocked by the same edge at 0 ns, so the hold slack is plat1's CLK->Q arrival
plus the wire delay less plat2's hold requirement.
The wire delay is 0 at every corner here.
The hold edge is the edge of plat2/D with the least hold slack, and the hold requirement, the
CLK->Q arrival and their ratio in the last column are those of that edge. The setup slack is the
least of both edges. Every time is in ns.

| corner | library | hold edge | hold slack | setup slack | hold requirement | CLK->Q | hold / CLK->Q |
|---|---|---|---|---|---|---|---|
| hot_low_supply | lib/odcw__hot_low_supply.lib | rise | -0.279 | 9.833 | 0.804 | 0.525 | 1.531 |
| tt_025C_1v80 | lib/odcw__tt_025C_1v80.lib | none | not timed | 9.893 | no table | - | - |
| cold_high_supply | lib/odcw__cold_high_supply.lib | fall | -0.097 | 9.927 | 0.337 | 0.239 | 1.406 |

Some libraries lack constraint tables of plat2/D, and OpenSTA times no path of those edges:

- tt_025C_1v80: no hold of D rise, hold of D fall
- cold_high_supply: no hold of D rise

Each such table is left out of that library after it missed its bound, and stands in
signoff/pending by name with its measured error.

The hold check fails at hot_low_supply (-0.279 ns), cold_high_supply (-0.097 ns). There plat2 needs D held for longer than plat1 takes to
change Q, so two of these latches cannot be placed back to back without delay between them.
