.subckt lm_tia vdd vss in out ref settle ib

* BIAS
xmb0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.19 pd=22.9 ps=25.2   $ 100 uA into the boost diode
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.45 pd=9.16 ps=11.45
xmb3 cas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 25 uA for the cascode gate
xmb4 cas cas ncs vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrb4 ncs vss vss sky130_fd_pr__res_high_po w=0.69 l=24     $ 0.25 V for the drain of M1
* The cascode gate is decoupled, because it otherwise bounces with node a and slows the recovery.
xcdc1 vss cas vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9

* BOOST GATE FILTER
* The boost source copies the bias line 22 times into the output, so its gate is filtered
* to about 1 MHz, well below the band. Without it the bias noise was half the total.
xrpf pb pbf vss sky130_fd_pr__res_high_po w=0.69 l=80
xcdc2 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 nf=4 ad=5.8 as=5.8 pd=45.8 ps=45.8

* CORE: BOOSTED CASCODE
* M1 runs at about 3.5 mA for gm; the boost source carries most of it so that RL stays large.
xm1 a in vss vss sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=17.4 as=18.0 pd=148 ps=153
xmp a pbf vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=40 ad=29 as=30.5 pd=231 ps=243   $ boost, long for low gm
xm2 out cas a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=7.54 pd=55.6 ps=60.2
xrl vdd out vss sky130_fd_pr__res_high_po w=2.85 l=8

* LOAD LEVEL
* RL returns to vdd, so the pull-up that lifts out after a clipped lobe grew with the supply
* and large echoes were marked early at 1.98 V. The sink on out takes what RL carries above a
* fixed level near 1.6 V, so RL acts as if returned to that level while the supply is above
* it, and to vdd below it. The level is a PMOS Vgs, which falls with temperature, on a bias
* current through a resistor, which rises. It is referred to vss, not to rep: a level of one
* lvt Vgs above rep sat 0.2 V lower at ff than at ss, and the sink it left on at ff, 1.62 V,
* 85 C took the margin of the arming threshold from the 2 uA lobe.
xmla levelgate ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 20 uA
xmlb levelgate levelgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlc level levelgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Four strips as drawn, since each adds its own contact resistance.
xrlevel1 level level1 vss sky130_fd_pr__res_high_po w=0.69 l=14
xrlevel2 level1 level2 vss sky130_fd_pr__res_high_po w=0.69 l=14
xrlevel3 level2 level3 vss sky130_fd_pr__res_high_po w=0.69 l=14
xrlevel4 level3 vss vss sky130_fd_pr__res_high_po w=0.69 l=14
xrtop vdd top vss sky130_fd_pr__res_high_po w=0.69 l=20   $ under twelve times RL, for the mirror's loss
xmtop sink level top top sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ own well, held at 5 uA
xmtb sink ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmts top sink vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ takes the rest of the xrtop current
xmto out sinkf vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=12 ad=1.74 as=2.03 pd=15.5 ps=18.1   $ small, each fF on out costs walk
xmtr rep sinkf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ for the replica load, RL/xrlr of xmto
* The sink need follow only the supply, so its gate is filtered to about 50 kHz, below the
* band of a trim. Unfiltered, it carried the noise of the level into out, where the loop
* cannot reduce it below the ring, and the trim-mode noise at the comparator input rose by
* half. The PMOS sits in a well on its source, so that its junction leaks towards sink and
* sinkf holds no charge of its own.
xmtf sinkf vss sink sink sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ about 1.4 MOhm
xcsink vss sinkf vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FEED-FORWARD COMMON SOURCE
* Gain about one, straight into the output: it leaves saturation before the cascode does.
xm3 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FEEDBACK
xrf in out vss sky130_fd_pr__res_high_po w=0.69 l=24.3

* REPLICA OF THE REST LEVEL
* A 1/32 copy of M1, the cascode, the boost source and RL, with its input tied to its output
* as RF ties them at DC. M1r is 5 % wide to stand in for the feed-forward device.
xm1r ar rep vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=0.15 nf=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xm2r rep cas ar vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpr ar pbf vdd vdd sky130_fd_pr__pfet_01v8 w=6.25 l=0.5 nf=1 ad=1.81 as=1.81 pd=13.1 ps=13.1
xrlr vdd rep vss sky130_fd_pr__res_high_po w=0.69 l=62
xcrep vss rep vss vss sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9

* CLAMP DRIVE
* Each clamp gate sits one diode drop from a tap on a divider between out and the replica
* level (one half for the PMOS diode, 0.35 for the NMOS diode), so at DC it follows the
* excursion of in with the gain of the TIA and no level shift of its own. The diodes run at
* tens of nA and are far too slow for an echo, so the coupling capacitors carry the drive.
xrdo out sp1 vss sky130_fd_pr__res_high_po w=0.69 l=21.2
xrdm sp1 sn1 vss sky130_fd_pr__res_high_po w=0.69 l=6.4
xrdr sn1 rep vss sky130_fd_pr__res_high_po w=0.69 l=14.9
xmbp1 gp ib nbp1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 12 nA, twelve in series
xmbp2 nbp1 ib nbp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp3 nbp2 ib nbp3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp4 nbp3 ib nbp4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp5 nbp4 ib nbp5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp6 nbp5 ib nbp6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp7 nbp6 ib nbp7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp8 nbp7 ib nbp8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp9 nbp8 ib nbp9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp10 nbp9 ib nbp10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp11 nbp10 ib nbp11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbp12 nbp11 ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn1 gn pb pbn1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42   $ 33 nA, four in series
xmbn2 pbn1 pb pbn2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn3 pbn2 pb pbn3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbn4 pbn3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdp gp gp sp1 sp1 sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=24.65 pd=164.8 ps=175.1   $ twice the clamp
xmdn gn gn sn1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=13.05 pd=82.4 ps=92.7   $ twice the clamp
xccp out gp sky130_fd_pr__cap_mim_m3_1 w=21 l=21   $ 0.9 pF, most of the gate swing at speed
xccn out gn sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* CLAMPS
xmcp vss gp sp sp sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=13.05 pd=82.4 ps=92.7   $ wider adds Miller capacitance at in
xrsp sp in vss sky130_fd_pr__res_high_po w=5.7 l=0.7   $ 113 Ohm at tt, mostly contact heads; more lets 2 mA echoes cross early
xmcn vdd gn sn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=41.2 ps=51.5   $ L=0.5 for little DIBL against its diode
xrsn sn in vss sky130_fd_pr__res_high_po w=5.7 l=1.05   $ 133 Ohm at tt

* SETTLE SWITCH
xms in settle out vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.19 pd=23 ps=25

* DC-BLOCK CHARGER
* While settle is high, up to 8 mA flows into in until in comes within about 3 mV of the
* replica level, which itself sits 3 to 8 mV above the rest level. The wider rep device of the
* comparator sets that offset. M1 alone would close the last 15 mV with a 40 us time constant.
xmsi settleb settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsip settleb settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmct tc pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18   $ 10 uA
xmcs tp settleb tc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpa da in tp tp sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb db rep tp tp sky130_fd_pr__pfet_01v8_lvt w=2.2 l=1 nf=1 ad=0.638 as=0.638 pd=5.0 ps=5.0
xmnb db db vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna da db vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdo da settleb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmg gch da gs vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
xmgs gs ib vss vss sky130_fd_pr__nfet_01v8 w=56 l=1 nf=14 ad=8.12 as=8.7 pd=64.1 ps=68.7   $ 280 uA
xmchd gch gch vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmchoff gch settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmch in gch vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=138.9 ps=153.7   $ 30 times the diode

* REFERENCE LOW-PASS
xrr out ref vss sky130_fd_pr__res_high_po w=0.69 l=190
xcr ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends lm_tia
