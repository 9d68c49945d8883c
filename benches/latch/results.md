# Latch bench results

The bench clocks the MSB and LSB switch-latch cells through the clock buffer, with the other 76
cells' clock inputs and the clock wire on CK, and steps each data edge against CLK at the pins.
The tables below are from the schematic netlists, because the cells have no layout yet. They were
made by

    signoff sim signoff/dac10.toml latch --corner tt,ss_cold,ff_hot --schematic

with the four latch cells in the configuration's library. The six runs took 94 s of CPU, 49 s
on two cores.

## Timing

Delay is from CLK at the pin to the 50 % point of the later gate, over both data edges. The
difference is the largest gap between the two cells, gate by gate and edge by edge.

| corner | DVDD (V) | setup TM (ns) | setup TL (ns) | hold TM (ns) | hold TL (ns) | delay MSB (ns) | delay LSB (ns) | difference (ps) |
|---|---|---|---|---|---|---|---|---|
| limit | | at most 2 | at most 2 | at most 0 | at most 0 | at most 1.5 | at most 1.5 | at most 20 |
| tt | 1.62 | 0.555 | 0.555 | -0.512 | -0.512 | 0.842 | 0.893 | 51.5 |
| tt | 1.98 | 0.305 | 0.305 | -0.293 | -0.293 | 0.594 | 0.617 | 24.4 |
| ss_cold | 1.62 | 0.629 | 0.629 | -0.598 | -0.598 | 1.003 | 1.040 | 39.3 |
| ss_cold | 1.98 | 0.316 | 0.316 | -0.309 | -0.309 | 0.665 | 0.670 | 13.4 |
| ff_hot | 1.62 | 0.422 | 0.422 | -0.410 | -0.410 | 0.777 | 0.835 | 58.5 |
| ff_hot | 1.98 | 0.285 | 0.285 | -0.281 | -0.281 | 0.561 | 0.592 | 31.2 |

The delay difference misses its limit in five of the six runs. The LSB cell's GN rises later
than the MSB cell's, by up to 58 ps, although its gate loads give its driver the MSB switch's
charge.

## Gates, V_B and charge

The crossing point is in mV above VSWL and the V_B rise is the peak over V_B just before the edge,
both the worse of the two edges. The rows hold them to nilstar's limits at each corner, as margins.
Charge is drawn from DVDD by one cell in the half period after its edge, the worse edge, and by the
clock buffer over one clock period.

| corner | DVDD (V) | crossing MSB (mV) | crossing LSB (mV) | V_B rise MSB (mV) | V_B rise LSB (mV) | charge MSB (fC) | charge LSB (fC) | buffer (ns) | buffer charge (fC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.62 | 18.7 | 26.7 | 4.0 | 7.4 | 83.9 | 88.3 | 0.266 | 557 |
| tt | 1.98 | 37.1 | 52.9 | 3.5 | 9.5 | 110.2 | 108.0 | 0.203 | 701 |
| ss_cold | 1.62 | 8.6 | 15.5 | 2.9 | 8.3 | 90.6 | 84.9 | 0.310 | 536 |
| ss_cold | 1.98 | 24.7 | 38.2 | 3.3 | 9.1 | 120.0 | 105.7 | 0.220 | 675 |
| ff_hot | 1.62 | 46.7 | 63.3 | 4.2 | 6.5 | 80.7 | 90.4 | 0.246 | 629 |
| ff_hot | 1.98 | 58.9 | 81.6 | 3.8 | 8.1 | 109.7 | 117.5 | 0.198 | 831 |

## Second opinion

At tt with DVDD = 1.62 V the clock buffer's delay into nilstar's hand figure of its load (78
clock inputs at 1.5 fF per um of gate and 100 fF of wire) is 0.262 ns. Added to the MSB cell's
delay from an ideal clock ramp of the buffer's slew, it lies 6 to 7 ps under the bench's figure
for each gate and edge, and the bench's tests hold the two within 30 ps.
