* conditions of the latch bench

* clock and data at the pins
* edges of 0.1 ns, 0 to 100 %, as logic on the same die gives them
.param t_edge = 0.1n
* the specification's clock
.param period = {1 / fclk}
* the first rising clock edge at the pin, after the operating point has settled
.param t_first = 2n

* clock load
* the other 76 of the 78 cells by their clock-phase inverters alone; at tt with DVDD = 1.8 V the
* buffer's delay to CK was 0.2275 ns with these and 0.2270 ns with 76 whole cells, and the
* nominal run took 7 s of CPU instead of 168 s; their DVDD charge is not in clock_charge_fc
.param others = 76
* the clock wire along two rows of cells, as nilstar sizes the buffer for it, with the
* resistance of about 800 um of 1 um wide metal 2 between the buffer and the far end
.param c_wire = 100f
.param r_wire = 100

* search
* data edges from 2.5 ns before to 0.5 ns after the clock edge, beyond both limits
.param x_early = -2.5n
.param x_late = 0.5n
* 7 halvings leave the edge within 24 ps; the search runs at the project's tolerance, which put
* setup 31 ps above a run at a tenth of it on the extracted cells (tt, DVDD = 1.62 V)
.param halvings = 7
* a gate has reached a level within 10 % of its swing
.param near = 0.1
