# CI budget

CI must end within 60 minutes, also on a two-core machine. The plan leaves
Release 1 at most 12 minutes of that on two cores, and 48 for the core's benches
and faults. Each issue that adds a bench or a cell measures its steps and updates
this table.

`.ci/run` runs in a clean clone with an empty HOME. `make` builds both designs
once, into `build/` and `build/dac10_1ua/`, and keeps every simulation run in
`build/sweeps` under a key of its deck, the ngspice version and the kit's model
files. `make test` then runs pytest, whose fixtures take the headroom plan from
those runs and the second design's layouts from its build, and the sign-off of
dac10, which reads the same build. Neither builds again. pytest prints its 20
slowest tests, so every CI log shows where its time goes.

## Current run

Whole runs of `.ci/run` at commit 24cf35f, each in a fresh clone with a copy of
`shared/` beside it (so the sign-off's lock check runs), an empty HOME, CI=true
and no standard input. The two ran side by side on this machine, one restricted
to two cores with `taskset -c 0,1` and the other to the remaining six with
`taskset -c 2-7`. Both were green, 418 tests passed, and the sign-off ended
SIGNOFF OPEN with lock, drc, lvs, pex and rebuilt passing. The commit after it
changes this note only.

| Step | What runs | 2 cores | 6 cores |
|---|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 3 s | 5 s |
| make | venv and install, then dac10 and dac10_1ua from nothing | 534 s | 360 s |
| make test | 418 tests on that build, then the dac10 sign-off | 388 s | 300 s |
| of which pytest | 418 tests | 381 s | 293 s |
| whole `.ci/run` | | 15 min 25 s | 11 min 5 s |

History: before this step, commit 12c33f4 took 32 min 25 s on two cores (pytest
990 s), because both designs were built three times and pytest ran the headroom
step again from nothing. The same pair of runs at commit ae7a1f3, one commit
earlier, took 14 min 56 s and 11 min 53 s, so two runs of the same work differ by
about half a minute here.

## Where the two-core time goes

The two-core run misses the plan's 12 minutes by about 3.5 minutes. No check was
dropped or shortened to reach it, and what is left is simulation that only a
change of the flow itself would remove.

`make` (534 s) is the headroom step of each design from nothing. The progress
lines of the two-core run give, for dac10 (284 s before its layouts):

| Part | Time |
|---|---|
| first trial: the mismatch Monte Carlo of 8 pfet geometries and the unit's sweeps, then the switch size | 46 s |
| nominal check at tt | 8 s |
| switch and cascode Monte Carlo | 13 s |
| rounds of device sweeps at 81 crossings and the output resistance grid, first trial | 35 s |
| second trial (LSB switch at 1/8), its Monte Carlo and rounds | 57 s |
| the unit's own Monte Carlo of 1000 units | 50 s |
| the rounds again at the resized unit | 61 s |
| replica sinks and netlists | 15 s |

dac10_1ua takes 230 s before its layouts, with no widening trial but a longer unit
Monte Carlo (66 s) and a second evaluation at the resized unit.

An A/B run of dac10's build alone (`nilstar build --no-layout`, new work folders),
commit ffe2d5c on cores 2 and 3 and this step on cores 4 and 5 at the same time,
took 354 s and 353 s, so the split, the Jinja2 decks, the cache key and the
nominal check cost nothing on two cores.

pytest (381 s on two cores) spends most of its time in tests that simulate what
the build does not hold: the overlap pair at V_FS = 0.509 and 0.510 V (96 s, the
evaluation at dac10's sizes from nothing), the one-volt refusal (33 s, its own
sizes and the nominal check), the cells' operating points at every crossing
(31 s), DRC and LVS of extreme unit sizes (23 s), the unit's extraction and output
resistance bench (23 s), two sizing tests with a planted Monte Carlo (43 s) and
the mismatch command with the nfet geometries (18 s).

## The commands

Each command alone, right after `make`, on two cores (`taskset -c 0,1`), at commit
a45c0fb; the README gives the same table.

| Command | Time | What it runs then |
|---|---|---|
| `nilstar size design/dac10.yaml` | 7 s | nothing new |
| `nilstar headroom design/dac10.yaml` | 6 s | nothing new |
| `nilstar resistors design/dac10.yaml` | 22 s | the cells' operating points at 125 °C |
| `nilstar impedance design/dac10.yaml` | 22 s | extraction and the output resistance bench |
| `nilstar mismatch design/dac10.yaml` | 17 s | the nfet_01v8 geometries |
| `nilstar headroom tests/cases/headroom/one_volt.yaml` | 25 s | its sizes and the nominal check |

From nothing, the one-volt refusal took about 35 s on eight cores at commit 5120d5e
(the unit and switch sizes 33 s, the nominal check 2 s), against 49 s at commit
ffe2d5c, where it was refused after the sweeps of all three processes.
