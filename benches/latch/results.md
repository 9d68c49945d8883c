# Latch bench results

The bench clocks the MSB and LSB switch-latch cells through the clock buffer, with the other 76
cells' clock inputs and the clock wire on CK, and steps each data edge against CLK at the pins.
Each run gave the figures below for one corner and one DVDD. The crossing and V_B rise limits
come from nilstar for each corner and each cell, and the rows hold them as margins. They are
listed once in the first table, with the R_T that loads the outputs at that corner's resistor
corner and temperature, because DVDD does not move them.

Delay is from CLK at the pin to the 50 % point of the later gate, over both data edges. The
difference is the largest gap between the two cells, gate by gate and edge by edge. The crossing
point is in mV above VSWL, and the V_B rise is the peak over V_B just before the edge, both the
worse of the two edges. Charge is drawn from DVDD by one cell in the half period after its edge,
the worse edge, and by the clock buffer over one clock period.

## Limits and R_T

| corner | R_T (ohm) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) |
|---|---|---|---|---|---|
| tt | 244.4 | 335.2 | 371.6 | 287.4 | 328.5 |
| ss_cold | 202.6 | 130.3 | 160.0 | 89.5 | 122.9 |
| ff_hot | 294.9 | 501.9 | 544.3 | 447.4 | 495.7 |

These are the figures that both runs below printed from the build of commit 391bbe5.

## Schematic

Made by

    signoff sim signoff/dac10.toml latch --corner tt,ss_cold,ff_hot --schematic

at commit 391bbe5, after `make`, with the latch cells in the configuration's library and the LSB
cell's gate loads on NB. The six runs took 58 s of CPU, 31 s on two cores.

| corner | DVDD (V) | setup TM (ns) | setup TL (ns) | hold TM (ns) | hold TL (ns) | delay MSB (ns) | delay LSB (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | | at most 2 | at most 2 | at most 0 | at most 0 | at most 1.5 | at most 1.5 | at most 20 |
| tt | 1.62 | 0.555 | 0.555 | -0.508 | -0.508 | 0.842 | 0.841 | 1.3 |
| tt | 1.98 | 0.320 | 0.320 | -0.273 | -0.273 | 0.594 | 0.593 | 0.8 |
| ss_cold | 1.62 | 0.648 | 0.648 | -0.578 | -0.578 | 1.003 | 1.002 | 0.7 |
| ss_cold | 1.98 | 0.320 | 0.320 | -0.297 | -0.297 | 0.665 | 0.665 | 0.4 |
| ff_hot | 1.62 | 0.438 | 0.438 | -0.391 | -0.391 | 0.776 | 0.775 | 1.9 |
| ff_hot | 1.98 | 0.297 | 0.297 | -0.273 | -0.273 | 0.561 | 0.560 | 1.1 |

| corner | DVDD (V) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) | charge MSB (fC) | charge LSB (fC) | buffer (ns) | buffer charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 18.3 | 17.4 | 4.4 | 2.7 | 83.5 | 83.3 | 0.266 | 557 |
| tt | 1.98 | 38.9 | 38.4 | 4.2 | 2.3 | 110.0 | 109.8 | 0.203 | 701 |
| ss_cold | 1.62 | 9.9 | 8.9 | 3.4 | 3.9 | 90.6 | 90.5 | 0.310 | 536 |
| ss_cold | 1.98 | 26.8 | 25.8 | 4.1 | 3.0 | 120.0 | 119.9 | 0.220 | 675 |
| ff_hot | 1.62 | 49.6 | 48.5 | 4.5 | 2.2 | 80.4 | 80.2 | 0.246 | 629 |
| ff_hot | 1.98 | 64.4 | 64.3 | 4.0 | 2.1 | 109.2 | 108.9 | 0.198 | 831 |

Every row meets its limit. With its gate loads on NB the LSB cell's driver now sees the MSB
switch's gate charge and delay alike, and the difference is at most 1.9 ps (ff_hot, DVDD =
1.62 V), where it was 13 to 59 ps with the loads on AVDD. The least margins are at ss_cold
with DVDD = 1.98 V, where the MSB cell's V_B rises 4.1 mV against 89.5 mV and its gates cross
26.8 mV above VSWL against 130.3 mV.

## Extracted

Made by the same command without --schematic, at the same commit, on the cells that `make`
draws from the layout of main at commit 22ceaec. The six runs took 9 min 13 s of CPU, 4 min 51 s
on two cores. Each run costs about 92 s of CPU, of which 28 s go to the first run of the search
at a tenth of the tolerance through the nominal edges, and 10 s to each of the six runs after it
(tt, DVDD = 1.62 V, by ngspice's analysis time of each run).

| corner | DVDD (V) | setup TM (ns) | setup TL (ns) | hold TM (ns) | hold TL (ns) | delay MSB (ns) | delay LSB (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | | at most 2 | at most 2 | at most 0 | at most 0 | at most 1.5 | at most 1.5 | at most 20 |
| tt | 1.62 | 1.609 | 1.609 | -1.258 | -1.258 | 1.880 | 1.894 | 14.5 |
| tt | 1.98 | 0.883 | 0.883 | -0.719 | -0.719 | 1.342 | 1.351 | 8.8 |
| ss_cold | 1.62 | 2.078 | 2.078 | -1.562 | -1.562 | 2.305 | 2.322 | 17.2 |
| ss_cold | 1.98 | 0.977 | 0.977 | -0.766 | -0.766 | 1.544 | 1.555 | 10.1 |
| ff_hot | 1.62 | 1.211 | 1.211 | -0.977 | -0.977 | 1.639 | 1.651 | 11.9 |
| ff_hot | 1.98 | 0.789 | 0.789 | -0.648 | -0.648 | 1.215 | 1.223 | 7.9 |

| corner | DVDD (V) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) | charge MSB (fC) | charge LSB (fC) | buffer (ns) | buffer charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 54.4 | 47.8 | 5.0 | 7.5 | 145.9 | 148.2 | 0.450 | 619 |
| tt | 1.98 | 109.3 | 109.4 | 5.3 | 7.4 | 187.3 | 190.2 | 0.352 | 781 |
| ss_cold | 1.62 | 38.3 | 37.6 | 5.6 | 11.1 | 155.6 | 158.3 | 0.520 | 599 |
| ss_cold | 1.98 | 96.6 | 95.8 | 6.7 | 9.9 | 199.0 | 202.2 | 0.383 | 751 |
| ff_hot | 1.62 | 87.2 | 83.0 | 4.4 | 4.8 | 140.6 | 142.4 | 0.410 | 699 |
| ff_hot | 1.98 | 124.2 | 123.8 | 4.7 | 5.1 | 186.3 | 188.6 | 0.337 | 919 |

Setup misses its limit at ss_cold with DVDD = 1.62 V (2.078 ns), and the clock-to-gate delay in
four runs (up to 2.322 ns at ss_cold with DVDD = 1.62 V), as before the gate loads moved. The
extracted clock buffer takes 0.45 ns where the schematic takes 0.27 ns (tt, DVDD = 1.62 V), and
the MSB cell from CK to its later gate 1.43 ns where the schematic takes 0.58 ns, so both misses
wait on the layout's resistance. The difference now meets its limit in every run, the LSB cell
being 8 to 17 ps slower than the MSB cell. The least crossing margin is 33.7 mV, at ss_cold with
DVDD = 1.98 V, where the MSB gates cross 96.6 mV above VSWL against 130.3 mV.

## Second opinion

At tt with DVDD = 1.62 V the clock buffer's delay into nilstar's hand figure of its load (78
clock inputs at 1.5 fF per um of gate and 100 fF of wire) is 0.262 ns. Added to the MSB cell's
delay from an ideal clock ramp of the buffer's slew, it lies 6 to 7 ps under the bench's
schematic figure for each gate and edge, and the bench's tests hold the two within 30 ps.
