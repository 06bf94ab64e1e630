* lm_tia, extracted by Magic
.subckt lm_tia vdd vss in out ref settle ib
X0 a cas out vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
C0 in vss 10f
C1 out in 2.5e-15
C2 in a 500a
C3 vdd in 0.001p
C4 in
+ rep 1.5e-15
C5 in_x vss 40f
C6 xin in_x 80f
C7 out vss 300f
.ends
.subckt other in out
C0 in out 1p
.ends
