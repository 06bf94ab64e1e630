.subckt lm_tcomp vdd vss inp inn arm trim stop ib

* BIAS
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06   $ 300 uA

* INPUT PAIR
xm1a da inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xm1b db inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* POSITIVE-FEEDBACK LOAD
* Cross-coupled devices are 2/3 of the diode width, so the loop gain stays below one and there
* is no hysteresis. A higher ratio buys gain but adds lag to slow crossings, which is walk.
* lvt keeps da and db above 0.8 V at 1.62 V, so the pair stays saturated.
xmda da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmdb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmxa da db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxb db da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SECOND STAGE
xm2a sum db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2b mirror da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm2c mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58   $ long channel: sum and mirror sit at different drain voltages
xm2d sum mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CMP BUFFER
* The feedback resistor holds the first inverter at its own trip point, so sum never slews
* across the rails and the second inverter, drawn alike, switches at zero current.
* lvt keeps both inverters in strong inversion at the trip point at 1.62 V, cold.
xmsn sense sum vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsp sense sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrf sense sum vss sky130_fd_pr__res_high_po w=1.41 l=60   $ about 14 kOhm
xmgn sense_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmgp sense_n sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmcn cmp sense_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp cmp sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE AND FIRST-EDGE LATCH
* The block latch is transparent until close, so it keeps the level of cmp at that edge. A high
* level there means the echo crossed before the flop was ready, and pass then stays low.
* The flop leaves reset late (arm_buf, then its recovery) and takes an edge in that time, but
* marks it late, at the reset release. pass is therefore held low until enable, one delay cell
* after arm, and the latch closes a slow delay cell after enable, so no edge falls between the two.
* stop holds pass high once hit is set, so the next ring edge cannot clock the flop back to zero.
xarmbuf arm vss vss vdd vdd arm_buf sky130_fd_sc_hd__buf_1
xenable arm vss vss vdd vdd enable sky130_fd_sc_hd__dlygate4sd1_1
xclose enable vss vss vdd vdd close sky130_fd_sc_hd__clkdlybuf4s50_1
xarminv close vss vss vdd vdd arm_n sky130_fd_sc_hd__inv_1
xblock cmp arm_n vss vss vdd vdd late sky130_fd_sc_hd__dlxtp_1
xallow late vss vss vdd vdd allow sky130_fd_sc_hd__inv_1
xpass allow enable stop vss vss vdd vdd pass sky130_fd_sc_hd__a21o_1
xfirst cmp pass arm_buf vss vss vdd vdd hit sky130_fd_sc_hd__dfrtp_1

* TRIM BYPASS AND DRIVER
xbypass hit cmp trim vss vss vdd vdd stop_int sky130_fd_sc_hd__mux2_1
xdrive stop_int vss vss vdd vdd stop sky130_fd_sc_hd__buf_2

* WIRE LOADS
cw1 da vss 5f
cw2 db vss 5f
cw3 sum vss 5f
cw4 cmp vss 10f
cw5 arm_buf vss 10f
cw6 stop vss 20f

.ends lm_tcomp
