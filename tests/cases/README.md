# Measurement test inputs

These files are test inputs written for the project's measurement tests (`tests/test_measure.py`). They are small ngspice `wrdata` tables in the layout the benches write, with `wr_singlescale` and `wr_vecnames` set, so the first line names the columns.

`clock.txt` is real ngspice output. You can regenerate it by running `ngspice -b clock.sp` in this folder. Every other file was written by hand. Each must make `read_wrdata` or a measurement fail, except `repeated_stop.txt`, which must read.

| File | Content | Expected result |
| --- | --- | --- |
| `clock.sp` | Deck for `clock.txt` | |
| `clock.txt` | 400 MHz reference, divider 30 ps late, 40 % duty at 0.35 V, 0.7 V supply into 1 kOhm | 30 ps, 400 MHz, 0.40, 0.49 mW |
| `empty.txt` | Nothing | Empty file |
| `header_only.txt` | Header line only | No data rows |
| `no_header.txt` | Numbers on the first line | No header |
| `two_rows.txt` | Header and two rows | Too few rows |
| `non_numeric.txt` | A letter O in place of a zero | Not a number |
| `nan.txt` | A `nan` cell | Not finite |
| `short_row.txt` | A row with one value missing | Wrong row length |
| `backwards.txt` | Time steps back on the third row | Time not increasing |
| `repeated_time.txt` | The same time on two rows | Time not increasing |
| `repeated_stop.txt` | The stop time on the last two rows, as ngspice can write it | Reads, keeping the last row |
| `flat.txt` | Valid table, reference held high | No edges to measure |


The model's tests read `model_typical.toml`, a stated typical loop written for them (R 1 kOhm, C1 32 pF, C2 320 fF, 40 uA matched pump, one regulator pole at 200 MHz, eight bands 12 % apart with Sv falling from 11.5 to 4.7 /V over 0.32 to 0.48 V). The model gives it a crossover of 13.4 to 25.9 MHz and a least phase margin of 57.1 deg.

The logic bench reads `logic_*.toml`, stated loop parameter sets written by `tb/logic_cases.py` (run `python3 tb/logic_cases.py` to regenerate them). Each file's first line says what it represents: typical, slow and fast loops, a target reachable only in band 0 or band 7, a target 0.9 of a band step above a band, a target outside every band, and a loop held 0.25 % off its target. They are stated sets, not fits of the circuit.

The flow bench's tests (`tests/test_bench_flow.py`) read hand-written excerpts in the formats of OpenROAD's detailed router, its log and OpenSTA. Every file but the first four of the table must make the bench stop.

| File | Content | Expected result |
| --- | --- | --- |
| `flow_drc_clean.rpt`, `flow_route_clean.log` | Empty DRC report, router log ending with 0 violations | 0 violations |
| `flow_drc_two.rpt`, `flow_route_two.log` | Two violations in the report and in the log | 2 violations |
| `flow_sta.txt` | Slack lines of a timing session | 19.24 and 84.57 ps |
| `flow_power.rpt` | report_power table | 0.0263 mW |
| `flow_drc_two.rpt` with `flow_route_clean.log` | Report and log disagree | Stop |
| `flow_drc_garbled.rpt` | A line that no DRC report holds | Unreadable line |
| `flow_route_nocount.log` | Router log cut off before its count | No violation count |
| `flow_sta_unclocked.txt` | Slack of 1e30, as OpenSTA gives with nothing timed | No finite value |
| `flow_sta_missing.txt` | Hold slack line missing after an error | Figure missing |
| `flow_power_nan.rpt` | Total row of nan | No finite value |

A missing file is tested with `absent.txt`, which must never be added here.

The datasheet's tests read excerpts of a sign-off run written for them. `datasheet_limits.toml` holds the three corners and six rows of the limits, among them a row judged at tt only, a reported row and the power goal. `datasheet_run/` holds a report.json in signoff's layout with the figures of three rows, a mismatch row that gave no value, a flow row and a goal that were not measured, and the spec/values.csv of each corner beside it. `datasheet_stale/` pairs the same report with a values file whose worst phase margin differs from the report's, which must fail. `datasheet_garbled/report.json` is a report cut off in the middle, which must fail. `datasheet_limits_five.toml` holds the five corners of the locked limits and four rows, and `datasheet_five/` a report of them in which the regulator's bandwidth misses its limit at ss_rc_low and a three-sigma row has no value at ff_hot_low, so the table must show a column for each corner in the limits' order.
