# OpenSTA compare of a Liberty file and its rewrite

The round trip holds our parser and writer to the same tree. This compare holds them to OpenSTA, which
must read the same pin capacitances and arc delays from the original and its rewrite, and draw the same
messages from both. `python -m poplin.liberty.sta_compare ORIGINAL REWRITE` runs `sta/compare_lib.tcl` once on each
file, each in its own OpenSTA process, since an original and its rewrite declare the same library name.

The Python side parses the original and makes a lookup plan from it. For every timing group it takes the
corners of each table and one point between grid points, the middle of the middle interval of each axis.
Template variables say which pin a point sets:

| Variable | Set on | With |
|---|---|---|
| input_net_transition, related_pin_transition | related pin | `set_input_transition` on an input port |
| constrained_pin_transition | owner pin | `set_input_transition` on an input port |
| total_output_net_capacitance | owner pin | `set_load` on an output port |

Other variables are left free. The Tcl side builds a netlist with OpenSTA's edit commands, one instance
per plan entry. Entries that set no pin two ways share an instance, because an arc's value depends only on
its own two pins. A 7 x 7 table is read at five points, which touch 8 of its 49 entries.

Both runs use the plan of the original, so an index that the rewrite changed shows as a changed value.

## Running it

```
python -m poplin.liberty.sta_compare ORIGINAL REWRITE [--own] [--out RESULT] [--work FOLDER]
python -m poplin.liberty.sta_compare --summary FOLDER [--expect LIBERTY_FOLDER]
python -m poplin.liberty.sta_compare --messages FOLDER
```

A compare prints one result line, writes it to RESULT when asked, prints the first ten differences and
exits with 1 on a failure. OpenSTA's inputs, logs and dumps go to FOLDER, or to a scratch folder that is
kept only when the file fails. The summary reads every `*.txt` result line in FOLDER and fails on a
missing, unreadable or FAIL line. A line looks like this:

```
pass fakeram7_64x21: cells=1 pins=51 arcs=158 values=1433 delays=210 checks=580 messages=none differences=0 cpu=0.47 sta=0.29
```

## What is compared

Every value is printed in the library's units with 10 significant digits, and compared as exact text. Both
runs use the same binary, the same plan and the same arithmetic on the same floats, so any difference
means OpenSTA holds a different number. A number written differently ("1.0" for "1") reads to the same
float and does not show.

| Row | Key | Value |
|---|---|---|
| cell | cell | area as OpenSTA reports it |
| port | cell, pin, direction, function, tristate enable | min and max capacitance over rise and fall |
| pincap | cell, input pin, rise or fall, min or max | capacitance seen by a probe buffer |
| arcset | cell, from, to, role, `when`, arc count | |
| delay | cell, from, to, role, `when`, edges, transition, load | delay or check value of the arc |
| slew | cell, instance, output pin, load, rise or fall, min or max | output transition |

OpenSTA's Tcl API gives a port's capacitance only as min and max over rise and fall. To see rise and fall
apart, each input pin is driven by a probe buffer from a small library that the script writes. The probe's
delay is 1 ps per fF of load, so its rise and fall delays at the min and max analysis give the pin's rise
and fall capacitance at min and max, as OpenSTA holds them.

Delays are read with `arc_delay` on every graph edge between the planned pins. Timing checks are read the
same way: setup, hold, recovery, removal, width (min_pulse_width) and the non-sequential checks. Hold and
removal are read from the min analysis and all other roles from max.

A file fails when:

- either file is missing, `sta` is not on the path, or OpenSTA exits with an error or crashes;
- a dump row cannot be read, a value is not a finite number, or the dump has no end row;
- the original has no cell, port, arc set or delay row, or the two runs have different row counts;
- an arc set of either run has no delay row;
- a key is in one run only, or one value differs;
- for a shipped file, the messages of the rewrite differ from those of the original by id or count;
- for our own files (`--own`), either file draws any message.

Every line OpenSTA prints is counted, by severity and id, or as other output. No message is suppressed.

## Results on the shipped files

All 106 shipped ASAP7 files pass. Each shipped SIMPLE file draws ten `Warning 1212 ... timing group from
output port` for the FAx1 arcs related to CON, and its rewrite draws the same ten. The other 93 files draw
no message. `doc/opensta_messages.md` lists the messages by file.

| Compared | Count |
|---|---|
| files | 106 |
| cells | 2579 |
| pins (OpenSTA ports, power and ground included) | 21344 |
| timing arcs | 142372 |
| values | 876915 |
| of which delays | 635470 |
| of which timing checks | 73330 |
| differences | 0 |

The other values are cell areas, pin capacitances and output transitions. The figures come from
`make roundtrip stacompare peer-ci JOBS=6` at commit 53e8638, in which `make stacompare` compares each
shipped file with the rewrite that `make roundtrip` leaves in `build/roundtrip/shipped/`. The same run
compared our 12 sample files with `--own`, and none drew a message.

## CPU time

The result line gives the CPU seconds of the compare (`cpu`, which covers the parse of the original, the
plan and both OpenSTA runs) and of OpenSTA alone (`sta`). The summary adds them up. Over the 106 shipped
files in the run above, with six jobs on 8 cores, the compare took 307.7 CPU-s, 176.7 of them in OpenSTA,
which is about 154 s on two cores. Python start-up comes on top. Nearly half of the compare's own time is
the parse of the original, which the round trip has already done. `compare(original, rewrite,
library=tree)` takes a parsed tree, which would leave about the OpenSTA share.

## What it does not cover

- Power: `internal_power` and `leakage_power` groups, and their `when` strings. OpenSTA reads them only
  for power reports.
- Table entries away from the points read, and transition tables beyond the extremes over the arcs into
  each loaded output pin.
- Rise and fall capacitance of output pins apart. A probe on an output would be a second driver on the
  net, so outputs show only the min and max over rise and fall.
- Attributes that OpenSTA does not hold or that our reads do not reach: `capacitance` where rise and fall
  values are given, `sdf_cond`, limits such as `max_capacitance`, `min_period`, receiver capacitance, CCS
  and normalized driver waveforms, and the header's operating conditions.
- Arc `when` strings are compared as OpenSTA prints them after parsing, not as written.
