# odcondwidth (`odcw`)

odcw is a Python 3.11 characteriser for sky130 mode-pin cells. It re-measures the min_pulse_width,
recovery and removal constraints of the project's own cells in ngspice, at corners that the shipped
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
| unseen-point gate | `odcw verify` | reports/verify-<corner>.md |
| random draw (a score) | `odcw draw` | survivors and a count, optionally a report |
| SDF | `odcw sdf` (`make sdf`) | out.sdf, with OpenSTA's own out.opensta.sdf and out.slews.json beside it |
| SDF audit | `odcw audit-sdf` | one line a finding, exit 1 on any |
| incident study | `python3 -m odcw.incident` (`make incident`) | reports/incident-opensta.md |
| timed-path gate | `python3 -m odcw.timedpath` (`make timed-path`) | reports/timed-path-<corner>.md, exit 1 on a miss |
| sign-off | `signoff run signoff/odcw.toml` | the verdict on its last line |

The method is built for the first cell, odcw_dfsr_1, at tt_025C_1v80, hot_low_supply and
cold_high_supply. This is a D
flip-flop with active-low asynchronous SET_B and RESET_B and its own transistor netlist. Every other
part of the specification stands in signoff/pending, one row each. The findings of the reviews of the
design, each with the test or run that holds it, are listed in doc/design_review.rst.

## Set-up on a fresh machine

The main job characterises the default cell set (cellset.yaml) at the default corners (tt_025C_1v80,
hot_low_supply and cold_high_supply), then merges and verifies the libraries, writes and audits the
SDF of tests/cases/strobe_top.v, runs the timed-path gate at every corner, and signs off. To run it, type:

    python3 -m pip install -e ".[test]" && make all

The tests use pytest. The ngspice tests read what `make all` built, so you run them after the main job:

    python3 -m pip install -e ".[test]" && make test

`.ci/run` runs both with an empty HOME and prints signoff/pending.

## Tools the project needs

- `ngspice` 45, run in batch mode on one thread a run.
- The sky130A kit in `$PDK_ROOT` (default /opt/pdk), of which odcw reads
  libs.tech/combined/sky130.lib.spice.
- `sta` (OpenSTA 3.1.0) and `yosys`, with which the Liberty tests read every written library and
  Yosys maps a design onto it. `odcw sdf`
  and the incident study run `sta -no_init -exit` on the Tcl scripts in sta/.
- `iverilog`, with which signoff's logic check simulates cells/odcw_dfsr_1.v.
- `signoff`, the project's sign-off command, run as `signoff run signoff/odcw.toml` (`make signoff`).
  Its last line is the verdict. Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failed item stands in signoff/pending, and it is not signed off.

## Commands

    odcw corners --kit sky130A --corners corners.yaml              # shipped corners; --json for scripts
    odcw char --cells cellset.yaml --corner hot_low_supply -j 2   # build/lib/<corner>/<cell>.lib, .json, .stats.json
    odcw verify --corner hot_low_supply -j 2 --report reports/verify-hot_low_supply.md   # the unseen-point gate
    odcw draw --corner tt_025C_1v80 --seed 7 --per-arc 4 -j 2    # off-grid points against the written tables
    odcw draw --corner tt_025C_1v80 --seed 0 --points tests/cases/review_draw_unsafe.yaml   # listed points
    odcw bench --corner tt_025C_1v80 --corner hot_low_supply      # counts of the last char and verify runs
    odcw bench --corner tt_025C_1v80 --points-timing              # one deck of 1 point against one of 20
    odcw merge build/lib/odcw__tt_025C_1v80.lib build/lib/tt_025C_1v80/*.lib --library odcw__tt_025C_1v80
    odcw sdf --lib tests/cases/strobe_incident.lib build/lib/odcw__tt_025C_1v80.lib \
        --verilog tests/cases/strobe_top.v --out build/sdf/strobe_top.sdf        # SDC: strobe_top.sdc beside it
    odcw audit-sdf build/sdf/strobe_top.sdf --lib tests/cases/strobe_incident.lib \
        build/lib/odcw__tt_025C_1v80.lib --verilog tests/cases/strobe_top.v \
        --slews build/sdf/strobe_top.slews.json                                  # --json for scripts
    python3 -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report reports/incident-opensta.md
    python3 -m odcw.timedpath --corner tt_025C_1v80 --lib build/lib/odcw__tt_025C_1v80.lib \
        --report reports/timed-path-tt_025C_1v80.md                              # exit 1 when a row misses
    python3 -m odcw.pending signoff/pending                       # prints the list, fails on a broken rule

`make char`, `make lib`, `make verify`, `make signoff` and `make bench` do the same for every corner of
`CORNERS` (the three project corners by default) with `JOBS` ngspice processes (nproc by
default). After a change of the libraries, you run `make samples` to copy the merged libraries to lib/,
the committed samples that signoff's rebuilt check compares with a fresh build. CI never runs it.
`odcw lint-lib` and `calib` are not built yet. Each exits 2 and stands in signoff/pending.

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
a 300 ps RESET_B pulse resets the flip-flop with CLK low only
(tests/test_built_figures.py::test_reset_width_differs_by_clock_level, doc/design_review.rst row 2R-4).

The clock widths, D setup and D hold carry `when` "SET_B&RESET_B". The recovery and removal arcs of RESET_B carry `when`
"SET_B&D" and those of SET_B carry "RESET_B&!D", which are the side-pin levels that the decks hold
(tests/test_side_states.py).

### Pass/fail criteria

Every point ends with Q, Q_N and the inner node of the slave latch within 10% of their rails, 2 ns
after the last event, read with `meas tran ... find v(node) at=t`. A width point needs nothing more.

Recovery, removal, setup and hold bound the delay that a timed path sees downstream, so a value in
the library is never a release or data time at which CLK->Q is pushed out without limit. Each table
entry first has a reference: the same point with its event two bracket widths (3 ns) away from the
edge, where the event cannot disturb the capture. Its Q crossings give d_ref, CLK->Q from the 50%
edge, and the time Q takes to reach 10% of its rail. The reference runs at the entry's CLK transition
and the arc's first constrained transition, and the entries of one CLK transition share it. Against
this reference:

| class | a point passes when |
|---|---|
| recovery, setup | Q is past 50% towards its new level at the edge + 1.1 d_ref (push-out within 10%) |
| hold | the same, and Q never leaves 10% of that rail from the edge + 1.1 times the reference's time to reach it |
| removal | Q and Q_N never move more than 10% of the swing from their levels, from the start of the CLK ramp (min and max over the window) |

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
refinement or a neighbour) doubles its width at each move instead. Each later round probes the midpoint. The search
stops when hi - lo <= 1 ps, and the value written is `hi`. Every probe, with its value and verdict, is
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
| `refine.passes` | 4 | times a table's index may gain points before the table is a miss |
| `refine.bracket_ps` | 32 | bracket of a new point, about its guess or beyond a window that failed (ps) |
| `run_limit` | 8000 | transient runs of a cell-corner, references, refinement, verification and retries included |
| `settle_ns` | 2 | settle window after the last event (ns) |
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

This repeats until a pass adds no point, at most `refine.passes` (4) times. A table that still misses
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
| SET_B, RESET_B low width | SET_B, RESET_B | the pin itself | `min_pulse_width` | `fall_constraint` | related pin transition |
| SET_B, RESET_B recovery | SET_B, RESET_B | CLK | `recovery_rising` | `rise_constraint` | related and constrained pin transition |
| SET_B, RESET_B removal | SET_B, RESET_B | CLK | `removal_rising` | `rise_constraint` | related and constrained pin transition |
| D setup (D rising, falling) | D | CLK | `setup_rising` | `rise_constraint`, `fall_constraint` | related and constrained pin transition |
| D hold (D rising, falling after the edge) | D | CLK | `hold_rising` | `rise_constraint`, `fall_constraint` | related and constrained pin transition |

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

`odcw verify` reads the value V of every entry from build/lib/<corner>/<cell>.json. Fresh runs at
V + (res + 5 ps) must pass and runs at V - (res + 5 ps) must fail, with every point of the probe. The
times must be absent from the search's probe log, so a time that stands in the log is moved 0.1 ps
further from V. An edge-limited entry has no narrower full-swing pulse, so only its must-pass side
runs, and the report says so.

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

### The pending list

signoff/pending is the one list of unmet figures and of every part of the specification that is not
built yet. Each row holds a key (NAME:CHECK[:ITEM]) and a reason. `python3 -m odcw.pending
signoff/pending` prints the list and fails (exit 1) in any of these cases:

- A row has no reason, its key is not NAME:CHECK[:ITEM], or its key stands twice.
- A row of a signoff configuration (NAME odcw or calib) names an accuracy check, which is arcs (delay,
  slew and constraints against ngspice) or reference (the kit median).
- A row names the verify gate or the timed-path gate, except a `plan:` row. These gates fail CI when
  they are missed and never stand on the list.
- A `plan:` row, which stands for a part not built yet, has a reason that does not start with
  `not built yet:`.

A table that the refinement could not bring within the bound stands as
`grid:<cell>:<corner>/<arc>`, and `odcw verify` checks these rows against the built tables.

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
tests/cases/strobe_top.v places the three on one STROBE port beside odcw_dfsr_1, and
tests/cases/strobe_top.sdc drives STROBE with a 114 ns high pulse. The study (`make incident`) times the
design in five runs of OpenSTA and writes reports/incident-opensta.md.

Run: `python3 -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report
reports/incident-opensta.md` on 2026-12-20, OpenSTA 3.1.0. Required STROBE high width in ns:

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

## Consumers

### The timed-path gate

tests/cases/path_top.v chains three odcw_dfsr_1 on one clock (ff1 -> ff2 -> ff3), with the SET_B of
ff2 on port sb and the RESET_B of ff3 on port rb, and tests/cases/path_top.sdc gives it a 0.1 ns clock
transition, 0.2 ns input transitions, input delays and a 0.01 pF load on q, none of them an index
point. sta/timed_path.tcl prints every rise and fall arrival that OpenSTA computes at each D and Q pin,
with the arc it came through. It sets `sta_preset_clear_arcs_enabled`, without which OpenSTA leaves the
SET_B and RESET_B arcs out of every arrival. One ngspice run of the same netlist, built from
cells/odcw_dfsr_1.spice with the same ramps, measures each arrival as a 50% crossing. A SET_B or
RESET_B pulse is run at CLK low and at CLK high, and the slower one is compared, because the table
holds the slowest side state. Every arrival must lie within 10% of ngspice, and a pin or edge missing
from either side fails the gate. `make all` runs it at every corner, so a miss fails CI.

### Yosys

tests/test_yosys_map.py maps tests/cases/dffsr_design.v onto each written library with `dfflibmap
-liberty` and checks from Yosys's `stat` that every flip-flop became odcw_dfsr_1, with no warning. A
flop with no set or reset, one with an active-low reset, one with an active-low set and one with both
are mapped. The last one is written as Yosys's `$_DFFSR_PNN_` cell, because the same flop written as
one always block leaves `$_ANDNOT_` and `$_NOT_` cells that a library of one flip-flop cannot map
(signoff/pending). Active-high set or reset and a falling clock need an inverter cell, which the
library does not have. The test records what Yosys does with each of them (tests/cases/dffsr_unserved.v).
Note that dfflibmap ignores `clear_preset_var1` and `clear_preset_var2`, so it would map a flop in
which reset wins onto a cell in which set wins without a warning.

## Figures

Run: `rm -rf build && make all JOBS=8` on 2026-12-20, 8 cores, ngspice 45, cold cache, at the three
corners, then `make samples` and `make bench`. It took 24 min 12 s of wall time, and ended `SIGNOFF
PASS odcw`. Values in ps at the smallest index transitions (10 ps). The full tables stand in
lib/odcw__tt_025C_1v80.lib, lib/odcw__hot_low_supply.lib and lib/odcw__cold_high_supply.lib, the
committed samples of that run.

| constraint of odcw_dfsr_1 | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK high width (rise_constraint), `when` SET_B&RESET_B | 219.3 | 405.6 | 120.4 |
| CLK low width (fall_constraint), `when` SET_B&RESET_B | 126.1 | 201.0 | 86.8 |
| SET_B low width | 122.3 | 191.4 | 88.7 |
| RESET_B low width | 331.6 | 525.6 | 228.9 |
| RESET_B recovery_rising (CLK 10 ps, RESET_B 10 ps) | -67.9 | -108.2 | -46.6 |
| RESET_B removal_rising | 87.4 | 151.1 | 55.2 |
| SET_B recovery_rising | 2.4 | 0.2 | -2.0 |
| SET_B removal_rising | 38.3 | 58.1 | 28.1 |
| D setup_rising, D rise (CLK 10 ps, D 10 ps) | 44.9 | 82.3 | 29.5 |
| D setup_rising, D fall | 110.8 | 169.4 | 72.8 |
| D hold_rising, D rise | 17.1 | 22.2 | 9.8, left out |
| D hold_rising, D fall | -11.5 | -11.5 | -9.3 |

Widths at 0.5 and 1.5 ns slew are edge-limited (833.3 and 2500 ps), except RESET_B at hot_low_supply
and 0.5 ns (900.4 ps). The pin-level min_pulse_width groups hold the largest entry that is not
edge-limited (CLK high at hot_low_supply: 410.0 ps at 245.7 ps slew). The hold table of a rising D at
cold_high_supply is left out of the library: at 1.5 ns CLK and 1.0 ns D transition its refinement found
-23.2 ps passing and -12.2 ps failing, so the limit is not one crossing there
(grid:odcw_dfsr_1:cold_high_supply/hold_rise/D in signoff/pending).

Recovery and removal no longer meet at one release time. With Q bounded to a 10% push-out and a 10%
glitch, recovery + removal is the window in which a release disturbs the flip-flop, and it is open at
every point that both tables hold, as is setup + hold of each D edge
(tests/test_built_figures.py::test_recovery_removal_window_is_open). Least and largest window in ps,
with the count of shared points:

| window | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| RESET_B recovery + removal | 11.5 to 499.5 (30) | 23.0 to 634.0 (20) | 6.5 to 404.5 (30) |
| SET_B recovery + removal | 29.8 to 53.8 (36) | 33.8 to 74.3 (30) | 22.1 to 40.1 (36) |
| D setup + hold, each edge | 62.0 to 261.0 (66) | 104.5 to 335.0 (55) | 39.3 to 232.5 (39) |

The RESET_B window is widest at a slow CLK and a fast RESET_B, where the reset release pushes out
CLK->Q over a long stretch of the clock ramp.

### Delays, transitions and input capacitance

Run: `rm -rf build && make all JOBS=8` on 2026-12-20, 8 cores, cold cache, then `make samples`, `make
signoff` and `make bench`. Delays and transitions in ps at 53.13 ps input transition and 3.49 fF load,
a point of the grid. The full tables stand in lib/.

| arc | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK->Q rise, rise_transition | 238.5, 67.6 | 392.0, 103.8 | 164.1, 52.5 |
| CLK->Q fall, fall_transition | 278.9, 87.8 | 497.8, 130.8 | 162.0, 60.6 |
| SET_B->Q rise (preset), rise_transition | 309.1, 66.0 | 523.9, 100.5 | 211.3, 51.7 |
| RESET_B->Q fall (clear), fall_transition | 507.5, 97.1 | 857.5, 120.4 | 318.1, 77.5 |
| CLK->Q_N rise, fall | 364.4, 298.0 | 624.1, 490.3 | 227.6, 199.7 |
| SET_B->Q_N fall (clear), RESET_B->Q_N rise (preset) | 123.3, 589.3 | 171.0, 974.7 | 92.2, 385.9 |

Input capacitance in fF (rise_capacitance, fall_capacitance):

| pin | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|
| CLK | 1.339, 1.332 | 1.300, 1.302 | 1.360, 1.371 |
| D | 1.333, 1.321 | 1.300, 1.274 | 1.362, 1.367 |
| RESET_B | 1.915, 1.922 | 1.845, 1.839 | 1.982, 1.979 |
| SET_B | 3.090, 3.144 | 3.030, 3.092 | 3.178, 3.232 |

signoff's arcs check compared each delay and transition table at one grid point and one point between
(5% or 2 ps), and each capacitance (charge over swing), and passed 132 of 132 items over the three
corners. The project's own second routes are a one-point deck with a `.meas` of the same CLK->Q
crossing and a reading of its waveform (238.4 against 238.5 ps, 67.0 against 67.6 ps,
tests/test_delay.py), and an AC sweep of the D and CLK input capacitance over the bias, which agrees
within 0.75% (tests/test_pin_capacitance.py). Before the grid was fixed, a study of the 36 cell centres
of the 7 x 7 grid at tt_025C_1v80 found every delay within 2.3% of bilinear interpolation, and every
transition within 3.3% except SET_B->Q rise_transition (3 centres, up to 11.5%, 3.5 ps, where the
slowest side state changes between the grid points).

The timed-path gate (`make timed-path`, same run) met every one of its 15 arrivals at each corner. The
largest errors were +2.1% at tt_025C_1v80, +2.0% at hot_low_supply and +1.7% at cold_high_supply, all
on a CLK->Q fall, where OpenSTA is the later. reports/timed-path-<corner>.md lists every arrival.

The delay and capacitance decks took 498 transient runs and 72.5, 71.9 and 73.2 CPU-s at the three
corners, within their limit of 600 runs. With the constraints and the unseen-point gate, a cell-corner
took 392.2, 390.1 and 378.6 CPU-s. `make all` took 6 min 54 s of wall time.

### Grids before and after the refinement

Each cell holds the index length after the refinement, then the checks on the cellset.yaml grid (the
first pass) that were off by more than the window, of all checks, and the worst of them in ps. The
checks are the interval midpoints, the cell centres of the 2-D tables and the kinks of the width
tables. Every table but one met the bound, after one pass (widths) or two or three (the 2-D tables).

| table of odcw_dfsr_1 | cellset grid | tt_025C_1v80 | hot_low_supply | cold_high_supply |
|---|---|---|---|---|
| CLK high width | 4 | 6; 2/4, -43.5 | 7; 2/4, -144.7 | 7; 2/4, -32.0 |
| CLK low width | 4 | 8; 2/4, -14.2 | 9; 3/4, -30.0 | 8; 2/4, -26.6 |
| SET_B low width | 4 | 9; 3/4, -12.8 | 9; 3/4, -41.8 | 8; 2/4, -11.8 |
| RESET_B low width | 4 | 8; 2/4, -86.2 | 6; 2/4, -62.8 | 7; 2/4, -81.8 |
| RESET_B recovery | 3 x 3 | 9 x 6; 13/16, -34.0 | 9 x 6; 13/16, -34.0 | 10 x 6; 13/16, -32.0 |
| RESET_B removal | 3 x 3 | 6 x 5; 10/16, +19.0 | 5 x 4; 10/16, +15.0 | 6 x 5; 7/16, +17.0 |
| SET_B recovery | 3 x 3 | 6 x 6; 12/16, -21.0 | 7 x 6; 14/16, -19.0 | 7 x 6; 12/16, -19.0 |
| SET_B removal | 3 x 3 | 6 x 6; 13/16, +19.0 | 5 x 6; 13/16, +18.0 | 6 x 6; 9/16, +17.0 |
| D setup, D rise | 3 x 3 | 7 x 6; 12/16, -19.0 | 7 x 5; 14/16, -23.0 | 6 x 6; 8/16, +14.5 |
| D setup, D fall | 3 x 3 | 7 x 5; 14/16, -25.0 | 6 x 5; 14/16, -24.0 | 8 x 5; 14/16, -23.0 |
| D hold, D rise | 3 x 3 | 6 x 7; 13/16, +19.5 | 8 x 7; 13/16, +21.0 | 3 x 3, missed in its first pass |
| D hold, D fall | 3 x 3 | 6 x 6; 12/16, -17.0 | 5 x 7; 13/16, -16.5 | 6 x 6; 8/16, -15.0 |

On the width tables the large errors lie in the interval that holds the kink, where the cell's own
width meets slew/0.6, and the interpolation there is too wide (pessimistic). On the 2-D tables the
error is largest in the first interval of the CLK slew (10 to 500 ps), where the limit bends most.

Unseen-point gate, same run (`odcw verify --corner C -j 8 --report reports/verify-C.md`): 615 of 615
points met at tt_025C_1v80 (342 grid entries, 273 between them), 599 of 599 at hot_low_supply (333 and
266) and 560 of 560 at cold_high_supply (310 and 250; the table left out is not gated). The reports
list each table and its refinement, and every miss in full.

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

These draws ran on the libraries of 2026-12-19, before the bounded-delay criterion and the setup and
hold tables. On the present libraries (the run of the Figures, 2026-12-20), `odcw draw --seed 4242
--per-arc 8 -j 8 --report reports/draw-C.md` found 0 survivors of 96 points at tt_025C_1v80, 0 of 96 at
hot_low_supply and 0 of 88 at cold_high_supply, whose left-out hold table is not drawn.

### Cost

Bench, same run (`make bench`, char and verify together; the delay decks are in the Delays section):

| corner | entries | transient runs | runs an entry | references | checked points off the grid | gate runs | CPU-s | CPU-s an entry |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | 342 | 6527 | 19.1 | 76 | 769 | 1380 | 1017.4 | 3.0 |
| hot_low_supply | 333 | 6400 | 19.2 | 78 | 746 | 1366 | 1066.7 | 3.2 |
| cold_high_supply | 319 | 6099 | 19.1 | 74 | 711 | 1250 | 1038.5 | 3.3 |

The first entry of each table searches a class bracket of 1.5 ns in 13 probes, and the others start
from a neighbour. Most runs are the refinement's window checks, one round of two probes each, and the
unseen-point gate. Each cell-corner stays within its limit of 8000 runs, which was 3600 for the 8
tables before setup and hold (doc/design_review.rst, F38). The target of 8 runs and 1.8 CPU-s an entry,
verification included, is not met (plan:search/cost-per-entry in signoff/pending). 2, 2 and 4 points
of the search and 2, 2 and 3 of the gate needed one retry after "Timestep too small".

Cost of a point, `odcw bench --corner tt_025C_1v80 --points-timing`, on 2026-12-19: one deck of 1
point took 0.52 CPU-s and one deck of 20 points 4.26 CPU-s, so a point costs 0.20 CPU-s after one
model load.

### Sign-off

Sign-off, same run: `signoff run signoff/odcw.toml` ended `SIGNOFF PASS odcw`. The checks lock
(2 of 2), rebuilt (3 of 3), liberty (22 of 22), arcs (24 of 24), logic (12 of 12) and faults (1 of 1)
passed. reference is N/A because the kit ships no Liberty at any of the three corners (tt_025C_1v80
has a shipped file, but it holds none of the own cells). signoff's arcs check notes that it does not
simulate min_pulse_width entries, so the written widths are checked by the unseen-point gate and the
project's tests only. The planted fault tests/faults/recovery_removal_swap.patch (recovery and
removal swapped in the written Liberty) fails signoff's arcs check, as it must.

With the delay tables, the same command after `rm -rf build && make all JOBS=8` and `make samples` on
2026-12-20 ended `SIGNOFF PASS odcw`: lock 2 of 2, rebuilt 3 of 3, liberty 22 of 22, arcs 132 of 132,
logic 12 of 12 and faults 2 of 2. With setup and hold and the bounded-delay criterion, the run of the
Figures ended `SIGNOFF PASS odcw` with arcs 143 of 143, which include the setup and hold tables
("works at its value, disturbed 30% short") at every corner. The Verilog model now names CLK->Q, SET_B->Q and RESET_B->Q paths,
which liberty's specify item asks for.

Run: `make char lib JOBS=6` from a cold cache on 2026-12-20, which rebuilt the three libraries byte
for byte equal to lib/, then `make verify signoff`. The gate met the same 307, 292 and 291 points,
and signoff ended `SIGNOFF PASS odcw` with faults 2 of 2. The second fault,
tests/faults/sdf_merge.patch, makes `odcw sdf` write the bounding pair on every WIDTH line of a pin
and edge, and its command `make sdf` then exits 2 and prints the merge fingerprint.

## Layout

    cells/odcw_dfsr_1.spice   own netlist (sky130_fd_pr__nfet_01v8, __pfet_01v8_hvt), kit pin order
    cells/odcw_dfsr_1.v       Verilog model, with named conditions (sdf_cond wires) in its specify block
    cellset.yaml corners.yaml cells, arcs, grids and limits by count, and the project corners
    src/odcw/                 config, corners, measure (stimuli, criteria), deck (+ decks/*.sp), spice,
                              cache, kit, search, refine, char, delay, verify, draw, bench, merge, pending,
                              table, liberty/, sdf/ (lark grammar, reader, checks, writer, audit,
                              netlist), incident (the OpenSTA study), timedpath (the timed-path gate)
    sta/                      Tcl for OpenSTA: write_sdf.tcl (odcw sdf), strobe_case.tcl (the study),
                              timed_path.tcl (the timed-path gate)
    signoff/                  odcw.toml, pending, and the locked limits files odcw.limits.toml and
                              calib.limits.toml (the calibration library, not built yet)
    tests/                    pytest tests, with their inputs in tests/cases and planted bugs in tests/faults
    reports/                  verify reports, the corners table and the incident study, each naming its command and date
    lib/                      committed samples of the merged library of each built corner (written by make lib, copied by make samples)
    doc/design_review.rst     findings of the reviews of the design, each with its test or run
