# nilstar

nilstar sizes segmented current-steering DACs on SKY130. It reads a short design
file and writes sized SPICE netlists, laygo2 layouts exported through Magic, and
the benches that sign the block off. The first design is `dac10`, a 10-bit 6+4
segmented PMOS DAC with a self-calibration bias (R_B drawn beside the on-chip
termination R_T, so full scale follows R_T/R_B). A user resizes the DAC for each
chip by editing `design/dac10.yaml` instead of redrawing it.

The second design, `design/dac10_1ua.yaml`, is such a resize: the same block at
0.5 V per output into 490 ohm, with I_u = 1 µA. Cells, netlists and layouts take
their names from the design file's `name`, so it builds into `build/dac10_1ua/`
as `dac10_1ua_unit`, `dac10_1ua_dummy`, `dac10_1ua_quad`, `dac10_1ua_latch` and
so on, and its netlists are
committed under `netlist/dac10_1ua/`. Its configuration `signoff/dac10_1ua.toml`
lists the drawn cells only. A design's corners come from its specification,
`signoff/NAME.limits.toml`. The specification has no rows for this design (there
is no locked `dac10_1ua.limits.toml`), so its design file takes the corners of
dac10's with `specification: dac10`, a whole run fails at `spec`, and pytest
runs its DRC, LVS and rebuilt checks instead.

## Commands

| Command | Does |
|---|---|
| `make` | builds the netlists and layouts of `dac10` into `build/` and of `dac10_1ua` into `build/dac10_1ua/`, and again only after a source changes |
| `make test` | runs pytest on that build, then the whole sign-off, `signoff run signoff/dac10.toml` |
| `make netlists` | rebuilds and copies the netlists into `netlist/` and `netlist/dac10_1ua/`, where they are committed |
| `make netlists DESIGN=design/NAME.yaml` | builds that design alone into `build/NAME/` and copies its netlists into `netlist/NAME/` (see A new design below) |
| `nilstar size design/dac10.yaml` | prints the hand figures of the unit cell and its Monte Carlo, the switch sizes, the latch, driver and clock buffer sizes, then the driver check's least margin and its largest full-scale charge into VSWL |
| `nilstar headroom design/dac10.yaml` | the unit stack's headroom, the switch window and the gates' crossing limit at every crossing, then the smallest margin, the overlap of every window against its 50 mV bar, `met` or `missed` (exit 1), and the lowest crossing limit |
| `nilstar resistors design/dac10.yaml` | R_T and R_B as res_high_po segments, the factors k, p and q, the current density and self-heating of R_T, then the full-scale budget of each output (`--no-budget` skips the sizing it needs) |
| `nilstar build design/dac10.yaml` | removes what an earlier build wrote into `build/`, runs the driver check, then writes `build/netlist/`, `build/gds/`, `build/mag/`, `build/sizing.json`, `build/headroom.json`, `build/resistors.json` and the latch bench's corner values `build/latch_corners.spi`, prints each netlist, GDS and .mag it wrote, relative to the current folder, and ends with the sizes it drew |
| `nilstar build design/dac10_1ua.yaml --out build/dac10_1ua` | the same for the second design, with cells named `dac10_1ua_*` |
| `signoff run signoff/dac10_1ua.toml --only drc,lvs,pex,rebuilt` | DRC, LVS and extraction of the second design's cells, and its committed netlists against the build |
| `nilstar mismatch design/dac10.yaml` | measures the kit's current mismatch and fits A_VT for each device type |
| `nilstar impedance design/dac10.yaml` | the unit output impedance the array needs, and the unit's own at every corner, extracted through the design's own `signoff/NAME.toml` |
| `nilstar impedance --table2` | the paper's Table 2 recomputed beside the paper's values; it needs no design file |

`nilstar size`, `headroom`, `resistors`, `mismatch` and `impedance` take `--json` to print one JSON object
instead of their table. Every command prints a line for each step on standard
error, with the seconds since it started, and keeps its simulation runs in
`build/sweeps`, the folder `make` fills, unless `--work DIR` names another. A
command that refuses its design removes that folder again if it created it and
left it empty. A run is kept under a key of its deck, the ngspice version and
every kit model file the deck includes, so a changed kit or simulator runs it
again and nothing older is taken.

### Run times

`make` from nothing takes about 13 minutes on two cores (761 s in CI at commit
feb1d6a), most of it in the headroom step of each design, with its device sweeps
and Monte Carlo runs, and in the driver check of each (about 140 s). Once it has
run, the commands below reuse its runs. The times
are of commit 5d8f92b on two cores of this project's machine (`taskset -c 0,1`),
each command alone, with a copy of the simulation folder as `make` left it in a
clean clone.

| Command | After `make` | What it runs then |
|---|---|---|
| `nilstar size design/dac10.yaml` | 7 s | nothing new: the headroom step and the driver check from the build's runs (with the driver check, measured in a working tree after make) |
| `nilstar headroom design/dac10.yaml` | 5 s | the same |
| `nilstar resistors design/dac10.yaml` | 15 s | the cells' operating points at 125 °C for the full-scale budget |
| `nilstar resistors design/dac10.yaml --no-budget` | 1 s | no simulation |
| `nilstar impedance design/dac10.yaml` | 29 s | the unit's extraction and its output resistance bench at three corners and the tightest crossing |
| `nilstar impedance --table2` | 1 s | no simulation |
| `nilstar mismatch design/dac10.yaml` | 18 s | the nfet_01v8 geometries, which the build does not measure |
| `nilstar headroom tests/cases/headroom/one_volt.yaml` | 31 s | the unit and switch sizes and the nominal check, which refuses it |

From nothing, the headroom step of `nilstar build design/dac10.yaml` took 323 s on
two cores in the same CI run, and `size`, `headroom`, `resistors` and `impedance`
spend about as long in it before their own runs.

`nilstar size` sizes the unit current source (pfet_01v8) for the INL yield with
Pelgrom's law. The mismatch coefficient comes from a fixed-seed Monte Carlo of
the kit's devices, and g_m/I, V_dsat and the current density come from an
ngspice sweep of the device at the unit's bias. A Monte Carlo of 1000 drawn units
then decides: the unit meets its target only when the upper bound of the
measured 95 % interval does, and otherwise it is sized again from the measured
ratio. The cascode (pfet_01v8_lvt) gets the length the design file asks for and
the width that puts its V_dsat at the allocated value. The design file's V_dsat
allocation sets the inversion level. Sizes are always outputs of the tool, never
constants in a netlist or layout script. The figures and the seeds that made
them are in `doc/characterisation.md`.

`nilstar headroom` checks the unit stack and the switch at 81 crossings of
process (ss, tt, ff), temperature, supply and resistor corner, with the unit
current following R_B. Every device figure is a kit operating point at the
device's own source-to-body voltage. The common node of each cell must sit in a
window that keeps the on switch saturated at the highest output and leaves
M_CS and M_CAS their margins. The switch drive's low rail VSWL tracks the switch
threshold, so nilstar chooses the target of that node as a multiple of VREF
inside the overlap of all windows, after the LSB switch's offset, the switch
mismatch and the VSWL ripple. Where the windows overlap by less than 50 mV it
widens the LSB switch where an LSB cell sets the limit, then the switch or the
cascode, then lowers V_dsat of M_CS at a larger area, and says which it did. `size`, `build` and `impedance` run the same step,
so their sizes and bias agree with it. A design it cannot fit is refused with
the figure and the crossing, and nothing is written. Before the other processes
and the Monte Carlo it sweeps the tt process alone and checks the unit's output
resistance at the tt corner, so a design that misses it there (1 V per output,
for example) is refused in seconds rather than minutes.

`nilstar size` and `build` then size the latch, its driver and the clock buffer
and run the driver check. The latch is logic at twice the minimum width on DVDD,
the driver's pull-down width follows the MSB switch's gate area, and the clock
buffer is a chain of inverters at a fan-out of about 3.4 into the 78 latches'
clock inputs.
The check runs an MSB and an LSB switch-latch cell, whose devices carry the drain
and source areas their layout draws, at every crossing with DVDD at both ends of
its range, and refuses a driver whose gates cross above the limit
`nilstar headroom` prints there, or whose cells put more charge into VSWL at a
full-scale step than the headroom step's ripple allows, with the crossing named
and nothing written. The design file's optional `switch.driver_pullup_ratio` sets
the driver's pull-up against its pull-down (1 by default). The latch bench
(`benches/latch/`) holds the extracted cells to the latch rows of
`signoff/dac10.toml` at the specification's corners.

`nilstar resistors` sizes R_T and R_B as segments of one res_high_po geometry,
reading the sheet resistance, corners, temperature coefficients, heads and
mismatch from the kit's model files. The loop holds VREF across R_B, so each
output's full scale is VREF · 1023 / (k p q) with k reference units, p segments
in parallel in each R_T and q in series in R_B. Of the sets that keep R_T and R_B
under 100 µA/µm at the highest-current corner, the stack at 11 units or more, both
mismatches within their share of the budget and AVDD within 3 mA, it takes an
exact product of least area (dac10: 31, 11 and 3). It interdigitates the segments so that both R_T and
R_B share one centroid, and the netlists `dac10_rnet` and `dac10_refstack` follow.
It then sums the full-scale error of each output and prints the error that a
fixed reference current would give. A design that no factors fit is refused with
the closest set and the constraint it breaks, and a kit file without a
res_high_po parameter fails naming it. Where the closest set draws more AVDD
current than the `supply_dc` row of the specification allows (3 mA in
`signoff/dac10.limits.toml`), the refusal names that row and the largest unit
current at which a set fits, before any simulation. dac10 at I_u = 2.5 µA
(`nilstar resistors tests/cases/resistors/supply_2u5.yaml --no-budget`), for
example, would draw 3.371 mA and is told that 2.2 µA fits.

A design file with a missing, unknown or mistyped key, a value out of range for
its unit, or a kit other than sky130 stops `nilstar` with a message naming the
key, a non-zero exit and nothing written. So does a supply or temperature range
outside what the kit's 1.8 V models cover (1.62 to 1.98 V, -40 to 125 °C).

## A new design

A chip that needs other figures gets a design file of its own. Say it is called
`foo`. We start from the resize example, give it the new name and then edit its
figures (full scale, VREF, I_u, supply, load) for the chip:

```
sed 's/^name: dac10_1ua/name: foo/' design/dac10_1ua.yaml > design/foo.yaml
make DESIGN=design/foo.yaml
build/venv/bin/nilstar headroom design/foo.yaml
make netlists DESIGN=design/foo.yaml
sed 's/dac10_1ua/foo/g' signoff/dac10_1ua.toml > signoff/foo.toml
signoff run signoff/foo.toml --only drc,lvs,pex,rebuilt
```

Note that the resize example's V_dsat allocations differ from dac10's. Its
design file gives the cascode and the switch 0.09 V each, where dac10's gives
them 0.10 V, so the same figures give other sizes from either start. To start
from dac10's allocations instead, the first line of the recipe becomes

```
sed 's/^name: dac10$/name: foo\nspecification: dac10/' design/dac10.yaml > design/foo.yaml
```

which gives the file its name and adds the `specification` key in one step.

The file's name must match its `name` key, because make builds into `build/foo/`
after the file's name while the cells and netlists take the key's name (`foo_unit`,
`foo_dummy`, `foo_quad`, `foo_latch` and so on). make has the build check this
before it simulates anything and stops with a message when they differ. Keep
`specification: dac10`, since the specification has no rows for a new design and
the design takes dac10's corners and supply limit from it. Without the key every
command stops at once and says that it is needed, because there is no
`signoff/foo.limits.toml`.

`make DESIGN=design/foo.yaml` builds this design alone, the same as
`build/venv/bin/nilstar build design/foo.yaml --out build/foo --expect-name foo`,
and creates `build/venv` first in a fresh clone. The build first removes what an
earlier build wrote into `build/foo/`, so a design refused there leaves no older
layout for DRC, LVS and extraction to pass on. A design that does not fit is
refused with the figure and the crossing. `nilstar headroom` then prints its
windows from the build's runs in seconds, ending with the verdict on the 50 mV
bar. `make netlists` copies its netlists into `netlist/foo/`, where they are
committed beside dac10's. The sign-off configuration `signoff/foo.toml` lists the
seven drawn cells and reads the layouts from `build/foo/gds/` and the netlists
from `netlist/foo/`, as `signoff/dac10_1ua.toml` does for the resize, and
`nilstar impedance design/foo.yaml` needs it too. A whole sign-off run of such a design fails at
`spec`, so only DRC, LVS, extraction and the rebuilt check apply to it.

## Tools

The project needs these tools on PATH: ngspice, Magic, Netgen, KLayout,
`signoff` and `python3` with its venv module, with the sky130A kit under
`$PDK_ROOT`. The first `make` creates `build/venv` and installs the package with
its Python packages (laygo2, Jinja2, NumPy, PyYAML, matplotlib, klayout, pytest)
into it, and installs them again after a change to `pyproject.toml`. The package
is installed editable, because the laygo2 technology is read from the source
tree. The tool itself is then `build/venv/bin/nilstar`. It sizes on the kit's
`libs.tech/combined/sky130.lib.spice`, the library the sign-off loads, and gives
every ngspice run the sign-off's start-up settings, so that its Monte Carlo draws
the same samples as the sign-off's (the characterisation note, section "Model
library and start-up settings"). matplotlib, which laygo2
imports, keeps its font cache in `build/matplotlib` unless `MPLCONFIGDIR` names
another folder. make keeps pip from caching, and keeps under `build/rustup` the
settings a rustup proxy writes when pip asks rustc for its version. So an empty
HOME will do, with or without make. CI runs `.ci/run` in a clean clone (it refuses
a tree with `build/` or uncommitted changes). It installs python3-venv when
`python3 -m venv` fails, then runs `make` and `make test` with an empty HOME, so
both designs are built once and pytest and the sign-off read that build.

`signoff` is the project's sign-off. It runs DRC, LVS and extraction of every
listed cell, the specification's benches over corners and mismatch, and compares
our copy of the specification with the locked one. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in `signoff/pending`, the list of open items, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `nilstar/` | the Python package and its Jinja2 templates |
| `design/` | design files |
| `layout/tech/sky130/` | laygo2 layer map, grids and primitive templates |
| `netlist/` | generated cell netlists, committed and checked against a rebuild |
| `benches/` | ngspice decks and studies |
| `signoff/` | the sign-off configurations, the copied specification and the open items |
| `tests/` | pytest, with `tests/cases/` for our own inputs |
| `doc/` | design notes, the review table and the CI budget |
