* lm_tia extracted by Magic, lm_pa1 and lm_bias as schematics
.subckt lm_tia vdd vss in out ref settle ib
X0 a in vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66
+ ps=4.33 w=4 l=0.15
X1 vdd pbf a vdd sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 out
* a comment within a statement
+ in vss sky130_fd_pr__res_high_po_0p69 l=24.3
X3 out gp sky130_fd_pr__cap_mim_m3_1 l=21 w=21
X4 vss vss vss sky130_fd_pr__res_high_po_0p69 l=24
X5 in_x xin vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X6 ref vss sky130_fd_pr__cap_mim_m3_1 l=32 w=32
C0 in vss 10f
C1 out
+ a 2.5e-15
xms in settle out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4   $ settle switch
.ends lm_tia

.subckt lm_pa1 vdd vss inp inn outp outn code4 code3 code2 code1 code0 ib
xinp outn inp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2
+ nf=20 ad=29 as=31.9
xinn outp inn tail tail sky130_fd_pr__nfet_01v8_lvt w = 200 l = 0.2 nf = 20
xload vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xfill out vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends lm_pa1

.subckt lm_bias vdd vss ib_tia ib_pa1 ib_pa2 ib_arm ib_tcomp
xmn1 in in vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
R1 in out 100
.ends lm_bias
