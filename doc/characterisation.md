# Characterisation

These are the tool figures behind the unit's size. They are nilstar's own
measurements, not rows of the specification, and each table names the command
that made it. Every run is at tt (27 °C, 1.8 V) with the kit's mismatch on and its
process variation off (the `tt_mm` section), one thread per ngspice run and a fixed
`.option seed`.

## Device mismatch

`nilstar mismatch design/dac10.yaml` runs 200 instances of each geometry in one
operating point, seeds 101 to 111 in the order of the table. Each device type is
biased at the V_dsat that the design file gives its role (0.30 V for pfet_01v8 and
nfet_01v8, 0.17 V for pfet_01v8_lvt) with V_DS 0.1 V above it. σ(V_T) is σ(ΔI/I)
referred to the gate through the geometry's mean g_m/I. The readout column is the
spread of the threshold that each instance reports, which is a second reading of
the kit's coefficient.

| Device | W/L µm | WL µm² | g_m/I 1/V | σ(ΔI/I) % | 95 % interval % | σ(V_T) mV | readout mV |
|---|---|---|---|---|---|---|---|
| pfet_01v8 | 1/2 | 2 | 5.68 | 2.367 | 2.155 to 2.624 | 4.164 | 4.085 |
| pfet_01v8 | 2/4 | 8 | 5.53 | 1.199 | 1.092 to 1.330 | 2.168 | 2.087 |
| pfet_01v8 | 3/6 | 18 | 5.52 | 0.820 | 0.747 to 0.909 | 1.486 | 1.422 |
| pfet_01v8 | 5/10 | 50 | 5.46 | 0.462 | 0.421 to 0.513 | 0.847 | 0.811 |
| pfet_01v8 | 7/14 | 98 | 5.40 | 0.353 | 0.321 to 0.391 | 0.653 | 0.625 |
| pfet_01v8_lvt | 1.6/0.5 | 0.8 | 10.08 | 11.465 | 10.441 to 12.714 | 11.379 | 13.495 |
| pfet_01v8_lvt | 4/1.25 | 5 | 9.47 | 3.880 | 3.533 to 4.302 | 4.096 | 4.871 |
| pfet_01v8_lvt | 10/10 | 100 | 9.26 | 0.813 | 0.740 to 0.902 | 0.878 | 1.060 |
| nfet_01v8 | 1/2 | 2 | 5.31 | 1.535 | 1.398 to 1.702 | 2.893 | 2.835 |
| nfet_01v8 | 3/6 | 18 | 5.37 | 0.471 | 0.429 to 0.522 | 0.877 | 0.850 |
| nfet_01v8 | 7/14 | 98 | 5.48 | 0.175 | 0.160 to 0.195 | 0.320 | 0.310 |

The fit pools σ(V_T)² · WL of all geometries by their degrees of freedom, so its
interval is that of one σ with 995 (pfet_01v8) or 597 degrees of freedom.

| Device | A_VT from currents mV·µm | from thresholds mV·µm | kit mV·µm | log slope |
|---|---|---|---|---|
| pfet_01v8 | 6.159 (5.900 to 6.442) | 5.930 (5.681 to 6.203) | 5.856 | 0.967 |
| pfet_01v8_lvt | 9.390 (8.887 to 9.955) | 11.207 (10.605 to 11.881) | 10.890 | 1.058 |
| nfet_01v8 | 3.680 (3.483 to 3.902) | 3.581 (3.389 to 3.796) | 3.356 | 1.129 |

The thresholds hold the kit's coefficient for both PMOS types. The currents do not,
and these are findings, not tolerances:

- pfet_01v8 loses about 5 % more current per millivolt of threshold than g_m/I
  says, so its current-referred coefficient is 6.16 mV·µm against the kit's 5.86.
  The unit is sized with the current-referred figure.
- pfet_01v8_lvt at V_dsat = 0.17 V loses less, and its current-referred coefficient
  is 14 % below the kit's (19 % at 10/10 µm). The cascode's share is taken from its
  threshold, because a cascode threshold error moves the source's drain.
- nfet_01v8 lies above the kit's coefficient in both fits, and most at 1/2 µm
  (+22 %). The kit multiplies this device's mismatch term by its narrow-width and
  short-length factors, 1.27 at W = 1 µm and L = 2 µm, so the device does not follow
  a single Pelgrom coefficient. The OTA's mirrors must be sized from the measured
  geometry, not from the kit's coefficient.

In BSIM4 the threshold also enters the mobility's vertical-field term, so a shift of
V_T moves the mobility too. That is a likely cause of the difference between the two
fits, and we have not isolated it.

## The unit

`nilstar size design/dac10.yaml` sizes M_CS with the current-referred coefficient
and then runs 1000 drawn units (M_CS under M_CAS, VBP and VBC at the hand V_SG,
OUT at the edge of the stack's budget) in four decks of 250, seeds 201 to 204. The
unit meets the target of 0.475 % (99.9 % INL yield at 0.5 LSB) only when the upper
bound of its measured interval does. Where it does not, the ratio of that bound to
the prediction scales the target for the next size, at most three times.

| M_CS W/L µm | WL µm² | predicted % | measured % | 95 % interval % | verdict |
|---|---|---|---|---|---|
| 5.18/10.5 | 54.4 | 0.467 | 0.456 | 0.437 to 0.477 | upper bound above target |
| 5.425/11 | 59.7 | 0.447 | 0.436 | 0.418 to 0.456 | meets |

The kit's coefficient alone had sized M_CS at 4.935/10 µm (0.465 % predicted). The
drawn unit is now 7.36 × 13.94 µm (102.6 µm², from `signoff run signoff/dac10.toml`),
against the plan's 70 µm². With 1000 units the upper bound lies 4.6 % above the
estimate, and it sets the last 10 % of area.

## Output resistance

`nilstar impedance design/dac10.yaml` derives the unit impedance that the array
needs and measures the unit's own. With n of N units on, the end-point INL of one
output peaks at mid-scale at N² R_T / (4 Z_u) LSB with N = 2^10. R_T is
V_FS / (1023 I_u) = 244.4 Ω, so 0.5 LSB needs 128.1 MΩ and 0.1 LSB needs 640.6 MΩ.

Each unit is biased from replicas of M_CS and M_CAS at I_u = 2 µA with V_SD,cs =
0.4 V. Every corner uses the nominal I_u, because R_B is not sized yet. The
resistance comes from a ±25 mV DC step of the output. The hand figure is
r_o,cs + r_o,cas + (g_m + g_mb),cas r_o,cas r_o,cs from the operating point of the
same run. The extracted unit is Magic's RC extraction of `dac10_unit` through
`signoff extract`. The shorted copy joins drain and source of M_CAS in the bench's
own copy of the netlist. All figures are in MΩ.

| Corner | V_out V | schematic | hand | extracted | hand, extracted | \|Z\| 1 MHz schematic / extracted | M_CAS shorted | r_o,cs hand |
|---|---|---|---|---|---|---|---|---|
| tt | 0.25 | 223.8 | 223.7 | 222.1 | 221.4 | 167 / 67.7 | 91.17 | 91.16 |
| tt | 0.50 | 206.6 | 206.6 | 205.0 | 204.4 | 154.1 / 65.2 | 87.96 | 87.94 |
| ss_cold | 0.25 | 362.4 | 362.3 | 360.5 | 359.3 | 220.3 / 71.0 | 85.92 | 85.90 |
| ss_cold | 0.50 | 327.1 | 327.1 | 325.4 | 324.3 | 199.4 / 68.2 | 81.60 | 81.58 |
| ff_hot | 0.25 | 115.4 | 115.3 | 114.3 | 114.0 | 102 / 59.1 | 97.78 | 97.78 |
| ff_hot | 0.50 | 108.1 | 108.1 | 107.1 | 106.8 | 95.5 / 56.8 | 95.14 | 95.13 |

The unit meets the 0.5 LSB requirement at tt and ss_cold. At ff_hot it is 1.2 times
short (107.1 against 128.1 MΩ), because the cascode gains little over an M_CS whose
r_o is only a few MΩ at V_SD = 0.4 V there. The unit misses 0.1 LSB at every
corner. The bias that closes the gap (more V_SD across M_CS) goes to the headroom
step, and the gap stays listed in `signoff/pending` until then. With the plan's
corner currents (2.41 µA at ss_cold, 1.75 µA at ff_hot) both the resistance and
the requirement move, which this table does not show yet.

The extracted unit agrees with the schematic within 1 %. Its |Z| at 1 MHz is much
lower, because the schematic netlist has no drain junction areas. These figures
are for the unit alone. The LSB cell with its switch, which the stretch row `rout`
judges, waits for the switch cell.

## The paper's Table 2

`nilstar impedance design/dac10.yaml --table2` recomputes Table 2 (resolution and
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

The paper's figures run about 3.5 % above ours on every row, so the paper's
relation and ours differ by a constant factor.
