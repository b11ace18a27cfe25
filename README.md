# odcondwidth (`odcw`)

odcw is a Python 3.11 characteriser for sky130 mode-pin cells. It re-measures the min_pulse_width,
recovery, removal, setup and hold constraints of the project's own cells in ngspice, at corners that the shipped
sky130_fd_sc_hd Liberty lacks, together with the delay, transition and input capacitance tables that a
timed path needs, and writes Liberty that OpenSTA and Yosys read. It also writes SDF with
one COND WIDTH line for each sdf_cond, and it audits any SDF for the parallel-arc merge, in which two
conditional widths of one pin reach the SDF as one shared pair or with their conditions dropped. Every
number comes from the project's own ngspice runs, and no table is copied from a shipped library.

Each constraint table entry is found by bisection. A probe of an entry is one pulse width or release
time, simulated in one or two transient runs, and the search keeps the least value that passes. The
entries of a cell are searched together, so that every round of the search runs as a few decks of up
to 16 points, each deck loading the models once. Each table then gains index points until its
interpolation, as OpenSTA reads it between the points, holds the same bound as its entries. A second
set of fresh runs around every written value and at off-grid points (the unseen-point gate) then
checks that the table separates passing from failing stimuli.

| step | command | output |
|---|---|---|
| shipped corners | `odcw corners` | a table of the kit's Liberty headers and of corners.yaml against them |
| characterise | `odcw char` | build/lib/<corner>/<cell>.lib, with .json and .stats.json |
| merge | `odcw merge` (`make lib`) | build/lib/odcw__<corner>.lib |
| lint | `odcw lint-lib` (`make lint`) | one line a finding, exit 1 on any |
| unseen-point gate | `odcw verify` | reports/verify-<corner>-<cell>.md |
| random draw (a score) | `odcw draw` | survivors and a count, optionally a report |
| SDF | `odcw sdf` (`make sdf`) | out.sdf, with OpenSTA's own out.opensta.sdf and out.slews.json beside it |
| SDF audit | `odcw audit-sdf` | one line a finding, exit 1 on any |
| incident study | `python3 -m odcw.incident` (`make incident`) | reports/incident-opensta.md |
| timed-path gate | `python3 -m odcw.timedpath` (`make timed-path`) | reports/timed-path-<corner>.md, exit 1 on a miss |
| sign-off | `signoff run signoff/odcw.toml` | the verdict on its last line |

Three cells are built, each with its own transistor netlist, at tt_025C_1v80, hot_low_supply and
cold_high_supply. odcw_dfsr_1 is a D flip-flop with active-low asynchronous SET_B and RESET_B.
odcw_strbcap_1 is the strobe-capture latch of the incident: one STROBE pin whose least high width
depends on the mode, read fast (RDEN) or program slow (PGMEN). odcw_plat_1 is a pulse latch, a latch
that an internal pulse opens after each CLK rise, which Liberty models as a positive-edge flip-flop.
Every other part of the specification stands in signoff/pending, one row each. The findings of the reviews of the
design, each with the test or run that holds it, are listed in doc/design_review.rst.

### Cell netlists

You draw a cell as a transistor netlist in cells/schematic, with kit devices and bare w and l. Such a
netlist has no drain or source junction and no wiring, so it is faster than the drawn cell would be.
`make netlists` runs `python3 -m odcw.geometry apply` on each schematic and writes the netlist that
is characterised and signed off to cells/, with a header line that names the command. cells/ is
committed, and a test checks that it equals the generator's output, so you run `make netlists` after
every change of a schematic.

The generator writes ad, as, pd and ps on every MOSFET and one capacitor to VGND on every internal
net. The rule comes from Magic's C-only extraction of the kit's sky130_fd_sc_hd__dfrtp_1, which
`signoff extract signoff/kitgeometry.toml sky130_fd_sc_hd__dfrtp_1` writes to build/extracted and
which is committed as tests/fixtures/sky130_fd_sc_hd__dfrtp_1.extracted.spice.
`python3 -m odcw.geometry derive` on that file prints the rule and the wiring fit.

| drain or source | length beyond the gate (um) | perimeter |
|---|---|---|
| end of a strip (the net's only diffusion of its device type) | 0.26 | 2(W + L) |
| contacted (two or more diffusions of its type on the net) | 0.1833 | W + 2L |
| shared (between two series devices of one type, nothing else on the net) | 0.1525 | W + 2L |

The area is W times the length. An internal net gets 0.475 fF for each gate and 0.085 fF for each
diffusion it reaches, and a net between two series devices 0.011 fF. Ports get no wiring capacitor,
as the net outside the cell carries it. A device that already has ad, as, pd or ps is refused, so the
rule is never applied twice. On odcw_dfsr_1 the generator wrote the junctions of 34 devices and
13.07 fF of wiring on 15 internal nets.

`python3 -m odcw.geometry check` runs CLK->Q of the kit cell at three points of the 7 x 7 grid in its
plain netlist, in the plain netlist with the rule, and in the extraction, and writes
reports/geometry-check.md. On 2026-12-20 the plain netlist was a median 37.2% faster than the
extraction and the one with the rule 1.4% (worst -7.2%, a CLK->Q fall at 10 ps and 0.5 fF). The rule
was derived on that same cell, so this is how well it reproduces its own source. It is a figure, not a
gate.

### The strobe-capture cell

odcw_strbcap_1 (pins STROBE D RDEN PGMEN, VGND VNB VPB VPWR, Q Q_N) is a latch that is open while
STROBE & (RDEN | PGMEN), with data_in D, Q = IQ and Q_N = IQ_N. RDEN and PGMEN both high is illegal,
and with both low the latch holds whatever STROBE does. D reaches the storage node x through an input
inverter, and one of two write paths drives x from there:

| mode | `when` (sdf_cond) | write path |
|---|---|---|
| read | RDEN&!PGMEN (strobe_rd) | a transmission gate of minimum length (n 1.26 um, p 2.52 um wide) |
| program | !RDEN&PGMEN (strobe_pgm) | a transmission gate of L 4.5 um and W 0.42 um |

The keeper of x is a clocked inverter that is cut while either path is open, so the long gate never
fights it and the program width is set by the long gate alone. Its y-driven devices sit next to x and
its enable devices next to the rails, so its inner nodes rest at a rail while the latch is closed and
give x no stale charge at the next write. x also carries a storage capacitance
(an nfet and a pfet gate of 1 x 1 um), so that the channel charge that the long gate draws from x when
it opens stays far from the inverter threshold. Without it, a STROBE pulse in program mode over
unchanged data flipped Q at tt_025C_1v80 (doc/design_review.rst, F45). Q and Q_N are buffered three
and four inverter stages from x. A program write moves x over nanoseconds, and an output inverter on
x would give Q that ramp as its transition. OpenSTA gives an output pin the transition of every arc
into it, including the arcs that RDEN and PGMEN disable, so a read-mode path would then be timed
with the program-mode transition (F71). The drawn netlist is cells/schematic/odcw_strbcap_1.spice
(36 devices), and `make netlists` writes cells/odcw_strbcap_1.spice.
cells/odcw_strbcap_1.v is its Verilog model. Each sdf_cond is a wire equal to its `when`, with a
`$width` on each mode and edge and a conditional IOPATH for each delay arc.

At tt_025C_1v80 and a 10 ps STROBE slew the program-mode high width is 3375.0 ps and the read-mode
one 150.1 ps, a ratio of 22.5. The program width lies between 2 and 10 ns and the read width below
300 ps there, as the specification asks. Figures of every corner are in the Figures section.
tests/cases/strbcap_write_probe.sp is a second route to these widths: it bisects both widths in
ngspice's own control language on four instances of the cell, and `python3
tests/cases/strbcap_write_probe.py` runs it at the three corners, with a 20 ns STROBE pulse at RDEN
and PGMEN low (the latch must hold) and the program-mode delays. At tt_025C_1v80 its widths agree with
the library within 1.2 ps. tests/test_built_figures.py::test_strobe_widths_second_route runs it at
the first built corner, hot_low_supply in both runs of the flow, where the probe's program width of
2026-12-22 differs from the library by 0.5 ps, within the test's bound of 6 ps.

The Liberty writes `latch ("IQ","IQ_N")` with enable "STROBE&(RDEN|PGMEN)" and data_in D, the widths
of each pin that opens and closes the latch, delay and transition tables for every mode, pin
capacitances and pg_pin groups. Each pin of the enable can open and close the latch while the other
two hold it open, so each has its own widths, one timing group for each `when` (rise_constraint for the
high and fall_constraint for the low width) and a pin-level `min_pulse_width` group with the same
`when` and sdf_cond:

| pin | `when` (sdf_cond) | high width | low width |
|---|---|---|---|
| STROBE | RDEN&!PGMEN (strobe_rd) | a write through the read gate | edge-limited floor |
| STROBE | !RDEN&PGMEN (strobe_pgm) | a program write after the program low width | x settles after STROBE's close |
| RDEN | STROBE&!PGMEN (rden_open) | a write through the read gate | edge-limited floor |
| PGMEN | STROBE&!RDEN (pgmen_open) | a program write after PGMEN's low width | x settles after PGMEN's close |

The delay groups are:

| related pin | timing_type | `when` | sdf_cond |
|---|---|---|---|
| STROBE | rising_edge | RDEN&!PGMEN, !RDEN&PGMEN | strobe_rd, strobe_pgm |
| RDEN | rising_edge | STROBE&!PGMEN | rden_open |
| PGMEN | rising_edge | STROBE&!RDEN | pgmen_open |
| D | combinational | STROBE&RDEN&!PGMEN, STROBE&!RDEN&PGMEN | d_rd, d_pgm |

Each of the three pins can close the latch, so D has a setup and a hold against each closing edge.
Each mode pin has widths of its own and is timed against STROBE, so that no short enable can pass
unseen. Every group has a
3 x 3 starting grid over the related and the constrained pin's transition (0.01, 0.5 and 1.5 ns), to
which the refinement adds points:

| pin | related pin | timing_type | tables | `when` (sdf_cond) |
|---|---|---|---|---|
| D | STROBE | setup_falling, hold_falling | rise_constraint, fall_constraint | RDEN&!PGMEN (strobe_rd), !RDEN&PGMEN (strobe_pgm) |
| D | RDEN | setup_falling, hold_falling | rise_constraint, fall_constraint | STROBE&!PGMEN (rden_open) |
| D | PGMEN | setup_falling, hold_falling | rise_constraint, fall_constraint | STROBE&!RDEN (pgmen_open) |
| RDEN | STROBE | hold_rising | fall_constraint | !PGMEN (pgmen_low) |
| RDEN | STROBE | setup_falling | rise_constraint | !PGMEN (pgmen_low) |
| PGMEN | STROBE | hold_rising | fall_constraint | !RDEN (rden_low) |
| PGMEN | STROBE | setup_falling | rise_constraint | !RDEN (rden_low) |

A mode pin that falls shortly after STROBE rises, or rises shortly before STROBE falls, opens the
latch for a short time, which the hold_rising fall_constraint and the setup_falling rise_constraint
bound. The other direction of each pin has no table. A mode pin that rises after STROBE rises only
opens the latch later, and one that falls before STROBE falls only closes it earlier, so both orders
of the two edges store the same level. tests/test_mode_pin_directions.py runs both orders 10 and 100
ps apart, writing 0 and 1 in each mode, and every run stores D. signoff's arcs check would fail a
table in that direction, because by the function the other edge of STROBE is the one that stores.

A low pulse of STROBE or RDEN in read mode disturbs nothing, so its table is the edge-limited floor
(slew/0.6) at every entry and its pin-level group states constraint_high only. The program-mode low
width of STROBE and that of PGMEN are the time the storage node takes to settle after the close, and
their pin-level groups state both constraints. A program-mode delay moves about five times from
cold_high_supply to hot_low_supply, so no single Verilog specify value lies in every corner's table,
and those paths carry min:typ:max in the model (F47).

signoff/odcw.toml runs the cell at every corner with `legal = "!(RDEN & PGMEN)"` and `step_ns = 40`.
Its logic check holds each input vector that long, which is above the slowest program write plus
STROBE->Q of any corner: at hot_low_supply the program width is at most 6.44 ns and STROBE->Q at most
9.13 ns (1.5 ns slew, 0.17 pF), 15.6 ns together.

### The pulse latch

odcw_plat_1 (pins CLK D, VGND VNB VPB VPWR, Q) is a transparent latch that the cell opens for a short
internal pulse after each CLK rise. Seen from its pins it is a positive-edge flip-flop, so the Liberty
writes `ff ("IQ","IQ_N")` with clocked_on CLK and next_state D, and Q = IQ. Yosys maps a plain
`$_DFF_P_` onto it, and OpenSTA times it with setup and hold against the CLK rise.

| net | made by | role |
|---|---|---|
| ckb, ck | two inverters on CLK | the buffered clock, so that the pulse does not follow the CLK slew |
| dl1 to dl5 | five inverters of L 0.21 um on ck | the delayed, inverted clock |
| pb, p | NAND of ck and dl5, then an inverter | the internal pulse, high from a CLK rise until the chain turns |
| db | an inverter on D (n 1.3 um, p 2.0 um) | the data, so that the write does not depend on the cell that drives D |
| x | a transmission gate from db, open while p is high | the storage node, which holds IQ_N |
| y | an inverter on x | the keeper's input |
| | a clocked inverter from y to x, cut while p is high | the keeper |

The drawn netlist is cells/schematic/odcw_plat_1.spice (32 devices), and `make netlists` writes
cells/odcw_plat_1.spice. cells/odcw_plat_1.v is its Verilog model, an edge-triggered flop with a
CLK->Q IOPATH, a `$setuphold` of D against posedge CLK and a `$width` of CLK high and low.

The internal pulse sets every constraint. The hold is about the pulse and is large, and the setup is
negative, because a D that arrives during the pulse is still written. A CLK high pulse shorter than
the chain cuts the internal pulse short, which sets the CLK high width. A short CLK low pulse leaves
the chain no time to turn back, so the next rise makes a short pulse or none, which sets the CLK low
width. Each low-width point is a low pulse followed by the rise that must capture a new D.

The chain is sized so that the pulse is at least twice the time the gate needs to write x at every
corner and every CLK slew of the width index. The write time runs from p's 50% rise to x within 10%
of its new rail, the slower of the two directions. tests/cases/plat_pulse_probe.sp measures both, and
`python3 tests/cases/plat_pulse_probe.py` prints them for every corner (see Figures). cold_high_supply,
not hot_low_supply, sets the chain, at a ratio of 2.37.

The stimuli of a flop without set and reset store each point's first level with a CLK pulse at
0.2 ns (1 ns high) over D at that level. D then moves to the level the event starts from at 1.5 ns,
and the event starts at 2.71 ns. The cell's decks cap ngspice's own step at 2.5 ps (`max_step` in
cellset.yaml). Near the hold limit a D edge races the closing pulse, and at the 10 ps step two points
0.04 ps apart read Q 94 mV apart, while at a 1 ps or 2.5 ps cap the reads follow D smoothly (F63 in
doc/design_review.rst). `odcw verify --max-step` keeps the finer of its own cap and the cell's.

The Liberty holds the CLK widths as timing groups (rise_constraint for high, fall_constraint for
low) and as pin-level `min_pulse_width` groups, setup_rising and hold_rising of D against CLK on
refined grids over the CLK and the D transition, CLK->Q cell_rise, cell_fall and transition tables
over the 7 x 7 grid, pin capacitances and pg_pin groups. Setup and hold keep the flip-flop's
criteria, with CLK->Q from the edge as the reference. The hold table of a rising D missed its
refinement at tt_025C_1v80 and cold_high_supply, so it is left out of those two libraries and stands
in signoff/pending (F64). The hold table of a falling D at tt_025C_1v80 missed its unseen-point gate
and is left out as well (F67). OpenSTA therefore checks the hold of a falling D only at
cold_high_supply, and no hold of the cell at tt_025C_1v80.

## Set-up on a fresh machine

The main job is the full build. It characterises every cell of cellset.yaml at every corner of
corners.yaml (hot_low_supply, tt_025C_1v80 and cold_high_supply), then merges, lints and verifies
the libraries, writes and audits the SDF of tests/cases/strobe_top.v, runs the timed-path gate at
every corner, and signs off with signoff/odcw.toml. To run it, type:

    python3 -m pip install -e ".[test]" && make all

The tests use pytest. The ngspice tests read what the last build made, so you run them after it:

    python3 -m pip install -e ".[test]" && make test

`.ci/run` installs what these use, prints signoff/pending, checks lib/SOURCES against the tree, runs
CI's sample of the flow (`make ci`) and then the test command, with an empty HOME.

## The two runs of the flow

The flow runs in two forms, which differ only in the corners they take:

| run | command | builds | signed off by | run by |
|---|---|---|---|---|
| full build | `make all` | every cell at the three corners | signoff/odcw.toml | you, after a change under src/odcw, cells/ or the yaml files |
| CI's sample | `make ci` | every cell at hot_low_supply, the strobe cell and the pulse latch without their setup and hold tables | signoff/sample.toml | `.ci/run` |

The sample is stated once in the Makefile (`SAMPLE_CORNERS` and `SAMPLE_LEAVE_OUT`), and `RUN=sample`
passes it to every step: `make ci` is `make flow RUN=sample`, and every `[[fault]]` of signoff/sample.toml builds and
runs with `RUN=sample`, so CI neither builds nor reads another corner. hot_low_supply is the corner of
the specification's own commands and the slowest one. `make sdf` writes the SDF on it in both runs.

The setup and hold tables of the strobe cell and of the pulse latch are left out of the sample
because of their cost. At hot_low_supply the strobe cell's characterisation alone took 5322 CPU-s
in the cold full build of 2026-12-21 (741 entries, 12873 transient runs), which would put CI on two
cores well past an hour. The pulse latch's took 3003 transient runs and 2868 CPU-s at its 2.5 ps step
cap, before the gate. `odcw char` and `odcw verify` take `--leave-out setup --leave-out hold` for those two cells
in the sample, and the full build characterises, verifies and signs off these tables at every corner.

After a full build that ends `SIGNOFF PASS`, you run `make samples`. It copies the merged libraries
to lib/ and writes lib/SOURCES, which holds the verdict of every full configuration, ngspice's
version line and one sha256 a file of src/odcw, cells/, cellset.yaml, corners.yaml, the committed
libraries and the kit files that the decks include. It refuses unless each full configuration's
build/signoff/<name>/report.json says PASS and judged the very libraries it copies. It also writes
lib/sample/odcw__hot_low_supply.lib, the library that CI's sample builds, from the full build's
records with `odcw lib-subset` (the same tables, the left-out groups dropped, and the header comment
of the reduced cell), without simulating again. CI starts with `make sources`, which names every
file that differs from lib/SOURCES and then fails, and sample.toml's rebuilt check compares CI's
fresh hot_low_supply library with lib/sample/odcw__hot_low_supply.lib. So
after a change under src/odcw, cells/ or the yaml files you run `make all` and `make samples` before
you commit. With a warm cache `make all` simulates nothing but signoff's own runs.

Each cell-corner is one char target, its per-cell library, which is remade when a source changes,
and one verify target. make runs them side by side with `-j JOBS` (nproc by default). A cell-corner
gets JOBS divided by the number of cell-corners as its ngspice workers, at least one, and the
remainder goes to the longest cell-corners, which start first. A verify target starts after its own
char target, and the timed paths and signoff wait for every verify target, so no more than JOBS
ngspice processes run at once. No deck depends on the worker count, as a deck holds at most 16
points.

### Run times

The full build, `rm -rf build && make all JOBS=8` under `/usr/bin/time` on 2026-12-21 (the sources of
commit 53c1ac5, 8 cores), took 1 h 36 min 29 s and ended `SIGNOFF PASS odcw`. Its cache started with
the first decks of a run of commit ffdfe71, stopped after a few minutes, and the 1936 of its 85698
constraint runs whose decks were the same came from it, so the build was cold but for about 2% of its
runs. Its char and
verify targets ran from the first start to the last end in 5312 s with 38355 CPU-s, 7.22 busy workers
on average (`make bench`). The timed paths, lint, SDF and signoff/odcw.toml took about 8 min after
them, 415 s of it in signoff's faults check. The target of 20 minutes is missed by far, and the miss
stands in signoff/pending (flow:full-build/8-cores). The strobe cell's setup and hold tables and the
pulse latch at its 2.5 ps step cap hold most of the CPU, and the strobe cell at cold_high_supply ended
last:

| cell | corner | CPU-s (char, delays, verify) | wall s | busy workers |
|---|---|---|---|---|
| odcw_dfsr_1 | hot_low_supply | 1939.2 | 2001.8 | 0.97 |
| odcw_dfsr_1 | tt_025C_1v80 | 1639.1 | 1692.8 | 0.97 |
| odcw_dfsr_1 | cold_high_supply | 2019.8 | 2038.9 | 0.99 |
| odcw_strbcap_1 | hot_low_supply | 7250.3 | 5129.8 | 1.41 |
| odcw_strbcap_1 | tt_025C_1v80 | 7570.3 | 4787.8 | 1.58 |
| odcw_strbcap_1 | cold_high_supply | 5472.8 | 5310.0 | 1.03 |
| odcw_plat_1 | hot_low_supply | 3859.9 | 3904.5 | 0.99 |
| odcw_plat_1 | tt_025C_1v80 | 4767.0 | 4631.9 | 1.03 |
| odcw_plat_1 | cold_high_supply | 3836.7 | 3786.4 | 1.01 |

The strobe cell was characterised again on its netlist of commit 9209567 by `time make all JOBS=8` on
2026-12-21 (8 cores), called the strobe rebuild below. odcw_dfsr_1 and odcw_plat_1 came whole from
the cache, so its 62 min 9 s is not the time of a cold build. Its char and verify targets ran 3726 s
from the first start to the last end with 23870 CPU-s, 6.41 busy workers on average (`make bench`),
all of it the strobe cell's: 9235.7 CPU-s at tt_025C_1v80, 8110.2 at hot_low_supply and 6524.2 at
cold_high_supply. One setup table at tt_025C_1v80 missed its bound after the 4 passes of the
refinement that every cell had then, and the strobe cell now has 6. Two more runs of `make all JOBS=8`
followed, with every earlier deck from the cache: the first ran the added passes of that table
(2380.9 CPU-s), and the second wrote the read-mode setup table of F61 again, whose gate points all
passed. Its sign-off ended `SIGNOFF PASS odcw`, on the sources of commit 9209567.

The cell with its buffered outputs was characterised again on 2026-12-21 and 22, on the sources
of commit 8e7542d, called the output-buffer rebuild below. `make all` ran on 8 cores, first in a worktree that held the same
sources except the step cap of the delay decks, where it simulated the strobe cell's constraint
decks and unseen-point gate at the three corners. `make all` in the tree then took those runs from
the cache and simulated only the cell's delay and capacitance decks, in 5318.8 CPU-s at the three
corners. The sign-off below followed it, with the merged libraries copied to lib/ and the program-mode
specify values of cells/odcw_strbcap_1.v set to each corner's table value at 10 ps, because four of
the old ones lay outside the new tables.

The widths of RDEN and PGMEN and the new setup and hold tables of PGMEN were built on 2026-12-22,
called the mode-pin width build below. `make all JOBS=8` ran on 8 cores in a fresh checkout, whose
cache held only the decks of a run of the earlier sources stopped after about 6 minutes, so every
table was simulated again. Every table that the change does not touch came out equal to the
committed one. The build took 1 h 37 min 37 s and ended `SIGNOFF PASS odcw`. Its char and verify
targets ran 5568 s from the first start to the last end with 36946 CPU-s, 6.64 busy workers on
average (`make bench`). The strobe cell took 10492.9 CPU-s at tt_025C_1v80, 10421.8 at
hot_low_supply and 9223.9 at cold_high_supply, char, delays and gate together. `make bench` then
found the cell over its run limits (28193 runs and 463432 ns needed), which were raised to 32000 runs
and 520000 ns. A second `make all JOBS=8` on the sources of commit b661c5a took every deck from the
cache in 5 min 38 s, wrote the same libraries and ended `SIGNOFF PASS odcw`, the sign-off below.

CI, `env -u HOME CI=true taskset -c 0,1 bash .ci/run` on a clean clone of commit b661c5a on
2026-12-22 (2 cores, a cold cache), passed in 30 min 40 s, while other work ran on the remaining
cores. `make ci` ended `SIGNOFF OPEN sample` with only the two specify rows open (see Sign-off), its
rebuilt check equal to lib/sample/odcw__hot_low_supply.lib, and the tests gave 1359 passed.

| step | s |
|---|---|
| install | 5 |
| pending list | 0 |
| lib/SOURCES | 0 |
| `make ci` (char and verify, then lint, SDF, timed path and signoff/sample.toml) | 1567 |
| `make bench RUN=sample` | 0 |
| `make test` | 268 |

Its char and verify took 2468 CPU-s over 1419 s, 1.74 busy workers on average. The strobe cell
bounded the flow with 1410.9 CPU-s, 918.1 of them in its delay and capacitance decks at the 2 ps
step cap, and odcw_dfsr_1 took 897.6 CPU-s.


## Tools the project needs

- `ngspice` 45, run in batch mode on one thread a run.
- The sky130A kit in `$PDK_ROOT` (default /opt/pdk), of which odcw reads
  libs.tech/combined/sky130.lib.spice.
- `sta` (OpenSTA 3.1.0) and `yosys`, with which the Liberty tests read every written library and
  Yosys maps a design onto it. `odcw sdf`
  and the incident study run `sta -no_init -exit` on the Tcl scripts in sta/.
- `iverilog`, with which signoff's logic check simulates the Verilog models in cells/.
- `signoff`, the project's sign-off command, run as `signoff run signoff/odcw.toml` (`make signoff`)
  on the full build and as `signoff run signoff/sample.toml` on CI's sample.
  Its last line is the verdict. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failed item stands in signoff/pending, and it is not signed off.

## Commands

    odcw corners --kit sky130A --corners corners.yaml              # shipped corners; --json for scripts
    odcw char --cells cellset.yaml --corner hot_low_supply -j 2   # build/lib/<corner>/<cell>.lib, .json, .stats.json
    odcw verify --corner hot_low_supply -j 2 --report reports/verify-hot_low_supply.md   # the unseen-point gate
    odcw verify --corner hot_low_supply --cell odcw_strbcap_1 --report reports/verify-hot_low_supply-odcw_strbcap_1.md
    odcw draw --corner tt_025C_1v80 --seed 7 --per-arc 4 -j 2    # off-grid points against the written tables
    odcw draw --corner tt_025C_1v80 --seed 0 --points tests/cases/review_draw_unsafe.yaml   # listed points
    odcw bench --corner tt_025C_1v80 --corner hot_low_supply      # counts of the last char and verify runs
    odcw bench --corner tt_025C_1v80 --points-timing              # one deck of 1 point against one of 20
    odcw merge build/lib/odcw__tt_025C_1v80.lib build/lib/tt_025C_1v80/*.lib --library odcw__tt_025C_1v80
    odcw char --corner hot_low_supply --cell odcw_strbcap_1 --leave-out setup --leave-out hold   # as CI's sample
    odcw lib-subset --corner hot_low_supply --cell odcw_strbcap_1 --leave-out setup --leave-out hold \
        --out build/lib/sample/hot_low_supply/odcw_strbcap_1.lib             # from the record, no simulation
    odcw lint-lib build/lib/odcw__tt_025C_1v80.lib --verilog cells --records build/lib/tt_025C_1v80 \
        --signoff signoff/odcw.toml                                           # exit 1 on a finding
    odcw sdf --lib tests/cases/strobe_incident.lib build/lib/odcw__tt_025C_1v80.lib \
        --verilog tests/cases/strobe_top.v --out build/sdf/strobe_top.sdf        # SDC: strobe_top.sdc beside it
    odcw audit-sdf build/sdf/strobe_top.sdf --lib tests/cases/strobe_incident.lib \
        build/lib/odcw__tt_025C_1v80.lib --verilog tests/cases/strobe_top.v \
        --slews build/sdf/strobe_top.slews.json                                  # --json for scripts
    python3 -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report reports/incident-opensta.md
    python3 -m odcw.timedpath --corner tt_025C_1v80 --lib build/lib/odcw__tt_025C_1v80.lib \
        --report reports/timed-path-tt_025C_1v80.md                              # exit 1 when a row misses
    python3 -m odcw.platchain --lib lib/odcw__tt_025C_1v80.lib --lib lib/odcw__hot_low_supply.lib \
        --lib lib/odcw__cold_high_supply.lib --report reports/plat-chain.md    # make plat-chain
    python3 tests/cases/plat_pulse_probe.py                       # the pulse latch's pulse and write of x
    python3 -m odcw.pending signoff/pending                       # prints the list, fails on a broken rule
    python3 -m odcw.sources check lib/SOURCES --signoff signoff/odcw.toml   # exit 1, naming each file that differs

`make char`, `make lib`, `make lint`, `make verify`, `make signoff` and `make bench` do the same for every corner of
`CORNERS` (the three project corners by default, or the sample's with `RUN=sample`) with `JOBS`
ngspice processes in all (nproc by default). `make samples` and `make sources` are described under
The two runs of the flow. CI never runs `make samples`.
`odcw calib` is not built yet. It exits 2 and stands in signoff/pending.

`odcw char` fails on a missing or garbled cellset.yaml, corners.yaml or netlist, an unknown
corner, a failed ngspice run, an unread measure, or a bracket that does not bracket after its counted
widenings. It then names the cell and the entry (or the entries of the deck), writes no Liberty for
that cell, and keeps the libraries of other cells and the cache (tests/test_char_errors.py,
tests/test_config.py). No error is ever turned into a default value. A table that still misses the
bound between its points after the last refinement pass is not an error of `odcw char`. It is left
out of the library, and `odcw verify` then requires its pending row.

## Shipped corners

`odcw corners` reads the header of every Liberty file of a kit library (the _ccsnoise files
included) and sets the project corners of corners.yaml against them. Only the text before the first
`cell (` group is read and parsed (by liberty-parser), so the 71 MB _ccsnoise file costs no more than a
small one. The whole kit library is listed in about 2 s. Each row of the first table is one file:

| column | Liberty source |
|---|---|
| library | the name of the `library` group |
| operating_conditions | each group, with its process factor, voltage and temperature |
| default | default_operating_conditions |
| nom | nom_process, nom_voltage, nom_temperature |
| input, output r/f | input_threshold_pct_rise/fall, output_threshold_pct_rise/fall |
| slew lower, slew upper r/f | slew_lower_threshold_pct_rise/fall, slew_upper_threshold_pct_rise/fall |
| slew_derate | slew_derate_from_library (`-` when absent) |
| k_* | every k_* derating factor present (`-` when none) |
| units | time, voltage, current, capacitive_load, leakage_power and pulling_resistance units |

The process factor of operating_conditions is 1.0 in every sky130_fd_sc_hd file, so the process
corner (tt, ss or ff) is taken from the first word of the default operating_conditions name. A name
of the kit's form (ff_n40C_1v95) must also state the group's temperature and voltage, or the file is
reported as an error. A project corner is `shipped` when a file has the same process, a voltage
within 0.1 mV (after voltage_unit) and a temperature within 0.001 C, and `missing` otherwise. Its temperature column reads `extrapolated`
when the temperature lies outside -40 to 125 C, the range of the sky130A models, and `in range` at
either end. `--json` prints the same content as one JSON object.

A file that cannot be read (no `cell (` group because it is truncated, no operating_conditions, a
missing field, a syntax error) and a corners.yaml row with a missing field are each reported on stderr
with the file and the field. The rows that were read are still printed, and the exit status is 1. An
unknown kit (`--kit nokit`) and a missing library folder exit 2 with no table.

The sample below is the project-corner table of `make corners` (`odcw corners --kit sky130A
--corners corners.yaml`) on 2026-12-19. The whole output, with all 18 files, stands in
reports/corners-sky130A.txt.

    corner            process  vdd   temp  status   file                               temperature
    tt_025C_1v80      tt       1.80  25    shipped  sky130_fd_sc_hd__tt_025C_1v80.lib  in range
    hot_low_supply    ss       1.60  125   missing  -                                  in range
    cold_high_supply  ff       1.98  -40   missing  -                                  in range

All 18 files state 50% delay thresholds, 20% and 80% slew thresholds, slew_derate_from_library 1.0,
no k_* factor, and the units 1ns, 1V, 1mA, 1pf, 1nW and 1kohm. These are the thresholds that the
project's decks and Liberty use. ss ships at 100 C and -40 C only, and ff up to 1.95 V, so
hot_low_supply and cold_high_supply are both missing, and none of the three corners is extrapolated.

## Method

### Stimuli

A probe is one value of one table entry, either a pulse width or the time of an event (a release of
SET_B or RESET_B, or a change of D) before or after the clock edge. It expands into points, and each point is one transient run with its own PWL stimuli. A
probe passes only if every one of its points passes.

A slew is the 20-80% transition time, as the library's thresholds declare. Each PWL ramp runs rail to
rail in slew/0.6, and an edge time is the 50% crossing of that ramp. PULSE sources are never used.
A width point first fixes the stored level with SET_B or RESET_B, which is held active from 0 and
released at 0.2 ns with a 10 ps slew. A recovery or removal point holds its own pin active from 0, and
the release of that pin is the event under test. The first event's ramp starts at about 0.71 ns in
every point, which is 0.5 ns after the end of the initial release of a width point.

| constraint | points of one probe | a point passes when |
|---|---|---|
| CLK high width | D = L with CLK low from 0, so the master holds L, then CLK rises and falls after the width. One point writes L = 0 and one writes L = 1, each over a stored !L. | Q = L |
| CLK low width | CLK high from 0 and both latches forced to !L, D = L, then CLK falls and rises after the width. One point writes 0 and one writes 1. | Q = L |
| SET_B (RESET_B) low width | A low pulse over the opposite stored level, with D at the opposite level, once at CLK low and once at CLK high. | Q set (reset) |
| SET_B (RESET_B) recovery | The pin is released t before CLK rises, with D at the other level. | Q takes D, past 50% by the edge + 1.1 d_ref |
| SET_B (RESET_B) removal | The pin is released t after CLK rises, with D at the other level. | Q and Q_N stay within 10% of the set (reset) levels |
| D setup | D changes to L t before CLK rises, over a stored !L. One point writes 0 and one writes 1. | Q takes L, past 50% by the edge + 1.1 d_ref |
| D hold | D holds L at the edge and changes t after it, over a stored !L. One point for each L. | Q takes L as for setup, and stays within 10% of its rail once the reference had reached it (times 1.1) |

Because D holds the opposite level, a master that is open to D (CLK low) works against the set or
reset, so an asynchronous width differs between the two clock levels. At tt_025C_1v80 and 10 ps slew,
a 480 ps RESET_B pulse resets the flip-flop (with junctions and wiring) with CLK low only
(tests/test_built_figures.py::test_reset_width_differs_by_clock_level, doc/design_review.rst row 2R-4).

A latch has no set or reset, so a point of odcw_strbcap_1 stores its first level through the open
latch. From 0 the side pins hold the levels of the point's `when`, or RDEN high where those levels do
not open the latch with STROBE high, and D holds the level to store, so the operating point at t = 0
already holds it. STROBE (RDEN, PGMEN for the arcs they open or pulse) falls at 0.2 ns with a 10 ps slew, the
side pins and D move to the point's levels at 0.4 ns, and the first event's ramp starts at about
4.2 ns. The 4 ns wait lets the storage node relax from the charge that the closing write gate kicks
onto it; with 0.5 ns, as the flip-flop's points have, a program-mode delay came out 5% to 7% long
(doc/design_review.rst, F46). The program-mode high widths and the setup and hold of PGMEN against
STROBE follow a program low width instead, as described below the table.

| constraint | points of one probe | a point passes when |
|---|---|---|
| high width of STROBE, RDEN or PGMEN | D = L after the latch stored !L, then the pin rises and falls after the width, the other pins at the levels of its `when`. One point writes L = 0 and one writes L = 1. | Q = L and the storage node ends at !L |
| low width, same groups | The pin rises over the stored level with D at that level, stays high 0.5 ns past its ramp, then falls and rises after the width. One point for each level. | Q and Q_N never cross half the swing and end at their rails |
| program low width of STROBE or PGMEN, two more points | The latch is open over L from 0, and the pin falls at 0.5 ns and stays low. One point for each level. | the storage node stays within 10% of its rail, on either side, from the width after the pin's fall to the end |

Nothing in the cell disturbs the stored level during a read-mode low pulse of STROBE or RDEN with D
unchanged, so every read-mode low width is the edge-limited floor, and its pin-level group carries no constraint_low. The
low pulse still earns its runs: each one opens the program path again over unchanged data, which is
the case that flipped the first drawn netlist (F45).

The close of the long program gate kicks x past its rail, and a program write that opens before x
has come back needs a longer pulse (F69). Either STROBE or PGMEN can close a program write, so each
has a program low width, the time x takes to settle within 10% of its rail after that pin's close.
The program-mode high width of a pin is measured after exactly its own low width, and the setup and
hold of PGMEN against STROBE after each of the two, so each probe of those tables holds four points.
In those points the latch is open over !L from 0 and the closing pin falls at 0.5 ns. The opening
edge comes the written low width at the closing pin's transition later, either that pin rising or
the other pin rising once the closing pin is high again after the other pin fell, and D reaches L
7 ps before the first ramp of the write. A longer low time needs no longer pulse, because x only
settles further (tests/test_strobe_after_close.py). The index of those tables on the closing pin's
transition holds every point of the low width's index, because the low width's kink, where the
settling time meets the edge floor, is a kink of theirs too.

The clock widths, D setup and D hold carry `when` "SET_B&RESET_B". The recovery and removal arcs of RESET_B carry `when`
"SET_B&D" and those of SET_B carry "RESET_B&!D", which are the side-pin levels that the decks hold
(tests/test_side_states.py).

### Pass/fail criteria

Every point ends with Q, Q_N and the inner node of the slave latch within 10% of their rails, 2 ns
after the last event, read with `meas tran ... find v(node) at=t`. A width point needs nothing more.
The strobe cell reads its outputs and its storage node 10 ns after the last event, because after a
marginal program write the keeper pulls x to its rail over several ns at hot_low_supply. The program
width read 10 ns and 20 ns after the close agrees within 1 ps there (tests/test_strobe_read_time.py).

Recovery, removal, setup and hold bound the delay that a timed path sees downstream, so a value in
the library is never a release or data time at which CLK->Q is pushed out without limit. Each table
entry first has a reference: the same point with its event two bracket widths (3 ns) away from the
edge, where the event does not race the capture. Its Q crossings give d_ref, CLK->Q from the 50%
edge, and the time Q takes to reach 10% of its rail. The reference runs at the entry's own CLK and
constrained transitions, because CLK->Q still moves a few ps with the transition of a release or D
edge 3 ns away. Against this reference:

| class | a point passes when |
|---|---|
| recovery, setup | Q is past 50% towards its new level at the edge + 1.1 d_ref (push-out within 10%) |
| hold | the same, and Q never leaves 10% of that rail from the edge + 1.1 times the reference's time to reach it |
| removal | Q and Q_N never move more than 10% of the swing from their levels, from the start of the CLK ramp (min and max over the window) |

A latch is transparent before its closing edge, so Q follows D there and the close itself moves no
output. Its points start from the operating point with the latch open and D at the old level, which
needs no write and no settling time. d_ref is D->Q, measured from the 50% D edge with the close two
bracket widths later, at the entry's own closing and D transitions.

| class (latch) | a point passes when |
|---|---|
| setup of D | Q is past 50% towards the new level at the D edge + 1.1 d_ref, and Q, Q_N and x end within 10% of their rails |
| hold of D | Q and Q_N never move more than 10% of the swing from the level D held at the close, from the start of the first ramp |
| mode pin hold, setup | the short enable writes D, writing 0 and writing 1, and Q, Q_N and x end within 10% of the new rails |

The hold window of a latch starts at the first ramp, not at the edge + 1.1 d_ref as for the
flip-flop, because Q already holds its level when the latch closes. A later window would pass a
glitch that D sends through the slow program gate before the close.

A reference whose Q does not end at its level, or whose crossings are missing or out of order, stops
`odcw char` with the entry. No crossing is measured on a probe, so no measure can be missing on the
failing side.

### Bisection

Every entry looks for the least passing value of a quantity that passes when large. src/odcw/search.py
searches all open entries of a cell-corner together. One round probes every open entry once or twice,
and the whole batch runs as one deck a template, split over the workers.

The entries of the cellset.yaml grid are searched in waves. The first entry of each table starts from
its class bracket. Each later wave takes every entry next to a finished one along an axis, with a
32 ps bracket centred on that neighbour's value, so most entries need 7 probes where a class bracket
needs 13.

Round one proves the bracket, in which `lo` must fail and `hi` must pass. A bracket that does not
bracket moves by its own width, downwards where `lo` passed and upwards where `hi` failed, up to 4
times, and then the entry is an error that names it. A bracket set about a guess (a point of the
refinement or a neighbour) doubles its width at each move instead. An end that was probed before is not
probed again. Each later round probes the midpoint, except where both ends have a margin. The search
stops when hi - lo <= 1 ps, and the value written is `hi`.

Recovery, removal, setup and hold probes also read a margin in volts: how far Q is past 50% at its
deadline, or how far its extreme stays inside the 10% band. Where both ends of the bracket have one,
the round probes two values 1 ps apart about the point where a line through the two margins crosses
zero. Where that pair misses the limit, the next line runs through the pair itself, as its slope is the
local one. After 3 pairs, or where a margin is missing (an end state off its rail, a width probe) or
disagrees with its verdict, the search bisects. The margin only chooses the next probe, and every
value still rests on a failing `lo` and a passing `hi` 1 ps apart. A pass below a fail is never taken,
so a value is always above every probe that failed. Every probe, with its value and verdict, is
logged in build/lib/<corner>/<cell>.json for the unseen-point gate. Rounds are counted, never timed.

A pulse narrower than slew/0.6 cannot reach both rails, so the search of a width starts at this
full-swing floor as its `lo`. An entry that passes at the floor is written as the floor and marked
edge-limited. Such a value is a limit of the stimulus, not of the cell.

The limits of the search are set in cellset.yaml for each cell:

| setting | value | meaning |
|---|---|---|
| `bracket_ns` | pulse 0 to 1, recovery, removal, setup and hold -0.5 to 1 | first bracket of each class (ns) |
| `resolution_ps` | 1 | search resolution of each class (ps) |
| `widenings` | 4 | moves of a bracket before the entry is an error |
| `max_rounds` | 24 | rounds of one search, bracket rounds included |
| `refine.passes` | 4 (odcw_strbcap_1 6) | times a table's index may gain points before the table is a miss |
| `refine.bracket_ps` | 32 | bracket of a new point, about its guess or beyond a window that failed (ps) |
| `run_limit` | 7000 (odcw_dfsr_1 8500, odcw_strbcap_1 32000) | transient runs of a cell-corner, references, refinement, verification and retries included |
| `settle_ns` | 2 (odcw_strbcap_1 10) | settle window after the last event (ns) |
| `load_pf` | 0.002 | load on every output (pF) |

### Refinement of the grids

OpenSTA reads a constraint between grid points by interpolation (linear in a 1-D table, bilinear in a
2-D one), so the bound of res + 5 ps must hold there as well. Each table starts on its grid in
cellset.yaml. Once its entries are found, `odcw char` compares the table's own interpolation with the
cell at these check points:

- the midpoint of every interval of each axis, the last included, at every index value of the other
  axis;
- in a recovery or removal table, the centre of every cell;
- in a width table, the kink of every interval whose one end is edge-limited and the other is not.
  The kink is where the cell's own width, a line through its two nearest cell-limited points, meets
  the floor slew/0.6.

A check first runs only the two ends of its window, V - 5 ps (which must fail) and V + 6 ps (which must
pass), V being the interpolation. The low end leaves out one resolution, because a searched value
stands up to one resolution above the true limit. When the limit lies in the window, the check holds
and costs one round. Otherwise a search starts at the failed end and finds the value, and the point
joins the index of its axis. A missed centre joins the axis whose interpolation error, estimated from
the second difference of the index values around the cell, is the larger. A missed midpoint or kink
of a width table also adds the kink estimated with the new value. Then every point of the new index
that has no value is searched, from a window that a check already showed where there is one, and
otherwise from a bracket of 32 ps about a guess (the floor for a kink, the mean of the measured
neighbours in 2-D). A point checked in an earlier pass counts again only while its window lies
inside the current one, so a point whose interpolation a new index point has moved is checked again.

This repeats until a pass adds no point, at most `refine.passes` times (4, and 6 for the strobe cell). A table that still misses
after the last pass is left out of the written library, and `odcw verify` fails unless
signoff/pending holds the row `grid:<cell>:<corner>/<arc>` with its measured error. Each table
keeps its own index, which may differ between corners and between the CLK high and low widths of one
timing group. build/lib/<corner>/<cell>.json records every check of every pass, the points added with
their reason, and the status of each table.

### Decks and the `.control` loop

src/odcw/decks/pulse.sp and recrem.sp are rendered with the cell, the corner and one PWL source for
each input pin, whose breakpoints are `.param`s (`clk_t1`, `clk_r1`, `clk_v1` and so on). The `.control`
block runs the points in turn. For each point it sets the parameters with `alterparam`, `reset`s and
runs `tran 10p`, then echoes every measure as an `ODCW <point> <name> <value>` line. A point with fewer
edges than the deck's sources gets padding edges past its stop time that keep the level, so every PWL
stays monotonic in time.

odcw reads ngspice's output line by line and fails the deck on any of ngspice's own error lines.
These are lines that begin with `Error` or `Fatal`, a failed `meas`, `doAnalyses` and the aborted or
interrupted simulation notes, and any line that holds "Timestep too small". The lines in which
ngspice echoes the deck's title (`Circuit: ...` and `Reset re-loads circuit ...`) are the deck's own
text and are not read as errors, so a title or comment may hold any word (tests/test_spice.py).

A deck holds at most 16 points whatever `-j` is, so that its text does not depend on the number of
workers. Each worker has its own run folder and runs one ngspice process on one thread
(`set num_threads=1`), and every deck sets `.option seed=1`. A deck loads the models once.

The models are the FET files of the corner's section of sky130.lib.spice, namely its `.param` lines,
its parameters_* files, models_global.spice and models_fet.spice. A corner is one `.lib <process>`
section, and the sections tt, ss, ff, sf and fs are served. This subset gives the same result as the
whole `.lib` section, as tests/test_model_subset.py shows with the CLK->Q delay, equal to 1e-15 s at
tt, ss and ff.

### Retries after "Timestep too small"

A point whose transient run stops on "Timestep too small" runs again with `tran 5p`, then with
`tran 2p`. These are two counted retries, and a point that still stops is an error.

### Cache

Results are cached in build/cache/<sha256>.json. The key is the sha256 over the version line of
`ngspice -v`, the .spiceinit lines, the deck text and every file the deck includes, recursively. The deck names the
netlist relative to its run folder and no deck depends on `-j`, so a warm run, or a copy of the project
with its build folder, simulates nothing. A result of another ngspice version is never reused. A failed run is not cached. Note that any change of a deck
template, its comments included, changes every key, so the next run simulates everything again.

### The Liberty that is written

`odcw char` writes one library for each cell and corner, build/lib/<corner>/<cell>.lib, in the layout
of the kit's sky130_fd_sc_hd Liberty. Beside it, <cell>.json holds the result with every entry and its
probe log, and <cell>.stats.json holds the counts for `odcw bench`. The leading comment of each library
states how its constraints were measured.

| constraint | pin | related_pin | timing_type | table | index |
|---|---|---|---|---|---|
| CLK high width | CLK | CLK | `min_pulse_width` | `rise_constraint` | related pin transition |
| CLK low width | CLK | CLK | `min_pulse_width` | `fall_constraint` | related pin transition |
| latch enable pin high and low width | STROBE, RDEN, PGMEN | the pin itself | `min_pulse_width` | `rise_constraint`, `fall_constraint` | related pin transition |
| SET_B, RESET_B low width | SET_B, RESET_B | the pin itself | `min_pulse_width` | `fall_constraint` | related pin transition |
| SET_B, RESET_B recovery | SET_B, RESET_B | CLK | `recovery_rising` | `rise_constraint` | related and constrained pin transition |
| SET_B, RESET_B removal | SET_B, RESET_B | CLK | `removal_rising` | `rise_constraint` | related and constrained pin transition |
| D setup (D rising, falling) | D | CLK | `setup_rising` | `rise_constraint`, `fall_constraint` | related and constrained pin transition |
| D hold (D rising, falling after the edge) | D | CLK | `hold_rising` | `rise_constraint`, `fall_constraint` | related and constrained pin transition |
| D setup and hold against a latch's closing edge | D | STROBE, RDEN, PGMEN | `setup_falling`, `hold_falling` | `rise_constraint`, `fall_constraint` | related and constrained pin transition |
| mode pin hold against STROBE rise | RDEN, PGMEN | STROBE | `hold_rising` | `fall_constraint` | related and constrained pin transition |
| mode pin setup against STROBE fall | RDEN, PGMEN | STROBE | `setup_falling` | `rise_constraint` | related and constrained pin transition |

The CLK high and low widths share one timing group, as do the two edges of D's setup and of its
hold, and every group carries the `when` and `sdf_cond` of its arc in cellset.yaml. Every table states its own `index_1` (and `index_2`), and the
lu_table_template groups (`constraint_<n>_0_1`, `constraint_<n>_<m>`) follow the shapes that occur. Each width also gets a pin-level `min_pulse_width` group, which holds the largest entry that is not
edge-limited. OpenSTA 3.1.0 reads that group without a warning but does not use it, because
`report_check_types -min_pulse_width` takes the timing groups only.

Numbers are written with 10 digits after the point, as the kit writes them, and with more where a
small value needs them to keep 10 significant digits (1e-12 ns is written as 0.000000000001000000000).

Every value is checked before the library is built. NaN, None, a wrong table shape, an unknown
timing_type or a missing key raises an error that names the cell, pin and group, and no default is
ever written. The file is written only when the whole library is built.

### Delays, transitions and input capacitance

Each output gets delay and transition tables over input transition (`index_1`, `input_net_transition`)
and output load (`index_2`, `total_output_net_capacitance`), on one 7 x 7 grid that is the same at
every corner: 0.01 to 1.5 ns and 0.0005 to 0.17 pF, each in 6 equal steps on a log scale (cellset.yaml,
`delays`). A transient drives the related pin with the same PWL ramp as the constraint decks and loads
Q and Q_N with the entry's load, so one run gives both outputs. The delay is the 50% crossing of the
output less the 50% time of the input edge, and the transition is the output's 20-80% time, as the
header declares. The output must end within 10% of its rail.

| arc of Q (Q_N is its mirror) | timing_type of Q, of Q_N | side states run | initial state |
|---|---|---|---|
| CLK rise | `rising_edge`, both | D = 1 (Q rises) and D = 0 (Q falls) | Q at the other level, stored by a SET_B or RESET_B pulse |
| SET_B fall | `preset`, `clear` | CLK and D at each of their four levels | Q = 0, stored by a RESET_B pulse |
| RESET_B fall | `clear`, `preset` | CLK and D at each of their four levels | Q = 1, stored by a SET_B pulse |

A table entry holds the slowest side state at that point, and the transition of that same run. The
side states differ by up to 38% on RESET_B->Q at tt_025C_1v80 (CLK high is slowest), so a single state
would give an optimistic table. The record (build/lib/<corner>/<cell>.json, `delay_states`) lists the
states that were slowest somewhere in each table. A missing crossing, an unparsed measure and an
output that ends away from its rail each stop `odcw char` with the arc, the point and the deck.

Each input's `rise_capacitance` and `fall_capacitance` is the charge drawn from its source over a
0.1 ns ramp, divided by the supply, with the other inputs still (CLK and D low, SET_B and RESET_B
high). `capacitance` is the larger of the two. Outputs get `max_capacitance`, the largest load of the
grid. These runs are counted apart from the constraints, against `delays.run_limit` (600 runs a
cell-corner), and `odcw bench` prints them in a second table. The Verilog model's specify block holds
one delay a path, chosen inside the table range of every corner, so that a simulation without SDF still
has plausible delays.

Every Liberty file that odcw reads goes through src/odcw/liberty/read.py, a thin wrapper over
liberty-parser. Table lookups use src/odcw/table.py, which interpolates and extrapolates as OpenSTA
does.

### The unseen-point gate

`odcw verify` first compares the written build/lib/<corner>/<cell>.lib with the characterisation
record build/lib/<corner>/<cell>.json: every table that the record meets must stand in the Liberty
under its pin, related_pin, timing_type and `when`, with the same index and values (within 1e-9 ns),
and each pin-level min_pulse_width must hold the largest value that is not edge-limited. Any
difference stops the gate before it simulates, so a writer that swaps or drops a table cannot pass
(tests/test_verify_written.py). It then reads the value V of every entry from the record. Fresh runs at
V + (res + 5 ps) must pass and runs at V - (res + 5 ps) must fail, with every point of the probe. The
times must be absent from the search's probe log, so a time that stands in the log is moved 0.1 ps
further from V. An edge-limited entry has no narrower full-swing pulse, so only its must-pass side
runs, and the report says so. A width entry whose V - (res + 5 ps), once moved off the log, would be
narrower than its floor likewise runs its must-pass side only.

The same two runs are made between the entries, at slews that the refinement never simulated, with V
the table's interpolation there:

| table | off-grid points |
|---|---|
| width (1-D) | both quarter points of every interval |
| recovery, removal (2-D) | in every cell, a quarter along the related pin's axis and three quarters along the constrained pin's axis |

A width point whose V - (res + 5 ps) is narrower than the floor runs its must-pass side only. A miss,
a missing result file, a record whose index lacks a point of cellset.yaml, an off-grid point that the
refinement had simulated, a failed run, a missed table without its pending row or a pending row of a
table that meets the bound fails the gate. The report lists each table's index, its refinement and the
points met, and every miss in full.

Every deck runs `tran 10p`, so ngspice may take steps of up to 10 ps, and `meas max` reads the extreme
of a glitch at the computed points only. A hold glitch near the limit read 0.078 V at a 10 ps step and
0.134 V at 2 ps, against a band of 0.18 V. To see that the written values do not rest on the step, you
run the gate with a cap, `odcw verify --corner C --max-step 3p --report reports/verify-step-C.md`. It
writes no counts for bench. A cap of 2 ps stops some reference points on "Timestep too small".

### The random draw

`odcw draw --seed N --corner C [--per-arc K]` draws K points an arc (4 by default) evenly over each
written table's index range, to 0.1 ps, off every index value. It reads the tables from
build/lib/<corner>/<cell>.lib, so it checks what a tool reads, and runs the same two sides as the gate.
Each survivor is printed with its side (`unsafe: V+ fails` where the written value is too small), then
the count. This is a score and never a gate, so it exits 0 once every run has been made. With
`--points FILE` it runs listed points instead (tests/cases/review_draw_unsafe.yaml holds the five
unsafe points of the review). A seed gives one draw, whatever the other arcs' tables hold.

### The merge

`odcw merge` joins the per-cell libraries of one corner into one library, which `make lib` writes to
build/lib/odcw__<corner>.lib. The header, meaning the library attributes and the groups other than
cells and templates, is written once. It must be the same in every input, because the inputs must
belong to one corner. Templates (lu_table_template and power_lut_template) are joined by name, and two
templates of one name with different variable_* or index_* lines are an error. A cell present in two
inputs is an error, and so is a missing or unreadable input. The leading comment of each input is kept
in the top comment of the output, once for each distinct text, below a line that names the command
that wrote the file (`make lib`). The merged text is read back before it is written, and an output
that is also an input is refused.

lib/ holds a committed copy of each merged library, so that you can read the library without a run.
You refresh it with `make samples` after a change that moves the libraries. signoff's `rebuilt` check
compares every file of lib/ with the one that `make lib` has just built, and fails where a Liberty
figure differs by more than 1%.

### Lint of the written library

`odcw lint-lib LIB... [--verilog PATH...] [--records DIR...] [--signoff FILE]` reads Liberty files and
prints one line a finding, naming cell, pin and group. It exits 1 on any finding and 2 on an input it
cannot read, a garbled `when` included. `make lint` runs it on each merged library, with cells/ as the
Verilog, build/lib/<corner> as the records and signoff/odcw.toml, and on
tests/cases/strobe_incident.lib with its own Verilog. `make all` runs it after `make lib`.

| rule | a finding when |
|---|---|
| exclusive conditions | two groups of one pin, kind, timing_type and related_pin can hold at once, by truth table over the pins their `when` names (a group without `when` overlaps any other) |
| sdf_cond is a wire | with `--verilog`: the cell's Verilog module has no wire of that name, or its expression differs from the group's `when` in a row of the truth table |
| deck levels | with `--records`: a `when` is false at the side-pin levels that the decks held at the event, as `odcw char` records them in <cell>.json |
| pin-level widths | a pin-level constraint_high (constraint_low) differs from the largest entry of its timing group's rise (fall) table that is not edge-limited, or stands where every entry is |
| step_ns | with `--signoff`: a cell's `step_ns` does not exceed its largest high width plus its largest delay |

A rule whose input is not given is named in a note line, never passed in silence. signoff does not
read sdf_cond, so the planted fault tests/faults/sdf_cond_swap.patch (the strobe cell's two modes
swap their sdf_cond) runs `make lint`, which reports each swapped group.

### The pending list

signoff/pending is the one list of unmet figures and of every part of the specification that is not
built yet. Each row holds a key (NAME:CHECK[:ITEM]) and a reason. `python3 -m odcw.pending
signoff/pending` prints the list and fails (exit 1) in any of these cases:

- A row has no reason, its key is not NAME:CHECK[:ITEM], or its key stands twice.
- A row names an accuracy check, which is arcs (delay, slew and constraints against ngspice) or
  reference (the kit median), under any configuration's name (odcw, sample, calib or another).
- A row names the verify gate or the timed-path gate, except a `plan:` row. These gates fail CI when
  they are missed and never stand on the list.
- A `plan:` row, which stands for a part not built yet, has a reason that does not start with
  `not built yet:`.

A table that the refinement could not bring within the bound stands as
`grid:<cell>:<corner>/<arc>`, and `odcw verify` checks these rows against the built tables. A table
whose unseen-point gate misses is left out of that corner's library by the cell's `left_out` in
cellset.yaml and stands as a grid row too. `odcw verify` still runs its gate, reports its misses as
listed, and fails once every point of it passes, so that you put the table back.

A missing file fails too, so the list is empty only when the file exists and holds no row.

## SDF

### The writer

`odcw sdf` first runs sta/write_sdf.tcl in OpenSTA (`read_liberty` of every library, `read_verilog`,
`link_design`, `read_sdc`, `write_sdf -digits 4`) and keeps OpenSTA's file unchanged as
out.opensta.sdf. The script then prints, for every input pin of every leaf instance, the rise and fall
slew that OpenSTA's checks use there, and odcw writes them to out.slews.json. That is the graph slew,
except on a pin that an ideal clock reaches. There the graph reads 0, while the checks take the clock's
own `set_clock_transition`, so the clock's slew is recorded. Without `--sdc`, the .sdc beside the
Verilog is read, and without either every slew is 0, which lies below every index.

out.sdf holds OpenSTA's header, with VENDOR, PROGRAM and VERSION naming odcw, and OpenSTA's DELAY
blocks unchanged. Every TIMINGCHECK block is written from the Liberty instead:

| Liberty group of pin P | SDF line | value |
|---|---|---|
| `min_pulse_width` timing group, rise_constraint | `(WIDTH (COND c (posedge P)) (v::v))` | the table at P's rise slew |
| the same, fall_constraint | `(WIDTH (COND c (negedge P)) (v::v))` | the table at P's fall slew |
| pin-level `min_pulse_width`, only on a pin with no such timing group | the same two lines | constraint_high, constraint_low |
| `recovery_rising` (related pin CLK), rise_constraint | `(RECOVERY (COND c (posedge P)) (COND c (posedge CLK)) (v::v))` | the table at CLK's rise and P's rise slew |
| `removal_*`, `setup_*`, `hold_*` | REMOVAL, SETUP, HOLD alike | alike |

The COND is the group's `sdf_cond`, written as it stands, and a group without one gets a line without
COND. On a two-pin check the COND stands on both ports, as Liberty's `sdf_cond` covers both events and
as OpenSTA writes it. Values take 4 decimals in the SDF's TIMESCALE (`--digits`). Each triple holds one
corner's value twice, because `--min-lib` is not built yet (signoff/pending).

`odcw sdf` writes no out.sdf, and exits 2 with the instance, pin and slew, when a slew lies outside a
table's index. A slew exactly on the first or last index point is written, and no value is ever
extrapolated. It also fails on a pin that two clocks of different transitions reach, a pin whose min
and max slews differ, a Warning or Error line from OpenSTA, an `sdf_cond_start` or `sdf_cond_end`, a
timing type it does not write (skew, nochange, non_seq, minimum_period), and two groups that give one
line. The text is read back by the project's SDF reader before it is written, and OpenSTA's `read_sdf`
reads both files with no warning (tests/test_sdf_write.py).

### The audit

`odcw audit-sdf FILE --lib ...` reads any SDF file with a lark grammar (src/odcw/sdf/sdf.lark: the SDF
3.0 subset that OpenSTA and odcw write, with COND forms, escaped names, hierarchical instances and
every triple form). It takes the design's instances from `--verilog`, else from `--slews`, else from the
SDF's own cells, and it matches lines to Liberty groups per instance, pin, check, edge and condition.
Each finding is one line, and any finding gives exit status 1:

| finding | the SDF has |
|---|---|
| missing | no line for a group |
| conditions dropped | a line without COND on a pin, check and edge whose groups are all conditional (OpenSTA's form) |
| merge fingerprint | two lines of one pin, check and edge with the same triple, while their groups' values differ (PrimeTime's form) |
| value mismatch | a number that differs from its group's value by more than half a unit of its last written digit |
| unknown condition | a COND that names no group of that pin, check and edge |
| no group | a check that the cell's Liberty does not have |
| duplicate line | a second line for one group |

With `--slews` every table is read at the recorded slews. Without it a table's value only needs to lie
within the table's least and largest entry, and the summary counts such lines as range checks. A
scalar is always compared exactly. A port with no edge stands for both edges, as in OpenSTA's
`(SETUP D (negedge STROBE) ...)`. A file that cannot be read (a syntax error, a truncated file, an
unknown keyword, an SDF 3.0 construct outside the subset), an instance that is not in the netlist and
a cell with checks that no Liberty holds each exit 2 with the file and line, and nothing is reported
as clean.

### The incident case

tests/cases/strobe_incident.lib writes the incident's STROBE pin three ways. Two `min_pulse_width`
groups, `when` "RDEN&!PGMEN" (sdf_cond check_read_start, 142.457 ns) and "!RDEN&PGMEN"
(check_pgm_start, 11000 ns), stand as pin-level groups (strobe_incident_pin), as timing groups alone
(strobe_incident_arc), and as timing groups beside a setup arc (strobe_incident_setup).
tests/cases/strobe_top.v places the three on one STROBE port beside odcw_dfsr_1 and the own strobe
latch odcw_strbcap_1 (u_cap), and tests/cases/strobe_top.sdc drives STROBE with a 114 ns high pulse. The study (`make incident`) times the
design in five runs of OpenSTA and writes reports/incident-opensta.md.

Run: `python3 -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report
reports/incident-opensta.md` on 2026-12-21, OpenSTA 3.1.0. Required STROBE high width in ns:

| run | strobe_incident_pin | strobe_incident_arc | strobe_incident_setup |
|---|---|---|---|
| 1, no case analysis | no check | 0 | 11000 (slack -10886.001) |
| 2, `set_case_analysis` rden 1, pgmen 0 | no check | 0 | 11000 (slack -10886.001) |
| 3, the SDF of `odcw sdf` read back | no check | 11000 | 11000 |
| 4, the same SDF with its two COND lines swapped | no check | 142.457 | 142.457 |
| 5, the two groups swapped in the Liberty | no check | 0 | 142.457 |

OpenSTA does not evaluate the `when` strings, so case analysis changes nothing, and it never uses the
pin-level groups. A width arc on a pin with no other check requires 0 ns until an SDF is read. Its
write_sdf gives each STROBE one `(WIDTH (posedge STROBE) ...)` without COND, holding the last group of
the Liberty file, not the larger one. Its read_sdf keeps one annotation a pin and edge, so the last COND
line sets the requirement. You therefore cannot time a mode-dependent width in OpenSTA, with or without
SDF. Note that the 114 ns pulse also misses the read-mode limit (slack -28.457 ns).

`make sdf` writes the SDF of the same design and audits both files. The own SDF has one COND line a
group (`(WIDTH (COND check_read_start (posedge STROBE)) (142.4570::142.4570))` and the line for
check_pgm_start with 11000.0000), and its audit finds nothing. The audit of OpenSTA's SDF reports
conditions dropped on u_arc/STROBE, u_setup/STROBE and u_ff/CLK, and a missing line for every group,
those of u_pin included. The values that OpenSTA wrote for the unconditioned checks of u_ff equal the
Liberty at the recorded slews, which checks the project's table lookup against OpenSTA's. The planted
fault tests/faults/sdf_merge.patch makes the writer give every WIDTH line of a pin and edge the bounding
pair (142.4570::11000.0000), and `make sdf` then fails on the merge fingerprint.

The study passes over u_cap: its mode pins open the latch and carry no clock, so check_setup lists
them as unclocked, and the study accepts that one warning only when every pin it lists is u_cap's.
OpenSTA treats the real cell as it treats strobe_incident_arc. report_check_types requires 0.0000 ns
of a STROBE high pulse on u_cap, though both its timing groups and its pin-level groups are written,
and write_sdf gives it one WIDTH an edge without COND (doc/design_review.rst, F50). The SDF of the
strobe cell at hot_low_supply, from its own per-cell library:

    odcw sdf --lib tests/cases/strobe_incident.lib build/lib/hot_low_supply \
      --verilog tests/cases/strobe_top.v --out build/sdf/hot/strobe_top.sdf

writes for u_cap, at OpenSTA's slews of 0.05 ns on STROBE and 0.1 ns on RDEN and PGMEN (the `make
sdf` step of the mode-pin width build of 2026-12-22, which runs the same command with `--out
build/sdf/strobe_top.sdf`):

    (WIDTH (COND strobe_rd (posedge STROBE)) (0.2604::0.2604))
    (WIDTH (COND strobe_rd (negedge STROBE)) (0.0833::0.0833))
    (WIDTH (COND strobe_pgm (posedge STROBE)) (6.4227::6.4227))
    (WIDTH (COND strobe_pgm (negedge STROBE)) (0.8258::0.8258))
    (WIDTH (COND rden_open (posedge RDEN)) (0.2618::0.2618))
    (WIDTH (COND rden_open (negedge RDEN)) (0.1667::0.1667))
    (WIDTH (COND pgmen_open (posedge PGMEN)) (6.3802::6.3802))
    (WIDTH (COND pgmen_open (negedge PGMEN)) (0.8703::0.8703))

while OpenSTA's own file holds one WIDTH a pin and edge without COND, such as `(WIDTH (posedge
STROBE) (6.4227::6.4227))` and `(WIDTH (negedge STROBE) (0.8258::0.8258))`, the program-mode
values. `odcw audit-sdf` with the same libraries, netlist and slews finds nothing in the 48 lines of
the own file (48 equal to the Liberty) and 26 findings in OpenSTA's, 14 of them on u_cap (conditions
dropped on both edges of the three pins, and the eight COND lines missing).

## Consumers

### The timed-path gate

tests/cases/path_top.v chains three odcw_dfsr_1 on one clock (ff1 -> ff2 -> ff3), with the SET_B of
ff2 on port sb and the RESET_B of ff3 on port rb, and a pulse latch pl1 (odcw_plat_1) takes ff3's Q
and drives port qp. pl1 has its own clock port clkp, with the same period and transition. pl1's
hold requirement exceeds ff3's CLK->Q at tt_025C_1v80 and cold_high_supply (522.8 against 500.4 ps
and 363.8 against 351.5 ps), so on a shared edge it could take the new Q in the same cycle, and the
bench pulses clkp 10 ns after the clk edge that moved Q instead.

Four odcw_strbcap_1 carry a read-mode and a program-mode path into a following cell. sr (RDEN at 1,
PGMEN at 0) and sp (RDEN at 0, PGMEN at 1) capture port ds on clock strobe, and tr and tp, held open
in read mode, take the Q of sr and sp to ports qs and qsp. The D->Q delay of tr and tp depends on the
transition at their D, so their Q rows check the transition that the library gives the Q of sr and
sp in each mode. strobe has a 40 ns period and is high for 20 ns. ds is launched 0.6 ns after the
strobe fall and arrives while sr and sp are closed, so OpenSTA times no D->Q path from ds through
them.

tests/cases/path_top.sdc gives the design a 0.1 ns clock transition, 0.2 ns input transitions, input
delays and a 0.01 pF load on q, qp, qs and qsp, none of them an index point. sta/timed_path.tcl prints
every rise and fall arrival that OpenSTA computes at each D and Q pin, named by the cell input it came
through last, or by the clock pin it starts at (CLK, STROBE). It sets `sta_preset_clear_arcs_enabled`,
without which OpenSTA leaves the SET_B and RESET_B arcs out of every arrival. One ngspice run of the
same netlist, built from cells/odcw_dfsr_1.spice, cells/odcw_plat_1.spice and
cells/odcw_strbcap_1.spice with the same ramps, measures each arrival as a 50% crossing. Events are
5 ns apart. A SET_B or RESET_B pulse is run at CLK low and at CLK high, and the slower one is
compared, because the table holds the slowest side state. A strobe pulse is held for 20 ns, because a
program write needs STROBE high for up to 6.4 ns and the program-mode arrival at tp/Q comes up to
8.4 ns after the strobe rise (both at hot_low_supply). The first strobe pulse writes a low ds into sr and sp, whose state is unknown until then. Every
arrival must lie within 10% of ngspice, and a pin or edge missing from either side fails the gate.
`make all` runs it at every corner, so a miss fails CI.

### Yosys

tests/test_yosys_map.py maps two designs onto each written library with `dfflibmap -liberty` and
checks from Yosys's `stat` which cell each flip-flop became, with no warning. In
tests/cases/plat_design.v a plain rising-edge flop (`$_DFF_P_`) becomes odcw_plat_1 and a flop with
active-low set and reset becomes odcw_dfsr_1. Yosys finds odcw_plat_1 a direct match for `$_DFF_P_`
and odcw_dfsr_1 one for `$_DFFSR_PNN_` only, so the choice does not rest on the area, which is 0 for
every cell. In tests/cases/dffsr_design.v the flop with no set or reset becomes odcw_plat_1, and the
ones with an active-low reset, an active-low set and both become odcw_dfsr_1. The last one is written
as Yosys's `$_DFFSR_PNN_` cell, because the same flop written as one always block leaves `$_ANDNOT_` and
`$_NOT_` cells that a library without logic cells cannot map (signoff/pending). Active-high set or
reset and a falling clock need an inverter cell, which the library does not have. The test records
what Yosys does with each of them (tests/cases/dffsr_unserved.v). The libraries also hold
odcw_strbcap_1, which Yosys imports and leaves alone, as no Yosys latch type has an enable of three
pins. Note that dfflibmap ignores `clear_preset_var1` and `clear_preset_var2`, so it would map a flop
in which reset wins onto a cell in which set wins without a warning.

### Two pulse latches back to back

`make plat-chain` runs `python3 -m odcw.platchain` on the committed library of each corner and
writes reports/plat-chain.md. tests/cases/plat_chain.v places two odcw_plat_1 on one ideal clock with
plat1/Q driving plat2/D directly, and sta/plat_chain.tcl prints OpenSTA's hold (min) and setup (max)
path from plat1/CLK to plat2/D for each edge of D. Two pulse latches can stand back to back without a
delay only while the hold requirement stays below CLK->Q, so the report gives the hold slack, the
setup slack and the ratio of the hold requirement to CLK->Q at every corner. An edge of D whose hold
table a library lacks is not timed there, and the report says so.

## Figures

Run: the cold `make all` of 2026-12-21 (Run times), 8 cores, ngspice 45, at the three corners, on
the netlists with junctions and wiring, then `make bench` and `make samples`. Values in ps at the
smallest index transitions (10 ps). The strobe cell's figures come from the output-buffer rebuild
of 2026-12-22 (Run times), which wrote the libraries again with the other two cells unchanged from
the cache. Its RDEN and PGMEN widths, the setup and hold of PGMEN against STROBE and its unseen-point
gate come from the mode-pin width build of 2026-12-22 (Run times), which took every other table of
the three cells unchanged from the cache. The full tables stand in lib/odcw__tt_025C_1v80.lib,
lib/odcw__hot_low_supply.lib and lib/odcw__cold_high_supply.lib, the committed samples of that build.

| constraint of odcw_dfsr_1 | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK high width (rise_constraint), `when` SET_B&RESET_B | 366.2 | 681.2 | 203.9 |
| CLK low width (fall_constraint), `when` SET_B&RESET_B | 217.4 | 351.8 | 147.3 |
| SET_B low width | 188.6 | 299.0 | 134.8 |
| RESET_B low width | 526.6 | 852.1 | 354.7 |
| RESET_B recovery_rising (CLK 10 ps, RESET_B 10 ps) | -136.0 | -223.7 | -87.9 |
| RESET_B removal_rising | 162.8 | 291.0 | 99.1 |
| SET_B recovery_rising | -47.2 | -76.9 | -41.4 |
| SET_B removal_rising | 99.9 | 159.2 | 70.6 |
| D setup_rising, D rise (CLK 10 ps, D 10 ps) | 74.8 | 139.0 | 47.9 |
| D setup_rising, D fall | 167.9 | 269.4 | 100.9 |
| D hold_rising, D rise | 34.4 | 53.1 | 15.5, left out |
| D hold_rising, D fall | -4.4 | -2.0 | -2.0 |

Widths at 0.5 and 1.5 ns slew are edge-limited (833.3 and 2500 ps), except RESET_B at 0.5 ns at
tt_025C_1v80 (869.3 ps) and hot_low_supply (1207.1 ps). The pin-level min_pulse_width groups hold the
largest entry that is not edge-limited (RESET_B at hot_low_supply: 1527.9 ps at 912.3 ps slew). The
hold table of a rising D at cold_high_supply is left out of the library: after two passes, at 0.875 ns
CLK and 0.3775 ns D transition, its refinement found 25.3 ps passing and 36.3 ps failing, so the limit
is not one crossing there (grid:odcw_dfsr_1:cold_high_supply/hold_rise/D in signoff/pending).

With Q bounded to a 10% push-out and a 10% glitch, recovery + removal is the window in which a release
disturbs the flip-flop, and it is open at every point that both tables hold, as is setup + hold of
each D edge (tests/test_built_figures.py::test_recovery_removal_window_is_open). Least and largest
window in ps, with the count of shared points:

| window | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| RESET_B recovery + removal | 13.2 to 488.6 (24) | 32.6 to 637.8 (42) | 7.5 to 350.5 (24) |
| SET_B recovery + removal | 27.7 to 76.6 (30) | 40.7 to 115.2 (25) | 18.8 to 36.4 (36) |
| D setup + hold, D rise | 109.1 to 347.9 (25) | 191.4 to 465.9 (30) | n/a (hold left out) |
| D setup + hold, D fall | 147.3 to 322.2 (25) | 212.3 to 418.3 (25) | 95.9 to 247.6 (30) |

The RESET_B window is widest at a slow CLK and a fast RESET_B, where the reset release pushes out
CLK->Q over a long stretch of the clock ramp.

### The strobe-capture cell

STROBE widths of odcw_strbcap_1 in ps, from the output-buffer rebuild of 2026-12-22 (Run times),
read from the tables at each STROBE slew. A read-mode high width of 166.7, 833.3 or 2500 ps, every
read-mode low width and a program-mode low width of 833.3 or 2500 ps are edge-limited (slew/0.6):

| corner | STROBE slew (ns) | read high (ps) | program high (ps) | program / read | read low (ps) | program low (ps) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.01 | 150.1 | 3375.0 | 22.5 | 16.7 | 548.5 |
| tt_025C_1v80 | 0.1 | 166.7 | 3354.0 | 20.1 | 166.7 | 588.7 |
| tt_025C_1v80 | 0.5 | 833.3 | 3244.5 | 3.9 | 833.3 | 833.3 |
| tt_025C_1v80 | 1.5 | 2500.0 | 3028.5 | 1.2 | 2500.0 | 2500.0 |
| hot_low_supply | 0.01 | 257.7 | 6435.5 | 25.0 | 16.7 | 807.5 |
| hot_low_supply | 0.1 | 263.7 | 6406.5 | 24.3 | 166.7 | 848.7 |
| hot_low_supply | 0.5 | 833.3 | 6304.5 | 7.6 | 833.3 | 1034.3 |
| hot_low_supply | 1.5 | 2500.0 | 6024.5 | 2.4 | 2500.0 | 2500.0 |
| cold_high_supply | 0.01 | 92.5 | 1838.9 | 19.9 | 16.7 | 422.7 |
| cold_high_supply | 0.1 | 166.7 | 1824.4 | 10.9 | 166.7 | 458.5 |
| cold_high_supply | 0.5 | 833.3 | 1722.4 | 2.1 | 833.3 | 833.3 |
| cold_high_supply | 1.5 | 2500.0 | 2500.0 | 1.0 | 2500.0 | 2500.0 |

At cold_high_supply and 1.5 ns the program width is edge-limited too. The program low width, the
time the storage node takes to settle after the close, lies above the edge floor up to a STROBE slew
of 0.33 ns at cold_high_supply, 0.45 ns at tt_025C_1v80 and 0.67 ns at hot_low_supply, where the
refinement placed the kink of each table.

RDEN and PGMEN widths of odcw_strbcap_1 in ps, from the mode-pin width build of 2026-12-22 (Run
times), read from the tables at each slew of the pin. Every RDEN low width is the edge-limited floor
(slew/0.6), and so are an RDEN high width of 166.7, 833.3 or 2500 ps and a PGMEN width of 833.3 or
2500 ps:

| corner | pin slew (ns) | RDEN high (ps) | PGMEN high (ps) | PGMEN low (ps) |
|---|---|---|---|---|
| tt_025C_1v80 | 0.01 | 147.3 | 3357.4 | 562.3 |
| tt_025C_1v80 | 0.1 | 166.7 | 3334.4 | 603.9 |
| tt_025C_1v80 | 0.5 | 833.3 | 3216.4 | 833.3 |
| tt_025C_1v80 | 1.5 | 2500.0 | 2982.4 | 2500.0 |
| hot_low_supply | 0.01 | 255.8 | 6410.2 | 828.2 |
| hot_low_supply | 0.1 | 261.8 | 6380.2 | 870.3 |
| hot_low_supply | 0.5 | 833.3 | 6264.7 | 1057.9 |
| hot_low_supply | 1.5 | 2500.0 | 5958.2 | 2500.0 |
| cold_high_supply | 0.01 | 90.6 | 1831.1 | 432.4 |
| cold_high_supply | 0.1 | 166.7 | 1812.6 | 469.3 |
| cold_high_supply | 0.5 | 833.3 | 1703.6 | 833.3 |
| cold_high_supply | 1.5 | 2500.0 | 2500.0 | 2500.0 |

Where neither is edge-limited, the RDEN high width lies 2 to 3 ps below the read-mode high width of
STROBE. The PGMEN high width lies 0.4% to 1.5% below the program-mode high width of STROBE, and the
PGMEN low width 2.3% to 2.6% above the program-mode low width of STROBE (562.3 against 548.5 ps at
tt_025C_1v80 and 10 ps).

Second route, `python3 tests/cases/strbcap_write_probe.py` on 2026-12-22 on the present netlist (its
own deck, bisection in ngspice's control language, 2 fF loads). It does not read the library. Its
widths lie within 1.2 ps of the STROBE tables above, and its program-mode delays within 8 ps of the tables
below:

| corner | program low width at 10 ps, 1.5 ns (ns) | read width at 10 ps (ns) | program width at 10 ps, 1.5 ns (ns) | RDEN = PGMEN = 0, 20 ns STROBE pulse | largest move of x (V) | program STROBE->Q rise, fall (ns) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 0.549, 2.500 (floor) | 0.149 | 3.374, 3.028 | holds | 0.002 | 2.787, 4.243 |
| hot_low_supply | 0.808, 2.500 (floor) | 0.258 | 6.435, 6.025 | holds | 0.002 | 4.876, 7.833 |
| cold_high_supply | 0.423, 2.500 (floor) | 0.092 | 1.839, 2.500 (floor) | holds | 0.002 | 1.696, 2.350 |

The cell's delay and capacitance decks cap ngspice's step at 2 ps (`max_step` in cellset.yaml),
because its buffered outputs switch in about 17 ps at the smallest load, which the 10 ps step
resolves poorly (F72). Delays in ps at 10 ps input transition and 2 fF (read from the tables), the
slower of the two side states where D is free:

| corner | arc | when | Q rise | Q fall | Q_N rise | Q_N fall |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | STROBE->Q (rising_edge) | RDEN&!PGMEN | 331 | 373 | 433 | 387 |
| tt_025C_1v80 | STROBE->Q (rising_edge) | !RDEN&PGMEN | 2787 | 4242 | 4316 | 2844 |
| tt_025C_1v80 | RDEN->Q (rising_edge) | STROBE&!PGMEN | 335 | 376 | 437 | 391 |
| tt_025C_1v80 | PGMEN->Q (rising_edge) | STROBE&!RDEN | 2791 | 4246 | 4320 | 2848 |
| tt_025C_1v80 | D->Q (combinational) | STROBE&RDEN&!PGMEN | 233 | 307 | 367 | 288 |
| tt_025C_1v80 | D->Q (combinational) | STROBE&!RDEN&PGMEN | 2954 | 4720 | 4795 | 3011 |
| hot_low_supply | STROBE->Q (rising_edge) | RDEN&!PGMEN | 520 | 577 | 673 | 609 |
| hot_low_supply | STROBE->Q (rising_edge) | !RDEN&PGMEN | 4884 | 7831 | 7952 | 4974 |
| hot_low_supply | RDEN->Q (rising_edge) | STROBE&!PGMEN | 526 | 583 | 679 | 615 |
| hot_low_supply | PGMEN->Q (rising_edge) | STROBE&!RDEN | 4890 | 7837 | 7958 | 4980 |
| hot_low_supply | D->Q (combinational) | STROBE&RDEN&!PGMEN | 360 | 458 | 555 | 448 |
| hot_low_supply | D->Q (combinational) | STROBE&!RDEN&PGMEN | 5221 | 8755 | 8877 | 5311 |
| cold_high_supply | STROBE->Q (rising_edge) | RDEN&!PGMEN | 236 | 266 | 311 | 270 |
| cold_high_supply | STROBE->Q (rising_edge) | !RDEN&PGMEN | 1696 | 2350 | 2405 | 1731 |
| cold_high_supply | RDEN->Q (rising_edge) | STROBE&!PGMEN | 238 | 268 | 314 | 273 |
| cold_high_supply | PGMEN->Q (rising_edge) | STROBE&!RDEN | 1698 | 2352 | 2407 | 1733 |
| cold_high_supply | D->Q (combinational) | STROBE&RDEN&!PGMEN | 168 | 228 | 274 | 203 |
| cold_high_supply | D->Q (combinational) | STROBE&!RDEN&PGMEN | 1777 | 2602 | 2658 | 1812 |

Input capacitance (the larger of rise and fall):

| corner | STROBE (fF) | D (fF) | RDEN (fF) | PGMEN (fF) |
|---|---|---|---|---|
| tt_025C_1v80 | 2.24 | 4.10 | 1.44 | 1.54 |
| hot_low_supply | 2.22 | 4.04 | 1.41 | 1.52 |
| cold_high_supply | 2.28 | 4.20 | 1.48 | 1.58 |

The long gate sets every program-mode delay, so PGMEN->Q equals STROBE->Q within a few ps. D->Q in
program mode, with STROBE already high, is 5% to 12% slower than STROBE->Q.

### Setup and hold of the strobe-capture cell

Run: the output-buffer rebuild of 2026-12-22 (Run times), at the three corners, except the tables of
PGMEN against STROBE, which come from the mode-pin width build of 2026-12-22 (Run times). Values in
ps at 10 ps transitions of both pins, read from the tables. A negative setup means that D may still
move after the closing edge, and a negative hold that it may move before it:

| constraint (ps) | D edge | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|---|
| D setup, STROBE fall, read | rise | -37.3 | -38.9 | -30.6 |
| D setup, STROBE fall, read | fall | 123.2 | 188.3 | 71.8 |
| D hold, STROBE fall, read | rise | 59.6 | 75.7 | 45.7 |
| D hold, STROBE fall, read | fall | -84.7 | -141.1 | -48.1 |
| D setup, STROBE fall, program | rise | 1995.1 | 3585.9 | 1181.6 |
| D setup, STROBE fall, program | fall | 3797.9 | 7191.4 | 2075.2 |
| D hold, STROBE fall, program | rise | -1993.5 | -3584.1 | -1180.5 |
| D hold, STROBE fall, program | fall | -3796.5 | -7190.1 | -2066.6 |
| D setup, RDEN fall | rise | -47.9 | -54.6 | -38.3 |
| D setup, RDEN fall | fall | 120.6 | 183.8 | 64.7 |
| D hold, RDEN fall | rise | 71.3 | 93.3 | 53.7 |
| D hold, RDEN fall | fall | -76.7 | -133.8 | -40.0 |
| D setup, PGMEN fall | rise | 1979.5 | 3564.4 | 1170.9 |
| D setup, PGMEN fall | fall | 3780.3 | 7164.1 | 2066.4 |
| D hold, PGMEN fall | rise | -1978.3 | -3561.5 | -1169.6 |
| D hold, PGMEN fall | fall | -3779.4 | -7162.6 | -2055.3 |

The mode pins, from their hold_rising fall_constraint and setup_falling rise_constraint tables:

| constraint (ps) | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| RDEN hold after STROBE rise (RDEN falls) | 143.8 | 250.0 | 88.1 |
| RDEN setup before STROBE fall (RDEN rises) | 153.3 | 263.9 | 94.7 |
| PGMEN hold after STROBE rise (PGMEN falls) | 3355.7 | 6406.2 | 1829.2 |
| PGMEN setup before STROBE fall (PGMEN rises) | 3375.9 | 6439.2 | 1840.2 |

Each mode pin needs about the STROBE high width of its mode (150.1 and 3375.0 ps at tt_025C_1v80),
as the short enable it makes must write the storage node. Every table met the bound between its
points, after one to three passes of the refinement, except the setup tables against the STROBE fall
of RDEN at cold_high_supply and of PGMEN at tt_025C_1v80, which took four:

| corner | tables met | entries | index sizes |
|---|---|---|---|
| tt_025C_1v80 | 20 of 20 | 776 | 25 to 90 |
| hot_low_supply | 20 of 20 | 688 | 20 to 72 |
| cold_high_supply | 20 of 20 | 718 | 24 to 90 |

tests/test_latch_setup_second.py bisects the setup of a rising D against each closing edge in its own
deck and agrees with these tables within 1.3 ps at hot_low_supply (`python3 -m pytest
tests/test_latch_setup_second.py` on 2026-12-21). In read mode the setup of a rising D
is negative, because the input inverter and the read gate carry a rising D to x faster than the gate
closes. A falling D, and a rising D in program mode, are set by the storage node's end state 10 ns
after the close, where the keeper pulls a weak level to the rail slowly, rather than by Q's deadline.

### The pulse latch

Run: `python3 tests/cases/plat_pulse_probe.py` on 2026-12-21, the probe deck of the internal pulse p
(50% to 50%) and the write of x (from p's 50% rise to x within 10% of its new rail, the slower
direction), with the committed netlist:

| corner | CLK slew (ns) | internal pulse (ps) | write of x (ps) | pulse / write |
|---|---|---|---|---|
| tt_025C_1v80 | 0.01 | 357.2 | 128.2 | 2.86 |
| tt_025C_1v80 | 0.1 | 357.2 | 128.2 | 2.86 |
| tt_025C_1v80 | 0.5 | 357.1 | 128.2 | 2.86 |
| tt_025C_1v80 | 1.5 | 356.9 | 128.2 | 2.86 |
| hot_low_supply | 0.01 | 536.7 | 178.7 | 3.07 |
| hot_low_supply | 0.1 | 536.7 | 178.7 | 3.07 |
| hot_low_supply | 0.5 | 536.6 | 178.7 | 3.07 |
| hot_low_supply | 1.5 | 536.5 | 178.7 | 3.07 |
| cold_high_supply | 0.01 | 239.1 | 103.8 | 2.37 |
| cold_high_supply | 0.1 | 239.1 | 103.8 | 2.37 |
| cold_high_supply | 0.5 | 239.1 | 103.8 | 2.37 |
| cold_high_supply | 1.5 | 238.9 | 103.8 | 2.37 |

Run: `odcw char` of odcw_plat_1 on 2026-12-21 at the three corners, then `make all`, whose char
targets were cache hits. Values in ps at 10 ps transitions of every pin (CLK->Q at 0.5 fF), read
from the records:

| figure (ps) | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK high width | 128.1 | 209.7 | 93.5 |
| CLK low width | 198.2 | 292.3 | 129.0 |
| D setup, D rises | -240.2 | -377.0 | -173.7 |
| D setup, D falls | -206.7 | -323.0 | -151.1 |
| D hold, D rises | 522.8 (left out) | 791.6 | 363.8 (left out) |
| D hold, D falls | 465.4 (left out) | 666.8 | 326.0 |
| CLK->Q, Q rises | 284.5 | 446.4 | 205.0 |
| CLK->Q, Q falls | 280.2 | 438.6 | 200.0 |
| hold of a falling D / CLK->Q | 1.66 | 1.52 | 1.63 |

The hold is about one and a half times CLK->Q at every corner, and the setup is negative by about
the time the pulse takes to start and the gate to write x. The hold tables of a rising D at
tt_025C_1v80 and cold_high_supply missed their bound between grid points and are left out of those
libraries (F64), and the hold table of a falling D at tt_025C_1v80 missed 2 of its gate points and is
left out too (F67), so the tt_025C_1v80 library holds no hold table of the cell. The entries above are
the records'.

The unseen-point gate (the cold `make all` of 2026-12-21, reports/verify-<corner>-odcw_plat_1.md) met
321 of 321 points at hot_low_supply and 324 of 324 at cold_high_supply. At tt_025C_1v80 it met 313 of
315: both misses lie in the hold table of a falling D, at 1.375 ns D transition, which is left out.

CLK->Q at the written width, from the same run's verify reports. Each row is the slower point of
its table at the first slew (10 ps), writing 0 or writing 1 for a CLK width and CLK low or high for
a SET_B or RESET_B width, with the pulse at the table's written value and 2 ns longer:

| cell | table | corner | written width (ps) | CLK->Q at it (ps) | after the long pulse (ps) | ratio |
|---|---|---|---|---|---|---|
| odcw_plat_1 | CLK high | tt_025C_1v80 | 128.1 | 311.7 | 292.3 | 1.066 |
| odcw_plat_1 | CLK low | tt_025C_1v80 | 198.2 | 478.6 | 292.3 | 1.637 |
| odcw_plat_1 | CLK high | hot_low_supply | 209.7 | 485.0 | 456.3 | 1.063 |
| odcw_plat_1 | CLK low | hot_low_supply | 292.3 | 740.9 | 456.3 | 1.624 |
| odcw_plat_1 | CLK high | cold_high_supply | 93.5 | 218.5 | 209.3 | 1.044 |
| odcw_plat_1 | CLK low | cold_high_supply | 129.0 | 328.9 | 209.3 | 1.572 |
| odcw_dfsr_1 | CLK high | tt_025C_1v80 | 366.2 | 378.7 | 378.7 | 1.000 |
| odcw_dfsr_1 | CLK low | tt_025C_1v80 | 217.4 | 811.2 | 377.6 | 2.148 |
| odcw_dfsr_1 | SET_B low (SET_B->Q) | tt_025C_1v80 | 188.6 | 571.3 | 333.1 | 1.715 |
| odcw_dfsr_1 | RESET_B low (RESET_B->Q) | tt_025C_1v80 | 526.6 | 1049.0 | 685.0 | 1.531 |
| odcw_dfsr_1 | CLK high | hot_low_supply | 681.2 | 710.8 | 711.0 | 1.000 |
| odcw_dfsr_1 | CLK low | hot_low_supply | 351.8 | 1114.8 | 707.8 | 1.575 |
| odcw_dfsr_1 | SET_B low (SET_B->Q) | hot_low_supply | 299.0 | 982.5 | 557.8 | 1.761 |
| odcw_dfsr_1 | RESET_B low (RESET_B->Q) | hot_low_supply | 852.1 | 1852.0 | 1234.3 | 1.500 |
| odcw_dfsr_1 | CLK high | cold_high_supply | 203.9 | 224.9 | 225.0 | 1.000 |
| odcw_dfsr_1 | CLK low | cold_high_supply | 147.3 | 331.9 | 215.9 | 1.537 |
| odcw_dfsr_1 | SET_B low (SET_B->Q) | cold_high_supply | 134.8 | 299.2 | 225.1 | 1.329 |
| odcw_dfsr_1 | RESET_B low (RESET_B->Q) | cold_high_supply | 354.7 | 439.1 | 406.3 | 1.081 |

A low width leaves CLK->Q pushed out by half again or more, because the settle criterion lets the
stored node arrive late, while the flip-flop's high width costs nothing. tests/test_pushout.py reads
the 50% crossing of the CLK high decks of both cells at hot_low_supply from the raw vectors that each
deck saves, and agrees with the deck's own measure within 1 ps.

Two pulse latches back to back, `make plat-chain` on 2026-12-21 (reports/plat-chain.md, OpenSTA 3.1.0,
0.1 ns clock transition):

| corner | hold edge of D | hold slack (ns) | hold requirement (ns) | CLK->Q (ns) | hold / CLK->Q | setup slack (ns) |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | none (no hold table) | not timed | | 0.336 | | 9.893 |
| hot_low_supply | rise | -0.279 | 0.804 | 0.525 | 1.531 | 9.833 |
| cold_high_supply | fall (no table of a rising D) | -0.097 | 0.337 | 0.239 | 1.406 | 9.927 |

Two of these latches cannot stand back to back without delay between them (F66).

### Junctions and wiring: before and after

The run above is on the netlist that `make netlists` writes. The last run on the bare
netlist is the one whose libraries commit 3f65ab4 holds in lib/. `python3 -m odcw.movement
build/before/odcw__C.lib lib/odcw__C.lib --report reports/geometry-movement-C.md`, with the old library
taken by `git show 3f65ab4:lib/odcw__C.lib`, compares the first entry of every table. Before and
after in ps, at 10 ps transitions (and 0.5 fF for the delays):

| table of odcw_dfsr_1 | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK high width | 219.3 to 366.2 (+67%) | 405.6 to 681.2 (+68%) | 120.4 to 203.9 (+69%) |
| CLK low width | 126.1 to 217.4 (+72%) | 201.0 to 351.8 (+75%) | 86.8 to 147.3 (+70%) |
| SET_B low width | 122.3 to 188.6 (+54%) | 191.4 to 299.0 (+56%) | 88.7 to 134.8 (+52%) |
| RESET_B low width | 331.6 to 526.6 (+59%) | 525.6 to 852.1 (+62%) | 228.9 to 354.7 (+55%) |
| RESET_B recovery | -67.9 to -136.0 | -108.2 to -223.7 | -46.6 to -87.9 |
| RESET_B removal | 87.4 to 162.8 | 151.1 to 291.0 | 55.2 to 99.1 |
| SET_B recovery | 2.4 to -47.2 | 0.2 to -76.9 | -2.0 to -41.4 |
| SET_B removal | 38.3 to 99.9 | 58.1 to 159.2 | 28.1 to 70.6 |
| D setup, D rise | 44.9 to 74.8 | 82.3 to 139.0 | 29.5 to 47.9 |
| D setup, D fall | 110.8 to 167.9 | 169.4 to 269.4 | 72.8 to 100.9 |
| D hold, D rise | 17.1 to 34.4 | 22.2 to 53.1 | left out in both |
| D hold, D fall | -11.5 to -4.4 | -11.5 to -2.0 | -9.3 to -2.0 |
| CLK->Q rise (cell_rise) | 180.1 to 314.4 (+75%) | 306.8 to 538.7 (+76%) | 119.3 to 206.1 (+73%) |
| CLK->Q fall (cell_fall) | 207.2 to 342.6 (+65%) | 398.4 to 657.0 (+65%) | 114.8 to 195.5 (+70%) |
| SET_B->Q rise (preset) | 248.6 to 384.9 (+55%) | 440.4 to 695.4 (+58%) | 162.4 to 245.5 (+51%) |
| RESET_B->Q fall (clear) | 426.0 to 639.5 (+50%) | 763.7 to 1183.7 (+55%) | 258.4 to 380.2 (+47%) |
| Q rise_transition after CLK | 31.7 to 47.4 (+49%) | 51.4 to 79.2 (+54%) | 23.7 to 33.1 (+40%) |
| Q fall_transition after CLK | 58.6 to 79.4 (+35%) | 87.3 to 129.0 (+48%) | 33.3 to 43.6 (+31%) |

Every delay and width grew by about half to three quarters and every transition by a third to a
half, as expected of a cell that was a third faster than its drawn form (the kit cell's plain netlist
was 37% fast on CLK->Q). Recovery moved further
negative, since a slower CLK->Q leaves a late release more time, and removal and setup grew. The input
capacitances moved by less than 1.2%, since the rule adds no wiring to a port and no junction to a
gate. reports/geometry-movement-<corner>.md lists every table, Q_N included.

### Delays, transitions and input capacitance

Same run. Delays and transitions in ps at 53.13 ps input transition and 3.49 fF load, a point of the
grid. The full tables stand in lib/.

| arc | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK->Q rise, rise_transition | 377.7, 85.2 | 632.2, 135.4 | 254.3, 64.4 |
| CLK->Q fall, fall_transition | 421.4, 115.4 | 769.5, 178.5 | 245.6, 73.1 |
| SET_B->Q rise (preset), rise_transition | 450.6, 84.5 | 788.4, 133.3 | 297.3, 63.8 |
| RESET_B->Q fall (clear), fall_transition | 735.5, 141.8 | 1291.2, 171.1 | 444.9, 100.9 |
| CLK->Q_N rise, fall | 578.3, 491.0 | 1009.6, 821.4 | 356.1, 323.3 |
| SET_B->Q_N fall (clear), RESET_B->Q_N rise (preset) | 168.1, 889.4 | 240.6, 1513.5 | 121.6, 564.9 |

Input capacitance in fF (rise_capacitance, fall_capacitance):

| pin | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK | 1.330, 1.316 | 1.299, 1.246 | 1.370, 1.368 |
| D | 1.334, 1.295 | 1.294, 1.255 | 1.363, 1.356 |
| RESET_B | 1.914, 1.913 | 1.844, 1.832 | 1.983, 1.999 |
| SET_B | 3.093, 3.156 | 3.028, 3.054 | 3.167, 3.250 |

signoff's arcs check compared each delay and transition table at one grid point and one point between
(5% or 2 ps), each capacitance (charge over swing), and each constraint at one grid point, and passed
449 of 449 items over the three corners and both cells. The project's own second routes are a one-point deck with a
`.meas` of the same CLK->Q crossing and a reading of its waveform (377.9 against 377.7 ps, 84.9
against 85.2 ps, tests/test_delay.py), and an AC sweep of the D and CLK input capacitance over the
bias, which agrees within 2.72% (D fall; the test's bound is 3%, tests/test_pin_capacitance.py).
Before the grid was fixed, a study of the 36 cell centres of the 7 x 7 grid at tt_025C_1v80, on the
bare netlist, found every delay within 2.3% of bilinear interpolation, and every transition within
3.3% except SET_B->Q rise_transition (3 centres, up to 11.5%, 3.5 ps, where the slowest side state
changes between the grid points). It has not been run again on the netlist with junctions.

The timed-path gate met every one of its 36 arrivals at each corner in the output-buffer
rebuild of 2026-12-22 (Run times). The largest errors were +1.5% at tt_025C_1v80, +1.3% at
hot_low_supply and +1.1% at cold_high_supply, on the CLK->Q fall of ff1, where OpenSTA is the
later (tr/Q fall is also +1.1% at cold_high_supply). The 16 arrivals through odcw_strbcap_1, in ps:

| corner | sr/Q rise, fall (read) | tr/Q rise, fall (read, into tr) | sp/Q rise, fall (program) | tp/Q rise, fall (program, into tp) |
|---|---|---|---|---|
| tt_025C_1v80 | 379.4, 415.2 (+0.4%, +0.9%) | 690.5, 776.9 (-0.4%, +1.2%) | 2836.1, 4289.5 (+0.1%, +0.1%) | 3147.2, 4651.2 (-0.1%, +0.1%) |
| hot_low_supply | 575.9, 626.6 (+0.5%, +0.9%) | 1045.8, 1169.9 (-0.3%, +1.2%) | 4940.1, 7889.6 (+0.2%, +0.1%) | 5410.0, 8432.9 (+0.1%, +0.1%) |
| cold_high_supply | 276.5, 300.2 (-0.1%, +0.6%) | 510.5, 567.7 (-0.7%, +1.1%) | 1738.0, 2388.3 (+0.0%, +0.2%) | 1972.1, 2655.8 (-0.1%, +0.1%) |

Each figure is OpenSTA's arrival with its error against ngspice. Against the libraries of the cell
with Q one inverter from x (commit 54b78a1), the same gate missed tr/Q by +59.7%, +65.8% and +53.6%
on the fall and by +14.8% and +21.1% on the rise at tt_025C_1v80 and hot_low_supply, because OpenSTA
took sr/Q's transition from the program-mode arcs. tests/cases/timed_path_sta_f71.txt and
timed_path_spice_f71.txt keep that tt_025C_1v80 run, and a test checks that the gate fails it.
reports/timed-path-<corner>.md lists every arrival.

The delay and capacitance decks of odcw_dfsr_1 took 498 transient runs (3675 simulated ns) and
124.0, 129.6 and 124.6 CPU-s at the three corners, within their limits of 600 runs and 4500 ns. With
the constraints and the unseen-point gate, a cell-corner took 1072.5, 1296.1 and 1052.0 CPU-s. Those
of odcw_strbcap_1 took 596 runs (12071 ns, as a program-mode point runs 25 ns past its edge) and
1736.3, 1883.3 and 1699.2 CPU-s in the output-buffer rebuild, within 700 runs and 14000 ns. At
ngspice's own step the same decks took 435.4, 506.0 and 410.2 CPU-s in its worktree.

### Grids before and after the refinement

Each cell holds the index length after the refinement, then the checks on the cellset.yaml grid (the
first pass) that were off by more than the window, of all checks, and the worst of them in ps. The
checks are the interval midpoints, the cell centres of the 2-D tables and the kinks of the width
tables, from the cold `make all` of 2026-12-21. Every table but one met the bound, after one or two
passes (widths) or two or three (the 2-D tables).

| table of odcw_dfsr_1 | cellset grid | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|---|
| CLK high width | 4 | 7; 2/4, -137.2 | 8; 2/4, -98.0 | 6; 2/4, -28.0 |
| CLK low width | 4 | 7; 2/4, -47.2 | 9; 2/4, -96.1 | 9; 3/4, -9.8 |
| SET_B low width | 4 | 9; 3/4, -46.1 | 9; 3/4, -83.7 | 9; 3/4, -19.1 |
| RESET_B low width | 4 | 6; 2/4, -34.6 | 7; 2/4, -212.3 | 8; 2/4, -96.0 |
| RESET_B recovery | 3 x 3 | 8 x 6; 13/16, -36.9 | 9 x 7; 16/16, -30.7 | 7 x 7; 13/16, -37.4 |
| RESET_B removal | 3 x 3 | 6 x 4; 10/16, +20.0 | 7 x 7; 14/16, +22.0 | 6 x 4; 9/16, +21.0 |
| SET_B recovery | 3 x 3 | 7 x 6; 15/16, -21.1 | 6 x 5; 14/16, -18.9 | 6 x 6; 12/16, -22.4 |
| SET_B removal | 3 x 3 | 5 x 6; 13/16, +18.0 | 5 x 6; 14/16, +17.0 | 6 x 6; 12/16, +18.8 |
| D setup, D rise | 3 x 3 | 6 x 5; 14/16, -21.1 | 6 x 5; 14/16, -19.8 | 7 x 6; 12/16, -19.9 |
| D setup, D fall | 3 x 3 | 6 x 5; 14/16, -26.7 | 7 x 5; 12/16, -19.5 | 7 x 5; 14/16, -28.1 |
| D hold, D rise | 3 x 3 | 5 x 6; 14/16, +18.2 | 7 x 6; 14/16, +21.0 | 9 x 9; 11/16, +26.3, missed after 2 passes |
| D hold, D fall | 3 x 3 | 5 x 6; 11/16, +16.7 | 5 x 6; 12/16, -16.7 | 6 x 6; 11/16, +18.6 |

On the width tables the large errors lie in the interval that holds the kink, where the cell's own
width meets slew/0.6, and the interpolation there is too wide (pessimistic). On the 2-D tables the
error is largest in the first interval of the CLK slew (10 to 500 ps), where the limit bends most.

Unseen-point gate of the cold `make all` of 2026-12-21 (Run times), `odcw verify --corner C --cell X
--report reports/verify-C-X.md`, one make target a cell-corner: for odcw_dfsr_1 523 of 523 points met
at tt_025C_1v80 (293 grid entries, 230 between them), 618 of 618 at hot_low_supply (342 and 276) and
526 of 526 at cold_high_supply (290 and 236; the table left out is not gated). The gate of
odcw_strbcap_1 in the mode-pin width build of 2026-12-22 (Run times) met 1304 of 1304 points at
hot_low_supply (740 grid entries, 564 between them), 1388 of 1388 at cold_high_supply (779 and 609)
and 1484 of 1484 at tt_025C_1v80 (834 and 650). Every written library equals its record. The reports list each table and its refinement, and every
miss in full.

The same gate with ngspice's step capped at 3 ps, `odcw verify --corner tt_025C_1v80 -j 8 --max-step 3p
--report reports/verify-step-tt_025C_1v80.md` on the libraries of odcw_dfsr_1, met 523 of 523 points,
so no written value rests on the 10 ps step. It has not been run on the strobe cell.

A second route checks the recovery tables between their entries. tests/test_built_figures.py runs
its own deck, with d_ref taken at the point's own transitions, at an off-grid point of the last
interval of each RESET_B recovery table (at hot_low_supply CLK 1.325 ns, RESET_B 1.35 ns and V
-361.6 ps), and tests/test_reference_per_entry.py at CLK 0.242 ns and RESET_B 1.375 ns of the
committed tt_025C_1v80 library (V 31.0 ps, where a bisection in the same deck puts the limit at
29.5 ps). Each takes D at V + 6 ps and misses it at V - 6 ps.

### The random draw

Run: `odcw draw` on 2026-12-19, on the first landing's libraries (commit c45ce67, the library of each
corner copied to a build folder of its own and read with `--build`) and on the refined ones. A
survivor breaks either side of V +- (res + 5 ps), and an unsafe one fails at V + (res + 5 ps).

| draw | first landing: survivors, unsafe | refined: survivors, unsafe |
|---|---|---|
| the review's five unsafe points, tt_025C_1v80 (`--points tests/cases/review_draw_unsafe.yaml`) | 5 of 5, 5 | 0 of 5, 0 |
| `--seed 20261219`, 4 an arc, tt_025C_1v80 | 11 of 32, 5 | 0 of 32, 0 |
| `--seed 20261219`, 4 an arc, hot_low_supply | 12 of 32, 6 | 0 of 32, 0 |
| `--seed 20261219`, 4 an arc, cold_high_supply | not run | 0 of 32, 0 |
| `--seed 4242`, 8 an arc, each corner | not run | 0 of 64 at each, 0 |

On the first landing's library the five points of the review gave the review's values (removal of
RESET_B 186.2, 197.7 and 212.5 ps, recovery of SET_B -37.2 and -26.7 ps). The review's own draw of
seed 20261219 came from another generator, so `odcw draw --seed 20261219` draws other points; it found
11 and 12 survivors where the review found 16 and 11. Seed 4242 was drawn after the refinement was
built and was never used to tune it. A width point beyond the kink runs its must-pass side only, as
its V - (res + 5 ps) is narrower than the floor.

These draws ran on the libraries of 2026-12-19, before the bounded-delay criterion, the setup and
hold tables and the junctions. On the libraries of 2026-12-20 (on the netlist with junctions and
wiring), `odcw draw --seed 4242
--per-arc 8 -j 8 --report reports/draw-C.md` found 0 survivors of 128 points at tt_025C_1v80, 0 of
128 at hot_low_supply and 0 of 120 at cold_high_supply, whose left-out hold table is not drawn. Each
count held 32 points of the strobe cell's four width tables of then. The draw has not been run on
the present libraries, whose strobe cell has eight width tables.

### Cost

Bench of the cold `make all` of 2026-12-21 (Run times), `make bench`, char and verify together (the
delay decks are in the Delays section). A reference run measures the d_ref of one entry, check or
gate point, a check run belongs to a refinement point that stayed a check, and a gate run to `odcw
verify`. Simulated ns is the transient time of every run, cached runs included. The rows of
odcw_strbcap_1 come from `odcw bench` at the three corners in the worktree of the output-buffer
rebuild of 2026-12-22 (Run times), in which none of the cell's runs came from the cache:

| cell | corner | entries | transient runs | runs an entry | simulated ns | references | check runs | gate runs | CPU-s | CPU-s an entry |
|---|---|---|---|---|---|---|---|---|---|---|
| odcw_dfsr_1 | tt_025C_1v80 | 293 | 6053 | 20.7 | 28457 | 704 | 1448 | 1488 | 1505.5 | 5.14 |
| odcw_dfsr_1 | hot_low_supply | 342 | 7035 | 20.6 | 33562 | 778 | 1731 | 1736 | 1778.8 | 5.20 |
| odcw_dfsr_1 | cold_high_supply | 371 | 7647 | 20.6 | 35372 | 960 | 2360 | 1470 | 1867.0 | 5.03 |
| odcw_strbcap_1 | tt_025C_1v80 | 728 | 17821 | 24.5 | 285192 | 822 | 3991 | 3691 | 10551.9 | 14.49 |
| odcw_strbcap_1 | hot_low_supply | 674 | 17196 | 25.5 | 304089 | 724 | 3751 | 3496 | 11410.0 | 16.93 |
| odcw_strbcap_1 | cold_high_supply | 673 | 16781 | 24.9 | 250992 | 712 | 3599 | 3468 | 9442.2 | 14.03 |
| odcw_plat_1 | tt_025C_1v80 | 263 | 5244 | 19.9 | 36274 | 874 | 1522 | 940 | 4663.3 | 17.73 |
| odcw_plat_1 | hot_low_supply | 180 | 4028 | 22.4 | 28625 | 562 | 1005 | 957 | 3739.7 | 20.78 |
| odcw_plat_1 | cold_high_supply | 203 | 4289 | 21.1 | 29487 | 650 | 1208 | 966 | 3723.8 | 18.34 |

The search of the entries themselves (runs less references, check runs, gate runs and retries) took
7.6 to 8.1 runs an entry for odcw_dfsr_1, 12.8 to 13.7 for odcw_strbcap_1 and 7.0 to 8.2 for
odcw_plat_1. The first entry of each table searches a class bracket of 1.5 ns in about 13 probes (the
program-mode high width a bracket of 8 ns), and the others start from a neighbour. The pairs about an
interpolated limit cut the runs of the search at tt_025C_1v80 by 10.5% against bisection alone, on the
bare netlist (5147 to 4607 runs of `odcw char`, F40). A high-width probe measures no margin, so the
strobe cell's searches are bisections.

The references, the checks of the refinement and the unseen-point gate take 11.6 to 14.0 runs an
entry by themselves, so the target of 8 runs and 1.8 CPU-s an entry, verification included, cannot
be met while each of them stands. It stays in signoff/pending (plan:search/cost-per-entry). A
program-mode point of the strobe cell spans up to about 28 ns, and a program-mode reference, whose
close stands 32 ns after the D edge, about 43 ns, so its cost is bounded by simulated ns as well as
by runs. Each cell-corner stays within its limits: 8500 runs and
40000 ns for odcw_dfsr_1, 32000 runs and 520000 ns for odcw_strbcap_1, and 7000 runs and 40000 ns for
odcw_plat_1 (doc/design_review.rst, F38, F68, F70 and F73). The strobe cell's 10 ns end-state read makes
its runs longer, which the raised limit of simulated ns holds. 18 to 26 points a cell-corner of odcw_dfsr_1 and
32 to 47 of odcw_plat_1 needed a retry after "Timestep too small", and 4 points of odcw_strbcap_1 at
tt_025C_1v80 and at cold_high_supply and none at hot_low_supply did in the output-buffer rebuild.

Cost of a point, `odcw bench --corner tt_025C_1v80 --points-timing`, on 2026-12-19 (bare netlist): one
deck of 1 point took 0.52 CPU-s and one deck of 20 points 4.26 CPU-s, so a point costs 0.20 CPU-s
after one model load.

### Sign-off

Sign-off of the full build, the last step of the second `make all` of the mode-pin width build of
2026-12-22 (Run times), ended `SIGNOFF PASS odcw`. The checks lock (2 of 2), rebuilt (3 of 3),
liberty (42 of 42), arcs (560 of 560), logic (30 of 30) and faults (5 of 5, 206 s) passed. The logic check ran odcw_strbcap_1 with its `legal` and `step_ns`, and the
liberty check notes the hold tables that the libraries leave out: a rising D of odcw_dfsr_1 at
cold_high_supply, and of odcw_plat_1 a rising D at tt_025C_1v80 and cold_high_supply and a falling D
at tt_025C_1v80. The arcs check simulated every setup and hold group of the strobe cell and the
pulse latch at every corner, working at its value and disturbed 30% short of it. The arcs items
include the delay, transition and capacitance tables, the setup, hold, recovery and removal tables
and the timing-group high widths ("works at its value, disturbed 30% short") at every corner. Its
note "entry types that are not simulated: min_pulse_width" names the pin-level groups, which the
unseen-point gate and the project's tests check. It does not simulate the low widths of the strobe
cell ("no allowed input sequence shows them"). The gate runs them, and
tests/test_mode_pin_widths.py::test_program_low_width_by_last_crossing reads each program low width
of STROBE and PGMEN from the last band crossing of x in one run of its own deck, within 0.5 ps of
the tables at the three corners. reference is N/A because the kit ships no Liberty
of the own cells at any of the three corners.

The planted faults, each a patch on a copy of the project:

| fault | what it plants | caught by |
|---|---|---|
| tests/faults/recovery_removal_swap.patch | recovery and removal swapped in the written Liberty | arcs (removal of RESET_B at tt_025C_1v80, CLK 1 ns and RESET_B 132.5 ps: the cell still fails at -304 ps where the table gives -329.2 ps) |
| tests/faults/sdf_merge.patch | `odcw sdf` writes the bounding pair on every WIDTH line of a pin and edge | `make sdf`, which exits 2 and prints the merge fingerprint |
| tests/faults/strobe_high_low_swap.patch | the STROBE high and low widths of odcw_strbcap_1 swapped, in the timing groups and so in the pin-level groups | arcs (program-mode high width at tt_025C_1v80: 548.5 ps in the table, the cell still fails at 692 ps), and `make verify`, whose written-library check stops with "the written Liberty differs from the record" |
| tests/faults/sdf_cond_swap.patch | the sdf_cond of the strobe cell's two modes swapped | `make lint`, "differs from its when" |

signoff/sample.toml plants the same faults in CI's sample, each build and command with `RUN=sample`.
The sample ends `SIGNOFF OPEN sample`, not PASS. signoff's liberty check holds every specify delay
of the Verilog models (min, typ and max alike) to the tables of the configuration's own corners, and
the models carry values for all three corners, so the fast-corner values lie below hot_low_supply's
tables. The two specify items stand in signoff/pending as tool rows, and the full build's PASS, which
judges them against all three corners and which lib/SOURCES holds, stands in.

## Layout

    cells/schematic/          drawn netlists (sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt, bare w and l), kit pin order
    cells/<cell>.spice        the netlist that is characterised: the schematic with junctions and wiring (make netlists)
    cells/<cell>.v            Verilog model, with named conditions (sdf_cond wires) in its specify block
                              (odcw_dfsr_1, odcw_strbcap_1, odcw_plat_1)
    cellset.yaml corners.yaml cells, arcs, grids and limits by count, and the project corners
    src/odcw/                 config, corners, measure (stimuli, criteria), deck (+ decks/*.sp), spice,
                              cache, kit, search, refine, char, delay, verify, draw, bench, merge, pending,
                              table, liberty/, sdf/ (lark grammar, reader, checks, writer, audit,
                              netlist), incident (the OpenSTA study), timedpath (the timed-path gate),
                              platchain (two pulse latches back to back in OpenSTA), pushout (CLK->Q at the
                              written width),
                              geometry (junction rule and wiring), movement (first entries of two libraries),
                              logic (Liberty expressions: `when`, latch enable, `legal`), jobserver (make's job
                              slots), sources (lib/SOURCES)
    sta/                      Tcl for OpenSTA: write_sdf.tcl (odcw sdf), strobe_case.tcl (the study),
                              timed_path.tcl (the timed-path gate), plat_chain.tcl (make plat-chain)
    signoff/                  odcw.toml (the full build), sample.toml (CI's sample), kitgeometry.toml (extracts the
                              kit's dfrtp_1), pending, and the locked limits files odcw.limits.toml, sample.limits.toml
                              and calib.limits.toml (the calibration library, not built yet)
    tests/                    pytest tests, with their inputs in tests/cases (strbcap_write_probe.sp and .py: the
                              strobe cell's width probe; plat_pulse_probe.sp and .py: the pulse latch's pulse
                              and write; runt_enable.*: the short-enable case in OpenSTA), files
                              taken from elsewhere in tests/fixtures and planted bugs in tests/faults
    reports/                  verify (one a corner and cell), draw and timed-path reports, the geometry check and movement, the corners
                              table, the incident study and the pulse-latch chain, each naming its command and date
    lib/                      committed samples of the merged library of each corner and lib/SOURCES (make samples);
                              lib/sample/ holds the library of CI's sample, written from the full build's records
    doc/design_review.rst     findings of the reviews of the design, each with its test or run
