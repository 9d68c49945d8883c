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

Whole runs of `.ci/run` at commit feb1d6a, each in a fresh clone with a copy of
`shared/` beside it (so the sign-off's lock check runs), an empty HOME, CI=true
and no standard input. The two ran side by side on this machine, one restricted
to two cores with `taskset -c 0,1` and the other to the remaining six with
`taskset -c 2-7`, with nothing else running. Both were green, 894 tests passed
with one listed miss, and the sign-off ended SIGNOFF OPEN with lock, drc, lvs,
pex and rebuilt passing on seven cells and the latch rows run on the extracted
cells (three of them unmet and on the open list).

| Step | What runs | 2 cores | 6 cores | limit |
|---|---|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 4 s | 4 s | |
| make | venv and install, then dac10 and dac10_1ua from nothing | 761 s | 506 s | |
| make test | 894 tests on that build, then the dac10 sign-off | 1471 s | 846 s | |
| of which pytest | 894 tests | 474 s | 391 s | |
| of which the sign-off's spec check | the latch bench, six extracted runs | 995 s | 454 s | |
| whole `.ci/run` | | 37 min 16 s | 22 min 36 s | 60 min |

The two-core run is 10 minutes longer than at commit ebcc3c0 (27 min 2 s), and
leaves 23 of the 60 minutes for the rest of the core's benches and faults. The
second reading of the latch step added:

| Part | 2 cores | 6 cores |
|---|---|---|
| the latch bench's three cells, eight setup and hold series per cell and 19 clock periods, in the sign-off | 995 s against 379 s | 454 s against 148 s |
| the bench run through `signoff sim` on the schematic for its second opinion | 29 s | 30 s |
| the clock-charge deck on both extracted switch-latch cells | 24 s | 26 s |

The resize's new tests are not timed apart, since none is among the 20 slowest.

The latch step's own parts are in the table below, from the runs at ebcc3c0.

| Part | 2 cores | 6 cores |
|---|---|---|
| driver check of both designs in make (9 decks each, at every crossing and both ends of DVDD) | 284 s | 166 s |
| layouts of the four latch cells for both designs, in make | about 10 s | about 10 s |
| DRC, LVS and extraction of the four cells in the sign-off | about 5 s | about 5 s |
| the latch bench on the extracted cells, in the sign-off | 379 s | 148 s |
| new tests: the driver's refusal (31 s), the latch cells' DRC, LVS and extraction at four sizes, the tile rows, the bench's measure script and second opinion | about 75 s | about 60 s |

The latch bench spends most of its time in the first of its seven runs, which also
carries the nominal edges at a tenth of the project's tolerance, then one halving
after another of the setup and hold search, each now with 24 series. The clock
inputs that it does not hold as whole cells are their clock-phase inverters and
pass nfets, with the extracted cell's CK wiring as a capacitor beside them
(`benches/latch/values.spi`), because 76 whole schematic cells took the run 168 s
of CPU instead of 7 s (measured on the first latch).

History: commit 12c33f4 took 32 min 25 s on two cores (pytest 990 s), because
both designs were built three times and pytest ran the headroom step again from
nothing. Commit 24cf35f, which built each design once, took 15 min 25 s on two
cores and 11 min 5 s on six (make 534 and 360 s). The same pair of runs at commit
ae7a1f3, one commit before it, took 14 min 56 s and 11 min 53 s, so two runs of the
same work differ by about half a minute here. Commit 5d8f92b took 17 min 3 s and
13 min 35 s. The same pair at commit 911e87a, the latch step's last change to code,
took 28 min 23 s on two cores (make 850 s, make test 849 s) and 18 min 9 s on six,
both green, and commit ebcc3c0 27 min 2 s and 17 min 3 s.

## Where the two-core time goes

Release 1's part of the two-core run at commit 5d8f92b missed the plan's 12
minutes by about 5 minutes. No check was
dropped or shortened to reach it, and what is left is simulation that only a
change of the flow itself would remove.

Since commit 24cf35f, make has grown by 104 s on two cores. With the sign-off's
start-up settings the Monte Carlo draws other samples, and the resize example now
takes a second trial (its LSB switch widened to 1/8, 68 s) and a longer unit. The
progress lines of the two-core run give, for dac10 (322 s before its layouts):

| Part | Time |
|---|---|
| first trial: the mismatch Monte Carlo of 8 pfet geometries and the unit's sweeps, then the switch size | 58 s |
| nominal check at tt | 11 s |
| switch and cascode Monte Carlo | 18 s |
| rounds of device sweeps at 81 crossings and the output resistance grid, first trial | 46 s |
| second trial (LSB switch at 1/8), its Monte Carlo and rounds | 59 s |
| the unit's own Monte Carlo of 1000 units | 49 s |
| the rounds again at the resized unit, four of them | 66 s |
| replica sinks and netlists | 16 s |

dac10_1ua takes 290 s before its layouts, with a widening trial of its own, a unit
Monte Carlo of 50 s and a second evaluation at the resized unit.

pytest (374 s on two cores) spends most of its time in tests that simulate what
the build does not hold: the overlap pair at V_FS = 0.507 and 0.508 V (87 s, the
evaluation at dac10's sizes from nothing), the one-volt refusal (27 s, its own
sizes and the nominal check), the unit's extraction and output resistance bench
(24 s, now with the tightest crossing), the cells' operating points at every
crossing (23 s), the mismatch command with the nfet geometries (19 s), two sizing
tests with a planted Monte Carlo (36 s) and DRC and LVS of extreme unit sizes
(18 s). The repairs of the code reading added about 190 tests, most of them
without simulation, and a full `nilstar build` under an empty HOME (7 s from the
build's runs).

## The commands

Each command alone on two cores (`taskset -c 0,1`) at commit 5d8f92b, with a copy
of the simulation folder as `make` left it in the two-core clone; the README gives
the same table.

| Command | Time | What it runs then |
|---|---|---|
| `nilstar size design/dac10.yaml` | 6 s, and 7 s with the driver check (a working tree after make) | nothing new |
| `nilstar headroom design/dac10.yaml` | 5 s | nothing new |
| `nilstar resistors design/dac10.yaml` | 15 s | the cells' operating points at 125 °C |
| `nilstar impedance design/dac10.yaml` | 29 s | extraction and the output resistance bench, with the tightest crossing |
| `nilstar mismatch design/dac10.yaml` | 18 s | the nfet_01v8 geometries |
| `nilstar headroom tests/cases/headroom/one_volt.yaml` | 31 s | its sizes and the nominal check |
