# CI time budget

CI must finish `bash .ci/run` within 60 minutes on a 2-core machine as well as on
the 8-core one it runs on now. Every part below has a budget in minutes on two
cores, and a part that grows past its budget is split or cut back before it lands.
The table is renewed whenever a bench, a cell or a fault is added.

## Measured at commit aa88785

M2 and M3 are resized and every row is judged on the block extracted with
capacitance only. On a clean clone of that commit, with an empty HOME:

| Part | What runs | Measured |
|---|---|---|
| whole CI, 2 cores | `taskset -c 0,1 bash .ci/run`, 776 tcltest cases | 1417 s (24 min), at most 0.89 GB |
| spec, inside that run | every bench on the extracted block | 685 s |
| faults, inside that run | six planted faults, no_width_compensation re-running the 120 mc runs | 646 s |
| drc, lvs, pex, lef | 25 items each | 21 s, 13 s, 13 s and 10 s |

The benches on the extracted block, each run's own time inside the 2-core
sign-off, from the times of its run.log.cmd and run.log:

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| tune | 3 | 19 | 57 |
| supply | 3 | 1 | 4 |
| startup | 3 | 7 | 20 |
| ac | 6 | 5 | 31 |
| noise | 6 | 5 | 32 |
| thd | 6 | 40 | 238 |
| thd_loaded | 6 | 47 | 283 |
| mc | 120 | 6 | 663 |

The two thd benches and the mc bench take 87 % of the spec, as at d062641, and
each of their runs costs what it did there. We timed one thd run at tt and
gain 2.1 alone on an idle core, with `rusage time` placed in a copy of its
deck: 20 s in all, of which the transient takes 14.3 s, the trim and the DC
sweep 1.6 s, and reading the netlist and the models the rest. The mc bench
costs its 120 runs, each a trim and two DC points. Nothing was changed, and
CI keeps 36 minutes of its 60 on two cores.

## Measured at commit d062641

The block is laid out and every bench of the specification runs on its
extraction. On a clean clone of that commit, with an empty HOME:

| Part | What runs | Measured |
|---|---|---|
| whole CI, 2 cores | `taskset -c 0,1 bash .ci/run`, 765 tcltest cases | 1499 s (25 min), at most 0.82 GB |
| spec, inside that run | every bench on the block extracted with capacitance only | 684 s |
| faults, inside that run | six planted faults, no_width_compensation re-running the 120 mc runs on one core | 723 s |
| drc, lvs, pex, lef | 25 items each | 25 s, 14 s, 14 s and 11 s |

The benches on the extracted block, each run's own time inside the 2-core
sign-off (a run is one corner, gain or sample):

| Bench | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| tune | 3 | 21 | 65 |
| supply | 3 | 1 | 4 |
| startup | 3 | 5 | 17 |
| ac | 6 | 5 | 31 |
| noise | 6 | 6 | 36 |
| thd | 6 | 41 | 248 |
| thd_loaded | 6 | 48 | 288 |
| mc | 120 | 5 | 635 |

CI extracts the block with capacitance only. With wire resistance the same
benches cost five to ten times as much: in `signoff run signoff/cccs_rc.toml
--only spec -j 7` at commit 4f47be0 a run took 87 s (tune), 47 s (ac), 296 s
(thd), 354 s (thd_loaded) and 44 s (mc), 170 core-minutes in all, and the mc
fault would add 89 minutes on one core. That is past the 60 minutes of a
2-core machine. We found where the time goes before choosing. The rc netlist
has 4110 nodes and 42239 resistors, because the sign-off reduces Magic's
resistor network into dense meshes, most of them on vss (1389 nodes, over
30000 resistors) and vdd. A Newton step costs 10 to 13 ms on it with KLU,
against about 1 ms with capacitance only, and ngspice's default sparse solver
is five times slower still. The netlist also takes 9 s to read, and an
operating point from far away takes 200 to 260 steps of gmin stepping, which
the gain trim used to need at most of its 22 bisection steps. The trim now brackets
the target by regula falsi with the Illinois step, to the same resolution in
vctrl, and its steps start near the last solution. No bench was made less
exact. The rc figures are kept in doc/cccs_layout.md, from runs outside CI.

## Measured at commit e5ff236

Every cell of the block is laid out and in the sign-off (23 cells with the
library's own), with the double_rmos_length fault. On a clean clone of that
commit:

| Part | What runs | Measured |
|---|---|---|
| whole CI, 8 cores | `bash .ci/run`, 589 tcltest cases | 94 s |
| whole CI, 2 cores | `taskset -c 0,1 bash .ci/run` | 167 s |
| drc, lvs, pex of 24 items, inside the 8-core run | the sign-off's own times | 9 s, 5 s and 5 s |
| faults, inside the 8-core run | four planted faults, the two spec faults re-simulating their rows | 28 s |

Every part stays far inside its budget.

## Measured at commit 3e4b5c6

The ac, noise, thd, thd_loaded and mc benches and the no_width_compensation
fault are in the sign-off. On a clean clone of that commit:

| Part | What runs | Measured |
|---|---|---|
| whole CI, 8 cores | `bash .ci/run`, 400 tcltest cases | 72 s |
| whole CI, 2 cores | `taskset -c 0,1 bash .ci/run` | 130 s |
| ac bench | `taskset -c 0,1 signoff sim signoff/cccs.toml ac --schematic`, 3 corners and 2 gains, at commit 45ccf2a | 4.1 to 4.3 s |
| noise bench | the same for noise, at commit 45ccf2a | 4.5 to 5.0 s |

The ac and noise benches get 2 minutes each on two cores.

## The mc bench and its fault

The mc bench runs 40 mismatch samples at tt, ss and ff, each a trim of 22 DC
sweeps, an operating point and one more DC sweep, about 0.4 s of one core a
sample on the schematic. At commit 1d0344d, pinned to two cores:

| Part | What runs | Measured |
|---|---|---|
| mc bench | `taskset -c 0,1 signoff sim signoff/cccs.toml mc --schematic -j 2`, 120 samples | 27 s, and 27 to 37 s in four runs from commit 2808f97 on |
| tests | `taskset -c 0,1 tclsh tests/all.tcl`, 334 tcltest cases | 21 s |
| whole sign-off | `taskset -c 0,1 signoff run signoff/cccs.toml -j 2` | 102 s |
| spec, inside that run | every bench on the block's schematic, the mc bench included | 46 s |
| faults, inside that run | the three planted faults, no_width_compensation re-running the 120 mc samples on one core | 55 s |

A fault that names a spec row runs that row's bench again on a faulted copy,
on one core, so no_width_compensation costs as much as the mc bench itself,
about 50 s. The whole sign-off therefore takes under 2 minutes on two cores. The extracted block will cost more per sample. Even at ten times the
schematic's time, the mc bench would take about 6 minutes of the spec's 30
and its fault about 8 minutes of the faults' 12. We keep every mc run on
operating points and DC sweeps, and plant at most one fault on each mc row, so
that the faults stay inside their budget.

## The thd benches

The thd and thd_loaded benches each run at three corners and two gains, a trim,
a DC sweep and a transient of six periods a run. Pinned to two cores
(`taskset -c 0,1 signoff sim signoff/cccs.toml thd --schematic`) they took
4.4 s and 6.2 s at commit 62855b4. Their budget on two cores is 2 minutes each,
and the extracted block will cost more per run.

## Measured at commit 06de6d6

The invariant check gained its probe cases (35 drawn cases in all), the mirrors
their symmetric routing, and the bench tests now run their decks through
`signoff sim`. No bench, cell or fault of the sign-off was added. On a clean
clone of that commit, on the 8-core machine:

| Part | What runs | Measured |
|---|---|---|
| whole CI | `bash .ci/run` with every core free, 273 tcltest cases | 35.7 s |
| tests, 2 cores | `taskset -c 0,1 tclsh tests/all.tcl` | 21.6 s |
| whole sign-off, 2 cores | `taskset -c 0,1 signoff run signoff/cccs.toml` | 10.6 s |

Every part stays far inside its budget below.

## Measured at commit 4a423c1

The block's schematic (xschem/cccs.sch with its primitive cells) replaced the
first-cut study circuit as the block's netlist, and the hand-sizing and
schematic tests were added. No bench, cell or fault of the sign-off was added.
On a clean clone of that commit, on the 8-core machine:

| Part | What runs | Measured |
|---|---|---|
| whole CI | `bash .ci/run` with every core free, 231 tcltest cases | 29.7 s |
| whole sign-off, 2 cores | `taskset -c 0,1 signoff run signoff/cccs.toml` | 12.1 s, at most 0.4 GB |
| spec, inside that run | tune, supply and startup at 3 corners on the block's schematic | 6 s |

Every part stays far inside its budget below.

## Measured at commit e62e66c

Two runs were made on a clean clone of that commit, on the 8-core machine:

- one whole `bash .ci/run` with every core free, which took 33 s of wall time
  and at most 0.4 GB of memory;
- the parts one after the other, with `signoff run signoff/cccs.toml` pinned to
  two cores by `taskset -c 0,1`.

| Part | What runs | Measured | Budget on 2 cores |
|---|---|---|---|
| build | `make all`: 6 layouts, 6 netlists and 6 LEF views, one job | 7.1 s | 2 min |
| check | `make check`: the layout invariants of 6 cells | 0.9 s | 1 min |
| tests | `tclsh tests/all.tcl`, 156 tcltest cases with 5 Magic runs | 10.9 s | 3 min |
| drc | KLayout deck and Magic full rules on 6 cells | 8 s | 4 min |
| lvs | Magic extraction and netgen on 6 cells | 4 s | 2 min |
| pex | Magic extraction with capacitance on 6 cells | 4 s | 2 min |
| lef, rebuilt | 6 LEF views, 12 committed views compared | 3 s | 1 min |
| faults | 2 planted faults, each a copy of the project and `make check` | 6 s | 12 min |
| spec | no bench yet at e62e66c; from c89a443 tune, supply and startup at 3 corners on the first-cut schematic, 2 s in the CI run of that commit | 0 s | 30 min |
| whole sign-off, 2 cores | the checks above run side by side | 14.3 s | 50 min |

The sign-off reports each check's own time, and their sum is more than the
wall time of the pinned run because the checks run in parallel. The study
scripts in sizing/study/ are run outside CI; the largest (rmos.tcl, 77 ngspice
runs) takes about 10 s on four cores.

The first measurement, at commit 0c29c14 before the invariant check and its
cases, took 15.8 s for the whole CI run and 7.1 s for the pinned sign-off.

## Where the time will go

The spec benches dominate once the block exists. A whole sign-off starts about
150 ngspice runs, and the faults that re-simulate a spec row about 120 more. Each
start with the ss library spends about 4 s parsing models, which is 18 core-minutes
before any simulation, or about 9 minutes of wall time on two cores. We keep
Monte Carlo on operating points, keep the transient THD run to a few periods after
settling, and load the kit's combined model library, which parses several times
faster than the ngspice one.
