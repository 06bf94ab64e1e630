.subckt lm_arm vdd vss inp inn arm ib

* BIAS
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt1 tail1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmt2 tail2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA
xmt3 tail3 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   $ 100 uA

* OFFSET REFERENCE
* Each branch carries Vbe/Rc + Vt ln(8)/R, and the offset on the gates is that current through Rx,
* a ratio of resistors times a sum of a CTAT and a PTAT voltage. Rc/R sets the slope over
* temperature. Rc and R are as wide as the gate resistors, so that the poly width cancels.
xmpa ea ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48   $ 3 uA, about 0.4 % current sigma
xmpb eb ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xqa vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb1 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40   $ eight units against one, 54 mV at 27 C
xqb2 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb3 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb4 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb5 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb6 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb7 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xqb8 vss vss eq sky130_fd_pr__pnp_05v5_W3p40L3p40
xrp eb eq vss sky130_fd_pr__res_high_po w=0.35 l=40   $ PTAT part, 1.3 uA at tt
xrca ea vss vss sky130_fd_pr__res_high_po w=0.35 l=410   $ CTAT part, 1.7 uA; Rc/R of 10 leaves the offset flat within 1 %
xrcb eb vss vss sky130_fd_pr__res_high_po w=0.35 l=410

* FORCING AMPLIFIER
* An amplifier holds ea and eb equal at any supply. A self-biased NMOS pair in the two branches
* left them 4 to 9 mV apart with the supply, which moved the offset by 4 to 7 %.
xmft ftail ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ ib/4, in triode at 85 C, which only loosens the tail
xmfa fdiode eb ftail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48   $ 0.8 mV sigma, 0.6 % of the offset
xmfb ref_p ea ftail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xmla fdiode fdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xmlb ref_p fdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48

* OFFSET AND COMMON MODE
xmpo tap_a ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
* Rx is twice as wide as Rc for half the mismatch. The poly width then raises the offset by 2 %
* at ss and lowers it at ff, where the noise and the 2 uA echo bound it.
xrx tap_a tap_b vss sky130_fd_pr__res_high_po w=0.7 l=15.4   $ 22 mV, about 31 mV of echo lobe at tt
xry tap_b vss vss sky130_fd_pr__res_high_po w=0.35 l=400   $ gates near 1.15 V at every corner

* START-UP
* The kick pulls ref_p low until ea passes the sense threshold. Running, kick sits near vss.
xmsp kick vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ about 1 uA
xmss kick ea vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ lvt: ea is only 0.58 V at 85 C
xmsi ref_p kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* INPUT COUPLING
* The threshold stage sees the echo through 0.5 pF and 100 kOhm to the taps, about 55 ns. The
* baseline that the chain keeps for some 100 ns after a clipped echo (ref follows the clipped
* out) and the chain's own offset then no longer reach the threshold. The gates rest Rx I apart,
* and the first lobe arms once it passes that offset, less what the coupling loses.
xcca inp ga sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xccb inn gb sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrba ga tap_a vss sky130_fd_pr__res_high_po w=0.35 l=100
xrbb gb tap_b vss sky130_fd_pr__res_high_po w=0.35 l=100

* THRESHOLD STAGE
* The loads are equal, so only the pair's offset adds to the threshold. 8/1 has a 2.4 mV offset
* sigma against 4 mV at 6/0.5. A larger pair would load lm_pa2 through the coupling capacitors.
xm1a d1a ga tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xm1b d1b gb tail1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xr1a vdd d1a vss sky130_fd_pr__res_high_po w=1.41 l=30   $ gain near 5, so the next stage's offset counts for little
xr1b vdd d1b vss sky130_fd_pr__res_high_po w=1.41 l=30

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
* The discharge is a copy of the reference current, which follows only the resistors. From ib
* the width fell to 25 ns at ff_hot and 22 ns at ff, 1.62 V, 85 C.
xmpd dis_d ref_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48
xmdd dis_d dis_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdis hold dis_d vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ 3.6 uA, sets the arm width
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
