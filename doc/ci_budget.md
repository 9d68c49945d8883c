# CI budget

CI must end within 60 minutes, also on a two-core machine. Each issue that adds
a bench or a cell measures its steps and updates this table.

The times below come from whole runs of `.ci/run` in fresh clones of this issue's
commits, with an empty HOME, CI=true and no standard input, once restricted to two
cores with `taskset -c 0,1` and once on all eight cores of the machine at hand.
The step lines are the ones `.ci/run` prints.

| Step | What runs | 2 cores | 8 cores |
|---|---|---|---|
| python3-venv | the check that `python3 -m venv` works | 4 s | 5 s |
| make, clean clone | venv and install with no cache, then `nilstar build` from nothing: device sweeps, the mismatch Monte Carlo of pfet_01v8 and pfet_01v8_lvt, two sizes of the unit's own Monte Carlo, netlists and the three layouts | 119 s | 93 s |
| make test | the install again, 190 tests, the build again, then the sign-off | 374 s | 307 s |
| of which pytest | 190 tests | 230 s | 204 s |
| whole `.ci/run` | | 8 min 17 s | 6 min 45 s |

The new commands, each run alone on eight cores with a new work folder:

| Command | Time | Where it goes |
|---|---|---|
| `nilstar mismatch design/dac10.yaml` | 29 s (84 s of CPU) | 11 decks of 200 instances, one ngspice per core; each deck spends about 4 s loading the models and 15 ms expanding each instance |
| `nilstar size design/dac10.yaml` | 35 to 58 s | the two device types above, then 1000 units in four decks per size tried |
| `nilstar impedance design/dac10.yaml` | 84 s | the sizing, then 3 s of layout and extraction and about 3.5 s per corner deck |

The Monte Carlo decks run side by side, so two cores take the longest. pytest
itself runs one test at a time, and its sizing fixture, the impedance fixture and
the mismatch tests take about 150 s of it. Every later bench must be timed the
same way. The plan's estimate for the whole block is about 82 minutes on two
cores, so the first extracted core must be timed before the fault list is
settled.
