# Grid study: our timing tables between their grid points

## What we ran

We ran every timing deck of AOI22xp5, XOR2xp5 and MAJIxp5 R at tt, ss and ff at the points of the
slew and load grid that the tables never saw. Those are each slew midpoint at every grid load and
load midpoint, and each grid slew at every load midpoint: 139 points a deck on the 7 x 8 grid. We
compared each direct delay and transition with the bilinear lookup of the table we wrote for it.
A state's `when` table is compared with its own deck. The default arc is compared with the slowest
of its states' direct values at the point. The bound is the specification's bound for unseen
points, 5 % of the direct value or 2 ps, whichever is larger. A row's share is
|table - direct| / bound.

The study (`poplin/study/grid.py`) reads the built plan and per-cell Liberty files and changes
neither. It ran on a copy of `build/plan`, `build/cells` and `build/netlist` from a full build of
the three cells, in `/work/h1` at commit 0df468d:

    make grid-study PYTHON=/work/main/.venv/bin/python JOBS=3

That is 3 ngspice runs at a time on a machine of 8 cores, which we shared with other work. 132
decks ran, 18,348 points in all. Every run finished, and 51,708 rows were compared with none
failed. 104 decks needed one window growth for some of their points, and none needed a second.
The build's own timing decks grew their windows as often.

Before the run we put the build's own results at the grid points through the same comparison, in a
one-off script outside the study. Every table value came back to within 2.3e-13 ps. The matching of
decks to groups, the slowest-state pick and the units agree with the tables as written.

## Results

| cell | worst share | deck, table (group) | slew, load | table, direct (ps) | worst corner |
|---|---|---|---|---|---|
| AOI22xp5 | 0.582 (ff) | timing_Y_B2_rise_A11A20B11, cell_fall (when A1 * !A2 * B1) | 240 ps, 8.64 fF | 92.634, 95.410 | ff (tt 0.574, ss 0.578) |
| XOR2xp5 | **1.178** (ss) | timing_Y_B_fall_A0, cell_fall (default arc of pin B) | 5 ps, 4.32 fF | 53.497, 50.520 | ss (tt 0.839, ff 0.780) |
| MAJIxp5 | 0.576 (ff) | timing_Y_A_rise_B1C0, cell_fall (when B * !C) | 240 ps, 8.64 fF | 94.295, 97.090 | ff (tt 0.556, ss 0.530) |

The last interval of each axis, worst over the three corners:

| cell | last slew interval (240 ps) | last load interval (34.56 fF) |
|---|---|---|
| AOI22xp5 | 0.582, ff, the row above | 0.174, ff, timing_Y_B2_fall_A10A20B11 rise_transition at 240 ps: 317.391 against 314.648 ps |
| XOR2xp5 | 0.557, ff, timing_Y_B_rise_A1 cell_fall (when A) at 8.64 fF: 94.447 against 97.153 ps | 0.166, ff, timing_Y_B_rise_A1 fall_transition at 240 ps: 331.342 against 328.617 ps |
| MAJIxp5 | 0.576, ff, the row above | 0.248, ff, default arc (slowest timing_Y_B_rise_A1C0) fall_transition at 240 ps: 332.942 against 328.857 ps |

For AOI22xp5 and MAJIxp5 the worst row of every corner lies in the last slew interval, where the
table reads 2.5 to 3.3 ps under the direct delay. No row of these two cells is past the bound.

Three rows of XOR2xp5 at ss are past the bound. All are the cell_fall table of pin B's default arc
at 4.32 fF, at slews 5, 7.5 and 10 ps, with shares 1.178, 1.125 and 1.066. Each state's own table
meets its deck there: at 5 ps and 4.32 fF the `!A` table reads 50.460 ps against 50.520 ps, and
the `A` table reads 50.499 ps against 50.509 ps. The two states cross between 2.88 and 5.76 fF.
At 2.88 fF, A=0 is slower (42.77 against 36.78 ps), and at 5.76 fF, A=1 is slower (64.22 against
58.15 ps). The default table holds the slower state at each grid point, so between them it reads
about 3 ps above both states. The table is then pessimistic, not optimistic. At tt the same
arc and point give XOR2xp5's worst row (0.839). At ff the worst row (0.780) comes from the same
effect on pin A's default arc at 320 ps and 2.16 fF, where its two states cross between 1.44 and
2.88 fF. For pin B's default arc at ss, the grid needs a point between 2.88 and 5.76 fF at the low
slews, or the way the default table is written has to change. We changed neither.

## CPU

The ngspice CPU time per deck is that of the run that made its result, as the run cache records
it. No result came from the cache in this run.

| cell | corner | decks | CPU s | CPU s per deck | CPU s per point |
|---|---|---|---|---|---|
| AOI22xp5 | tt | 24 | 310.0 | 12.92 | 0.093 |
| AOI22xp5 | ss | 24 | 388.8 | 16.20 | 0.117 |
| AOI22xp5 | ff | 24 | 217.6 | 9.07 | 0.065 |
| XOR2xp5 | tt | 8 | 136.3 | 17.04 | 0.123 |
| XOR2xp5 | ss | 8 | 154.3 | 19.29 | 0.139 |
| XOR2xp5 | ff | 8 | 98.7 | 12.34 | 0.089 |
| MAJIxp5 | tt | 12 | 217.6 | 18.13 | 0.130 |
| MAJIxp5 | ss | 12 | 257.8 | 21.48 | 0.155 |
| MAJIxp5 | ff | 12 | 183.9 | 15.33 | 0.110 |

That is 1,965 ngspice CPU-s in all, taking 11 min 12 s of wall time. `/usr/bin/time` gave 1,954 s
user and 36 s system for the whole make. CPU time on this shared machine is not steady. In an
earlier trial, while the build was running beside it, the same eight XOR2xp5 decks at tt took
207.5 CPU-s, not 136.3.

`make grid-study` writes `build/study/grid/report.md` and `rows.json`, which is 19 MB and is not
committed. `--rows` rewrites the report from that file.
