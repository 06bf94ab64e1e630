.subckt lm_arm vdd vss inp inn arm ib

* BIAS
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmt2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmt3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmdis hold ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 5 uA, sets the arm width

* INPUT COUPLING
* The threshold stage sees the echo through 0.5 pF and 100 kOhm to the outputs' common mode,
* about 55 ns. The baseline that the chain keeps for some 100 ns after a clipped echo (ref
* follows the clipped out) and the chain's own offset then no longer reach the threshold.
* The first lobe loses some height on the way, which the shorter xr1a gives back.
xcca inp ga sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xccb inn gb sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrba ga cm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb gb cm vss sky130_fd_pr__res_high_po w=0.35 l=100
xrcp inp cm vss sky130_fd_pr__res_high_po w=0.35 l=200   $ 200 kOhm a side, no load on lm_pa2
xrcn inn cm vss sky130_fd_pr__res_high_po w=0.35 l=200

* THRESHOLD STAGE
* The ga side load is 1.375 times the gb side load (l=22 against 16), so the outputs cross only
* when the gb device carries 1.375 times the current of the ga device: an echo lobe of about
* 38 mV at the lm_pa2 output at tt, less than half the peak of a 2 uA echo, so that echoes from
* about 0.85 uA up arm. The threshold scales with the overdrive of the pair (27 to 39 mV at ss_cold
* over 16 mismatch samples, lm_arm alone). The pair is long because its offset adds straight to
* the threshold.
xm1a d1a ga tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm1b d1b gb tail1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1a vdd d1a vss sky130_fd_pr__res_high_po w=1.41 l=22
xr1b vdd d1b vss sky130_fd_pr__res_high_po w=1.41 l=16

* GAIN STAGE
* 8/0.5 in this stage and the next: at 4/0.15 their offset spread the threshold over 21 to 38 mV
* in 30 mismatch samples at ss_cold, below 6 times the rms noise in some.
xm2a d2a d1a tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm2b d2b d1b tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xr2a vdd d2a vss sky130_fd_pr__res_high_po w=1.41 l=26
xr2b vdd d2b vss sky130_fd_pr__res_high_po w=1.41 l=26

* DECISION STAGE
xm3a d3a d2a tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm3b fire d2b tail3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmp3a d3a d3a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3b fire d3a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CHARGER AND HOLD CAPACITOR
* fire is squared up before the charger, so any decision longer than a few hundred ps charges
* the hold node to the rail and the width hardly depends on the echo.
xmf1n fire_n fire vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmf1p fire_n fire vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2n charge fire_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf2p charge fire_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmch hold charge vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmcap vss hold vss vss sky130_fd_pr__nfet_01v8 w=3.8 l=3.8 ad=1.102 as=1.102 pd=8.18 ps=8.18   $ about 0.12 pF in inversion

* OUTPUT
* The first inverter trips low, near 0.6 V, so arm rises early in the charge and the discharge
* above the trip point stays in the inverted, linear part of the capacitor.
xmi1n hold_n hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi1p hold_n hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2n arm hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmi2p arm hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
cw1 d2a vss 10f
cw2 d2b vss 10f
cw3 hold vss 10f
cw4 arm vss 20f

.ends lm_arm
