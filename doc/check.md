# anvil check

`anvil check FILE...` reads any IBIS file of version 1.1 to 4.2, ours or a supplier's, and
reports every syntax and limit finding with its line, and then the findings of the QA rules of the
validation method on every model, so that a signal-integrity engineer can mend the file or ask its
author to.

## Design

The reader works from one table of every keyword of IBIS 1.1 to 4.2 (`lib/ibis/keywords.tcl`),
with the version that added it, the sections it may stand in and the form of its body: a line
argument, free text, Typ, Min and Max on the keyword line, an I-V or V-t table, subparameter
lines, named-column rows such as [Pin] or [Diff Pin], lines of words such as [External Model],
or a matrix of [Model Data]. Subparameters, their units and their choices (such as the values of
Model_type) have tables of their own. The reader reads a file whole into the dict that the
writer takes, keeps the line of every keyword, and goes on past a bad value to the next line,
so that one typo does not hide the rest.

The writer writes the version that the dict declares, in one canonical layout, from the same
tables. Our own files read and write back byte for byte. A supplier's file, read and written,
gives our canonical text, which then reads and writes back byte for byte. Canonical text drops
comments and blank lines, keeps `|` as its only comment character with no [Comment Char], puts
keywords in a fixed order within each section, and writes every number with seven significant
digits, its multiplier and its unit. The writer refuses a keyword, name, row count,
multiplier or line width that the written version does not allow.

## Findings

Each finding is one line on stdout:

    FILE:LINE[:COLUMN]: SEVERITY RULE KEYWORD measured="..." limit="..." fix="..."

FILE is the path as given. The column is given where one word of the line is at fault. KEYWORD
is the keyword in brackets or the subparameter at fault. `--json` writes the same list as a JSON
array with tcllib's json::write. The exit code is 2 when a file could not be read at all, 1
when any ERROR was found and 0 otherwise, so a file with only warnings and notes checks clean.

| rule | severity | raised for |
|---|---|---|
| unreadable | ERROR | a file that is missing, holds a NUL byte, has no [IBIS Ver] or a garbled version, or ends inside a table; the file is refused |
| ascii, line_width | ERROR | a character outside ASCII text, a line wider than the version allows |
| ibis_ver_first | ERROR | another keyword or text before [IBIS Ver] |
| later_version, later_keyword | NOTE | a file of a version after 4.2, and each of its keywords or subparameters that 4.2 does not define; the block is passed over unchecked |
| unknown_keyword, unknown_subparameter | ERROR | a name that the declared version does not define at all |
| keyword_version | ERROR | a keyword, subparameter, column or choice that a later version added |
| keyword_place, duplicate_keyword | ERROR | a keyword outside its section or in the wrong kind of file, a second one where one is allowed |
| missing_keyword, missing_subparameter | ERROR | a required keyword, subparameter or end keyword that is absent |
| comment_char | ERROR | a [Comment Char] argument outside the version's set |
| number, multiplier_version | ERROR | text that is not a number, a multiplier that the version does not have |
| unit, mega | WARNING | unit text that is not the column's own unit, M on a voltage or current |
| columns, na, rows | ERROR | a row with too few or too many columns, NA where a number is required, a table of fewer than two rows |
| value | ERROR | a choice that is not one of the allowed values |
| iv_rows, vt_rows | ERROR | an I-V or V-t table longer than the version allows, named at its first row past the limit |
| file_name, name_length | ERROR | a file name, component, model or submodel name longer than the version allows, a file name that is not lower case or not the file's own name |
| reference, reserved_word | ERROR | a pin, model or submodel name that the file uses and does not define, a model named with a reserved word |
| end | ERROR | no [End], or text after it |

A unit text that is not the column's own is a warning rather than an error, because the value
is still read. It matters because a mistyped multiplier then reads as 1, as in `-48.93xA`,
which reads as -48.93 A.

## QA rules

The rules of the validation method (JEDEX 2004 IBIS Workshop, "A Validation Methodology" and
"Common Problems") run on every [Model] of a file that could be read, after the syntax pass. Each
rule judges the Typ, Min and Max columns apart, each against its own Vcc. A column's Vcc is the
reference keyword of the table ([Pullup Reference], [POWER Clamp Reference] and so on) less the
reference of the opposite rail, and [Voltage Range] where a reference is not given, with 0 V for
the ground side. NA in a Min or Max column of [Voltage Range] or of a reference takes the Typ value.
A model whose Vcc cannot be found gets one `vcc_unknown` finding and no other. Rows with NA are
passed over inside a column, as a simulator does, and no column is extrapolated. A column that a
rule cannot read (all NA, a falling voltage, a needed point outside its span) gives a finding of
that rule whose measured value says "not judged" and why, never a silent pass. [Submodel] blocks
are not judged.

| rule | severity | measured | limit |
|---|---|---|---|
| coverage | WARNING | voltage span of each I-V table in its own axis | -Vcc to 2Vcc for [Pullup] and [Pulldown], -Vcc to Vcc for [GND Clamp], -Vcc to 0 V for [POWER Clamp] (pad voltage Vcc to 2Vcc), 1 mV short allowed at each end |
| zero_at_reference | ERROR | current of [Pullup] and [Pulldown] at 0 V of their own axis | at most 1 uA or 0.1 percent of the column's largest current |
| monotonic | WARNING | total current of each state as the pad voltage rises, I_dn, I_up and I_rcvr as the workshop sums them | never falls by more than 1 uA between neighbouring points |
| absurd_clamp | ERROR | largest current of each clamp column | at most 100 A |
| clamp_counted_twice | ERROR | [Pulldown] over [GND Clamp] at -Vcc, [Pullup] over [POWER Clamp] at -Vcc of its axis (pad voltage 2Vcc) | below 0.5 |
| clamp_subtracted_wrongly | ERROR | driver current beyond its rail wherever that rail's clamp carries more than 1 uA | the clamp's sign, and no larger in size than driver and clamps together |
| corner_order | ERROR | current of [Pullup] and [Pulldown] at each column's Vcc/2, 20 to 80 percent edge time of each V-t table, dV/dt of [Ramp] | Min weakest and slowest, Typ, Max strongest and fastest, Min against Typ and Typ against Max |
| transition_points | WARNING | rows strictly between 20 and 80 percent of each V-t column's swing | at least 10 |
| load_line_end_point | WARNING, ERROR | final value of each V-t column against the point where the I-V tables of its state meet the fixture's load line, over the swing | 2 percent (WARNING), 10 percent (ERROR) |
| flat_end_slope | WARNING | change over the last 10 percent of the table's time | at most 0.5 percent of the swing |
| direction | ERROR | final less first value of each V-t column | the sign of the table's edge |
| vmeas_crossing | ERROR | band passages of Vmeas in each V-t column whose first value and load-line end point lie on opposite sides of Vmeas | one passage, in the edge's direction |
| settling | WARNING | time from entering a band of 1 percent of the swing around the final value for good to the table's end | at least 10 percent of the table's time |
| common_start | ERROR | first-row time of every V-t table of a model | equal |
| ramp_consistency | ERROR | dV/dt from 20 to 80 percent of the V-t table into R_load, against [Ramp] | within 10 percent |

The limits are the starting values of the project's specification (the architecture's QA rules
table). Where the validation method leaves a choice, the rule's comment says which was taken. The
clamps are held to the half of the range where each conducts. The total current of a state is
summed at the row voltages of its tables, inside the range that all of them cover. The edge time is
measured on each column's own swing from its first to its last value, at the first crossing of the
20 and 80 percent levels, which is the span on which [Ramp] is defined. The clamp ratio measured on
our typ gpiov2 pad is 0.024 at -Vcc and 0.014 at 2Vcc.

The load-line end point sums the enabled driver table and both clamps on the pad voltage, each
column with its own V_fixture and references, and finds by bisection where they carry the fixture's
current. C_fixture, L_fixture, L_dut and C_dut carry no DC current and are passed over, and a
non-zero R_dut leaves the table not judged. [Ramp] is compared with the table into R_load (50 ohm
when not given) to 0 V for the rising edge and to Vcc for the falling one, the fixtures on which our
extraction takes it. The settling band is 1 percent of the swing, not of the final value, so that a
table that ends at 0 V is judged fairly.

The Vmeas-crossing rule and the playback's crossing ratio count the same band passages. A passage
is counted only where the waveform goes from beyond one side of a band of 1 mV on either side of
Vmeas to beyond the other, so a dwell or a ring-back inside the band is not counted and a ring-back
across the whole band is. Vmeas is [Model Spec] Vmeas of the column where the model has it, and
half the column's Vcc otherwise, and the finding says which. The load-line end point is the one the
load-line rule finds.
Where it cannot be found, the column's last value stands in and the finding says so. A column that
never reaches the far side of the band is not a crossing table. On our working file the rule gives
no finding.

## Findings on our own files

`make` requires the release files to give no finding at all. The working files keep every model,
listed or not. Their findings go to `build/check/work/`, and `anvil check --listed` then requires
each to stand in the pending row of its model and column, `ibis:MODEL/CORNER`, as "RULE on KEYWORD"
with its measured value. It exits 1 on a finding that no row names, and on a row that names a
finding the rules no longer raise. So nothing found on a listed model is hidden, and a row is
removed once its finding is gone. `reports/check/sky130_fd_io.md` gives the findings on our files
and their cause.

Six planted faults of signoff's fault check act in assemble, after its identity and threshold
checks, so that the rule and not assemble refuses the model. Each rebuilds the working file from
the clean runs and runs `anvil check --listed` on it.

| fault | patch | finding |
|---|---|---|
| `pullup_ground_referenced` | the pullup written on the pad voltage | `zero_at_reference` on [Pullup] |
| `clamp_in_pulldown` | the GND clamp current left in the pulldown | `clamp_counted_twice` on [Pulldown] |
| `min_max_exchanged` | the Min and Max columns of every table and of [Ramp] exchanged | `corner_order` on [Pulldown] |
| `current_ma_as_a` | every I-V current multiplied by 1000 | `load_line_end_point` on [Rising Waveform], with `absurd_clamp` beside it |
| `waveforms_exchanged` | the rising and falling tables written under each other's keyword | `direction` on [Rising Waveform], with `load_line_end_point`, `corner_order` and `ramp_consistency` beside it |
| `start_times_differ` | the time column of the first V-t table shifted by 0.5 ns | `common_start` on [Rising Waveform] |

`reports/check/fixtures.md` gives the findings of the rules on the third-party fixtures, with the
false alarms, each kept as a listed case of `tests/qa_iv.test`.

## Readings of the keyword table

The versions come from IBIS Evolution (IBIS, Package, Electrical Board Description), July 2006,
whose slide text runs its four columns (1.1, 2.1, 3.2, 4.2) together. Each entry was placed by
its row's count of entries and by the runs of each column. Where that still left a choice, the
earlier column was taken for a keyword and the later one for a requirement or a removal, so
that no file legal under its own version is refused. `lib/ibis/keywords.tcl` and
`lib/ibis/limits.tcl` name each entry that was placed so. A declared version between two columns
reads by the later column, so that 3.0 reads as 3.2 and 4.1 as 4.2.

| limit | 1.1 | 2.1 | 3.2 | 4.2 | source |
|---|---|---|---|---|---|
| line width | 80 | 80 | 80 | 120 | IBIS Evolution, Other notable changes |
| file base name | 8 | 8 | 20 | 40 | IBIS Evolution, Other notable changes |
| model name | 20 | 20 | 20 | 40 | IBIS Evolution, Other notable changes |
| submodel name | | | 20 | 40 | IBIS Evolution, Other notable changes |
| V-t rows | | 100 | 100 | 1000 | IBIS Evolution, Other notable changes |
| I-V rows | 100 | 100 | 100 | 100 | I/O Buffer Information Specification, Section 6, not read here |
| component name | 40 | 40 | 40 | 40 | I/O Buffer Information Specification, Section 5, not read here |
| file name extension | 3 | 3 | 3 | 3 | I/O Buffer Information Specification, Section 3, not read here |

The I/O Buffer Information Specification is not among the project's reference documents, so
the three limits that rest on it, and the rule that [File Name] names the file itself (its
Section 4), are cited by section only.

## Tests

`tests/qa.test` covers the rules' framework and the listed findings, `tests/qa_iv.test` the I-V
rules and `tests/qa_corner.test` the corner order, `tests/qa_vt.test` the V-t and [Ramp] rules and
`tests/qa_vmeas.test` the Vmeas crossing, each rule with a case just past its limit and
one just inside it. `tests/reader.test` holds a case at and just past each limit for each version column,
`tests/writer.test` the writer's refusals for the same limits, and `tests/check.test` the
command, its exit codes and the committed findings of the twelve public fixtures in
`tests/fixtures/ibis/`. `tests/corpus.test` damages our own file and the fixtures in 803 ways
with `tests/garble.tcl` and requires a finding at each damaged line. `reports/bench/check.md`
gives the time that `anvil check` takes on each fixture and on a generated 1.6 MB file.
