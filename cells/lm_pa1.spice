.subckt lm_pa1 vdd vss inp inn outp outn code4 code3 code2 code1 code0 ib

* BIAS
* Diode, tail and DAC units share 1 uA/um at l=1, so the ratios hold over corners.
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=1200 l=1 nf=120 ad=174 as=176.9 pd=1234.8 ps=1255.38   $ 1.2 mA, wide for a low saturation voltage

* INPUT PAIR
* The input sits at the TIA's NMOS Vgs, which leaves the tail little headroom. The pair runs
* near weak inversion and sits in its own p-well (deep n-well) tied to the tail, which gains
* about 20 mV against body effect. 200/0.2 gives about 1.2 mV sigma of offset.
xinp outn inp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38
xinn outp inn tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.2 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* LOADS
* Four strips a side, 400 Ohm. The pair's gm/Id is near 19, so gain 4 needs only about
* 0.25 V of drop, and the output common mode sits about vdd - 0.25 V.
xloadp1 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadp2 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadp3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadp4 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadn1 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadn2 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadn3 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.95
xloadn4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=5.95

* BANDWIDTH
xband1 outp outn sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ wider than lm_pa2, so that limiting echoes come out less early

* CODE INVERTERS
xinvp0 code0_bar code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn0 code0_bar code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 code1_bar code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1 code1_bar code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 code2_bar code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2 code2_bar code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp3 code3_bar code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3 code3_bar code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp4 code4_bar code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn4 code4_bar code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* TRIM DAC
* One unit is about 2.8 uA, so a step (2 Iunit/gm) is 0.5 mV at the input. A high bit steers
* its units into outn, which raises outp - outn. Each steering pair has one 1 um finger per
* unit, so every sink node sits at the same voltage and code 10000 is zero to within 1 uV.
* The step follows absolute temperature with the pair's gm/Id (0.41 mV at -20 C).
xsteern4 outn code4 sink4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xsteerp4 outp code4_bar sink4 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=20.64 ps=23.22
xunit4_1 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_2 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_3 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_4 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_5 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_6 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_7 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_8 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_9 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_10 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_11 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_12 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_13 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_14 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_15 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit4_16 sink4 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

xsteern3 outn code3 sink3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xsteerp3 outp code3_bar sink3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9
xunit3_1 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_2 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_3 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_4 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_5 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_6 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_7 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit3_8 sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

xsteern2 outn code2 sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xsteerp2 outp code2_bar sink2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
xunit2_1 sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit2_2 sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit2_3 sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit2_4 sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

xsteern1 outn code1 sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xsteerp1 outp code1_bar sink1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xunit1_1 sink1 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2
xunit1_2 sink1 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

xsteern0 outn code0 sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteerp0 outp code0_bar sink0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit0_1 sink0 ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

* HALF STEP
* Always into outp, cancelling the extra unit of the MSB at code 10000.
xsteerhalf outp vdd sinkhalf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunithalf sinkhalf ib vss vss sky130_fd_pr__nfet_01v8 w=2.81 l=1 nf=1 ad=0.8149 as=0.8149 pd=6.2 ps=6.2

.ends lm_pa1
