# Latch bench results

The bench clocks the MSB and LSB switch-latch cells through the clock buffer, with the other 76
cells' clock inputs and the clock wire on CK, and steps each data edge against CLK at the pins.
Each run gave the figures below for one corner and one DVDD. The crossing and V_B rise limits
come from nilstar per corner and the rows hold them as margins, so only the figures are shown.

Delay is from CLK at the pin to the 50 % point of the later gate, over both data edges. The
difference is the largest gap between the two cells, gate by gate and edge by edge. The crossing
point is in mV above VSWL, and the V_B rise is the peak over V_B just before the edge, both the
worse of the two edges. Charge is drawn from DVDD by one cell in the half period after its edge,
the worse edge, and by the clock buffer over one clock period.

## Schematic

Made by

    signoff sim signoff/dac10.toml latch --corner tt,ss_cold,ff_hot --schematic

with the latch cells in the configuration's library. The six runs took 66 s of CPU, 38 s on two
cores.

| corner | DVDD (V) | setup TM (ns) | setup TL (ns) | hold TM (ns) | hold TL (ns) | delay MSB (ns) | delay LSB (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | | at most 2 | at most 2 | at most 0 | at most 0 | at most 1.5 | at most 1.5 | at most 20 |
| tt | 1.62 | 0.555 | 0.555 | -0.508 | -0.508 | 0.842 | 0.893 | 51.5 |
| tt | 1.98 | 0.320 | 0.320 | -0.273 | -0.273 | 0.594 | 0.617 | 24.4 |
| ss_cold | 1.62 | 0.648 | 0.648 | -0.578 | -0.578 | 1.003 | 1.040 | 39.3 |
| ss_cold | 1.98 | 0.320 | 0.320 | -0.297 | -0.297 | 0.665 | 0.670 | 13.4 |
| ff_hot | 1.62 | 0.438 | 0.438 | -0.391 | -0.391 | 0.777 | 0.835 | 58.5 |
| ff_hot | 1.98 | 0.297 | 0.297 | -0.273 | -0.273 | 0.561 | 0.592 | 31.2 |

| corner | DVDD (V) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) | charge MSB (fC) | charge LSB (fC) | buffer (ns) | buffer charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 18.7 | 26.7 | 4.0 | 7.4 | 83.9 | 88.3 | 0.266 | 557 |
| tt | 1.98 | 37.1 | 52.9 | 3.5 | 9.5 | 110.2 | 108.0 | 0.203 | 701 |
| ss_cold | 1.62 | 8.6 | 15.5 | 2.9 | 8.3 | 90.6 | 84.9 | 0.310 | 536 |
| ss_cold | 1.98 | 24.7 | 38.2 | 3.3 | 9.1 | 120.0 | 105.7 | 0.220 | 675 |
| ff_hot | 1.62 | 46.4 | 62.9 | 4.2 | 6.5 | 80.7 | 90.4 | 0.246 | 629 |
| ff_hot | 1.98 | 60.3 | 81.7 | 3.7 | 8.1 | 109.6 | 117.5 | 0.198 | 831 |

The delay difference misses its limit in five of the six runs. At tt with DVDD = 1.62 V the LSB
cell's gates rise 51 ps later than the MSB cell's and fall 2 ps earlier, so its gate loads match
the MSB switch's charge but not its delay to the gates' midpoint.

## Extracted

Made by the same command without --schematic, on the cells drawn at commit 91a2a48 of the layout
work. The six runs took 8 min 36 s of CPU, 4 min 28 s on two cores.

| corner | DVDD (V) | setup TM (ns) | setup TL (ns) | hold TM (ns) | hold TL (ns) | delay MSB (ns) | delay LSB (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | | at most 2 | at most 2 | at most 0 | at most 0 | at most 1.5 | at most 1.5 | at most 20 |
| tt | 1.62 | 1.586 | 1.586 | -1.258 | -1.258 | 1.883 | 1.933 | 50.9 |
| tt | 1.98 | 0.859 | 0.859 | -0.695 | -0.695 | 1.347 | 1.367 | 25.8 |
| ss_cold | 1.62 | 2.078 | 2.078 | -1.562 | -1.562 | 2.310 | 2.340 | 36.5 |
| ss_cold | 1.98 | 0.977 | 0.977 | -0.766 | -0.766 | 1.550 | 1.544 | 24.3 |
| ff_hot | 1.62 | 1.211 | 1.211 | -0.977 | -0.977 | 1.643 | 1.703 | 60.8 |
| ff_hot | 1.98 | 0.789 | 0.789 | -0.648 | -0.648 | 1.218 | 1.248 | 32.8 |

| corner | DVDD (V) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) | charge MSB (fC) | charge LSB (fC) | buffer (ns) | buffer charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 52.2 | 66.6 | 5.0 | 21.4 | 146.0 | 148.7 | 0.450 | 619 |
| tt | 1.98 | 102.7 | 128.0 | 5.0 | 28.2 | 187.4 | 182.8 | 0.352 | 780 |
| ss_cold | 1.62 | 37.8 | 52.9 | 5.3 | 26.9 | 155.3 | 147.3 | 0.520 | 598 |
| ss_cold | 1.98 | 86.7 | 112.2 | 6.4 | 31.9 | 198.9 | 181.8 | 0.382 | 751 |
| ff_hot | 1.62 | 81.7 | 96.4 | 4.9 | 15.9 | 140.6 | 148.8 | 0.410 | 698 |
| ff_hot | 1.98 | 115.4 | 144.2 | 5.4 | 21.5 | 186.2 | 192.1 | 0.337 | 918 |

Setup misses its limit at ss_cold with DVDD = 1.62 V, and the clock-to-gate delay in four runs.
The extracted clock buffer takes 0.45 ns where the schematic takes 0.27 ns (tt, DVDD = 1.62 V),
and the cell from CK to its later gate 1.43 ns where the schematic takes 0.58 ns.

## Second opinion

At tt with DVDD = 1.62 V the clock buffer's delay into nilstar's hand figure of its load (78
clock inputs at 1.5 fF per um of gate and 100 fF of wire) is 0.262 ns. Added to the MSB cell's
delay from an ideal clock ramp of the buffer's slew, it lies 6 to 7 ps under the bench's
schematic figure for each gate and edge, and the bench's tests hold the two within 30 ps.
