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

* GATE
* The block latch is transparent until close, so it keeps the level of cmp at that edge. A high
* level there means the echo crossed before pass rose, and pass then stays low.
* pass is held low until enable, one delay cell after arm, and the latch closes a slow delay
* cell after enable, so no edge falls between the two. The hit latch leaves reset one inverter
* after arm, long before pass can rise.
xdisarm arm vss vss vdd vdd disarm sky130_fd_sc_hd__inv_1
xarmbuf disarm vss vss vdd vdd arm_buf sky130_fd_sc_hd__inv_1
xenable arm vss vss vdd vdd enable sky130_fd_sc_hd__dlygate4sd1_1
xclose enable vss vss vdd vdd close sky130_fd_sc_hd__clkdlybuf4s50_1
xarminv close vss vss vdd vdd arm_n sky130_fd_sc_hd__inv_1
xblock cmp arm_n vss vss vdd vdd late sky130_fd_sc_hd__dlxtp_1
xpass late enable vss vss vdd vdd pass sky130_fd_sc_hd__and2b_1

* ARBITER
* Whichever of cmp and pass rises first wins and holds while it stays high, and only pass
* winning marks. The kit's flops settle a close race with a time constant near 0.5 ns at ss,
* 1.62 V, -20 C, because their hvt PMOS are barely on at mid-rail. This lvt pair settles in
* under 30 ps there.
xma0 cmp_won_n pass_won_n cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xma1 cmp_tail cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ wide, so the cross pair sets the pace, but it loads cmp
xma2 cmp_won_n pass_won_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 cmp_won_n cmp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma4 pass_won_n cmp_won_n pass_tail vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xma5 pass_tail pass vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma6 pass_won_n cmp_won_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma7 pass_won_n pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The filter drives pass_won from the other side, so it stays low while both sides hang at the
* balance point.
xmf0 pass_won pass_won_n cmp_won_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ standard threshold, a wider dead band
xmf1 pass_won pass_won_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MARK
* A mark waits for cmp_delayed, about as long as the arbiter takes to settle a race of a few
* ps, so an edge that wins narrowly still comes with the normal delay. mark_n also takes cmp
* itself, so that pass winning when cmp falls marks nothing.
xdelay cmp vss vss vdd vdd cmp_delayed sky130_fd_sc_hd__dlymetal6s2s_1
xmm0 mark_n cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm1 mark_n cmp_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm2 mark_n pass_won vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm3 mark_n pass_won mark_s vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmm4 mark_s cmp_delayed mark_t vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmm5 mark_t cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HIT LATCH
* Set by mark_n only, so later ring edges cannot clear it. disarm clears it at once, and arm_buf
* opens the feedback that would hold it.
xmh0 hit_p mark_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh1 hit disarm hit_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh2 hit hit_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh3 hit mark_n hit_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh4 hit disarm hit_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh5 hit_s hit_n vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh6 hit_n hit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh7 hit_n arm_buf vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh8 hit_n hit hit_r vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmh9 hit_r arm_buf vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM BYPASS AND DRIVER
* The arbiter and the mark gate load cmp by about 10 fF and slow its edge by some 25 ps at tt.
* Two fast stages here win that back.
xbypass hit cmp trim vss vss vdd vdd stop_n sky130_fd_sc_hd__mux2i_2
xdrive stop_n vss vss vdd vdd stop sky130_fd_sc_hd__inv_4

* WIRE LOADS
cw1 da vss 5f
cw2 db vss 5f
cw3 sum vss 5f
cw4 cmp vss 10f
cw5 arm_buf vss 10f
cw6 stop vss 20f
cw7 pass vss 5f
cw8 cmp_won_n vss 1f
cw9 pass_won_n vss 1f
cw10 pass_won vss 1f
cw11 cmp_delayed vss 2f
cw12 hit vss 2f

.ends lm_tcomp
