# Characterisation

These are the tool figures behind the unit's size. They are nilstar's own
measurements, not rows of the specification, and each table names the command
that made it. Every run is at tt (27 °C, 1.8 V) with the kit's mismatch on and its
process variation off (the `tt_mm` section), one thread per ngspice run and a fixed
`.option seed`.

## Model library and start-up settings

Every figure here comes from the kit's `libs.tech/combined/sky130.lib.spice`,
which is also the library that `signoff` loads, so nilstar sizes on the models that
judge the design. nilstar gives every ngspice run the sign-off's start-up settings
in a `.spiceinit` of the run's folder (`ngbehavior=hsa`, `ng_nomodcheck`, one
thread), and they enter the cache key.

The start-up settings matter for the Monte Carlo. Nominal figures barely move
(M_CS's V_SG at tt by 5 µV and its g_m/I by 0.002 %, in `build/sizing.json` of the
two builds), but the same `.option seed` draws other samples. Without them the pfet_01v8 fit gave A_VT =
6.159 mV·µm from currents, and with them it gives 5.953 mV·µm. The unit's M_CS
stays at 5.425/11 µm and M_CAS goes from 6.6 to 6.595 µm wide. The resize
example's M_CS grew from 3.695/15 to 3.815/15.5 µm, because its first size
(3.45/14 µm) now misses its Monte Carlo, and the unit's layout generator was
extended from L = 15 µm to the sizing's 20 µm to draw it. The overlap of the
switch windows fell from 60.9 to 58.2 mV, because the LSB switch's σ(V_SG) rose
from 7.46 to 8.02 mV. These are the figures of commit cff964d against 3ce2a36.

The kit holds a second library of the same name, `libs.tech/ngspice/sky130.lib.spice`,
and it differs for our devices. `benches/studies/model_libraries.py` runs the
same decks, seeds and sizes on both (6,000 units in six decks, seeds 201 to 206):

| Figure | combined | ngspice | ngspice / combined |
|---|---|---|---|
| unit σ(I)/I, 95 % interval | 0.437 % (0.429 to 0.445 %) | 0.466 % (0.458 to 0.474 %) | 1.067 |
| res_high_po segment 5.73 × 46.175 µm, tt, 27 °C | 2688.2 Ω | 2626.7 Ω | 0.977 |

R_T and R_B are segments of one geometry, so their ratio, and with it the full
scale, is the same on both libraries. The unit would need a larger M_CS on the
ngspice library, whose spread lies 7 % higher.

## Device mismatch

`nilstar mismatch design/dac10.yaml` runs 200 instances of each geometry in one
operating point, seeds 101 to 111 in the order of the table. Each device type is
biased at the V_dsat that the design file gives its role (0.30 V for pfet_01v8 and
nfet_01v8, 0.10 V for pfet_01v8_lvt) with V_DS 0.1 V above it. σ(V_T) is σ(ΔI/I)
referred to the gate through the geometry's mean g_m/I. The readout column is the
spread of the threshold that each instance reports, which is a second reading of
the kit's coefficient.

| Device | W/L µm | WL µm² | g_m/I 1/V | σ(ΔI/I) % | 95 % interval % | σ(V_T) mV | readout mV |
|---|---|---|---|---|---|---|---|
| pfet_01v8 | 1/2 | 2 | 5.69 | 2.295 | 2.090 to 2.545 | 4.034 | 3.972 |
| pfet_01v8 | 2/4 | 8 | 5.53 | 1.158 | 1.054 to 1.284 | 2.093 | 2.017 |
| pfet_01v8 | 3/6 | 18 | 5.52 | 0.783 | 0.713 to 0.868 | 1.418 | 1.356 |
| pfet_01v8 | 5/10 | 50 | 5.46 | 0.463 | 0.422 to 0.514 | 0.849 | 0.814 |
| pfet_01v8 | 7/14 | 98 | 5.40 | 0.333 | 0.304 to 0.370 | 0.617 | 0.591 |
| pfet_01v8_lvt | 1.6/0.5 | 0.8 | 14.23 | 15.859 | 14.442 to 17.587 | 11.145 | 12.538 |
| pfet_01v8_lvt | 4/1.25 | 5 | 13.82 | 5.805 | 5.287 to 6.438 | 4.201 | 4.707 |
| pfet_01v8_lvt | 10/10 | 100 | 13.63 | 1.406 | 1.281 to 1.560 | 1.032 | 1.172 |
| nfet_01v8 | 1/2 | 2 | 5.29 | 1.594 | 1.452 to 1.768 | 3.012 | 2.951 |
| nfet_01v8 | 3/6 | 18 | 5.37 | 0.457 | 0.416 to 0.506 | 0.851 | 0.824 |
| nfet_01v8 | 7/14 | 98 | 5.48 | 0.191 | 0.174 to 0.212 | 0.349 | 0.337 |

The fit pools σ(V_T)² · WL of all geometries by their degrees of freedom, so its
interval is that of one σ with 995 (pfet_01v8) or 597 degrees of freedom.

| Device | A_VT from currents mV·µm | from thresholds mV·µm | kit mV·µm | log slope |
|---|---|---|---|---|
| pfet_01v8 | 5.953 (5.702 to 6.226) | 5.736 (5.495 to 6.000) | 5.856 | 0.968 |
| pfet_01v8_lvt | 9.901 (9.369 to 10.496) | 11.164 (10.565 to 11.835) | 10.890 | 0.981 |
| nfet_01v8 | 3.789 (3.586 to 4.017) | 3.687 (3.489 to 3.909) | 3.356 | 1.110 |

Both fits of pfet_01v8 hold the kit's coefficient. The unit is sized with the
current-referred figure, 1.7 % above the kit's. With the start-up settings of
earlier runs the current fit lay 5 % above the kit's and outside its interval, so
that gap was a draw of the samples and not a property of the model.

- pfet_01v8_lvt at V_dsat = 0.10 V loses less current than its threshold says,
  and its current-referred coefficient is 9 % below the kit's (14 % at
  4/1.25 µm). The cascode's share is taken from its threshold, because a cascode
  threshold error moves the source's drain. The switches and the cascode are also
  run at their own geometry (see the headroom section).
- nfet_01v8 lies above the kit's coefficient in both fits, and most at 1/2 µm
  (+27 %). The kit multiplies this device's mismatch term by its narrow-width and
  short-length factors, 1.27 at W = 1 µm and L = 2 µm, so the device does not follow
  a single Pelgrom coefficient. The OTA's mirrors must be sized from the measured
  geometry, not from the kit's coefficient.

In BSIM4 the threshold also enters the mobility's vertical-field term, so a shift of
V_T moves the mobility too. That is a likely cause of the difference between the two
fits of pfet_01v8_lvt, and we have not isolated it.

## The unit

`nilstar size design/dac10.yaml` sizes M_CS with the current-referred coefficient
and then runs 1000 drawn units (M_CS under M_CAS, VBP and VBC at the hand V_SG,
V_SD,cs = 0.485 V and the output at the cell's V_B of 0.828 V, as the headroom
step leaves them) in four decks of 250, seeds 201 to 204. The
unit meets the target of 0.475 % (99.9 % INL yield at 0.5 LSB) only when the upper
bound of its measured interval does. Where it does not, the ratio of that bound to
the prediction scales the target for the next size, at most three times.

| M_CS W/L µm | WL µm² | predicted % | measured % | 95 % interval % | verdict |
|---|---|---|---|---|---|
| 4.935/10 | 49.4 | 0.467 | 0.489 | 0.468 to 0.511 | upper bound above target |
| 5.425/11 | 59.7 | 0.425 | 0.445 | 0.426 to 0.465 | meets |

The first size is the one the fitted coefficient predicts, and its Monte Carlo
lies about 5 % above the prediction, so the second size is chosen against the
target tightened by that ratio. The headroom step widened M_CAS to 6.595/0.5 µm,
wider than M_CS, so the drawn unit is 8.74 × 13.94 µm (121.8 µm², from
`signoff run signoff/dac10.toml`), against the plan's 70 µm². With 1000 units the
upper bound lies 4.5 % above the estimate, and it sets the last 10 % of the
source's area. These figures are `nilstar size design/dac10.yaml` at commit
aae50ec.

## Headroom and the switch window

`nilstar headroom design/dac10.yaml` checks the unit stack and the switch pair at
81 crossings of process (ss, tt, ff), temperature (-40, 27, 125 °C), AVDD (1.62,
1.8, 1.98 V) and resistor corner (low, typical, high). The unit current follows
R_B at each crossing, taken from an operating point of the res_high_po segment
that `nilstar resistors` chose (5.73 × 46.175 µm, below), so it runs from 1.66 µA
(125 °C, res high) to 2.41 µA (-40 °C, res low). Every device figure comes from a gate sweep of that device in
the kit's models at its own V_SD and source-to-body voltage.

Each cell's common node V_B must keep the on switch saturated by 50 mV at the
highest output (1.03 V_FS = 0.515 V) and leave M_CAS 100 mV above its V_dsat. A
replica loop holds V_B of a replica column at V_B,target through VSWL, so every
other cell sits at the target plus its own offset. The MSB cells stray by 3σ of
their switch against the replica's, the LSB cells also by the narrow LSB switch's
offset, and every cell by the VSWL ripple of a full-scale step and the error of
the target itself. The targets that every cell at every crossing allows must
overlap by 50 mV. The table's margin is the width of a crossing's own band of
allowed targets, and the smallest is printed last.

The plan started M_CAS at V_dsat = 0.17 V and the MSB switch at 0.15 V.
`nilstar headroom design/dac10_plan_start.yaml` (that design file, at commit
a28509d) finds their windows 214.4 mV short of overlapping at all and widens them
in 14 steps: the LSB switch to 1/8, the cascode and the switch by 10 mV of V_dsat
in turn down to 0.10 V each, and the LSB switch to 1/4 on the way. It ends with
50.9 mV of overlap. `design/dac10.yaml` starts at that cascode and switch, with
the LSB switch at 1/16 again, and its run widens only the LSB switch, to 1/8 of
the MSB switch, which takes the overlap from 38.6 to 56.8 mV (at commit 7db36d8,
with the LSB cell's gate loads on its common node). The LSB switch at
1/8 sits closer to the MSB switch's V_SG than one at 1/4 (-52.7 against -90.7 mV
at the tightest crossing), and that gives the extra overlap.

| Part | Device | W/L µm | Set by |
|---|---|---|---|
| M_CS | pfet_01v8 | 5.425/11 | σ(I)/I of the unit, from its Monte Carlo |
| M_CAS | pfet_01v8_lvt | 6.595/0.5 | V_dsat 0.10 V at I_u and tt |
| MSB switch | pfet_01v8_lvt | 39.82/0.35 | V_dsat 0.10 V at 16 I_u and tt |
| LSB switch | pfet_01v8_lvt | 4.98/0.35 | 1/8 of the MSB switch |
| LSB gate load, on GP and GN, source and drain on NB | pfet_01v8_lvt | 34.84/0.35 | the MSB switch's gate area less the LSB switch's |
| VBC replica sink | nfet_01v8 | 9.58/1 | V_dsat 0.15 V at 16 I_u |

| Figure | Value |
|---|---|
| V_B,target | 154/93 VREF = 0.828 V (11 unit copies of the reference current into 14 R_B segments) |
| overlap of all windows | 0.793 to 0.850 V, 56.8 mV, both ends at ff, 125 °C, 1.62 V, res low |
| smallest margin | 56.8 mV at ff, 125 °C, 1.62 V, res low |
| V_SD,cs | 0.485 V (M_CS's margin with 3σ of the cascode needs 0.483 V, the output resistance 0.42 V) |
| VSWL | 0.100 to 0.582 V, on its 0.1 V floor at ss, -40 °C |
| VBP | 0.134 to 0.748 V |
| VBC | 0.356 to 1.255 V |
| σ(V_SG), 200 samples, upper bound | MSB switch 2.70 mV, LSB switch 8.02 mV, M_CAS 5.90 mV |
| gate charge, DVDD to VSWL | 52.4 fC per MSB switch, 51.4 fC per LSB switch with its loads |
| full-scale step into VSWL, budget | 8.95 pC (2.2 times the gate charge, for the drivers' own charge and wiring), 22.4 mV on 400 pF, at ss, -40 °C, 1.62 V, res high |
| full-scale step into VSWL, driver check | 6.59 pC at ss, -40 °C, 1.62 V, res low, DVDD 1.98 V |
| lowest crossing limit of the gates | 81.3 mV above VSWL at ff, 125 °C, 1.62 V, res low |
| error of V_B,target, 3σ | 10.5 mV |
| replica drain | 6 R_B segments, 0.516 V at every corner |
| replica switch | 167 mV above its V_dsat at the least, with its source at V_B,target |
| VBC replica sink | 223 mV above its V_dsat at the least |

Both tables are from `nilstar headroom design/dac10.yaml` and `nilstar size
design/dac10.yaml` at commit 7db36d8.

The margins at a few crossings, in mV, as the headroom step computes them from its
device figures (`build/headroom.json` of `make`):

| Crossing | M_CS | M_CAS | MSB switch | LSB switch |
|---|---|---|---|---|
| ss, -40 °C, 1.62 V, res low (ss_cold) | 198 | 207 | 263 | 244 |
| tt, 27 °C, 1.8 V (tt) | 187 | 405 | 213 | 190 |
| ff, 125 °C, 1.98 V, res high (ff_hot) | 171 | 565 | 186 | 160 |
| ss, 125 °C, 1.62 V, res low | 120 | 193 | 178 | 155 |
| ff, 125 °C, 1.62 V, res low | 124 | 184 | 168 | 143 |

Operating points of the MSB and LSB cells (`nilstar/cells.py`, run by
`tests/test_cells.py`) at ss_cold, tt, ff_hot and the tightest crossing match these
margins and V_B within 2 mV for the MSB cell and 10 mV for the LSB cell, and every
switch is saturated there. At ss, -40 °C VSWL
rests on its floor, so V_B sits at 0.859 V there, above the target.

The whole table, as `nilstar headroom design/dac10.yaml` prints it at commit 7db36d8. The
last two columns are the crossing limits of the MSB and the LSB cell's gates, in mV above VSWL:

```
crossing                  spec     I_u uA cs sat cas sat   MSB   LSB off mV       window      targets margin   VSWL    VBP    VBC  X MSB X LSB
ss -40C 1.62V res low     ss_cold   2.412  0.287   0.069 0.081 0.066  -33.4  0.646 0.948  0.723 0.904    181  0.100* 0.134  0.356     86   102
ss -40C 1.62V res typical           2.057  0.266   0.065 0.076 0.063  -32.3  0.641 0.952  0.718 0.908    189  0.100* 0.161  0.365     97   112
ss -40C 1.62V res high              1.808  0.250   0.063 0.072 0.060  -31.6  0.637 0.955  0.715 0.910    196  0.100* 0.181  0.371    105   120
ss -40C 1.80V res low               2.412  0.287   0.065 0.080 0.066  -32.9  0.645 1.133  0.722 1.088    366  0.100* 0.314  0.546    251   266
ss -40C 1.80V res typical           2.057  0.266   0.061 0.075 0.062  -31.9  0.640 1.136  0.717 1.092    374  0.100* 0.341  0.555    261   276
ss -40C 1.80V res high              1.808  0.250   0.059 0.071 0.059  -31.2  0.636 1.139  0.714 1.094    380  0.100* 0.361  0.562    270   284
ss -40C 1.98V res low               2.412  0.287   0.061 0.079 0.065  -32.5  0.644 1.316  0.721 1.272    551  0.100* 0.494  0.734    416   431
ss -40C 1.98V res typical           2.057  0.266   0.058 0.074 0.061  -31.5  0.639 1.319  0.716 1.275    559  0.100* 0.521  0.743    426   441
ss -40C 1.98V res high              1.808  0.250   0.056 0.070 0.059  -30.8  0.635 1.322  0.713 1.277    564  0.100* 0.541  0.750    434   448
ss 27C 1.62V res low                2.345  0.324   0.088 0.104 0.085  -40.4  0.669 0.929  0.748 0.885    136  0.180  0.196  0.485    106   127
ss 27C 1.62V res typical            2.000  0.300   0.083 0.097 0.080  -39.1  0.662 0.934  0.743 0.890    147  0.192  0.226  0.495    109   130
ss 27C 1.62V res high               1.757  0.282   0.080 0.093 0.077  -38.1  0.658 0.937  0.738 0.893    155  0.201  0.249  0.503    112   132
ss 27C 1.80V res low                2.345  0.324   0.083 0.103 0.084  -39.9  0.668 1.114  0.747 1.070    322  0.155  0.376  0.675    290   311
ss 27C 1.80V res typical            2.000  0.300   0.079 0.096 0.080  -38.6  0.661 1.118  0.742 1.074    332  0.167  0.406  0.685    293   313
ss 27C 1.80V res high               1.757  0.282   0.076 0.092 0.076  -37.7  0.657 1.122  0.737 1.077    340  0.176  0.429  0.693    295   315
ss 27C 1.98V res low                2.345  0.324   0.080 0.101 0.083  -39.4  0.666 1.298  0.746 1.253    507  0.132  0.556  0.864    473   494
ss 27C 1.98V res typical            2.000  0.300   0.075 0.095 0.079  -38.2  0.660 1.302  0.740 1.257    517  0.144  0.586  0.874    476   496
ss 27C 1.98V res high               1.757  0.282   0.072 0.091 0.076  -37.3  0.656 1.305  0.736 1.261    524  0.153  0.609  0.882    478   498
ss 125C 1.62V res low               2.212  0.365   0.114 0.135 0.110  -47.7  0.700 0.903  0.781 0.859     78  0.347  0.303  0.665     88   115
ss 125C 1.62V res typical           1.887  0.338   0.108 0.127 0.105  -45.9  0.692 0.909  0.774 0.865     91  0.361  0.338  0.677     92   118
ss 125C 1.62V res high              1.658  0.318   0.104 0.121 0.101  -44.7  0.686 0.914  0.769 0.869    101  0.372  0.363  0.686     95   120
ss 125C 1.80V res low               2.212  0.365   0.109 0.134 0.110  -47.1  0.699 1.088  0.780 1.044    264  0.321  0.483  0.855    272   299
ss 125C 1.80V res typical           1.887  0.338   0.103 0.126 0.104  -45.5  0.691 1.094  0.773 1.050    277  0.334  0.518  0.867    276   302
ss 125C 1.80V res high              1.658  0.318   0.099 0.120 0.100  -44.2  0.685 1.098  0.768 1.054    286  0.345  0.543  0.876    279   304
ss 125C 1.98V res low               2.212  0.365   0.105 0.132 0.109  -46.7  0.697 1.272  0.779 1.228    449  0.295  0.663  1.044    456   482
ss 125C 1.98V res typical           1.887  0.338   0.100 0.125 0.103  -45.0  0.690 1.278  0.772 1.233    462  0.308  0.698  1.055    459   485
ss 125C 1.98V res high              1.658  0.318   0.096 0.119 0.099  -43.8  0.684 1.282  0.766 1.237    471  0.319  0.723  1.065    462   487
tt -40C 1.62V res low               2.412  0.285   0.072 0.085 0.069  -36.0  0.650 0.945  0.728 0.901    173  0.168  0.146  0.451    114   133
tt -40C 1.62V res typical           2.057  0.264   0.068 0.079 0.065  -34.9  0.644 0.949  0.723 0.905    182  0.178  0.172  0.459    117   135
tt -40C 1.62V res high              1.808  0.248   0.065 0.075 0.062  -34.1  0.640 0.952  0.720 0.908    188  0.186  0.193  0.466    120   137
tt -40C 1.80V res low               2.412  0.285   0.067 0.084 0.068  -35.5  0.649 1.130  0.727 1.085    359  0.145  0.326  0.641    298   316
tt -40C 1.80V res typical           2.057  0.264   0.064 0.078 0.064  -34.4  0.643 1.134  0.722 1.089    367  0.155  0.352  0.650    301   318
tt -40C 1.80V res high              1.808  0.248   0.061 0.074 0.062  -33.7  0.639 1.136  0.718 1.092    374  0.163  0.373  0.657    303   320
tt -40C 1.98V res low               2.412  0.285   0.064 0.082 0.067  -35.0  0.647 1.313  0.725 1.269    544  0.124  0.506  0.829    482   499
tt -40C 1.98V res typical           2.057  0.264   0.060 0.077 0.064  -33.9  0.642 1.317  0.721 1.273    552  0.134  0.532  0.838    484   501
tt -40C 1.98V res high              1.808  0.248   0.058 0.073 0.061  -33.2  0.638 1.320  0.717 1.275    558  0.142  0.553  0.845    486   502
tt 27C 1.62V res low                2.345  0.322   0.092 0.108 0.088  -43.0  0.673 0.926  0.754 0.881    127  0.285  0.208  0.579    103   127
tt 27C 1.62V res typical            2.000  0.298   0.087 0.101 0.083  -41.6  0.666 0.931  0.748 0.886    138  0.297  0.238  0.589    107   130
tt 27C 1.62V res high               1.757  0.281   0.083 0.096 0.079  -40.5  0.661 0.934  0.743 0.890    147  0.306  0.261  0.598    109   132
tt 27C 1.80V res low                2.345  0.322   0.087 0.107 0.087  -42.5  0.672 1.111  0.753 1.066    314  0.261  0.388  0.769    287   311
tt 27C 1.80V res typical  tt        2.000  0.298   0.082 0.100 0.082  -41.1  0.665 1.115  0.747 1.071    324  0.273  0.418  0.780    291   313
tt 27C 1.80V res high               1.757  0.281   0.078 0.095 0.079  -40.1  0.660 1.119  0.742 1.075    332  0.282  0.441  0.788    293   315
tt 27C 1.98V res low                2.345  0.322   0.083 0.105 0.086  -42.0  0.670 1.295  0.751 1.250    499  0.238  0.568  0.958    471   494
tt 27C 1.98V res typical            2.000  0.298   0.078 0.099 0.081  -40.6  0.664 1.299  0.745 1.255    509  0.250  0.598  0.969    474   496
tt 27C 1.98V res high               1.757  0.281   0.075 0.094 0.078  -39.6  0.659 1.302  0.741 1.258    517  0.259  0.621  0.977    476   498
tt 125C 1.62V res low               2.212  0.363   0.118 0.140 0.114  -50.2  0.705 0.899  0.787 0.855     68  0.452  0.316  0.759     85   114
tt 125C 1.62V res typical           1.887  0.336   0.112 0.131 0.108  -48.4  0.696 0.905  0.779 0.861     82  0.466  0.350  0.771     89   117
tt 125C 1.62V res high              1.658  0.316   0.107 0.125 0.103  -47.0  0.690 0.910  0.774 0.866     92  0.477  0.376  0.781     92   120
tt 125C 1.80V res low               2.212  0.363   0.113 0.138 0.113  -49.7  0.703 1.085  0.786 1.040    255  0.425  0.496  0.950    269   298
tt 125C 1.80V res typical           1.887  0.336   0.107 0.130 0.107  -47.9  0.695 1.090  0.778 1.046    268  0.439  0.530  0.962    273   301
tt 125C 1.80V res high              1.658  0.316   0.102 0.124 0.103  -46.6  0.689 1.095  0.772 1.050    278  0.450  0.556  0.971    276   303
tt 125C 1.98V res low               2.212  0.363   0.108 0.137 0.112  -49.1  0.702 1.269  0.784 1.225    440  0.400  0.676  1.139    453   482
tt 125C 1.98V res typical           1.887  0.336   0.103 0.128 0.106  -47.4  0.693 1.274  0.777 1.230    453  0.414  0.710  1.151    457   484
tt 125C 1.98V res high              1.658  0.316   0.099 0.122 0.102  -46.1  0.687 1.279  0.771 1.234    463  0.425  0.736  1.160    460   486
ff -40C 1.62V res low               2.412  0.284   0.076 0.090 0.072  -38.8  0.655 0.941  0.734 0.897    163  0.273  0.157  0.545    112   132
ff -40C 1.62V res typical           2.057  0.263   0.071 0.084 0.068  -37.6  0.649 0.946  0.729 0.901    172  0.283  0.184  0.553    115   135
ff -40C 1.62V res high              1.808  0.247   0.068 0.079 0.065  -36.6  0.644 0.949  0.725 0.905    180  0.291  0.204  0.560    117   136
ff -40C 1.80V res low               2.412  0.284   0.071 0.088 0.071  -38.2  0.653 1.126  0.733 1.082    349  0.251  0.337  0.735    296   316
ff -40C 1.80V res typical           2.057  0.263   0.067 0.082 0.067  -37.0  0.647 1.130  0.728 1.086    359  0.261  0.364  0.744    299   318
ff -40C 1.80V res high              1.808  0.247   0.064 0.078 0.064  -36.2  0.643 1.134  0.724 1.089    365  0.269  0.384  0.751    301   320
ff -40C 1.98V res low               2.412  0.284   0.067 0.087 0.070  -37.7  0.652 1.310  0.731 1.266    535  0.231  0.517  0.923    479   499
ff -40C 1.98V res typical           2.057  0.263   0.063 0.081 0.066  -36.5  0.646 1.314  0.726 1.270    544  0.241  0.544  0.932    482   501
ff -40C 1.98V res high              1.808  0.247   0.060 0.077 0.064  -35.7  0.642 1.317  0.723 1.273    550  0.249  0.564  0.940    484   503
ff 27C 1.62V res low                2.345  0.320   0.096 0.113 0.091  -45.7  0.678 0.921  0.760 0.877    117  0.390  0.220  0.673    100   126
ff 27C 1.62V res typical            2.000  0.297   0.090 0.106 0.086  -44.2  0.671 0.927  0.754 0.883    129  0.402  0.250  0.683    104   129
ff 27C 1.62V res high               1.757  0.279   0.086 0.100 0.083  -43.0  0.665 0.931  0.749 0.887    138  0.412  0.273  0.692    107   131
ff 27C 1.80V res low                2.345  0.320   0.090 0.112 0.090  -45.1  0.677 1.107  0.759 1.062    304  0.366  0.400  0.863    285   310
ff 27C 1.80V res typical            2.000  0.297   0.085 0.105 0.085  -43.6  0.670 1.112  0.752 1.068    315  0.378  0.430  0.874    288   313
ff 27C 1.80V res high               1.757  0.279   0.082 0.099 0.082  -42.6  0.664 1.116  0.748 1.071    324  0.388  0.453  0.882    291   315
ff 27C 1.98V res low                2.345  0.320   0.086 0.110 0.089  -44.5  0.675 1.291  0.757 1.247    490  0.344  0.580  1.052    468   494
ff 27C 1.98V res typical            2.000  0.297   0.081 0.103 0.085  -43.1  0.668 1.296  0.751 1.252    501  0.356  0.610  1.063    472   496
ff 27C 1.98V res high               1.757  0.279   0.078 0.098 0.081  -42.0  0.663 1.299  0.746 1.255    509  0.365  0.633  1.072    474   498
ff 125C 1.62V res low               2.212  0.361   0.123 0.145 0.117  -52.7  0.710 0.895  0.793 0.850     57  0.557  0.329  0.854     81   113
ff 125C 1.62V res typical           1.887  0.334   0.116 0.136 0.111  -50.8  0.701 0.901  0.785 0.857     72  0.571  0.362  0.866     86   116
ff 125C 1.62V res high              1.658  0.314   0.111 0.129 0.106  -49.4  0.694 0.906  0.779 0.862     83  0.582  0.388  0.876     89   119
ff 125C 1.80V res low               2.212  0.361   0.117 0.143 0.116  -52.1  0.708 1.080  0.792 1.036    244  0.531  0.509  1.044    266   298
ff 125C 1.80V res typical           1.887  0.334   0.111 0.134 0.110  -50.2  0.699 1.087  0.784 1.042    259  0.545  0.542  1.057    271   301
ff 125C 1.80V res high              1.658  0.314   0.106 0.128 0.106  -48.8  0.693 1.091  0.778 1.047    269  0.556  0.568  1.066    274   303
ff 125C 1.98V res low               2.212  0.361   0.112 0.142 0.115  -51.5  0.707 1.265  0.790 1.221    430  0.506  0.689  1.233    450   481
ff 125C 1.98V res typical           1.887  0.334   0.106 0.133 0.109  -49.7  0.698 1.271  0.782 1.227    444  0.520  0.722  1.246    455   484
ff 125C 1.98V res high    ff_hot    1.658  0.314   0.102 0.127 0.105  -48.3  0.692 1.275  0.777 1.231    455  0.531  0.748  1.255    458   486
```

### Design files at the limits

`nilstar headroom` was run on the resize example and on the design files in
`tests/cases/headroom/`. `tests/test_headroom.py` holds the resize example's
overlap and smallest margin, the form of the one-volt refusal (both its parts) and
the overlap pair's overlaps. The other figures below are the command's alone.

- `design/dac10_1ua.yaml`, the plan's resize example (0.5 V per output into 490 Ω
  at 1 µA), passes after one widening step, the LSB switch from 1/16 to 1/8 of the
  MSB switch (overlap 44.9 mV before it at commit dd4993c). It ends with M_CS 3.815/15.5 µm, M_CAS
  4.505/0.5 µm, MSB switch 26.43/0.35 µm, LSB switch 3.305/0.35 µm,
  V_SD,cs = 0.495 V and V_B,target = 560/341 VREF = 0.8211 V from 28 unit copies
  into 20 R_B segments (k q = 341 with the resistor step's (31, 3, 11)). The
  windows overlap by 57.8 mV (at commit dd4993c, 59.0 mV before its gate loads
  moved to the common node), the smallest margin is the same at ff, 125 °C,
  1.62 V, res low, and the unit has 1103 MΩ at tt against 256.3 MΩ needed. At 1 µA the
  generator may take 32 unit copies (32 µA, as 16 copies at 2 µA), and its R_B
  segments may take 6400 µm² in the resistor step's area allowances (16 of dac10's
  segments, 27 of the resize example's). With 16 copies and 16 segments the
  generator could not reach the window.
- `one_volt.yaml`, the same block read as 1 V per output, is refused by the
  nominal check, which sweeps the tt process alone before the other processes and
  the Monte Carlo. No V_SD,cs up to 0.7 V gives 1.1 × 512.5 MΩ at the tt corner,
  which its doubled R_T needs (215.6 MΩ at best), and among the tt crossings its
  window closes at tt, 125 °C, 1.62 V, res low by 476 mV at V_SD,cs = 0.4 V before
  mismatch and ripple. The full check of the headroom step, run at commit ffe2d5c
  before the nominal check existed, closed it at ff, 125 °C, 1.62 V, res low by
  634 mV and refused it for the same output resistance.
- `overlap_inside.yaml` and `overlap_past.yaml` hold dac10's sizes at V_FS =
  0.5055 V (overlap 50.57 mV, passes) and 0.507 V (48.66 mV, refused), from
  `headroom.evaluate` at commit c6568d2, after the LSB cell's gate loads moved to
  its common node. On the way, 0.505 V gave 51.03 mV, and 0.506 V gave 49.52 mV
  with values that take turns, which the headroom step refuses as unsettled.

These figures come from `nilstar headroom` on the same files at commit 4bad497,
with the build's folder `build/sweeps`, and the overlap pair from
`headroom.evaluate` at dac10's plan sizes, as the test runs it.

## Switch latch and driver

Every thermometer cell takes its bit in `dac10_latch`, a static master-slave
flip-flop on DVDD that takes D on the rising edge of CK, with a driver of two
cross-coupled NOR gates (GP = NOR(A, GN), GN = NOR(B, GP)). The driver's
pull-downs return to VSWL and its pull-ups go to DVDD, so an output rises only
once the other has fallen. Both switches conduct through a transition and the
gates cross close to VSWL, which is what the window's top asks for. The latch's
own current never reaches VSWL. One clock buffer, `dac10_clkbuf`, drives all 78
latches, and each latch delays its data by two long-channel inverters so that the
data arrives after the buffered clock and the hold time at the pins stays below
zero. `dac10_swlatch_msb` and `dac10_swlatch_lsb` hold the latch with the cell's
switch pair. The LSB cell's two gate loads sit on its common node NB, each as wide
as the MSB switch less the LSB switch, so its driver sees the MSB switch's gate at
every voltage of the swing (review of the latch step, row 1).

Three details of the latch serve the clock-to-gate delay. The slave's pass nfet
takes CK itself rather than the second clock phase, the pre-driver A takes the
slave's node directly, a stage ahead of B, and the pre-driver works at a fan-out
of 2 into the driver.

| Part | W/L µm | Set by |
|---|---|---|
| latch, clock phases and pass gates | 0.84/0.15 nfet, 1.68/0.15 pfet | twice the minimum, because the extracted wiring of minimum devices doubled the delay |
| data delay, 2 inverters | 0.42/0.5 nfet and pfet | hold below zero at the pins, setup under 2 ns, on the extracted cells |
| pre-driver | 1.345/0.15 nfet, 2.69/0.15 pfet | a fan-out of 2 into the driver |
| driver pull-down to VSWL | 4.04/0.15 nfet | 0.29 µm per µm² of MSB switch gate |
| driver hold pull-down | 0.42/0.15 nfet | holds an output low between edges |
| driver pull-up, two in series | 4.04/0.15 pfet | the pull-down's width (the design file's `switch.driver_pullup_ratio`, 1 by default) |
| clock buffer, 4 inverters | 0.84/1.68, 2.84/5.68, 9.595/19.19, 32.425/64.85 (nfet/pfet, L 0.15) | a fan-out of about 3.4 from the CLK pin into 78 clock inputs (each 3.36 µm of gate) and 100 fF of wire |

`nilstar headroom` prints at every crossing the highest point, in volts above
VSWL, at which each cell's gates may cross. With both gates at V_X each switch
carries half the cell's current, so V_B rises to V_X + V_SG(I/2), and V_X - VSWL
may be at most the room between V_B and the window's top plus V_SG(I) -
V_SG(I/2). V_B is taken as the worst cell's, the replica's plus the cell's stray
(3σ of both switches, the ripple and the target's error, 44.3 mV for the MSB cell
at the tightest crossing), because any cell may sit there. V_SG is taken at V_B,target's body bias, where the threshold sits a
little higher than at the top, so the limit errs low. At the tightest crossing
an MSB switch on half its current, with its gate at VSWL plus the limit, puts V_B
at 0.846 V against the top less the stray, 0.850 V, 4.8 mV under it
(`tests/test_driver.py::test_crossing_limit_against_a_second_simulation`, which
holds it within 30 % of V_SG(I) - V_SG(I/2) under that point).

| Crossing | MSB cell | LSB cell |
|---|---|---|
| ss, -40 °C, 1.62 V, res low (ss_cold) | 86 mV | 102 mV |
| tt, 27 °C, 1.8 V (tt) | 291 mV | 313 mV |
| ff, 125 °C, 1.98 V, res high (ff_hot) | 458 mV | 486 mV |
| ff, 125 °C, 1.62 V, res low, the lowest | 81.3 mV | 113 mV |

These limits are from `nilstar headroom design/dac10.yaml` at commit 7db36d8. Before
the stray was taken into account (commit ebcc3c0) they were 44 to 58 mV higher,
125.7 mV at the lowest.

`nilstar size` and `nilstar build` then run the driver check. One deck per process
and temperature holds an MSB and an LSB switch-latch cell for each crossing there
and each end of DVDD, on an ideal cell current, with VSWL and AVDD of that
crossing and the outputs at the highest output voltage. The cells' devices carry
the drain and source areas and perimeters that the layout generator draws, which
`tests/test_layout_latch.py` holds against an extraction of each drawn cell. Three clock edges take a
0, a 1 and a 0, and the check reads where the gates cross on each transition,
the levels both gates hold in either state and the charge each cell puts into
VSWL. A driver whose
gates cross above the limit anywhere, or that misses a level, is refused with the
crossing named, and so is a full-scale step that puts more charge into VSWL than
the headroom step's ripple allows. `tests/cases/driver/strong_pullup.yaml`, dac10
with a pull-up eight times its pull-down, is refused at ff, 125 °C, 1.62 V, res
low, DVDD 1.98 V, where its MSB cell's gates cross far above the limit of
125.7 mV (333.7 mV with the first latch).

| Figure, over 81 crossings and DVDD 1.62 and 1.98 V | dac10 | dac10_1ua |
|---|---|---|
| MSB cell's crossing above VSWL | 9.1 to 57.3 mV | 11.2 to 61.3 mV |
| LSB cell's crossing above VSWL | 9.5 to 58.8 mV | 11.3 to 62.8 mV |
| least margin to the limit | 24.2 mV, MSB cell at ff, 125 °C, 1.62 V, res low, DVDD 1.98 V | 30.0 mV, the same |
| charge into VSWL per cell and edge | 46.2 to 84.5 fC | 31.5 to 59.5 fC |
| largest full-scale step into VSWL | 6.59 pC against a budget of 8.95 pC | 4.63 pC against 5.94 pC |

The crossing moves by less than 2 mV when the check's time step goes from 10 to
5 ps (ff, 125 °C, first latch). The driver's own output node and its crossover
current put more charge into VSWL than the switch's gate alone, 1.62 times as
much at dac10's largest step and 1.72 times at dac10_1ua's in these schematic
cells. The extracted cells draw more again, because their wiring on GP and GN
adds about 24 fC per edge: the latch bench below measures 2.08 (MSB) and 2.18
(LSB) times the gate charge at ss_cold with DVDD 1.98 V. The headroom step
therefore budgets 2.2 times the gate charge, and the VSWL decoupling is 400 pF in
both design files, which keeps dac10's ripple at 22.4 mV (second reading of the
latch step, row 1). These figures are from `nilstar size` on both design files at
commit 7db36d8.

### The latch bench

The latch bench (`benches/latch/`) runs the clock buffer into its wire, three
switch-latch cells over their units on VBP and VBC, and data at the pins. The wire
is an estimate until the core layout exists (100 Ω and 100 fF, about 800 µm of
1 µm wide metal 2, in four pi sections). An MSB cell sits at the buffer's end and
an MSB and an LSB cell at the far end, and the other 75 cells' clock inputs are
spread along the wire, each its clock-phase inverters and pass nfet plus 7.13 fF,
the charge that the extracted cell's CK wiring draws beyond those gates
(`tests/test_latch_bench.py::test_clock_wiring_is_what_the_extracted_cells_draw`).
Each cell's VSWL pin has its own 0 V source, so the bench integrates each cell's
charge into VSWL after its edges. Each output returns through R_T to the voltage
that the rest of the array's full-scale current puts on it, so the output that
takes a cell's current sits at the specification's full-scale voltage, where the
switches see their lowest V_SD. Setup and hold are searched for each data edge
from both prior states of each cell. Every figure takes the worse of its cells,
edges and prior states, and the delay difference is the largest over every pair
of the three cells. The rows hold the extracted cells at the specification's
three corners with DVDD at both ends of its range. `signoff run
signoff/dac10.toml` at commit 7db36d8 gave:

| Corner, DVDD | setup | hold | delay MSB, LSB | difference | crossing margin MSB, LSB | V_B rise margin MSB, LSB | VSWL charge MSB, LSB | full-scale step | CK near, far |
|---|---|---|---|---|---|---|---|---|---|
| limit | at most 2 ns | at most 0 ns | at most 1.5 ns | at most 20 ps | at least 0 | at least 0 | | at most 8.95 pC | |
| tt, 1.62 V | 1.094 ns | -0.508 ns | **1.509, 1.521 ns** | **71.8 ps** | 252.7, 282.0 mV | 236.9, 262.6 mV | 73.7, 74.3 fC | 5.76 pC | 0.421, 0.472 ns |
| tt, 1.98 V | 0.602 ns | -0.273 ns | 1.071, 1.080 ns | **68.8 ps** | 214.8, 236.3 mV | 236.3, 263.2 mV | 96.3, 98.1 fC | 7.54 pC | 0.315, 0.370 ns |
| ss_cold, 1.62 V | 1.563 ns | -0.648 ns | **1.760, 1.775 ns** | **70.3 ps** | 59.4, 81.9 mV | 38.5, 54.8 mV | 82.9, 84.7 fC | 6.49 pC | 0.502, 0.550 ns |
| ss_cold, 1.98 V | 0.695 ns | -0.273 ns | 1.170, 1.180 ns | **67.0 ps** | 18.2, 34.8 mV | 37.9, 56.3 mV | 108.8, 111.9 fC | 8.54 pC | 0.348, 0.401 ns |
| ff_hot, 1.62 V | 0.836 ns | -0.367 ns | 1.399, 1.409 ns | **70.5 ps** | 390.3, 423.1 mV | 397.9, 432.0 mV | 61.1, 61.9 fC | 4.78 pC | 0.368, 0.421 ns |
| ff_hot, 1.98 V | 0.531 ns | -0.227 ns | 1.024, 1.031 ns | **68.3 ps** | 367.0, 399.0 mV | 396.9, 432.0 mV | 82.7, 83.4 fC | 6.46 pC | 0.295, 0.351 ns |

Setup and hold are those of the worse data pin (TM of either MSB cell, or TL), and
the search resolves them to 23 ps. The delay is to the later of the two gates. The
margins are nilstar's crossing limit and the room up to the window's top, both
taken from the worst cell's V_B, less the measured crossing and V_B rise. The
VSWL charge is per cell and edge, and the full-scale step is 63 times the MSB
cells' and 15 times the LSB cell's, held to the headroom step's budget by the
project row `latch_vswl_charge` (least margin 0.42 pC, at ss_cold with DVDD
1.98 V). CK near and far are the buffer's delay from CLK to each end of the wire.

Against the bench of commit 8d3b77d, which had one cell of each kind at the far
end, the other cells' inputs without wiring and the outputs near 8 mV, the far
end's clock comes 61 to 100 ps later, and the delays are 85 to 164 ps longer.
Hold is 141 to 235 ps later (-0.648 ns at ss_cold with DVDD 1.62 V, from -0.883
ns), from the later clock and from the prior state that the old search did not
try. The least crossing margin fell from 62 to 18.2 mV (MSB cell, ss_cold, DVDD
1.98 V), because the limit there now takes the stray (86 mV, from 130 mV) while
the crossing stayed near 68 mV.

The delay difference misses at every corner. The wire's own skew is 48 to 55 ps
of it, and the rest is the MSB and LSB cells' own difference of 8 to 15 ps. The
levers are the clock buffer in the middle of the rows, which halves the wire
either side, and a wider clock wire, and the array step's clock wiring decides.
The row stands in the open list with its figure.

The clock-to-gate delay misses its 1.5 ns in both cells at ss_cold and at tt
with DVDD 1.62 V, and stands in the open list with its figure. On the schematic the same
latch takes 0.77 ns at tt with DVDD 1.62 V. The extracted wiring of the latch's
logic, several fF on every internal net against a few fF of gate, accounts for
most of the difference, more than its resistance does. These were the attempts,
each a `signoff sim` of the extracted cells at ss_cold with DVDD 1.62 V:

| Attempt | Delay MSB, LSB | Outcome |
|---|---|---|
| first latch: minimum devices, four delay stages, first layout | 2.305, 2.322 ns | setup 2.08 ns missed too |
| the same after the layout's gates and straps were reworked | 2.247, 2.265 ns | setup 2.20 ns |
| latch at twice the minimum width, two delay stages | 1.729, 1.743 ns | setup 1.82 ns |
| and A from the slave's node | 1.654, 1.670 ns | |
| and the slave's pass nfet on CK | 1.561, 1.577 ns | see the note below |
| and the pull-up at 1.3 times the pull-down | 1.509, 1.517 ns | the drivers' charge came to 6.80 of the then 6.92 pC budget and the crossing margin to 32 mV at ss_cold, DVDD 1.98 V; at 2 times the driver check refused 7.82 pC; not kept |
| and the pre-driver at a fan-out of 2 (pull-up back at 1) | 1.517, 1.533 ns | see the note below |
| the same with the bench's clock load brought to the new latch | 1.596, 1.611 ns | the design above, in the bench of commit 8d3b77d |
| the same design in the bench of commit 7db36d8 (the other cells' extracted CK wiring, the outputs at full scale) | 1.760, 1.775 ns | the present figure |

In the last three attempts before the final row, the bench still modelled the
other 76 latches' clock inputs at the first latch's widths, so CK carried less
load than it does and those delays read low. The next lever is a latch drawn with
shorter local wiring (li and met1 inside each gate, fewer met2 tracks and met3
risers), which needs a layout step of its own.

## Output resistance

`nilstar impedance design/dac10.yaml` derives the unit impedance that the array
needs and measures the unit's own. With n of N units on, the end-point INL of one
output peaks at mid-scale at N² R_T / (4 Z_u) LSB with N = 2^10. R_T is
V_FS / (1023 I_u) = 244.4 Ω, so 0.5 LSB needs 128.1 MΩ and 0.1 LSB needs 640.6 MΩ.

Each unit takes VBP and VBC from the headroom step at that corner, with I_u
following R_B and its drain at its cell's V_B (0.828 V, and 0.859 V at ss_cold,
where VSWL rests on its floor), because the switch keeps the unit's drain there
whatever the output. V_SD,cs is 0.485 V. Besides the specification's three corners,
the table holds the headroom step's tightest crossing (ff, 125 °C, 1.62 V, res low),
where M_CS is hottest and carries the most current. The resistance comes from a
±25 mV DC step of the drain. The hand figure is r_o,cs + r_o,cas +
(g_m + g_mb),cas r_o,cas r_o,cs from the operating point of the same run, with
r_o,cs of M_CS at its own V_SD,cs under M_CAS (the last column). The extracted unit
is Magic's RC extraction of `dac10_unit` through `signoff extract`. The shorted copy
joins drain and source of M_CAS in the bench's own copy of the netlist, so its M_CS
has its drain at V_B and an r_o,cs about four times higher. All figures are in MΩ,
from `nilstar impedance design/dac10.yaml` at commit 7624a22.

| Corner | drain V | I_u µA | step, schematic | step, extracted | hand, schematic | hand, extracted | \|Z\| 1 MHz schematic / extracted | step, M_CAS shorted | r_o,cs at V_B (shorted copy) | r_o,cs at V_SD,cs |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.828 | 2.000 | 432.1 | 432.7 | 432.2 | 431.6 | 99.3 / 31.56 | 78.95 | 78.95 | 18.53 |
| ss_cold | 0.859 | 2.412 | 317.4 | 317.8 | 318.1 | 317.5 | 85.34 / 29.28 | 54.93 | 54.96 | 16.7 |
| ff_hot | 0.828 | 1.657 | 505.6 | 506.1 | 505.8 | 505.1 | 108.9 / 33.32 | 100.7 | 100.7 | 19.3 |
| tightest crossing | 0.828 | 2.212 | 157.5 | 157.4 | 158.1 | 157.6 | 71.67 / 28.39 | 58.8 | 58.88 | 8.754 |

The unit meets the 0.5 LSB requirement (128.1 MΩ) at the specification's three
corners, by 2.48 times at the least (ss_cold), and at the tightest crossing by
1.23 times (157.4 MΩ extracted). The other 77 crossings are not measured by this
bench. The headroom step's own hand check (`nilstar headroom`) holds 1.1 times the
requirement at the three corners only. The requirement takes the nominal R_T of
244.4 Ω everywhere. With R_T at the crossing's resistor corner it would be 115.8 MΩ
at res low (the tightest crossing) and 154.7 MΩ at res high (ff_hot), which the unit
still meets.

Before the headroom step the unit was 1.2 times short at ff_hot, with 0.4 V across
M_CS at the nominal I_u. The 0.485 V that M_CS's own margin needs at 125 °C raises
r_o,cs enough. The unit alone misses the 0.1 LSB stretch requirement (640.6 MΩ)
at every row, by 2.02 times at ss_cold and 4.07 times at the tightest crossing.
The specification's stretch row `rout` applies to the LSB cell with its on switch,
whose switch cascodes the unit. That cell is 3.9 to 4.9 GΩ by hand at the three
corners from the headroom step's operating points (`nilstar headroom`), and the
row waits for its bench.

The extracted unit agrees with the schematic within 0.2 %. Its |Z| at 1 MHz is much
lower, because the schematic netlist has no drain junction areas. A second
simulation of the tightest crossing outside the project gave 175 MΩ, which we could
not reproduce. Our bench, at the headroom step's bias, gives 157.5 MΩ and its hand
figure 158.1 MΩ, and a sweep of V_SD,cs puts 175 MΩ near 0.497 V, so the second
simulation most likely had another bias. The same crossing gives 155.2 MΩ without
the sign-off's start-up settings, or in a deck that holds the schematic unit alone,
so the ±25 mV step carries about 1.5 % of numerical spread near 160 MΩ.

## Resistors

`nilstar resistors design/dac10.yaml` sizes R_T and R_B as res_high_po segments of
one geometry. The body's sheet resistance at each resistor corner, the head
resistance, the temperature coefficients and the mismatch coefficients come from
the kit's model files, and the height of poly above the substrate from Magic's
technology file. The loop holds VREF across R_B, so V_FS = VREF · 1023 / (k p q)
with k reference units, p segments in parallel in each R_T and q in series in R_B.
nilstar tries every k up to 128 and p up to 64 and sizes the segment for I_u at tt,
27 °C. Every current is taken 1 % high, the OTA's offset allocation. A set is
dropped when a segment of R_T or R_B carries more than 100 µA/µm at any resistor
corner and temperature, when it has fewer than 11 reference units, when a segment
is shorter than 2 µm or longer than 250 µm, when R_T to R_B mismatch or the stack's
mismatch exceeds its share of the budget (0.6 % and 0.5 %, 3σ), or when AVDD would
carry more than the specification's 3 mA with the plan's 0.22 mA of other
branches. Of the sets left, an exact product comes first, because a ratio error is
a full-scale error that the loop cannot remove, and then the least area of
segments and reference units.

| Design | k | p | q | Segment | R_T | R_B | R_T density, res low, -40 °C | I_REF, AVDD | Self-heating at full scale |
|---|---|---|---|---|---|---|---|---|---|
| dac10 | 31 | 11 | 3 | 5.73 × 46.175 µm, 2688.2 Ω | 244.38 Ω | 8064.6 Ω | 39.5 µA/µm | 75.5 µA, 2.788 mA | 0.092 K, 0.025 LSB |
| resize example (1 µA) | 31 | 3 | 11 | 5.73 × 24.6 µm, 1466.2 Ω | 488.72 Ω | 16127.7 Ω | 72.4 µA/µm | 37.7 µA, 1.503 mA | 0.318 K, 0.085 LSB |

For dac10 the plan's (31, 11, 3) is the exact set of least area. (16, 8, 8) would be
a third smaller but sets k p q = 1024, 0.1 % off, and the plan's first (31, 3, 11)
carries 144.5 µA/µm (143.1 without the offset, review finding 7). At 1 µA the
segments of the same R_T are twice as long, so three of them in each R_T stay under
the density limit and the array shrinks. The kit models no self-heating. The
estimate takes an R_T segment's power at full scale through the field oxide under
it (0.3262 µm at 1.4 W/m K) and the bow x (1 + a x²) of the output with
a = ΔT · d ln R/dT of the whole segment (its heads have no temperature
coefficient), whose end-point INL is 0.385 a N LSB. It takes the corner of largest
INL, res low at 125 °C, where the slope is 6.9e-4 per kelvin. The substrate's shared
rise reaches R_B as well and cancels in R_T / R_B. For finding 7's three segments
the same estimate gives 1.34 K and 0.34 LSB.

nilstar interdigitates the 25 segments of dac10, with a dummy at each end, as
`D N P N P B N P N P P P N B P N N N P N P B N P N P D` (P and N are the R_T of
OUTP and OUTN, B is R_B). R_B takes the centre and a pair of places mirrored about
it, and OUTP's segments mirror OUTN's, so all three centroids sit on the centre
and a linear gradient cancels. The netlist `dac10_rnet` keeps this order, and
`dac10_refstack` holds the 31 reference units.

`tests/test_resistors.py` holds the rnet netlist against ngspice operating points
of the kit's res_high_po at tt, res low and res high, at -40, 27 and 125 °C. R_T and
R_B agree with nilstar's figures within 0.01 % at all nine points. With VREF across
R_B and 1023/k times its current forced into each R_T by ideal sources, both
outputs sit at 0.5000 V at every point, while a reference current fixed at its
typical value gives the uncalibrated error below. The segment's σ(R)/R, 0.137 %
for dac10's segment and 1.61 % for a 0.5 µm one whose heads dominate, is held
against a Monte Carlo of 400 segments under the kit's mismatch (0.141 % and
1.60 %).

## Full-scale budget

`nilstar resistors design/dac10.yaml` (without `--no-budget`, at commit 4bad497)
sizes the design and then sums the full-scale error of each output, each line 3σ or worst case. The OTA
line is the plan's allocation until the OTA exists. Gradients are assumptions,
because the kit models none: 1 % per mm of sheet resistance across the resistor
array and 1 mV per mm of threshold across the current-source array. The stack line
takes the unit's measured σ(I)/I (upper bound of its 95 % interval, 0.47 %) and
g_m/I of M_CS at tt. The loop line adds to the loop's 0.5 mV the difference
between a unit whose drain sits at the highest V_B of the 81 crossings and a
reference unit whose drain sits at VREF, through the least r_out I_u of tt,
ss_cold and ff_hot. The wiring line is an allocation of 0.1 % of R_T (0.244 Ω) for
each output's wiring and contacts and the VSS drop between R_T's foot and R_B's,
which the resistor array's layout must meet; its extraction will replace it, and
then the two outputs can differ. The leakage line is the off switches' current
into an output at 125 °C, from the MSB and LSB cells' operating points, counted at
both codes of the full-scale difference.

| Line | OUTP | OUTN | Plan's allocation |
|---|---|---|---|
| OTA offset, 5 mV against VREF = 0.5 V | 1.000 % | 1.000 % | 1.0 % |
| R_T to R_B, 25 segments with heads, and the sheet gradient | 0.267 % | 0.267 % | 0.6 % |
| 31 reference units against the array, and the threshold gradient | 0.259 % | 0.259 % | 0.5 % |
| Loop error, and the drains at V_B up to 0.896 V (ss, -40 °C, 1.98 V, res low) against VREF | 0.148 % | 0.148 % | 0.3 % |
| Wiring of each R_T, 0.244 Ω allocated | 0.100 % | 0.100 % | |
| Leakage at 125 °C (ff, 1.98 V, res high) | 0.00002 % | 0.00002 % | 0.1 % |
| k p q = 1023 against N VREF / V_FS | 0 | 0 | |
| Sum | 1.774 % | 1.774 % | 2.5 % of the ±3 % limit |

With its 31 units spread evenly round the array (8, 8, 8 and 7 on the four sides)
the stack's centroid sits 7.9 µm off the array's centre, and the gradient adds
0.004 %. On one side, as second review case 4 found the plan drawing it, the same
gradient would add 0.086 % (0.339 % in all). A bowl-shaped gradient does not
cancel round the ring and is not in the budget. Case 4's 3 mV shift at the array's
edge is about 12 mV per mm, which with the stack on one side would put the stack
line near 1 %.

Without the loop a reference current fixed at its typical value gives this error,
which is the stretch row `full_scale_uncal` (nilstar's hand figure; the static bench
will measure the row):

| res | -40 °C | 27 °C | 125 °C |
|---|---|---|---|
| low | -17.10 % | -14.72 % | -9.60 % |
| typical | -2.79 % | 0 | +6.01 % |
| high | +10.64 % | +13.82 % | +20.66 % |

## The paper's Table 2

`nilstar impedance --table2` recomputes Table 2 (resolution and
output impedance, section II.3) of "Design of a Current Steering 10-bit CMOS D/A
Converter Based on a Self-Calibration Bias Technique" with the paper's 37.5 Ω
termination (section II.4) and a 0.5 LSB share. The relation is not fitted to the
paper's values.

| Bits | paper | ours | ours / paper |
|---|---|---|---|
| 8 | 1.3 MΩ | 1.229 MΩ | 0.945 |
| 10 | 20.4 MΩ | 19.66 MΩ | 0.964 |
| 12 | 328 MΩ | 314.6 MΩ | 0.959 |
| 14 | 5.2 GΩ | 5.033 GΩ | 0.968 |
| 16 | 83.2 GΩ | 80.53 GΩ | 0.968 |

Ours is 4^N times R_L / 2 = 18.75 Ω on every row. The paper's values divided by
4^N run from 19.37 to 19.84 Ω, so they are not a constant factor from ours, and no
single termination reproduces all five within their printed rounding. The 10-bit
row's 20.4 MΩ needs R_L / 2 between 19.41 and 19.50 Ω, and the 16-bit row's 83.2 GΩ
needs 19.36 to 19.38 Ω. The paper's rows therefore lie 3.3 to 5.8 % above ours.
