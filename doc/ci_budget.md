# CI budget

CI must end within 60 minutes, also on a two-core machine. Each issue that adds
a bench or a cell measures its steps and updates this table.

The times below were measured on the unit, dummy and quad cells, before any
bench exists. Each step was run alone in a clean clone with an empty HOME and
timed with `date`, once restricted to two cores with `taskset -c 0,1` and once
on all eight cores of the machine at hand (`taskset -c 0-7`).

| Step | What runs | 2 cores | 8 cores |
|---|---|---|---|
| install | venv and pip install of the package with its test extras, no cache | 19 s | 23 s |
| `make pytest` | 91 tests, including ngspice sweeps and operating points, three layout builds, DRC and LVS of three extreme sizes | 48 s | 57 s |
| `make build` | device sweeps, netlists, unit, dummy and quad through laygo2 and Magic | 18 s | 21 s |
| `make signoff` | the build again from its cached sweeps, then drc, lvs and pex of three cells, rebuilt netlists, lock | 6 s | 6 s |
| `.ci/run` whole, venv already installed | the above through `make test` | 55 s | 71 s |

The last clean-clone run of `.ci/run` for this issue, with an empty HOME on eight
cores and 108 tests, took 25 s to install and 84 s for `make test`.

pytest runs one test at a time, so eight cores do not shorten it. The eight-core
run shared the machine with other work and came out slower. The plan's estimate
for the whole block is about 82 minutes on two cores, so the first extracted core
must be timed the same way before the fault list is settled.
