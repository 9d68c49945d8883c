* conditions of the latch bench

* clock and data at the pins
* edges of 0.1 ns, 0 to 100 %, as a pad driver on the same die gives them
.param t_edge = 0.1n
* the specification's clock
.param period = {1 / fclk}
* the first rising clock edge at the pin, after the operating point has settled
.param t_first = 2n

* clock load
* the other 76 of the 78 cells, by their clock-phase inverters
.param others = 76
* the clock wire along two rows of cells, as nilstar sizes the buffer for it, with the
* resistance of about 800 um of 1 um wide metal 2 between the buffer and the far end
.param c_wire = 100f
.param r_wire = 100

* search
* data edges from 3 ns before to 1 ns after the clock edge, beyond both limits with room
.param x_early = -3n
.param x_late = 1n
* 10 halvings leave the edge within 4 ps
.param halvings = 10
* a gate has reached a level within 10 % of its swing
.param near = 0.1
