# CI budget

CI must end within 60 minutes, also on a two-core machine. Each issue that adds
a bench or a cell measures its steps and updates this table.

The times below come from whole runs of `.ci/run` in fresh clones of this issue's
commits (the headroom step), with an empty HOME, CI=true and no standard input, run
side by side: one restricted to two cores with `taskset -c 0,1`, the other to the
remaining six with `taskset -c 2-7`. The step lines are the ones `.ci/run` prints.

| Step | What runs | 2 cores | 6 cores |
|---|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 3 s | 3 s |
| make, clean clone | venv and install with no cache, then `nilstar build` from nothing: device sweeps, the mismatch Monte Carlo, the unit's own Monte Carlo, the headroom step at 81 crossings with its switch Monte Carlo, netlists and the three layouts | 251 s | 173 s |
| make test | the install again, 303 tests, the build again, then the sign-off | 916 s | 634 s |
| of which pytest | 303 tests | 652 s | 451 s |
| whole `.ci/run` | | 19 min 30 s | 13 min 30 s |

The commands, each run alone on eight cores with a new work folder:

| Command | Time | Where it goes |
|---|---|---|
| `nilstar mismatch design/dac10.yaml` | 29 s (84 s of CPU), timed in the unit sizing step | 11 decks of 200 instances, one ngspice per core; each deck spends about 4 s loading the models and 15 ms expanding each instance |
| `nilstar size design/dac10.yaml` | 176 s (403 s of CPU) | the headroom step below, then the unit held to its own Monte Carlo |
| `nilstar headroom design/dac10.yaml` | 162 s (383 s of CPU) | two trials (the LSB switch at 1/16, then 1/8), each with device sweeps per process at every temperature and supply, the switch and cascode Monte Carlo and the output resistance grid, then the unit's Monte Carlo and the replica sink |
| `nilstar headroom tests/cases/headroom/resize.yaml` | 141 s (332 s of CPU) | the same at 1 µA, with no widening |
| `nilstar headroom design/dac10_plan_start.yaml` | 825 s (1746 s of CPU) | the widening study from the plan's allocations, 14 steps; not part of CI |
| `nilstar impedance design/dac10.yaml` | 188 s (410 s of CPU) | the headroom step, then 3 s of layout and extraction and about 3.5 s per corner deck |

The decks of each step run side by side, so two cores take the longest. pytest
itself runs one test at a time. Its headroom fixture, which the sizing, impedance
and cell tests share, the resize and one-volt design files, the cell operating
points and the mismatch tests take most of it. Every later bench must be timed the
same way. The plan's estimate for the whole block is about 82 minutes on two
cores, so the first extracted core must be timed before the fault list is
settled.

## The second design

`dac10_1ua` is built by `make` after `dac10` and signed off by pytest (DRC, LVS and
the rebuilt check). Its times come from this machine restricted to four cores with
`taskset -c 4-7`, each command run alone with a new work folder.

| Command | Time | Where it goes |
|---|---|---|
| `nilstar build design/dac10_1ua.yaml --out build/dac10_1ua` | 112 s (275 s of CPU) | the headroom step at 1 µA with no widening, the unit's Monte Carlo, netlists and the three layouts |
| the same with the work folder of a `dac10` build | 95 s (237 s of CPU) | as run by `make` and by pytest's fixture, which share the device sweeps |
| `signoff run signoff/dac10_1ua.toml --only drc,lvs,pex,rebuilt` | 3 s | DRC, LVS and extraction of three cells, and five netlists compared |
| `signoff run signoff/dac10_1ua.toml` | 4 s | the same and the lock, then a failure at `spec`, which has no rows for this design |

A whole `.ci/run` of commit ef3e69d in a fresh clone, with an empty HOME, CI=true
and no standard input, on the same four cores:

| Step | What runs | 4 cores |
|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 2 s |
| make, clean clone | venv and install, then both designs from nothing | 259 s |
| make test | the install again, 317 tests, the build again, then the `dac10` sign-off | 854 s |
| of which pytest | 317 tests | 548 s |
| whole `.ci/run` | | 18 min 35 s |

## The resistor step

`nilstar resistors design/dac10.yaml --no-budget` chooses k, p and q in about a second: it
evaluates about 8,000 sets from formulas and runs no simulation. With the budget
it runs the headroom step and the MSB and LSB cells' operating points at 125 °C:
225 s (331 s of CPU) from a new work folder on two cores (`taskset -c 0,1`, while
other runs shared the machine), 9 s with the headroom step's folder reused. In
pytest, `tests/test_resistors.py` takes about 30 s, of which the rnet bench (three
decks of nine points) and the two 400-segment Monte Carlo decks take most.

## Both designs and the resistor step

Whole runs of `.ci/run` in fresh clones, with an empty HOME, CI=true and no
standard input, run side by side: commit 12c33f4 on two cores (`taskset -c 0,1`)
and commit 5ca9ed5, which only reads the supply limit once, on the other six
(`taskset -c 2-7`). `make` now builds both designs.

| Step | What runs | 2 cores | 6 cores |
|---|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 4 s | 3 s |
| make, clean clone | venv and install, then dac10 and dac10_1ua from nothing | 445 s | 287 s |
| make test | the install again, 369 tests, the build again, then the dac10 sign-off | 1496 s | 1001 s |
| of which pytest | 369 tests | 990 s | 664 s |
| whole `.ci/run` | | 32 min 25 s | 21 min 31 s |

The two-core run is 13 minutes longer than the headroom step's. The second design
is built three times (in both makes and in its pytest case), about 95 s each on
four cores, so it takes much of that; the split on two cores was not measured.

