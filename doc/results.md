# Results of the R cells

We characterised NAND3xp33, BUFx8, AOI22xp5, XOR2xp5, MAJIxp5 and FAx1 R at tt, ss and ff and held the
libraries to `signoff` and to our own checks. The figures of this section come from one `make` build of
the default list with the code of commit 120983f, alone on the 8 cores of the machine, and the own checks
with the series return of commit eee1293. These commands made the figures:

```
make JOBS=8                                   # 412 s wall, 3,258 CPU-s
python3 -m poplin.cli check default
signoff run signoff/poplin-full.toml
python3 -m poplin.char.slowest build/cells/*/AOI22xp5_ASAP7_75t_R.lib build/cells/*/FAx1_ASAP7_75t_R.lib
```

`signoff run signoff/poplin-full.toml` ended in `SIGNOFF PASS`, with 66 liberty, 21 logic and 1,464 arcs
items passed. Its arcs check reran one grid point and one point between grid points of every arc and edge.
The worst came to 0.26 of its bound (5 % or 2 ps) on the grid, the rising transition of AOI22xp5 A2 at tt
(160 ps, 0.72 fF) and on FAx1 the falling transition of SN from A when `B * !CI` at ss (160 ps, 0.72 fF,
36.62 against 37.14 ps). Between grid points the worst was 0.60 (the rising transition of NAND3xp33 C at
ss, 240 ps and 0.54 fF, 69.19 against 71.32 ps) and on FAx1 0.50 (the falling transition of CON from B when
`A * !CI` at ss, 240 ps and 1.08 fF, 82.53 against 84.64 ps).

## Against the kit's tables

`signoff` takes the median error of our delays and slews against the shipped tables of each corner. Its
bound for ASAP7 is 25 %, and our `[[goal]]` holds it to 10 %, the bound for netlists with parasitics. The
median per cell comes from the same comparison (`models/reference.CORNER.csv` of the run).

| corner | entries | median error | NAND3xp33 | BUFx8 | AOI22xp5 | XOR2xp5 | MAJIxp5 | FAx1 |
|---|---|---|---|---|---|---|---|---|
| tt | 11,732 | 2.69 % | 3.10 % | 2.70 % | 2.40 % | 2.65 % | 2.45 % | 2.90 % |
| ss | 11,732 | 3.85 % | 3.86 % | 4.08 % | 3.61 % | 4.02 % | 3.64 % | 4.34 % |
| ff | 11,732 | 1.87 % | 2.42 % | 1.74 % | 1.88 % | 1.76 % | 1.86 % | 1.87 % |

FAx1 gives 4,704 entries a corner, 24 arcs of four tables. The other five cells gave the same medians as
before FAx1 joined, to the figures shown.

The median error of our `rise_capacitance` and `fall_capacitance` against the shipped values is held to
25 % for each shipped library. FAx1's six values a corner lie between -0.7 % (A falling at tt) and +3.1 %
(CI rising at ss) of the kit's.

| corner | SIMPLE RVT (22 values) | AO RVT (8 values) | INVBUF RVT (2 values) |
|---|---|---|---|
| tt | 2.51 % | 3.09 % | 4.20 % |
| ss | 2.71 % | 3.40 % | 3.66 % |
| ff | 2.51 % | 3.08 % | 3.86 % |

## Side states

An input that switches the output in several side states gets a timing group per state and a default
group that takes the greatest delay and the greatest transition of those states at each grid point.
On AOI22xp5 A1 at ss the slowest state for a rising output is `A2 * !B1 * B2`, at every one of the 56 grid
points and in both delay and transition. For a falling output the slowest delay comes from
`A2 * !B1 * !B2` and the slowest transition from `A2 * !B1 * B2`, again at every grid point. The same holds
at tt and ff. At ss the margin of the slowest state over the next is greatest at the smallest slew and load
(11.1 % on the rising delay) and least at the largest slew and load (0.06 % on the falling delay).

Because the delay and the transition are taken separately, the default falling transition of AOI22xp5 A2
is up to 11.5 % (1.10 ps, at ff) longer than that of the state with the slowest falling delay. On
MAJIxp5 B and C and on both XOR2xp5 pins the slowest state changes across the grid in some tables (for
example, the rising delay of MAJIxp5 B at ss: `A * !C` at 50 points and `!A * C` at 6).

FAx1 shows the split most. Its SN delay is slowest in the states where CON switches too (A to SN rising
when `!B * CI`, at all 56 points at ss), but its SN transition in the states where CON holds (`!B * !CI`),
by 30 to 52 % over the next state. So the default SN arcs of A, B and CI pair the delay of one state with
the transition of another at every grid point. For CON at ss the slowest state changes across the grid in
six of the eight tables from A and CI, and is one state at every point of the four tables from B.

## Own checks

`python3 -m poplin.cli check default` passed 2,634 of 2,634 rows, in 384 CPU-s.

| check | rows | worst row | share of its bound |
|---|---|---|---|
| scalar rerun, 0.5 % | 96 | every rerun gave the written value within 0.0004 % | 0.001 |
| series capacitor, 2 % | 18 | XOR2xp5 B rise at ff, 1.0526 against 1.0540 fF | 0.065 |
| Miller part against the series pair, 2 % or 0.005 fF | 9 | MAJIxp5 B fall at ff, 0.40312 against 0.40310 fF | 0.003 |
| receiver tables at unseen slews, 5 % or 0.02 fF | 2,496 | BUFx8 A `receiver_capacitance2_fall` at ss and 200 ps, 0.9103 against 0.8858 fF | 0.55 |
| pin capacitance against the kit, median per library, 25 % | 9 | INVBUF RVT at tt, 4.20 % | 0.17 |
| timed path, 10 % | 6 | `sta/chain.v` falling at ff, 112.3 against 111.3 ps | 0.09 |

On FAx1 the worst rows are 0.0003 % (scalar), 0.009 % (series, CI rising at ss) and 0.39 of the bound at an
unseen slew (`receiver_capacitance2_fall` of CI at ff and 50 ps, 1.7086 against 1.6760 fF).

The series capacitor sits in the source's return, and its resistor to ground carries the pin's leakage.
With 1e10 Ohm the series run of FAx1 CI at ss measured nothing: 7 nA from the pin held the return node, and
so the pin, 70 mV above ground, past the 10 % threshold of 63 mV that starts the measurement. On the other
cells the same lift put the series value 0.1 to 0.65 % above the integrated charge. With 1e8 Ohm (a time
constant of 10 us) the lift is under 1 mV, the series rows of the five cells moved to within 0.04 % of the
written value but XOR2xp5 B at 20 ps (0.13 %), and the check now fails a run whose return node sits more
than 1 mV from ground before the edge.

XOR2xp5 A and B and FAx1 A, B and CI have no side state that holds every output (SN follows each FAx1
input in all four side states), so they have no Miller figure and stand in `signoff/pending`, as BUFx8 A
does. Before the capacitance grid gained 100 ps, XOR2xp5 B `receiver_capacitance2_rise` at ss missed the
direct run at 100 ps by 1.01 of its bound (`doc/design_review.rst`). The grid study of AOI22xp5, XOR2xp5,
MAJIxp5 and FAx1 is in `doc/grid_study.md`.

## Shared decks

Every per-cell library of the build above is byte for byte the one of a build of the same cells made at
commit 277c22c, FAx1's included, although FAx1 then ran 36 timing decks a corner, one per output, and now
24. A shared deck renders the sources, loads and steps of the decks it replaces and adds only the `meas`
lines of the second output, so its transient is the same.

## Run time and the CI budget

CPU time of the ngspice runs per cell and corner, from the cache records of the build above
(`poplin budget default`). A point is one slew and load of a timing deck or one slew of a capacitance or
proof deck, and the timing points include those of the proof runs. Window growths are counted over the
timing points.

| cell | corner | points | CPU s | s per point | timing points | s per timing point | timing points grown |
|---|---|---|---|---|---|---|---|
| NAND3xp33_ASAP7_75t_R | tt | 712 | 52.4 | 0.074 | 340 | 0.055 | 72 |
| NAND3xp33_ASAP7_75t_R | ss | 712 | 54.0 | 0.076 | 340 | 0.073 | 145 |
| NAND3xp33_ASAP7_75t_R | ff | 712 | 39.4 | 0.055 | 340 | 0.034 | 18 |
| BUFx8_ASAP7_75t_R | tt | 140 | 22.9 | 0.164 | 112 | 0.143 | 0 |
| BUFx8_ASAP7_75t_R | ss | 140 | 31.3 | 0.224 | 112 | 0.216 | 27 |
| BUFx8_ASAP7_75t_R | ff | 140 | 20.0 | 0.143 | 112 | 0.102 | 0 |
| XOR2xp5_ASAP7_75t_R | tt | 648 | 63.3 | 0.098 | 520 | 0.091 | 103 |
| XOR2xp5_ASAP7_75t_R | ss | 648 | 71.9 | 0.111 | 520 | 0.105 | 207 |
| XOR2xp5_ASAP7_75t_R | ff | 648 | 50.7 | 0.078 | 520 | 0.068 | 30 |
| MAJIxp5_ASAP7_75t_R | tt | 1,060 | 118.5 | 0.112 | 688 | 0.090 | 179 |
| MAJIxp5_ASAP7_75t_R | ss | 1,060 | 123.9 | 0.117 | 688 | 0.103 | 292 |
| MAJIxp5_ASAP7_75t_R | ff | 1,060 | 92.2 | 0.087 | 688 | 0.059 | 47 |
| AOI22xp5_ASAP7_75t_R | tt | 2,380 | 193.1 | 0.081 | 1,380 | 0.064 | 306 |
| AOI22xp5_ASAP7_75t_R | ss | 2,380 | 199.2 | 0.084 | 1,380 | 0.070 | 554 |
| AOI22xp5_ASAP7_75t_R | ff | 2,380 | 166.0 | 0.070 | 1,380 | 0.043 | 53 |
| FAx1_ASAP7_75t_R | tt | 1,776 | 457.6 | 0.258 | 1,392 | 0.220 | 0 |
| FAx1_ASAP7_75t_R | ss | 1,776 | 435.9 | 0.245 | 1,392 | 0.205 | 0 |
| FAx1_ASAP7_75t_R | ff | 1,776 | 431.1 | 0.243 | 1,392 | 0.199 | 0 |

Over the three corners that is 146 CPU-s for NAND3xp33, 74 for BUFx8, 186 for XOR2xp5, 335 for MAJIxp5, 558
for AOI22xp5 and 1,325 for FAx1, 2,623 CPU-s in all. `make JOBS=8` took 412 s of wall time and 3,258 CPU-s
with Python and process start-up. With every core busy a point costs more than on the two cores of CI: the
five smaller cells took 1,047 CPU-s in the CI run of commit d7a5c3e and 1,299 CPU-s here.

FAx1 meets the goal of 0.3 CPU-s a point at every corner, with 0.199 to 0.220 CPU-s a timing point and no
window growth. With one timing deck per output it had taken 1,743 CPU-s at three corners, in a run on six
cores shared with other work. Every FAx1 deck state was proven, the largest share 0.011 at ff.

FAx1 is not in the CI sample. With FAx1 as the only sample cell, `make sample JOBS=2` on two cores
(`taskset -c 2,3`, beside a CI run on cores 0 and 1) took 764 s, and our own checks of FAx1 at tt took about
100 s, one run at a time, so about 300 s for three corners. With the second build from the cache, the
`signoff` reruns of its 585 arcs items and the faulted builds, FAx1 would add about 1,300 s to a CI run
that took 1,761 s at commit eee1293 and up to 2,470 s before (below), past the 45 minutes before the L and
SL flavours of the next step.

The CI sample holds the five cells. `.ci/run` on a clean clone, run as
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, took these times on two cores:

| part | commit 7368617 | commit e83def3 | commit 277c22c | commit d7a5c3e | commit eee1293 | commit 25675b6 |
|---|---|---|---|---|---|---|
| tests | 57 s | 74 s | 130 s | 108 s | 134 s | 142 s |
| sample build, own checks and the second build from the cache | 1,427 s | 1,737 s | 1,161 s | 992 s | 1,073 s | 1,098 s |
| Liberty invariants | 248 s | 265 s | 215 s | 234 s | 194 s | 224 s |
| `signoff run`, of which the five planted faults | 408 s, 388 s | 394 s, 378 s | 330 s, 303 s | 312 s, 288 s | 359 s, 340 s | 323 s, 304 s |
| whole | 2,141 s | 2,470 s | 1,836 s | 1,647 s | 1,761 s | 1,787 s |

The run of commit 277c22c shared the machine with builds on the other six cores, that of d7a5c3e, for its
last ten minutes, with a second CI run on two other cores, that of eee1293 with our own checks and the
hold studies on the other six, and that of 25675b6 with a build of FAx1 on two of them.

The tests include three state solves of FAx1 at ff with both references and their proof decks, which take
about a minute. AOI22xp5, the costliest of the five, stays the cell to move out of the sample if a run
passes 45 minutes.

## The five cells with the floor, the reference per vector and the step rule

Every value of the per-cell libraries of the `make` build of commit d7a5c3e was compared with a `make` build
of the default list at commit e677550, before these changes, from a script outside the repository. The
delay and transition tables moved by at most 0.28 % (the rising transition of BUFx8 at ff, 9.804 to
9.832 ps) and by at most 0.22 ps (the rising delay of XOR2xp5 at tt, 381.98 to 382.20 ps), within the
settings rule of 0.2 % or 0.1 ps. `rise_capacitance`, `fall_capacitance` and their ranges moved by at most
0.0085 % (AOI22xp5 B1 at ff), the receiver tables by at most 0.0057 % and the Miller parts by at most
0.018 % (MAJIxp5 C at ff). The `signoff` kit medians went from 2.527, 3.667 and 1.872 % to 2.526, 3.667 and
1.873 % at tt, ss and ff.

# Liberty invariants

Every shipped ASAP7 Liberty under `$FLOW_HOME/platforms/asap7/lib` (106 files, 558.4 MB unpacked) and every
library of the sample is parsed, written and parsed again, read by liberty-parser, and read by OpenSTA
before and after the rewrite. The figures below come from the code of commit 53e8638 on 8 cores, from these
two runs:

```
make roundtrip stacompare peer-ci JOBS=6     # 149 s wall, 738 CPU-s with process start-up
make peer JOBS=4                             # 224 s wall, 934 CPU-s
```

| invariant | files | compared | disagreements | CPU s of the work itself |
|---|---|---|---|---|
| round trip | 106 shipped, 6 merged and 6 per-cell files of ours | 1,435,070 groups and 3,946,598 attributes of the shipped files | 0 | 145.9 in parse, write and parse again |
| liberty-parser as peer, all files | 106 shipped | 5,381,668 groups and attributes, 7,753,602 values | 0 | ours 59.5, liberty-parser 611.3 |
| liberty-parser as peer, CI list | 11 shipped, 6 of ours | 440,889 groups and attributes, 638,029 values | 0 | ours 5.5, liberty-parser 58.5 |
| OpenSTA compare | 106 shipped, 12 of ours | 2,579 cells, 21,344 pins, 142,372 arcs, 876,915 values (635,470 delays, 73,330 checks) | 0 | 307.7, of which 176.7 in OpenSTA |

Our own files also come back byte for byte. The 13 shipped SIMPLE files each draw ten `Warning 1212`
(FAx1 arcs related to CON) in OpenSTA, and each rewrite draws the same ten. The other 93 files and all of our
files draw no message. `doc/opensta_messages.md` lists the messages by file, and `doc/opensta_compare.md`
says what the compare covers.

The peer could read every shipped file and every file we write. It cannot read a bare simple value with an
inner space, which our parser keeps whole. Three of our hand-written cases hold one, and each is reported as
a failed peer run with its line, not skipped: `tests/cases/liberty/compact.lib` line 6,
`tests/cases/liberty/spread.lib` line 7 (reported at line 8, where the continued value ends) and
`tests/cases/liberty/peer/peer_cannot_read.lib` line 6.

The planted fault that drops the first `when` string in the writer is caught by the round trip of
`asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz` (148 `when` strings):
`rewrite differs at library (asap7sc7p5t_INVBUF_RVT_TT_nldm_211120) / cell (BUFx10_ASAP7_75t_R) /
leakage_power (): item 2 is when : "(A * Y)" against related_pg_pin : VDD`.

## Parser speed

`make bench` parses `asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120` (2.31 MB unpacked) with each parser and
reports the best of three runs in CPU time. OpenSTA's figure is the CPU time of a process that reads the
file less that of one that reads nothing. Four runs at commit 53e8638 on an idle machine gave:

| parser | MB/s | ratio to ours |
|---|---|---|
| Poplin | 8.7 to 14.3 | 1 |
| liberty-parser | 0.80 to 1.28 | 0.06 to 0.13 |
| OpenSTA `read_liberty` | 12.7 to 15.6 | 0.89 to 1.75 |

The lowest of our four figures came from the first run, started while the load average was still 4 from
the runs above. Peak memory
(`ru_maxrss`) on the largest file, `asap7sc7p5t_AO_SRAM_SS_nldm_211120` (22.2 MB unpacked), was 170 MB for
our parser and 211 MB for liberty-parser (`python3 -m poplin.liberty.bench --peer-memory`). Before this
change our parser read the same file at about 3.3 MB/s. The tree still keeps every value's source text.
