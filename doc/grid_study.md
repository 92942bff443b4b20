# Grid study

Our timing tables are read between their grid points by bilinear interpolation, and the specification
bounds the error there as at any unseen point: 5 % of the direct value or 2 ps, whichever is larger.
`make grid-study` (`poplin/study/grid.py`) runs every timing deck of a built cell again at the points its
grid never saw and compares each direct delay and transition with the lookup of the table we wrote. The
points are each slew midpoint at every grid load and every load midpoint, and each grid slew at every load
midpoint, so the last interval of both axes is covered. On the 7 by 8 grid that is 139 points a deck. A
state's `when` table is compared with its own deck, and a default table with the slowest of its states'
direct values at the point. A row's share is |table - direct| divided by the bound.

The study reads `build/plan` and `build/cells` and changes neither. It is a design measurement, not a CI
check. `signoff`'s arcs check judges a point between grid points on every built arc in CI.

## Runs

| run | cells | commit | decks | points | ngspice CPU |
|---|---|---|---|---|---|
| first | AOI22xp5, XOR2xp5 and MAJIxp5 R at tt, ss and ff | b4dfc2f | 132 | 18,348 | 1,965 s |
| after the extra load | XOR2xp5 R at tt, ss and ff | 95bf658 | 24 | 3,792 | 507 s |
| FAx1 | FAx1 R at tt, ss and ff | 120983f | 72 | 10,008 | 2,311 s |

The first ran as `make grid-study JOBS=3` on a `make` build of the five R cells with eight loads a
deck on XOR2xp5. The second ran as `python3 -m poplin.study.grid --cells XOR2xp5_ASAP7_75t_R --jobs 3`,
the command of the same target, on XOR2xp5 built again with nine loads. Both had three jobs on a machine
of eight cores shared with other runs. The FAx1 run was `python3 -m poplin.study.grid --cells
FAx1_ASAP7_75t_R --jobs 5` on a `make` build of the six R cells, beside a `signoff` run and our own checks.
Its 24 decks a corner are the shared decks, so one run gives the rows of CON and SN. Every deck finished. In
the first run 104 decks grew their window once for some points and none twice, as the build's own decks
did. Before the first run the study's comparison was put through the build's own results at the grid
points, in a one-off script, and every table value came back within 2.3e-13 ps.

## Results

| cell | worst share | corner | table | slew, load | table, direct (ps) |
|---|---|---|---|---|---|
| AOI22xp5 | 0.582 | ff | B2 `cell_fall` when `A1 * !A2 * B1` | 240 ps, 8.64 fF | 92.634, 95.410 |
| MAJIxp5 | 0.576 | ff | A `cell_fall` when `B * !C` | 240 ps, 8.64 fF | 94.295, 97.090 |
| XOR2xp5, first run | 1.178 | ss | B default `cell_fall` | 5 ps, 4.32 fF | 53.497, 50.520 |
| XOR2xp5, with 4.32 fF | 0.780 | ff | A default `cell_fall` | 320 ps, 2.16 fF | 46.337, 44.598 |
| FAx1 | 0.559 | ff | CI to SN `cell_fall` when `!A * !B` | 240 ps, 2.16 fF | 37.713, 38.830 |

The worst corner of AOI22xp5 and MAJIxp5 is ff, with tt and ss within 0.05 of it. Their worst row at
every corner lies in the last slew interval, where the table reads 2.5 to 3.3 ps under the direct delay.
In the last load interval the worst shares are 0.174 (AOI22xp5), 0.248 (MAJIxp5) and 0.166 (XOR2xp5),
all on a transition at 240 ps and 34.56 fF, at ff.

FAx1 has no row past the bound and needs no extra point. Its worst share is 0.540 at tt (the rising
transition of CON from CI when `!A * B`, 120 ps and 0.72 fF) and 0.457 at ss. The worst share of a
CON row is 0.540 and of an SN row 0.559, and of its default arcs 0.532 (CON) and 0.477 (SN). In the last
load interval the worst share is 0.113 (a CON transition at ff).

In the first run three rows of XOR2xp5 at ss were past the bound, all in the `cell_fall` table of B's
default arc at 4.32 fF, at 5, 7.5 and 10 ps (shares 1.178, 1.125 and 1.066). Each state's own table met
its deck there: at 5 ps the `!A` table read 50.460 ps against 50.520 ps and the `A` table 50.499 against
50.509 ps. The two states cross between the grid loads. At 2.88 fF A=0 is the slower (42.77 against
36.78 ps) and at 5.76 fF A=1 (64.22 against 58.15 ps). The default table holds the slower state at each
grid point, so between them it lies about 3 ps above both. XOR2xp5 therefore gained a load of 4.32 fF
(`extra_loads_ff` in `cells/asap7.toml`), and the second run puts every row of it within 0.78 of the bound.
Its worst row is now the same effect on A's default arc at ff, whose states cross between 1.44 and 2.88 fF.

## CPU

ngspice CPU per deck as the run cache records it. No result of these runs came from the cache.

| cell | corner | decks | CPU s | CPU s per point |
|---|---|---|---|---|
| AOI22xp5 | tt | 24 | 310.0 | 0.093 |
| AOI22xp5 | ss | 24 | 388.8 | 0.117 |
| AOI22xp5 | ff | 24 | 217.6 | 0.065 |
| XOR2xp5 | tt | 8 | 136.3 | 0.123 |
| XOR2xp5 | ss | 8 | 154.3 | 0.139 |
| XOR2xp5 | ff | 8 | 98.7 | 0.089 |
| MAJIxp5 | tt | 12 | 217.6 | 0.130 |
| MAJIxp5 | ss | 12 | 257.8 | 0.155 |
| MAJIxp5 | ff | 12 | 183.9 | 0.110 |
| FAx1 | tt | 24 | 760.5 | 0.228 |
| FAx1 | ss | 24 | 791.5 | 0.237 |
| FAx1 | ff | 24 | 759.5 | 0.228 |

The first run took 11 min 12 s of wall time. CPU time on the shared machine is not steady: in a trial
beside a build, the eight XOR2xp5 decks at tt took 207.5 CPU-s instead of 136.3.

`build/study/grid/report.md` holds the tables of the last run and `rows.json` every row (19 MB, not
committed). `--rows` writes the report again from a `rows.json`.
