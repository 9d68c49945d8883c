* conditions of the latch bench

* clock and data at the pins
* edges of 0.1 ns, 0 to 100 %, as logic on the same die gives them
.param t_edge = 0.1n
* the specification's clock
.param period = {1 / fclk}
* the first rising clock edge at the pin, after the operating point has settled
.param t_first = 2n

* clock wire
* an estimate until the core layout exists: two rows of 39 cells, about 800 um of 1 um wide metal 2
* from the buffer to the far end; the bench draws it as four pi sections with the 78 clock inputs
* spread along it, which gives the far end the Elmore delay of the wire with its load spread evenly,
* half that of the whole load lumped at its end
.param c_wire = 100f
.param r_wire = 100
* the other 75 cells at the five points of the wire, in proportion to the length each point stands
* for; the near MSB cell sits at the first point and the far MSB and LSB cells at the last
.param others_0 = 9
.param others_1 = 19
.param others_2 = 20
.param others_3 = 19
.param others_4 = 8

* clock load of the other cells
* each by its clock-phase inverters and the slave's pass nfet, and the wiring on the extracted cell's
* CK beyond those gates; on a 0.1 ns edge at ss_cold with DVDD = 1.62 V, where the clock-to-gate
* delay is longest, the extracted MSB and LSB cells each draw 11.05 fF through CK and the model's
* gates 3.92 fF, which a test derives again from a run of the extraction; the same deck gives
* 7.11 fF at tt and 6.45 fF at ss_cold with DVDD = 1.98 V. The model keeps the run short (7 s of
* CPU where 76 whole schematic cells took 168 s), and its DVDD charge is not in clock_charge_fc
.param c_clock_wiring = 7.13f

* search
* data edges from 2.5 ns before to 0.5 ns after the clock edge, beyond both limits
.param x_early = -2.5n
.param x_late = 0.5n
* 7 halvings leave the edge within 24 ps; the search runs at the project's tolerance, which put
* setup 31 ps above a run at a tenth of it on the extracted cells (tt, DVDD = 1.62 V)
.param halvings = 7
* a gate has reached a level within 10 % of its swing
.param near = 0.1
