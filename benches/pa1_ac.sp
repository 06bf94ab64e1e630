lm_pa1 gain at 1 MHz with the lm_pa2 input pair as load

.param vdd=1.8
.include $ROOT/cells/lm_pa1.spice
.include $ROOT/cells/lm_bias.spice

* LM_PA2 INPUT STAND-IN
* Its input pair and tail at the lm_pa2 sizes, drains on the supply.
.subckt pa2_inputs vdd vss inp inn
xinp vdd inp tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
xinn vdd inn tail vss sky130_fd_pr__nfet_01v8 w=30 l=0.3 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
itail tail vss 0.96m
.ends pa2_inputs

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
* The pair runs near weak inversion, so its gain follows its bias current, and the block gets that
* current from the constant-gm bias (14 uA at ss_cold, 30 uA at ff_hot). An ideal 20 uA gave
* 9.8 dB at ff_hot. The other outputs sink into 0.6 V, about the level of a block's diode.
xbias vdd 0 ib_tia ib ib_pa2 ib_arm ib_tcomp lm_bias
vib_tia ib_tia 0 0.6
vib_pa2 ib_pa2 0 0.6
vib_arm ib_arm 0 0.6
vib_tcomp ib_tcomp 0 0.6

* TIA OUTPUT LEVEL
* The TIA's input device as a diode at its bias current, so the level follows the corner.
itia vdd level 3.5m
xlevel level level 0 0 sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=32 ad=17.4 as=18 pd=148 ps=153

* INPUT
* 100 Ohm a side for the TIA's output resistance.
vpa drivep level dc 0 ac 0.5
vna driven level dc 0 ac -0.5
rsp drivep inp 100
rsn driven inn 100

xdut vdd 0 inp inn outp outn high 0 0 0 0 ib lm_pa1
xload vdd 0 outp outn pa2_inputs

.control
set num_threads=1
ac dec 20 100k 1g
let gain = db(v(outp) - v(outn))
meas ac gain_pa1_db find gain at=1meg
print gain_pa1_db
.endc
.end
