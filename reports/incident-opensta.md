# The STROBE incident case in OpenSTA

Made by `python3 -m odcw.incident --lib build/lib/odcw__tt_025C_1v80.lib --report reports/incident-opensta.md` on 2026-12-22 with OpenSTA 3.1.0.

The case models the STROBE input of an eFuse macro. STROBE has two min_pulse_width limits on its
high pulse, with mutually exclusive conditions on the mode pins:

| mode | when | sdf_cond | constraint_high (ns) |
|---|---|---|---|
| read | RDEN&!PGMEN | check_read_start | 142.457 |
| program | !RDEN&PGMEN | check_pgm_start | 11000 |

In the incident, PrimeTime wrote both limits into SDF as one merged pair (142.4570::11000.0000).
Without case analysis on the mode pins, it checked the functional 114 ns read-mode pulse against
the program-mode limit. tests/cases/strobe_incident.lib writes the same cell three ways, and
tests/cases/strobe_top.v places the three on one STROBE port (strobe) beside odcw_dfsr_1 (u_ff):

| cell | instance | STROBE width groups |
|---|---|---|
| strobe_incident_pin | u_pin | two pin-level `min_pulse_width` groups (constraint_high, when, sdf_cond) |
| strobe_incident_arc | u_arc | two `timing` groups of timing_type min_pulse_width (scalar rise_constraint) |
| strobe_incident_setup | u_setup | the same two timing groups, and a setup_falling arc of D |

In every cell the read-mode group comes first and the program-mode group second.
tests/cases/strobe_top.sdc drives strobe with a 114 ns high pulse (period 20000 ns). Against the
read-mode limit alone, the slack is 114 - 142.457 = -28.457 ns. Against the program-mode
limit, it is 114 - 11000 = -10886 ns, the worst slack of the incident.

## Running the study

You run `make incident`, or `python3 -m odcw.incident --lib <merged library> --report <file>`.
Add `--work <folder>` to keep every run's files. Each run sources sta/strobe_case.tcl in
`sta -no_init -exit`. The script reports the min pulse width checks on net strobe
(`report_check_types -min_pulse_width -net strobe`), lists the width arcs with
`report_annotated_check -width -report_annotated -report_unannotated` and writes OpenSTA's own SDF
(`write_sdf -digits 4`). The runs differ as follows:

| run | STROBE library | SDF read before the checks | case analysis |
|---|---|---|---|
| 1 | tests/cases/strobe_incident.lib | none | none |
| 2 | tests/cases/strobe_incident.lib | none | rden 1, pgmen 0 (read mode) |
| 3 | tests/cases/strobe_incident.lib | the SDF of `odcw sdf` (odcw.sdf.write.write_sdf) | none |
| 4 | tests/cases/strobe_incident.lib | the SDF of run 3 with the two COND WIDTH lines of each STROBE pin swapped | none |
| 5 | a copy with the two STROBE groups of each cell swapped | none | none |

The copies of runs 4 and 5 are made in the run folder by a text transform. The transform stops the
study unless it finds exactly one read-mode and one program-mode line or group, adjacent, on
each STROBE pin. An Error or Warning line, a non-zero exit of `sta`, a failed `odcw sdf`, a missing
section or an unread line also stops the study with the file and line.

In the tables, a pin without a row in OpenSTA's report reads `no check`. The program-mode limit
dominates when the required width is 11000 ns within 0.01 ns. The tolerance is needed because
OpenSTA keeps times as single-precision floats in seconds. The same tolerance matches a required width
with an SDF line or a Liberty group in the observations. The SDF column of runs 1, 2 and 5 holds the
WIDTH lines of STROBE for that instance as OpenSTA wrote them (`none` where it wrote none). Runs 3 and 4
list the COND WIDTH lines read, in file order, and the sdf_cond of each width arc that
report_annotated_check lists as annotated or unannotated (`none` where it lists no arc).

## Run 1: no case analysis

| cell | instance | required width (ns) | actual width (ns) | slack (ns) | program-mode limit dominates | STROBE WIDTH lines in OpenSTA's SDF |
|---|---|---|---|---|---|---|
| strobe_incident_pin | u_pin | no check | no check | no check | no | none |
| strobe_incident_arc | u_arc | 0.0000 | 114.0000 | 114.0000 (MET) | no | `(WIDTH (posedge STROBE) (0.0000::0.0000))` |
| strobe_incident_setup | u_setup | 11000.0000 | 114.0000 | -10886.0010 (VIOLATED) | yes | `(WIDTH (posedge STROBE) (11000.0004::11000.0004))` |

OpenSTA's worst STROBE slack is -10886.0010 ns (u_setup/STROBE). The incident's worst slack, recomputed, is 114 - 11000 = -10886 ns.

## Run 2: set_case_analysis 1 on rden, 0 on pgmen

| cell | instance | required width (ns) | actual width (ns) | slack (ns) | program-mode limit dominates | STROBE WIDTH lines in OpenSTA's SDF |
|---|---|---|---|---|---|---|
| strobe_incident_pin | u_pin | no check | no check | no check | no | none |
| strobe_incident_arc | u_arc | 0.0000 | 114.0000 | 114.0000 (MET) | no | `(WIDTH (posedge STROBE) (0.0000::0.0000))` |
| strobe_incident_setup | u_setup | 11000.0000 | 114.0000 | -10886.0010 (VIOLATED) | yes | `(WIDTH (posedge STROBE) (11000.0004::11000.0004))` |

OpenSTA's worst STROBE slack is -10886.0010 ns (u_setup/STROBE). The incident's worst slack, recomputed, is 114 - 11000 = -10886 ns.

## Run 3: the SDF of odcw sdf read back

| cell | instance | COND WIDTH lines read | required width (ns) | slack (ns) | annotated arc | unannotated arc |
|---|---|---|---|---|---|---|
| strobe_incident_pin | u_pin | check_read_start 142.4570<br>check_pgm_start 11000.0000 | no check | no check | none | none |
| strobe_incident_arc | u_arc | check_read_start 142.4570<br>check_pgm_start 11000.0000 | 11000.0000 | -10886.0010 (VIOLATED) | check_pgm_start | check_read_start |
| strobe_incident_setup | u_setup | check_read_start 142.4570<br>check_pgm_start 11000.0000 | 11000.0000 | -10886.0010 (VIOLATED) | check_pgm_start | check_read_start |

OpenSTA's worst STROBE slack is -10886.0010 ns (u_arc/STROBE). The incident's worst slack, recomputed, is 114 - 11000 = -10886 ns.

## Run 4: the same SDF with its COND WIDTH lines swapped

| cell | instance | COND WIDTH lines read | required width (ns) | slack (ns) | annotated arc | unannotated arc |
|---|---|---|---|---|---|---|
| strobe_incident_pin | u_pin | check_pgm_start 11000.0000<br>check_read_start 142.4570 | no check | no check | none | none |
| strobe_incident_arc | u_arc | check_pgm_start 11000.0000<br>check_read_start 142.4570 | 142.4570 | -28.4570 (VIOLATED) | check_pgm_start | check_read_start |
| strobe_incident_setup | u_setup | check_pgm_start 11000.0000<br>check_read_start 142.4570 | 142.4570 | -28.4570 (VIOLATED) | check_pgm_start | check_read_start |

OpenSTA's worst STROBE slack is -28.4570 ns (u_arc/STROBE). The incident's worst slack, recomputed, is 114 - 11000 = -10886 ns.

## Run 5: the STROBE groups swapped in the Liberty

| cell | instance | required width (ns) | actual width (ns) | slack (ns) | program-mode limit dominates | STROBE WIDTH lines in OpenSTA's SDF |
|---|---|---|---|---|---|---|
| strobe_incident_pin | u_pin | no check | no check | no check | no | none |
| strobe_incident_arc | u_arc | 0.0000 | 114.0000 | 114.0000 (MET) | no | `(WIDTH (posedge STROBE) (0.0000::0.0000))` |
| strobe_incident_setup | u_setup | 142.4570 | 114.0000 | -28.4570 (VIOLATED) | no | `(WIDTH (posedge STROBE) (142.4570::142.4570))` |

OpenSTA's worst STROBE slack is -28.4570 ns (u_setup/STROBE). The incident's worst slack, recomputed, is 114 - 11000 = -10886 ns.

## Observations

Each statement below is computed from the numbers of the runs above.

- With the SDF as written (run 3), u_arc/STROBE and u_setup/STROBE require 11000.0000 ns (slack -10886.0010 ns), the value of the last COND WIDTH line. With the two lines swapped (run 4), the requirement is 142.4570 ns (slack -28.4570 ns), again the value of the last line.
- In both orders the last COND WIDTH line of a STROBE pin sets its required width, so one of the two limits reaches the pin and the other is lost.
- report_annotated_check lists check_pgm_start as annotated and check_read_start as unannotated on u_arc/STROBE and u_setup/STROBE in both runs.
- In run 4 the arc listed as annotated (check_pgm_start) is not the arc of the line whose value u_arc/STROBE and u_setup/STROBE require (check_read_start).
- report_annotated_check lists no width arc on u_pin/STROBE, so nothing is annotated there.
- Without SDF, u_arc/STROBE requires 0.0000 ns (run 1). Once the SDF is read, it requires 11000.0000 ns (run 3).
- With the program-mode group last in the Liberty (run 1), u_setup/STROBE requires 11000.0000 ns and OpenSTA's SDF WIDTH line holds 11000.0004. With the read-mode group last (run 5), the requirement is 142.4570 ns and the line holds 142.4570.
- In both orders the required width is the limit of the last group in the file, not the larger one.
- u_arc/STROBE requires 0.0000 ns in run 1 and 0.0000 ns in run 5, neither of its two limits.
- Case analysis changed no required width, actual width or slack of the three STROBE pins.
- Case analysis left the STROBE WIDTH lines of OpenSTA's SDF as they were.
- None of the 10 STROBE WIDTH lines that OpenSTA wrote in the 5 runs carries a COND.
