* ==============================================================================
* ducq4_quad.spice        quadrature divider with its phase and feed buffers
* ==============================================================================

.subckt ducq4_quad vdd vss lp ln vbn_div vbn_buf clk_i clk_q clk_ib clk_qb
+ fbclk dummyclk

* divider
xdiv2     vdd vss lp ln ip in qp qn vbn_div                  ducq4_div2

* phase buffers
xphase_i  vdd vss ip in clk_i  vbn_buf                       ducq4_phbuf
xphase_ib vdd vss in ip clk_ib vbn_buf                       ducq4_phbuf
xphase_q  vdd vss qp qn clk_q  vbn_buf                       ducq4_phbuf
xphase_qb vdd vss qn qp clk_qb vbn_buf                       ducq4_phbuf

* feed buffer and its dummy
* The dummy loads the Q latch as the feed buffer loads the I latch.
xfeed     vdd vss ip in fbclk    vbn_buf                     ducq4_fbbuf
xdummy    vdd vss qp qn dummyclk vbn_buf                     ducq4_fbbuf

.ends ducq4_quad
