# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures are from `signoff sim` runs at the corner named, on schematics.

## lm_tia

- **Input device in triode.** The first cut ran M1 at 64/0.15 with its drain at 0.21 V, so gm/Id was only 6.7 and the open-loop gain about 15. M1 was widened to 128/0.15 and the cascode bias raised so that node `a` sits near 0.32 V. The loop gain is now about 22 (`loop`, tt).
- **Cascode gate bounce.** At 200 uA the cascode gate moved by 0.1 V with node `a`, and its 18 kOhm source took about 1 ns to recover, which held `out` low and delayed the crossing. The gate is now decoupled with a 1.7 pF MOS capacitor.
- **Bias noise through the boost source.** `.noise` put half of the noise at the comparator input in the bias diode of `lm_tia`, because the boost source copies the bias line 22 times into the output. The total was 22 mV rms at the comparator input (400 nA referred to the input). The boost gate now has an RC filter at about 1 MHz, and the total fell to 5.7 mV rms (103 nA, `noise`, tt).
- **Clamps that damp too hard near onset.** With the clamp gates taken from `out`, the clamp current follows (1+A0) times the input excursion, so near onset the clamps look like a few tens of ohms at `in`. At 200 uA `in` then sits on a plateau and the crossing comes late, while at 2 mA the input swings further than a linear 460 Ohm would allow and the crossing comes early. The post-amplifiers add to the second effect, because a limited echo leaves a resistor-loaded stage sooner than a small one. The first cut walked 333 ps at tt, 398 ps at ss_cold, 436 ps at ss_hot and 254 ps at ff_cold (`walk`).
- **Walk tuning.** The clamp width and level shifts were swept on the TIA and both post-amplifiers with the real `lm_bias`, at all four corners at once, because a point tuned at tt alone broke at ss_hot (a 2 mA crossing 1 ns early). The PMOS clamp went from 60 to 100 um with a larger shift, and the `lm_pa1` band-limit capacitor was halved so that limited echoes come out less early. Walk is now 196 ps at tt, 239 ps at ss_cold, 215 ps at ss_hot and 218 ps at ff_cold, and the noise rose from 103 to 118 nA at tt (136 nA at ss_hot, `noise`).
- **NMOS clamp on at rest.** One swept point shifted the NMOS clamp gate by 0.6 V, which left it conducting 8.5 uA at rest. It damped the small echo so much that the 2 uA echo was no longer armed at ff_cold. The shift resistor went back to 30 um, which leaves both clamps below 0.4 uA at rest.
- **A clamp referred to the input level.** An experiment with an ideal clamp referred to the DC level of `in` (dead zone of 25 mV, 800 Ohm beyond it) gave 44 ps of TIA walk over 2 uA to 2 mA, against about 300 ps for the clamps taken from `out`. A clamp referred to a replica of the input level was expected to give more margin. It is built in the second cut below.
- **Model bins.** Outside signoff, some nfet_01v8 sizes (w=4 nf=2 at l=1) stop ngspice with "Dsub is negative". signoff runs ngspice with `ngbehavior=hsa` and `ng_nomodcheck`. Private runs now use the same start-up file so that they match the sign-off runs.

Second cut, clamps referred to a replica of the rest level and a DC-block charger.

- **Replica offset.** A 1/32 copy of M1, the cascode, the boost source and RL, with its input tied to its output, sits 3 to 8 mV above the rest level of `in` (3.3 mV at ff_cold, 7.7 mV at ss_cold, from an operating point of the whole TIA). M1r was widened by 5 % to carry the share of the feed-forward device. The offset is small against the clamp knee and is used as it is.
- **Bias chain that stops ngspice.** An nfet_01v8 of 0.42/20 in the clamp bias chain made the operating point fail with NaN at ss_cold and ss_hot (tt and ff_cold ran). The chains are now built of 0.42/10 devices in series.
- **Clamp current at rest above the diode ratio.** With the bias diode at half the clamp width, the PMOS clamp carried 0.36 uA at tt and 0.50 uA at ff_cold instead of about 0.1 uA, because its drain sees 0.76 V and the diode's only 0.12 V, and the lvt device at L=0.35 has strong DIBL. The diode is now twice the clamp width and carries 12 nA (33 nA for the NMOS diode), which leaves 0.016 to 0.13 uA in the PMOS clamp and 0.019 to 0.036 uA in the NMOS clamp over the four corners (`clamp`).
- **PMOS clamp too weak at +150 mV.** With the gate divider at one fifth, the `clamp` bench gave 1.9 kOhm at +150 mV at tt. `out` bottoms near 0.1 V there, so the gate moved only 130 mV. The PMOS diode now takes its source from a tap at one half of the excursion of `out` (the NMOS diode at 0.35), and the clamp is 80 um wide. The `clamp` bench now gives 352 to 531 Ohm at +150 mV and 183 to 473 Ohm at -150 mV over the four corners, both worst at ss_hot.
- **Charger stopped by the settle switch drop.** The first charger sensed `out` and fed `out`, so `out` sat up to 1 V above `in` (the settle switch saturates at a few mA) and the charger throttled itself with `in` at 0.60 V at 150 us (`tia_settle`, tt). The charger now senses and feeds `in` directly.
- **Charger throttled by its own switch.** The 2/0.5 device between the comparator and the charger mirror needed 1.2 V of gate drive for its 200 uA, so the current tapered from `in` = 0.68 V and `in` was still 14 mV low at 150 us. It is now a 10/0.15 switch in series with a 280 uA mirror, and the comparator uses L=1 devices for gain.
- **Charger offset and the slow last millivolts.** Near the rest level M1 alone closes the gap with a time constant near 40 us (1 uF against about 25 mS). With the comparator offset at 8 mV below the replica the charger stopped 14 mV short and `settle_us` was 145 at tt. At about 3 mV the charger brings `in` to within 5 mV of its final level by 80 us at tt, 116 us at ss_cold, 93 us at ss_hot and 65 us at ff_cold (`tia_settle`). The 5 mV band is enough because the level left with settle high is then corrected through RF with a time constant near 460 us, which moves `out` by about 0.1 V over milliseconds, and `ref` follows that within its 200 ns.
- **Clamps near 460 Ohm came early at 2 mA.** The first replica clamps (PMOS 80 um behind 150 Ohm, NMOS 40 um behind 230 Ohm, gates moved by capacitors from `out` at about a third) walked 504 ps at tt (`walk`): the 2 mA stop edge came 480 ps before the 2 uA one, and `in` swung 0.44 V. Series resistors of 460 Ohm made it worse (570 ps early) and gates without the capacitors worse still (2 mA 470 ps early, 200 uA 220 ps early). A large echo needs a clamp that holds `in` harder than a linear 460 Ohm, because the TIA output and the post-amplifiers already bring the 2 mA edge about 190 ps earlier than the 2 uA edge, measured from the input crossing (tt).
- **Gate capacitance multiplied by the drive.** Wider clamps (160/80 um, then 320/160 um) made walk worse (361 and 478 ps at tt). The capacitors that drive a gate also turn its gate-source capacitance into a Miller capacitance at `in` for small echoes (the 2 uA edge came 350 ps later at 320/160 um), and it disappears once `out` saturates, so large echoes come early. The clamps stay at 80/40 um and the drive comes from larger coupling capacitors.
- **A MOS capacitor for large echoes did nothing.** A 100 to 200 um PMOS varactor at `in` with its gate on a quiet replica node moved no edge by more than 10 ps, and was dropped.
- **Plateau at middle amplitudes, worst when cold.** Larger coupling capacitors and series resistors of 20 to 60 Ohm pulled the 2 mA edge back (a probe run at tt went from 286 to 193 ps over 2 uA, 200 uA, 630 uA and 2 mA), but the clamps then snap on just past the TIA's linear range and hold `in` on a plateau, so 200 and 630 uA come late. The subthreshold knee is sharper when cold, and the plateau with it: one such point walked 259 ps at ff_cold and 284 ps at ss_cold (`walk`). Halving the bias of both clamps moved the knee out by a few millivolts and helped at tt only. Series resistors of 150/230 Ohm flatten the plateau but let 2 mA come early again (296 ps at tt), and a second, standard-threshold clamp pair for large echoes did not change that.
- **Walk of the second cut.** With 12 nA and 33 nA in the bias diodes, diodes twice the clamp width, and 0.7/1.05 um strips in series, walk is 219 ps at tt, 268 ps at ss_cold, 212 ps at ss_hot and 232 ps at ff_cold (`walk`). That misses the 200 ps aim at every corner and the 250 ps limit at ss_cold. The first cut's clamps with this charger walked 199 ps at tt and 266 ps at ss_cold, 27 ps more than the first cut there with the charger on `in` as the only change at that node, and they carry 0.68 uA at rest at ss_hot (`clamp`), so they were not taken back.
- **20 mA echoes marked late.** The 20 mA echo is marked about 2.1 ns after the 2 uA echo at every corner (`walk_wide_pp_ps` 2175 ps at tt, against 406 ps for the first cut). This stretch row is not met, and its cause has not been analysed yet.
- **Longer whole-receiver runs.** `function` now takes about 18 CPU minutes a corner against 8 for the first cut (tt and ss_cold, four runs sharing the machine), and `walk` about 10. The coupling capacitors and the extra nodes of the clamp drive are the likely cause. This was not measured apart.

- **Walk met on the extraction, missed on the schematic.** At ss_cold the second cut walks 268 ps on schematics, 257 ps with only `lm_pa1` extracted, 208 ps with only `lm_tia` extracted and 198 ps with both (`walk`, private configurations that differ only in the layout keys). The wiring of the drawn `lm_tia` is therefore worth about 60 ps of walk at ss_cold, in the helpful direction. The nodes are isolated in the next note.
- **The nodes behind it: the clamp sources and gates.** Walk decks at ss_cold on the extraction with groups of `lm_tia`'s 358 extracted capacitors removed: all of them 265 ps, those at the clamp drive nodes (gp, gn, sp1, sn1, sp, sn) 249 ps, those at sp and sn alone 253 ps, at gp alone 231 ps, at gn 202 ps; the groups at `a`, `out`, `in` and `ref`, at the bias lines, the replica, the cascode gate and the charger each moved it by 7 ps or less from 198 ps. The largest of them is 48 fF from sp (between the PMOS clamp and its series resistor) to ground, with 9 fF from gp to sp. Added to the schematic, sp 48 fF, sn 13 fF, gp-sp 9 fF and gn-sn 4 fF bring the schematic walk at ss_cold from 270 to 229 ps, and with the larger capacitors on gp and gn as well to 216 ps (100 fF on sp and 30 fF on sn to ground alone give 246 ps). Against the run without the sp and sn capacitors, they make the echoes of 2 to 63 uA 65 to 68 ps later and those of 200 and 630 uA only 13 to 21 ps later (2 mA 8 ps), so the late middle amplitudes no longer stand out. These are not drawn capacitors of the schematic yet: until they are, the schematic alone misses the walk row at ss_cold, and a layout change near the clamps can move the walk by up to about 50 ps.

Third cut, first attempt: limiters behind the clamps for echoes to 20 mA. It holds `in` within the rails on schematics, but its drawn limiters put 245 fF of wiring on `in` against the 100 fF of the `in_wiring` row, so it was not taken, and the front end stays the second cut. Figures in this part come from private decks of the `walk` bench's input network and grid on schematics of the whole receiver, one transient an amplitude, unless a bench is named.

- **Why the clamps cannot hold 20 mA.** Behind its 113 Ohm strip the PMOS clamp carries about 4 mA once its gate has fallen to ground, so for the top of a 20 mA echo `in` stands 2 V above rest (2.88 V at tt, 2.80 V at ss_cold). The inductor current grows to about 18 mA, and when the echo ends the NMOS clamp behind its own strip cannot supply it, so `in` falls to -1.1 V and the settle switch conducts. The 20 mA mark comes 2.1 ns late at tt and at ss_cold, and 11 mA there 1.3 ns late.
- **Form tried.** The clamps kept the knee that the walk to 2 mA was tuned on, and two standard-threshold limiters took over past about 0.5 V from rest. A 500/0.15 NMOS sank from `in` with its gate `gf` driven by an lvt follower from `in` (200 uA), and a 300/0.15 NMOS fed `in` from `vdd` on the lobe after the echo, its gate on a stack of two lvt diodes at about 1 uA, decoupled by a MOS capacitor. A PMOS limiter of the same strength at a static gate would need about 1000 um by a square-law estimate, with several times the junction and overlap on `in`, so it was not tried.
- **Limiter gate lost to body effect.** With the follower's body on `vss`, its Vgs reached 0.93 V at ss_cold while the limiter drew 13 mA, and `in` peaked at 1.63 V against `vdd` at 1.62 V (20 mA, 40 um follower). With the follower in its own p-well on its source, `in` peaked at 1.56 V there. A wider limiter did not help (1.56 V at 500 and at 600 um, 1.58 V at 400 um, 1.61 V at 300 um), because the sum of the follower's Vgs and the limiter's threshold sets the level.
- **lvt limiters leak at ff_hot.** An lvt limiter of 300 um carried 3.2 uA at rest at ff_hot with an lvt follower, and one of 600 um 1.3 uA with a standard-threshold follower. The standard-threshold limiters carried 0.31 uA (sinking) and 0.034 uA (sourcing) there (`clamp` with copies of the limiters held at the TIA's node voltages, schematic).
- **Gate of the second limiter.** With a standard-threshold diode over the lvt diode, the second limiter conducted from about 0.22 V below rest and carried 0.5 uA at rest at tt. Two lvt diodes set its gate near 1.16 V at tt, so that it started about 0.4 V below rest.
- **Overload with the limiters.** A 20 mA echo kept `in` between 0.30 and 1.44 V at tt, 0.36 and 1.56 V at ss_cold, 0.25 and 1.49 V at ss_hot, 0.33 and 1.35 V at ff_cold and 0.22 and 1.31 V at ff_hot (`overload`, schematic), 61 mV below `vdd` at ss_cold. A 50 mA echo took `in` 0.10 V above `vdd` at ss_cold and 0.06 V at ss_hot.
- **Large echoes still late.** With `in` held, the 20 mA echo was marked 0.45 to 0.59 ns after the earliest echo over the five corners (walk from 2 uA to 20 mA 542, 509, 590, 488 and 452 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot), and none was unmarked. The delay from `out` crossing `ref` to `stop` stays within 1.56 to 1.70 ns from 2 uA to 20 mA (ss_cold), so the lateness is in the TIA. At ss_cold `in` crosses its rest level 0.1 ns after the 2 uA echo does, and `out` crosses `ref` a further 0.4 ns later. `out` sits at 0.06 V for the whole echo, and after the crossing only RL pulls it up, against the clamp drive's coupling capacitors, at about 1.6 V/ns. A 40 um NMOS follower that keeps `out` above 0.3 to 0.5 V moved the 20 mA mark by less than 10 ps and brought 2 mA earlier, so it was dropped. Three limiter forms were recorded against the wide walk: a 300 um lvt limiter with a standard-threshold follower (490 and 452 ps at tt and ss_cold), a 300 um standard-threshold limiter with an lvt follower on `vss` (574 and 549 ps), and the form above (542 and 509 ps).
- **Pulse width with the limiters.** For echoes of 2.3 and 2.6 ns FWHM the walk from 2 uA to 20 mA was 408 and 471 ps at tt and 400 and 450 ps at ss_cold (2 uA to 2 mA 304 and 255 ps at tt, 291 and 230 ps at ss_cold).
- **Limiters cost the small echo.** The junctions of the limiters on `in` and the overlap of the second limiter to its decoupled gate load `in`, and the 2 uA echo came 88 ps later at tt. The walk from 2 uA to 2 mA on schematics went from 252 to 261 ps at tt and from 277 to 250 ps at ss_cold. With limiters of 200 and 100 um it was 239 ps at tt and 263 ps at ss_cold, and `in` reached 1.67 V at ss_cold.
- **The limiters do not fit the wiring budget on `in`.** Drawn next to the `in` track inside the first row's guard ring, the limiters brought the extracted wiring on `in` from 57 to 245 fF (`signoff run` of the block's own configuration, on a trial layout with DRC and LVS clean). Most of it is the coupling between the limiters' drain and source columns across each gate, about 1.5 fF for every 10 um of width with metal1 along the columns and 0.6 fF with li alone, and a trial with li columns gave 163 fF with about 10 Ohm in series on each side of the sinking limiter. By that figure the limiters could have about 280 um between them within 100 fF, which does not hold `in` below `vdd` at ss_cold. A review of the form by reading and arithmetic only (design review, third cut of the front end) also put the limiters' junctions and overlaps at about 0.34 pF on `in` (0.66 pF of TIA input capacitance against the plan's 0.4 pF, a ring near 217 MHz). A limiter for 20 mA needs a gate that moves faster than `in` itself, so that a narrow device carries the current, or a path that sinks the echo through the core, and neither was designed in this cut.
- **Clamp gates as drawn capacitors.** With the extracted capacitance of the second cut's clamp drive nodes added to the limiter schematic (about 200 fF at `gp`, 175 fF at `gn`, 60 fF at `sp`), its walk to 2 mA moved by -24, -26, +10, -3 and -8 ps (tt, ss_cold, ss_hot, ff_cold, ff_hot), most of it from `gp` and `gn`. On the second cut, 5 by 5 um and 7 by 7 um MIM capacitors from each clamp gate to `vss` gave 236 and 220 ps at tt but 281 and 283 ps at ss_cold, where the extraction walks 210 ps. The part of the extracted capacitance that the walk relies on there is the coupling of `gp` to `out` and to `sp1` and the load of `sp` (design notes above), not a load on the gates, so no capacitor was added to the schematic.
- **PMOS clamp at ff_hot, not mended.** The bias diode of the lvt PMOS clamp cannot set the gate above its source, and at ff_hot the clamp carries 4.5 uA with Vsg near zero (an lvt PMOS diode of 1/0.35 carries 30 nA at 0.02 V there and at 0.37 V at ss_cold). A diode whose drain is held low through a follower back to its gate would let the gate rise above the source, but the follower needs about 0.3 to 0.5 V of shift at every corner, where the standard-threshold PMOS gives 0.73 to 0.97 V and the lvt one 0.02 to 0.37 V at 30 nA, and it would leave `gp` without a restoring path for tens of microseconds after a large echo. It was not built.

Load level: walk at 1.98 V and 85 C. The walk row holds over 1.62 to 1.98 V and -20 to 85 C, but the locked corners put slow transistors only at 1.62 V and typical ones only at 1.8 V and 27 C. At ss, 1.98 V, 85 C with high passives the second cut walked 321.2 ps, and 255.4 ps at tt, 1.98 V, 85 C (`signoff/linmark_hot_high.toml`, extracted core). Figures in this part come from private decks of the `walk` bench's input network and 13 amplitudes, on the extracted core with the other blocks on schematics, at the twelve crossings of 1.62 and 1.98 V, -20 and 85 C with tt, ss and ff transistors and at tt, unless a bench is named.

- **Cause.** At ss, 85 C the crossing of `out - ref` for 2 mA led the one for 2 uA by 134 ps at 1.98 V and by 39 ps at 1.62 V, while the chain behind added the same 166 ps at both supplies. After the clipped first lobe `in` swings below rest, M1 turns off, node `a` rises to the supply and the cascode turns off, so only RL lifts `out`, at (vdd - out)/RL. With RL returned to an ideal 1.62 V source the same corner walked 231.7 ps.
- **Level wanted.** RL and the replica load returned to an ideal level of rep + V0 (never above `vdd` less 30 mV) walked at most 235 ps over the thirteen for V0 of 0.7 V and 218 ps for 0.8 V. Cold corners want a higher level (ss_cold 278 ps at 0.6 V), hot ones a lower (ss, 1.98 V, 85 C 250 ps at 0.9 V).
- **A sink, not a regulator.** A rail for RL would have to hold about 1 mA of load step for the length of an echo, tens of pF at tens of mV of droop, behind a loop of its own. Because only the supply moves the level, a DC sink on `out` does the same: it takes (vdd - level)/RL, measured by a resistor of about twelve times RL from `vdd` to a node that a shunt follower holds at the level, and mirrored 1:12 onto `out`, with the replica's share on `rep`.
- **A level on rep, not taken.** One lvt PMOS Vgs above `rep` walked at most 214 ps (ss_cold) and 209.5 ps at ss, 1.98 V, 85 C. That level sat 0.2 V lower at ff than at ss, so at ff, 1.62 V, 85 C the sink ran 171 uA, the 2 uA lobe at the `lm_pa2` output shrank by 2.6 % and the `arm_threshold` row of `make crossed` there went from 0.494 to 0.508, against at most 0.5. Returning the sink's current to node `a` and a cascode on the sink won back only 0.6 and 0.7 %: the rest is the cascode's lower current. Referred to `vss`, a PMOS Vgs from the bias current is flat over process within 40 mV, and the sink stays off at 1.62 V at ff.
- **Sink noise.** Without a filter the sink carried the noise of the level and the shunt, twelve times, into `out`, and the noise row went to 190 nA at tt and 229 nA at ff_hot (`noise`). Below the ring the inductor grounds `in` and the loop cannot reduce a current at `out`. 1.7 pF on the sink gate mended the 10 MHz to 1 GHz band (99.7 nA at tt), but not a trim's band: the trim-mode noise at the comparator input was 11.5 mV against 7.6 mV and `trim_noise` ended 3 steps off. An ideal filter at the sink's gate gave 7.5 mV, one at the level alone 7.9 mV. The gate now sits behind a 0.42/20 lvt PMOS into the 1.7 pF (7.9 mV, `trim_noise` within one step).
- **A sink only while `out` is low.** An ideal sink steered off while `out` is above rest less 0.15 or 0.3 V is positive feedback, latched `out` low and walked 5.2 and 0.4 ns at ss, 1.98 V, 85 C. Dropped.
- **A narrow PMOS on vss.** A 0.42/1 to 0.42/1.4 standard PMOS with its gate on `vss` is flat with temperature, but its level rose with the bias current at ss and at 1.98 V: ss_cold walked 230 to 253 ps and ss, 1.98 V, 85 C 208 to 243 ps.
- **The level as kept.** A 20/1 standard PMOS on 5 uA, its gate on 20 uA of bias current through 28 kOhm (0.44 to 0.77 V). The sink mirror loses about a tenth to the drain voltage of the shunt, which sits near the level while `out` sits near 0.77 V, so with a resistor of twelve times RL the level rose 0.09 V from 1.62 to 1.98 V (ss_cold). At 9.4 times RL (20 um) it rises by 0.02 V. On schematics the level is 1.61 to 1.76 V at 1.98 V and the sink carries 0.2 to 0.35 mA there; at 1.62 V it carries at most 37 uA (ss_cold), and none at ff.
- **Figures kept.** At most 221.0 ps over the thirteen (ss, 1.98 V, 85 C), 219.4 ps at ss_cold, 201.2 ps at tt, and at most 235.9 ps at twelve amplitudes a decade (ss_cold; `make walk-crossings`). The 2 uA lobe at the `lm_pa2` output falls by 1 to 3 % over the five corners, the arm threshold over it rises to 0.464 at ff_hot (from 0.45), and the noise row rises by 1.2 nA at ff_hot (133.6 nA). The sink's twelve fingers and their track add 19 fF of wiring to `out` (240 fF): a first sink of twenty 2/1 fingers cost 10 ps at ss_cold with its gate grounded.
- **The wide walk.** `out` recovers more slowly from a 20 mA echo now, whose lobe the settle switch holds near 0.5 V, and the walk from 2 uA to 20 mA rose by 4 to 142 ps (`walk`, 2124 to 2296 ps over the five corners). That row stays pending with the clamps.

### Layout of lm_tia

The block is drawn by `layout/lm_tia.tcl` with the kit's device generators, from one table of device sizes at the top of the script. The devices stand in six rows, each over a channel with one met3 track a net. Diffusion columns and resistor heads drop to their track on met2, gate spines and tap stubs on met1, and nets that appear in more than one row run up met4 risers at the left edge. Every transistor has its own tap strip above its gate bar, inside its own n-well for a PMOS device. The first row holds every device on `in` (M1, the feed-forward device, the settle switch, the clamps and their series resistors, RF, the charger's output device and its input pair), and the `in` track runs nearest the devices. A p+ guard ring surrounds that row, with its lower and upper sides on li so that the terminals cross them on met1 and met2. Each resistor stands between two shorted dummy strips, except the two short clamp resistors, and the two long filter resistors are split into strips in series. The MIM capacitors and the replica load (one 62 um strip) sit in the top row, away from `in`.

- **Via pads across columns (met1.2).** `sky130::via1_draw` widens met1 sideways to 0.36 um, so pads on neighbouring diffusion columns at 0.48 um pitch were 0.12 um apart. The script's vias now widen both metals along the wire instead.
- **MIM pads (capm.11, met3.6).** The met3 landing pads of the capacitor plates sat 1.2 um from the capacitor, against 1.34 um, and a bare via stack left too little met3 area. The pads moved down and were enlarged to 0.6 um.
- **Short clamp resistors (poly.1a).** The generator's contact heads reach 0.08 um into each end of a res_high_po_5p73 body, and Magic's rules want at least 0.35 um of body, so the shortest strip that passes is 0.51 um long. At 0.5 um Magic reported the error at some positions and not at others. The clamp resistors of l=0.3 and 0.5 um could therefore not be drawn. The schematic now takes 0.7 and 1.05 um, which are drawn as they are.
- **Clamp resistor values were sheet values.** The ohms named above for the clamp series resistors (20 to 60, 150/230, 460 Ohm) were worked out from the sheet resistance and the squares alone. The kit's model adds the contact heads, which dominate such short, wide strips: the 0.7 and 1.05 um strips of 5.7 um are 113 and 133 Ohm at tt and 126 and 148 Ohm at ss_cold (an operating point of the strips alone, with the generic model and with the width-specific model of the extraction, which agree within 1 %). The earlier trials kept their relative order, but not the values named.
- **Contact resistance of split strips.** The replica load was first drawn as three strips in series. Each strip of res_high_po_0p69 carries its own 390 Ohm of contact resistance in the model, so the split added 780 Ohm (2.5 %) to the replica load, which sets the replica level against RL. It is now one 62 um strip, and only the two filter resistors (`xrpf`, `xrr`) stay split.
- **Wiring on `in`.** The first extraction gave 77 fF on `in`, most of it to vdd (31 fF) and vss (19 fF). With the `in` track one slot clear of its neighbours it fell to 73.5 fF, and the guard ring about the input row brought it to 74.1 fF. With the longer clamp resistors of the second cut it is 73.9 fF (`in_wiring`, the same at every corner), against a budget of 100 fF.
- **Load level.** The sink, its filter, the shunt and the resistor from `vdd` sit in the top row beside the replica load, where `out` already has a track, and the level's bias and resistor in the third row with the other bias devices. The level's resistor is drawn as four strips of 14 um, short enough for that row, and the schematic holds the four strips, since each adds its own contact resistance. The block grows from 51,361 to 53,906 um2 and the wiring on `in` stays at 73.86 fF (`signoff run signoff/lm_tia.toml`).
- **Receiver on the extraction.** With `lm_tia` extracted (and `lm_pa1` drawn, the other blocks on schematics), the loop at tt has 106.4 deg of phase margin at 151 MHz and a loop gain of 20.6, against 113.5 deg at 170 MHz and 20.8 on schematics (`loop` on commit 8b40f6d, run L of the datasheet and the same bench with `--schematic`). The walk from 2 uA to 2 mA at tt is 197 ps, against 217 ps on schematics (`walk`). At 1.65 pF of APD capacitance the 20 mA echo of the wide range was left unmarked on the extraction (`walk`, tt, capd=1.65p), while the 2 uA to 2 mA walk there is 206 ps. At ss_cold the extracted walk is 198 ps (221 ps at 1.35 pF), and the 20 mA echo is left unmarked there too (`walk`, ss_cold).

## lm_pa1 and lm_pa2

- lm_pa1 tail in triode at the TIA level. An lvt pair at gm/Id 9 needs Vgs about 0.66 V at 0.6 mA, so with the input at 0.74 V the tail sat at 0.08 V. Fixed by running the pair near weak inversion (200/0.2, gm/Id about 19), tying its p-well (deep n-well) to the tail (about 20 mV), and widening the tail to 1200/1 (about 20 mV). The lowest usable input level is now 0.71 V at tt and 0.76 V at ss_cold. Because gm/Id is high, gain 4 needs only about 0.25 V across the loads, so the lm_pa1 output sits at vdd - 0.25 V and not at vdd - 0.45 V.
- lm_pa1 gain short at l=0.15. DIBL gave the pair an ro of about 1.2 kOhm against a 400 Ohm load. Fixed with l=0.2 (ro about 3.3 kOhm).
- Mirror ratios off by up to 20 %. Diode fingers of 2 um against tail fingers of 12 um differ in narrow-width Vt. Fixed by giving the diode and the tail the same finger width, and by checking the DAC step in simulation.
- DAC zero 0.01 mV off at code 10000. The one-unit steering switches were drawn at minimum width and had a different Vgs than the 16-unit switch, so the unit drains sat at different voltages. Fixed with one 1 um steering finger per unit. The zero is now below 1 uV.
- Slow trim-mode settling at ss_cold (78 ns, with a 21 ns tail). Plain pfet switches see only about 1.1 V of Vsg at 1.62 V and -20 C, plus body effect, so they stay resistive. Fixed with pfet_01v8_lvt switches, 40/0.35 (52 ns to 1 %). pfet_01v8_lvt needs l >= 0.35, or ngspice stops with "incomplete or empty netlist".
- ngspice: `let` vectors belong to the current plot, so a `while` counter is lost after the first analysis. Use `foreach` and store results in `const.` vectors. `meas` does not work on a noise plot, and `inoise_spectrum` is already in V/sqrt(Hz).
- DAC step is PTAT. The step is 2 Iunit/gm and gm/Id follows 1/T in weak inversion, so it is 0.41 mV at -20 C and about 0.6 mV at 85 C, whatever the bias. The range at ss_cold is -6.6/+6.1 mV, which still covers the untrimmed spread (within +-2.3 mV over 30 samples).
- **Gain row at ff_hot.** `pa1_ac` fed lm_pa1 an ideal 20 uA and gave 9.81 dB at ff_hot against the row's 11 to 15 dB. The pair runs near weak inversion, so its gain is Ib RL/(n UT), and the block gets its bias from the constant-gm lm_bias, 14.4 uA at ss_cold and 29.8 uA at ff_hot, which holds that product nearly flat. Fed from lm_bias, the bench gives 12.1, 11.7, 11.8, 12.4 and 12.3 dB at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 12.0, 13.8, 12.2, 11.5 and 9.8 dB with the ideal source.

### Layout of lm_pa1

The block is drawn by `layout/lm_pa1.tcl` with the kit's device generators. The tail is two rows of 60 fingers beside the bias diode, the input pair is a cross-coupled quad (A B over B A, two 10-finger halves a side) with a dummy at each row end in its own p-well inside deep n-well, the 32 DAC units (the half step among them) sit in one 4 by 8 array with dummy rows and columns, and the eight load strips lie in one row between two shorted dummy strips. Total W and L of every device are those of the schematic. Magic extracts each finger as its own device, so the extracted netlist has one mismatch draw a finger whatever the split.

- **Stale layout under a new run.** `load lm_pa1 -force` reads `build/lm_pa1.mag` if it exists, so a second run painted over the first and Magic reported errors of the old layout (diff/tap.10 at the ends of the inverter well's tap strip after they had been moved). The script now deletes the old file before it loads the cell.
- **Tap beside a dummy (diff/tap.3).** The lvt dummies of the pair sat 0.265 um from the tap ring of the pair's p-well. They were moved 0.1 um (left) and 0.15 um (right) inward.
- **Small gate pads (met1.6).** The generator's gate pad of a one-finger 0.15 um device is 0.29 by 0.23 um, below the 0.083 um2 minimum area when no wire joins it. The inverters are contacted on their lower pads, so the unused upper pads were enlarged.
- **Deep n-well ring (nwell.6 in KLayout, nwell.5a and 7 in Magic).** The n-well ring reached only 0.97 um inside the deep n-well edge, against 1.03 um. `signoff run signoff/lm_pa1.toml` failed DRC until the ring was widened.
- **Output loading.** The extraction puts about 96 fF of wiring on each output (43 fF of it to `tail`, mostly from the drain strips of the pair beside its source strips, and 17 fF between the outputs), against the 20 fF that the schematic estimated. The lm_pa1 bandwidth falls from 1205 to 931 MHz at tt (`pa_ac`) and the gain is unchanged. The walk at tt stays at 197 ps (`walk`, with the other blocks still on schematics), so the band-limit capacitor was left as it is.

## lm_trim and the offset bench

- The offset bench's DC sweeps took about 3 min a sample. ngspice in HSPICE mode (ngbehavior=hsa) solves a full operating point at every DC point, which falls back to gmin stepping near the trip (high gain) and at every point once lm_tcomp holds latches. Fix: one 2.5 mV coarse sweep a code, then nine single-point halvings (5 uV), now about 1 min a sample at tt. Options (itl1, itl2, reltol, rshunt) and `set ngbehavior` inside .control changed nothing.
- **gmin stepping at every DC point.** On a nominal ss_cold sample with `lm_pa1` extracted, a 40 mV sweep of 81 points took 15 s and started gmin stepping 62 times. Taken apart, the bias alone, `lm_pa1` alone and `lm_pa2` alone start none, but `lm_pa1` driving `lm_pa2` starts one at every point, far from the trip too, with or without `lm_tcomp`, and with itl2 at 1000. So every point costs one full stepping, in a sweep or alone. Fix: `option noopiter` (straight to the stepping, same trip points to the last digit, 200 s to 122 s a sample) and fewer points: a 5 mV coarse sweep (9 points) and ten halvings reach the same 5 uV as 17 points and nine halvings. A nominal sample now takes 82 s alone against 200 s (`signoff sim offset --corner ss_cold --samples 0`, code 16, 0.046 mV, trip points equal at every code).
- ngspice carries on after errors inside a .control loop and still reaches the last echo (an `indexing a scalar` error went unnoticed at first). offset.py now searches the log for errors and fails the run.
- `m=` on a subcircuit instance did not multiply the stand-in DAC units, so every bit had the same weight (the trip went with the number of ones in the code). Fix: separate unit instances, as the house rule asks for anyway.
- Icarus 13 returns 1 from `$isunknown` of a concatenation even when every bit is known, so the reset test failed on clean outputs. Fix: test each output with its own `$isunknown`. A declaration with an initialiser inside an initial block is static in Icarus and is set at time 0, which broke a "code held" check. Fix: declare at module scope and assign in sequence.
- d_cosim with Icarus maps ports in declaration order (inputs, then outputs) with the MSB of each vector first, and takes the first top-level module of the .vvp, so lm_trim needs no wrapper. `$ROOT/build/lm_trim.vvp` in sim_args works because signoff links the file into the run folder.

## lm_arm

- Charge stage first drove the hold node through a PMOS mirror of one pair side. The residual current of the off side at rest was larger than the 5 uA discharge, so the hold node sat high or tripped at -57 mV instead of -90 mV. Fixed with a 5-transistor decision stage whose output is squared up by two inverters before a PMOS charger.
- With the decision fed straight to the charger, the arm width followed how long the echo stayed past threshold (27 ns near threshold, 85 ns when clipped). Squaring up `fire` charges the hold node to the rail for any decision longer than a few hundred ps, so the width now moves only by about 6 ns (third lobe of a large echo re-fires).
- A 2/0.15 threshold pair left its tail node at 0.15 V at ss_cold (tail in triode, threshold moving). A 6/0.5 pair keeps the tail near 0.29 V and cuts the pair offset, which adds straight to the threshold.
- The width scales with 1/ib, and lm_bias gives 14.4 uA at ss_cold. With 20 uA the block bench gives 34 to 48 ns over corners, and with the real bias current ss_cold gives 57 to 63 ns, so the tt width was set near 37 ns. The threshold also drops to about -70 mV at ss_cold with the real bias current.
- In the whole chain at code 10000 the 2 uA echo peaks at only -95 mV (tt), -93 mV (ss_cold) and -86 mV (ss_hot) at the lm_pa2 output, half the planned -190 mV. With the -90 mV threshold (about -97 mV at ss_hot with its real bias) the 2 uA echo is not armed at ss_hot. Either the chain gain is restored or xr1a is shortened: l=32 gives -64 mV and l=28 gives -52 mV at tt (-56 mV at ss_hot, -45 mV at ss_cold).
- **Threshold too close to the 2 uA echo.** With xr1a at l=28 the smallest armed echo was about 1.2 uA at tt (from `late_arm`), 60 % of the 2 uA echo rather than the half that the budget asks. At ff, 1.62 V, 85 C with low passives (a crossed corner) the 2 uA echo peaked at -66 mV at the lm_pa2 output against -86 mV at tt, and was not armed. In the whole receiver (extracted core, 2 ps step) l=24 brings the smallest armed echo to between 0.9 and 1.1 uA at tt and between 1.4 and 1.7 uA at that crossing; l=26 leaves only 1.7 to 1.9 uA there.
- **Arm held by the baseline after a clipped echo.** With l=24, `function` at ff, 1.98 V, -20 C with high passives (a crossed corner) marked 2 echoes: the 63 uA echo 400 ns after the 2 mA echo gave no `stop`. A clipped echo drives `out` about 0.63 V down for some 2 ns and then 0.56 V up for some 6 ns (2 mA at ff_cold), so `ref`, its 200 ns low-pass, rises by 3 to 8 mV and `out - ref` leaves a baseline of -75 to -84 mV at the lm_pa2 output that decays over some 200 ns. Past the lower threshold it kept `arm` high until 470 ns after the 2 mA echo, so the first-edge latch was still set when the 63 uA echo came. At the locked ff_cold `arm` fell 374 ns after it, 26 ns before the next echo. A `ref` low-pass five times slower (xrr 950 um) marked all three, but the trim then picked code 24 against 16, because `ref` had not settled from the reset release when the search began, and the drawn `lm_tia` grew from 51,361 to 67,818 um2; it was not kept. Fix: `lm_arm` takes its input through 0.5 pF and 100 kOhm to the common mode of the lm_pa2 outputs (about 55 ns), which removes the slow baseline and the chain's DC offset from the threshold, and xr1a goes to l=22 to give back what the first lobe loses in the coupling. The smallest armed echo is then between 0.8 and 1.0 uA at tt and below 1.4 uA at ff_hot_low, and after the 2 mA echo of `function` `arm` falls 53 ns (tt), 120 ns (ff_cold) and 162 ns (ff_cold_rhigh) after it. A coupling of 0.3 pF (31 ns) with l=24 left between 1.7 and 2.0 uA at ff_hot_low. `comp_tran` no longer prints a DC arm threshold, which the coupling removes.
- **Review of the coupled input.** A review of the change (lm_arm alone, synthetic echoes) found the threshold spread by mismatch: 21.5 to 38 mV over 30 samples at ss_cold with 14 uA, 7 of them below 6 times the rms noise (25.8 mV, from 100 nA over 43 kOhm), mostly from the 4/0.15 devices of the gain and decision stages. At 8/0.5 they give 27 to 39 mV over 16 samples there (same bench); without mismatch the threshold is 32 mV at ss_cold (14 uA), 38 mV at tt (20 uA), 42 mV at ss_hot (19 uA) and 36 mV at ff_cold (23 uA). It follows the pair's overdrive, so over corners and mismatch it does not fit the 17 mV between the budget's two ends (6 times the noise, half the 2 uA echo): that needs a threshold set by an explicit offset on the coupled gates, and is listed in `signoff/pending`. The same review found that the coupling keeps 94 % of the first lobe and that `arm` still leads the crossing by more than 1.5 ns, and three smaller items for later work: loading `code_in` in normal mode steps the chain by the untrimmed offset, which can fire `arm` for up to 160 ns (a datasheet rule: no echo within 200 ns of the load); after a clipped echo that stays clipped longer on one side, the coupling leaves a baseline of the other sign and a 2 uA echo 60 ns later was not armed at ss_hot with 28 uA (`echo_pair` should sweep both asymmetries); and with 28 uA (ff_hot_low) `arm` is only 26 to 28 ns wide against 30 to 60 ns.

Third cut: a threshold from a flat offset. The echo lobe at the lm_pa2 output is nearly flat over the corners, while an offset taken from the constant-gm bias follows 1/(mu R), so the threshold now comes from an explicit offset on the coupled gates, made by a Vbe and Delta-Vbe reference inside `lm_arm`. Figures are from `arm_threshold` on the extracted core.

- **Flat offset.** Each branch of the reference carries Vbe/Rc + Vt ln(8)/R from vertical PNPs (one unit against eight), an amplifier holds the two emitter nodes equal, and a copy of the branch current through Rx and Ry biases the gates from two taps through the 100 kOhm resistors. The gate offset is 22.5 to 23.3 mV over six corners, and the lobe at which `arm` fires is 29.8 to 32.2 mV: 31.3, 32.2, 31.1, 31.8 and 31.5 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and 29.8 mV at ff, 1.62 V, 85 C. The lobe is about 1.36 times the gate offset, from what the coupling loses and the overdrive that the three stages need within the 2 ns lobe.
- **Self-biased forcing missed with the supply.** Forcing the emitter nodes with an NMOS pair in the branches left them 14, then 8.7, then 5 mV apart at ss_cold as the devices grew, and the other way at ff_hot, and the offset moved from 25 to 36 mV. The forcing devices saw different drain voltages (DIBL, body effect) and a PMOS went into triode at 1.62 V, -20 C. Fix: an amplifier with an lvt NMOS pair drives the PMOS gates.
- **Start-up kick left on at ff_hot.** A standard-threshold sense device at the emitter node (0.59 V at 85 C) left the kick at 0.65 V, pulling 1.9 uA from the PMOS gate node; the emitter nodes ended 37 mV apart and the offset was 41.9 mV. Fix: an lvt sense device and a weaker kick. `startup` now ramps `lm_arm` on its bias output and holds the offset to 2 % of its operating point 2 us after the ramp (0.01 to 0.07 % over the five corners).
- **No single flat threshold fits every corner by much.** The 2 uA lobe is 85.2, 80.6, 75.9, 87.6 and 69.3 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, and 60.5 mV at ff, 1.62 V, 85 C, below the 93 and 86 mV that the plan assumed for ss_cold and ff_hot. The ss_hot noise bound (30.5 mV) and the ff, 1.62 V, 85 C lobe bound (30.3 mV) leave almost no room. Two things give the 1.4 to 2.2 % margins: Rx is drawn twice as wide as Rc, so the poly width raises the offset 2 % at ss and lowers it at ff, and the threshold itself sits 5 % lower at the hot ff crossing than at tt.
- **Arm width.** With the discharge from ib the width was 22 to 25 ns at ff_hot and the hot ff crossing. The discharge is now a copy of the reference current, which follows only the resistors, and the width is 37.5 to 45.9 ns at 2 uA at all six corners.
- **Mismatch, three attempts** (the arm path alone, 12 samples, unless stated). A 6/0.5 pair gave 28.1 to 39.2 mV (sigma 3.6 mV, gate offset sigma 1.1 mV). An 8/1 pair with l=30 loads, 32/4 reference devices and a 0.7 um Rx gave a sigma of 2.2 mV, and 3.0 mV (9 %) in the 30-sample run of the whole row; this one is kept. A 24/1 pair gave 1.9 mV (5.2 %) with more load on lm_pa2, and was not kept. `make arm-mismatch` (30 samples each) puts the threshold at 25.8 to 37.7 mV at ss_cold, where 1 sample passes half the 2 uA lobe (0.546), and at 24.8 to 36.2 mV at ff_hot, where 5 samples pass half the lobe and 10 fall below 6 times the noise (15 of 30 miss). The window there is only 1.14 to 1.18 wide in the samples, and would need a spread of about 3.5 %. A larger pair loads lm_pa2 through the coupling capacitors, and once the pair is large the reference (2 %) and the gain stage take over. A trim of the arm offset, which comes with the arming self-test, or a bipolar input pair are the next steps; the run stays in `signoff/pending`.
- **Bench.** `arm_threshold` runs the whole receiver for the rms noise at the comparator input (.noise, 10 MHz to 1 GHz) and the first lobe of the 2 uA echo, read against the level before the echo, and a separate lm_bias, lm_pa2, lm_arm path loaded by lm_tcomp, fed with lobes of the lm_pa1 output's shape through copies of lm_pa1's loads. The depth is bisected 8 times. Stepping at 100 ps with `trtol=1` moves the threshold by 0.002 mV against a 5 ps step. It takes about 1.8 CPU minutes a corner.

## lm_tcomp

- First cut (lvt L=0.35 diode loads, cross ratio 0.85, PMOS/NMOS mirror to a rail-to-rail node and plain inverters) had 285 ps of delay spread between a 0.12 V ramp and a clipped 0.5 V step. A slow crossing lags each pole by its time constant, while a saturated step recovers in about 0.7 of it, and the high-impedance output node had to slew 0.85 V. Fixed by a lower cross ratio (2/3), a single mirror stage, and a resistor-feedback inverter that holds the summing node at its trip point: 7 ps at tt, 40 to 55 ps at the other corners.
- Standard-threshold inverters around the trip point were nearly off at 1.62 V, -20 C, so cmp sat at mid-rail with a +2 mV input. lvt inverters fix it.
- The summing node sits at the inverter trip point and the mirror diode at its own Vgs, which gave a systematic offset of -3.9 to +2 mV over corners. A 6/0.5 NMOS mirror brings it to -1.1 to +1.3 mV at the comparator input.
- pfet_01v8_lvt has no model bin below L=0.35; ngspice stops with "could not find a valid modelname".
- **First edge lost at the arm edge.** The block latch closed about 40 ps after `arm`, but the flop left reset only after `arm_buf` (a buf_1 on 10 fF, 179 ps at tt and 334 ps at ss_cold) and its own recovery. A `cmp` edge in between was neither blocked nor taken, and `stop` came at the next ring edge. `tcomp_gate` on the first cut has one such window at tt (`cmp` 96 ps before `arm`) and two at ss_cold (129 and 78 ps before). `late_arm` on the first cut at ss_cold marks 4 of 27 echoes late, two of them at the next ring edge 7.7 ns later. At tt the window lies between two of its echoes (leads of -299 and -357 ps), and `late_arm` misses it there.
- **A later latch alone still marks late.** The flop takes an edge that comes while it leaves reset, but gives `hit` only at the reset release. With only the latch's closing delayed (a dlygate4sd3), no edge was lost, but such a `stop` was up to 90 ps late at tt and 220 ps at ss_cold in a block sweep, and the first cut's own `stop` comes up to 169 ps (tt) and 278 ps (ss_cold) late in `tcomp_gate`. The fix holds the flop's D input (`pass`) low until `enable`, a dlygate4sd1 after `arm`, so that such an edge is refused, and closes the latch a clkdlybuf4s50 after `enable`, so that a refused edge is always blocked. `tcomp_gate` now gives `enable` at 156 ps and the closing at 560 ps after `arm` at tt (291 and 959 ps at ss_cold). It blocks every edge up to 257 ps after `arm` and takes every edge from 308 ps on at tt (427 and 477 ps at ss_cold), at most 1 ps (21 ps at ss_cold) later than a normal mark.
- **dlygate4sd3 does not track the corners.** It gave 420 ps at tt, 409 ps at ss_cold and 273 ps at ff_cold, against 428, 742 and 292 ps for clkdlybuf4s50 and 141, 277 and 90 ps for dlygate4sd1 (arm edge to output, 30 fF on `arm`).
- **Hold once taken.** With the first-edge flop, `late` could rise with `hit` already set, and the next ring edge would have clocked a zero, so `pass` also took `stop`. The hit latch of the third cut is set by `mark_n` only, so later ring edges cannot clear it, and `pass` no longer takes `stop`.
- **Early echoes.** An echo whose `cmp` rose more than its high time (about 3 ns, the ring at the comparator is near 150 MHz) less the closing delay before `arm` is still marked at the next ring edge, as in the first cut with 40 ps. `late_arm` stepped `arm` to at most 0.86 ns after the crossing, well short of that.
- **Arming after the crossing is blocked.** Near-threshold echoes whose `arm` rises more than about 0.1 ns after their crossing were mostly marked by the first cut and are now blocked, because their `cmp` rises before `enable`. In `late_arm` they lie within 0.1 nA (tt) and 0.25 nA (ss_cold) of the amplitude below which the echo no longer arms.

Third cut: an arbiter in place of the first-edge flop. Figures are from `tcomp_gate` and `late_arm` (schematic of lm_tcomp, lm_tia and lm_pa1 extracted in `late_arm`).

- **Late mark at the boundary.** `late_arm` at ss_cold marked one echo late (lead -142.9 ps, `stop` 6.436 ns after onset against 5.473 ns). `pass` rose about 35 ps before `cmp`, so the dfrtp_1 sat at its setup boundary. A cross-coupled pair of the kit's flop sizes regenerates with a time constant of 490 ps at ss, 1.62 V, -20 C, because its hvt PMOS is barely on at mid-rail, while an lvt pair does the same in 23 to 28 ps. Bisected to the blocked-to-taken boundary (lm_tcomp alone, 2 ps step), the flop's mark came 56 ps late 10 ps from the boundary, 572 ps late at 1 ps and 2.0 ns late at the simulator's floor at ss_cold (14, 70 and 292 ps at tt).
- **First attempt, a clocked StrongARM sampler.** `cmp` clocked an lvt StrongARM with `pass` and its complement at the inputs, feeding a set-only latch. At ss_cold a mark came 130 ps late 10 ps from the boundary, 390 ps late at 1 ps and 2.2 ns late at the floor. `pass` switches during the evaluation, the side whose input turns off loses its path to ground, and both outputs settle near 0.8 V. A variant with a fixed reference current took 265 ps to decide even with `pass` long high.
- **Second attempt, an arbiter alone.** An lvt NAND mutex decides whether `pass` or `cmp` rose first, and a filter fed from the other side gives `pass_won` only once the race is settled. The race settles with a time constant near 28 ps, but a mark still came 98 ps late 10 ps from the boundary and 299 ps late at the floor at ss_cold, because a close race also waits for the mutex, the winner's recovery and the filter while a normal mark does not.
- **Third attempt, kept: the arbiter with the mark held for `cmp_delayed`.** The set gate of the hit latch also waits for `cmp` through a dlymetal6s2s (105 ps at tt, 184 ps at ss_cold), about as long as the arbiter takes to settle a race of a few ps, so a narrowly won edge comes with the normal delay. `cmp` itself stays in the gate, so `pass` winning as `cmp` falls marks nothing. Bisected at a 2 ps step, a mark is at most 8 ps late 10 ps from the boundary, 27 to 72 ps late at 1 ps and 110 to 222 ps late at the floor over the five corners. At 56 to 62 ps per decade of distance, a mark would be 250 ps late only within about 1 fs of the boundary at the ss corners. No form removes metastability, it only narrows the window.
- **`cmp` loaded by the arbiter.** The request devices and the mark gate load `cmp` by about 10 fF, which slowed the comparator output by 26 ps at tt. A wider comparator output inverter won it back but raised `comp_tran`'s tcomp_walk from 32 to 56 ps. The driver is now a mux2i_2 and an inv_4 in place of a mux2_1 and a buf_2, and the input crossing to `stop` moves by -38 to +4.3 ps over the corners (tcomp_walk 37.3 ps, `walk` at tt 223.9 ps).
- **`tcomp_gate` could not see the late window.** Its 50 ps steps rarely land within a few ps of the boundary. From the coarse run's blocked-to-taken step, the deck now halves the gap six times and runs seven windows 0.5 ps apart, each its own run at a 2 ps step, and counts a late window if it finds no single boundary or the fine windows do not straddle it. On the flop it finds three late windows at ss_cold (`cmp` 445.5 to 446.5 ps after `arm`); on the arbiter none at any of the five corners. The boundary now lies 297 ps after `arm` at tt and 527 ps at ss_cold, still 250 to 410 ps before the block latch closes. The coarse run stopped at ss_hot with a step of 2.5e-23 s at the end of a falling ring edge, with the flop too; trtol = 1 steps through it.
- **`late_arm` on the arbiter.** No late mark at tt (44 echoes stepped) or ss_cold (29), and the echo at lead -142.9 ps at ss_cold is now blocked.

## lm_bias

- pfet_01v8 at L=1 to 2 needs 1.2 to 1.8 V of gate drive at 20 uA (reverse short-channel effect), which does not fit 1.62 V. The mirrors are pfet_01v8_lvt 20/2 (0.75 V at tt, 0.89 V at ss_cold).
- The constant-gm current follows 1/(mu R^2): 20.4 uA at tt, 14.5 uA at ss_cold, 18.7 uA at ss_hot, 23.0 uA at ff_cold (into 0.6 V). Blocks that set a time or a threshold from ib move with it.
- With the kick device disconnected, the operating point still finds the live state but the ramp leaves the core dead (nA), so `startup` prints 100. The live-current floor is 5 uA, well under the 14.4 uA of ss_cold.
- **The planted start-up fault at ff_hot.** With the start-up device's drain on a net of its own (`bias_startup_open`), the ramp leaves the core dead at tt, ss_cold, ss_hot and ff_cold (100 %), but at ff_hot the core starts by itself within the ramp (bias error 2.1e-6 %, run D of the datasheet): leakage at 85 C on the fast corner is enough to leave the zero-current state. The fault is caught at the other four corners, which the row needs; the start-up device stays, since the cold and slow corners need it.
- ngspice `.control` cannot read `.param vdd`; benches take the supply from a node (v(vdda)) instead.

## Model

`model/lm_rx_model.sv` is the receiver in real numbers with the macro's ports and `lm_trim` inside. Its input network is the APD capacitance, the 250 nH shunt to the DC block and two nodes of `lm_tia`, `in` and `out`. The currents that `lm_tia` draws from `in` and pushes into `out` are tables over both voltages, the capacitances between them come from the admittances at rest, and a lag of about 26 ps stands for the input device. `ref` is a low-pass of `out` with the share of `out` that it passes at speed. Each post-amplifier is its static transfer with one pole, the comparator a delay against the depth of the lobe before the crossing and the slope through it, and the DAC the offset that pa_dac's deck gives for each code. The model bench runs six decks through the extraction at the corner (`model_tia`, `model_tia_ac`, `model_chain`, `model_comparator`, `model_arm` and `pa_dac`), writes the parameter file and runs the model in Icarus.

- **Static tables miss the clamps at speed.** With the currents of a DC sweep of `in` and `out`, the model crossed zero 166 to 311 ps early for echoes of 200 uA to 2 mA (front end alone, tt). In a DC sweep the clamp gates sit on their diodes, while during an echo they follow `out` through the coupling capacitors: with `out` 0.66 V low the PMOS clamp draws about twice the current of the DC sweep at the same `in`. Fix: a raster of fast ramps of `in` (50 mV/ns) with `out` stepped to each level 20 ns before, whose difference from the DC sweep is added to the table. Its own error near rest (the ramps' charging current, about 10 uA) is taken off as the difference at the level of `out` at rest.
- **hsa mode slows the DC sweeps.** In ngspice's HSPICE mode, which signoff runs, `pa_dac` inside the model bench took 6 minutes (a gmin stepping at nearly every point) against 10 s without it, and its offsets differ by 0.5 %. The model bench keeps hsa, and `pa_dac` now has `option noopiter`, which gives the same offsets in 60 % of the time.
- **Slopes at rest.** The tables' slopes at rest are secants over a grid step, and the raster added 40 % to the current that `out` pushes back into `in`. The small echoes then came 45 to 60 ps late. Fix: both tables are shifted so that the model rests where the transistors do, and their slopes there are set to the admittances at 20 to 50 MHz.
- **Walk against the transistors, three attempts.** All on the extraction at tt, with the transistors' delays from the same netlist (2 uA to 2 mA, seven amplitudes): (1) DC tables with the raster's difference taken at the level of `out` nearest rest, 100 ps of walk error, worst at 630 uA; (2) with the slopes at rest from the admittances and the tables shifted to rest on zero current, 56 ps; (3) with the raster's ramps at 20 mV/ns instead of 50 mV/ns, 55 ps, so the ramps' speed does not limit it. The model then walks 200 ps against the transistors' 197 ps. What is left comes from two sides that partly cancel: the TIA model draws about 9 % more current at `in` than the transistors for echoes of 20 to 63 uA, where `out` moves by 0.1 to 0.2 V and the raster already shows the clamps conducting, so those echoes come 30 ps late; and from `out` to the crossing at the lm_pa2 output the post-amplifiers of the model are 35 to 57 ps slower than the transistors for echoes from 63 uA on, which limit. The row stays in `signoff/pending` with its figure.
- **Trim range at ss_cold.** The DAC's step is 0.41 mV at ss_cold, so its range is -6.6 to +6.2 mV there against about 8 mV at tt. Offsets of 7.6 mV that the model's trim was first given left 1.44 mV at ss_cold (codes 0 and 31). The model's trim now takes 20 offsets from -6 to +6 mV, within the range at every corner; the untrimmed offset of the 30 samples reaches 4.55 mV.
- **Fine walk.** `make model-fine` (model only, 37 amplitudes from 2 uA to 20 mA) gave a walk of 212, 180, 190 and 228 ps from 2 uA to 2 mA at tt, ss_cold, ss_hot and ff_cold, against 200, 149, 168 and 199 ps at the seven amplitudes of the walk bench, because the delay peaks between them near 20 uA and 260 uA. Up to 20 mA it walks 2.2 to 2.7 ns, as the transistors do.
- **Trimmed residuals.** `make model-trimmed` (at commit a1a9785) took the signed residuals of the offset bench's 30 samples at ss_cold (-0.58 to 0 mV, all of one sign, since the search ends on the highest code whose trip is at or above zero) into the model at ss_cold: walk 147 to 155 ps from 2 uA to 2 mA, no echo unmarked, against 149 ps at zero offset.
- **Model bench stopped on the faulty DAC.** The first whole run (commit 77fcf60) ended red on `dac_msb_swap_model`: the bench found the chain's trip from `stop` in a trim-mode sweep of +-3 mV, and with the MSB pair swapped code 10000 trips near 8 mV, so no figure came and the fault did not count as caught. The trip now comes from the zero crossing of the lm_pa2 output over the +-40 mV sweep (the comparator's own offset is under 0.1 mV at the `lm_pa1` input and is left out), and the faulty DAC gives 6.44 mV against 0.49 mV at tt.
- **Logic bench at exact code boundaries.** Around the model, offsets that fall exactly on a code (0.5 mV steps) picked the neighbouring code in 4 of 23 trims, because the model adds the offset and the DAC in volts and rounds differently from the bench's millivolts. Such an offset has no right side, so the bench accepts either neighbour there (within 1 nV) and checks every other offset exactly.
- **Icarus.** `case` on a string compares wrongly inside loops (`%cmp/u` width errors), subroutines take no unpacked arrays, and functions cannot call tasks, so the model reads its file with `if` chains into module arrays. A fine step during reset made the trim bench take minutes; the network is held at rest while `settle` is high.

## Trim procedure benches

`power_up` starts the whole receiver with the DC block at 0 V, ramps `vdd` in 10 us, holds `rst_n` low for 150 us, trims with `lm_trim` in d_cosim and then marks a 2 uA echo; `trim_noise` trims at tt with seeded noise at `in`. Both compare the code with the DC search of the offset bench at the same corner.

- **Step at the reset release.** While `settle` is high, `in` is left a few mV off its rest level and `out` is held equal to `in`. At the release `out` jumps by the TIA's gain times that error (-87 to +35 mV over the corners) and `ref` takes about 250 ns to follow. A trim 0.5 us after the release, as `function` had it, was one step off at tt and ss_cold (`out - ref` was -1.0 and +1.6 mV at the MSB decision). Fix: the datasheet asks for 2 us between the release and `trim`, and `function` now trims 2 us after its release. `power_up` then picks the DC search's code at every corner, and `out - ref` is at most 0.03 mV at the trim request.
- **Reset from time zero in d_cosim.** With `rst_n` low from the start, Icarus never saw a falling edge, the code stayed unknown, the bridges gave 00000 and the transient crawled at ss_cold. The bench starts `rst_n` high and drops it at 100 ns; at 1 ns d_cosim reported a time reversal at ss_hot and ff_cold.
- **Trim noise.** The seeded source has the input-referred spectrum of a trim-mode `.noise` run from 10 kHz to 50 MHz, as a PWL with points 5 ns apart (a 1 ns PWL cost 216 s a transient, because ngspice cuts its step at every breakpoint). It gives 7.6 mV rms at the comparator input (7.597 against 7.599 mV predicted, `make trim-noise-check`), about one trim step at the `lm_pa1` input, nine tenths of it between 0.3 and 10 MHz. Ten seeds at tt land on codes 14 to 16 against 15 from the DC search, whose trip at code 16 is only 2.4 uV below zero.
- **DAC step in trim mode.** The MSB step of the code (16 to 8 or 24) moves `out - ref` by 0.10 to 0.17 mV through the TIA, and about a quarter step is still there at the next decision.

## Echo pairs and supply rejection

- **Baseline after a clipped echo sets the echo separation.** A 20 mA echo holds `out` near 0.15 V for about 8 ns at tt, and `ref`, the 200 ns low-pass of `out`, integrates that and falls. `out - ref` is left at +18 mV 20 ns after the echo (about 235 mV at the comparator input), decaying with about 215 ns at tt and 270 ns at the ss corners. The step of the DC block (1.1 mV at `out`) is the smaller part, so the plan's 0.2 mV at 400 ns after a 20 mA echo missed this term (42 mV at the comparator input at tt). Each mV there moves a 2 uA mark by about 10 ps, and within 200 to 400 ns the baseline is larger than the 2 uA lobe and the echo gets no mark. Its sign depends on corner and amplitude (2 mA leaves a negative baseline at tt, a positive one at the ss corners). The datasheet asks for 1.2 us between echoes (ss_cold holds there by 7.5 ps). Holding `ref` while `arm` is high would keep it from integrating the clipped excursion; not tried.
- **`arm` long after clipped echoes at ff_cold.** `arm` stays high 124 ns after a 2 mA echo and 136 ns after 6.3 mA at ff_cold, past the 30 to 60 ns plan, and falls at 45 to 71 ns elsewhere.
- **Measure precision.** A `meas ... when` result keeps seven digits, 1 ps at 1.2 us. `echo_pair` takes its delays as `trig at=onset targ ...`. A run at 10 ps throughout (tt, 800 ns) gave a shift of 67.4 ps against 65.3 ps from the deck, at 980 against 150 CPU s.
- **Supply rejection.** The gain from `vdd` to the comparator input is 18 to 21 dB from 1 to 10 MHz and at most 23.5 dB near 146 MHz. An AC reading was checked once against a transient at tt with a 2 mV sine on `vdd`: 21.02 dB at 10 MHz and 23.47 dB at 150 MHz. The `psrr` row holds 24 dB, on which the datasheet's 0.2 mV ripple limit rests.

## Benches

- **Vectors lost between analyses.** In ngspice every transient opens a new plot, and `let` vectors of the old plot are no longer found. The `walk` bench keeps its running minimum and maximum in control variables instead.
- **Figure names with a decimal point.** signoff reads `delay_ps_6.3u` as `delay_ps_6`. The `walk` levels are written in nA so that every name is a plain word.
- **Loop probe.** The TIA's feedback paths all meet at `in`, so the `loop` bench breaks the loop at the gates of the input devices, not at RF. The clamp gate capacitance then shows up as the feedback capacitance it really is.
- **Step control in the walk deck.** ngspice changes its step limit within a run only at breakpoints and cuts the step to a tenth after each one. A 2 ps stretch from the comparator edge to the mark took 1.7 times the time points of a 10 ps run, and each level would need a run of its own to place it. The comparator and its gates carry most of the step error: at 10 ps the crossing lies within 0.3 ps of a 2 ps run, while `stop` is 1.3 to 1.8 ps late. The deck keeps 10 ps throughout, starts the echo at 0.5 ns and stops each run once its mark has risen (`stop when`, set again after every `reset`). Against 2 ps throughout at tt (17 levels), the walk moved by 0.17 ps. A 5 ps step was 0.26 to 0.35 ps late at 1.8 times the CPU time.
- **Walk on four amplitudes a decade.** The 13 levels from 2 uA to 2 mA walk 224, 210, 213, 224 and 233 ps at tt, ss_cold, ss_hot, ff_cold and ff_hot (run D of the datasheet, `.ci/run` of commit bebb626, extracted core), against 197, 198, 210, 186 and 234 ps on the seven levels of the second cut (224, 209, 211, 224 and 234 ps on 13 levels before the arm threshold change). The delay peaks near 356 uA (3.6 uA at ss_hot) and is lowest at 2 mA. The window reaches 11 ns past the onset, more than 5 ns past the latest normal mark, and with it the 20 mA echo is marked at every corner, 1.9 to 2.1 ns late; 11.2 mA comes 1.1 to 1.3 ns late at tt and the ss corners. Levels above 2 mA that give no mark within the window are counted apart and withhold only the wide walk.
- **function step.** `function` counts edges, so its largest step went from 20 ps to 200 ps (at tt the same code, each mark within 8 ps). It now runs at 1 ns, and silent sources hold the step to 200 ps from 2 ns before each echo to 20 ns after: the trim picked the same code at tt and ss_cold and each mark moved by at most 17 ps, at 102 CPU s at tt against about 6 minutes.
- **Trimmed walk needs the same draw twice.** The trim code of a mismatch sample comes from DC sweeps, and the echoes need a transient of the same sample. The two runs include exactly the same netlist, so ngspice draws the same devices, and the echo run checks the level of `stop` at zero input in trim mode against the side of zero on which the sweeps put that code's trip point. The trip is driven by a DC current drawn from `ref` and read as `out - ref`, so the whole receiver, TIA included, is simulated in both runs.
- **First cut misses the trimmed walk.** On the first cut at ss_cold, two mismatch samples gave 242 and 263 ps of walk over 2 uA to 2 mA at their trimmed codes (`walk_trimmed`, 2 samples), against 239 ps at code 10000 without mismatch.
- **Arming near its threshold.** The arm delay grows with the logarithm of the overdrive, so in `late_arm` the lead over the crossing goes from +0.5 to -0.5 ns within about 0.25 nA of a 1.2 uA echo at tt (1.1 nA of 0.99 uA at ss_cold). The search therefore bisects the amplitude 16 times between 0.25 and 2 uA and then interpolates against the logarithm of the amplitude above the largest one that did not arm.
- **Noise bench step.** The 2 uA transient of `noise` ran at 2 ps throughout. At a 10 ps largest step the peak, slope and jitter agree within 0.01 % at tt (97.815 against 97.816 nA, 49.345 against 49.343 ps), at 36 CPU s for the whole bench against 150 s.
- **Step size for the arm window.** A whole-receiver run of 82 ns at 2 ps throughout took 226 s. `trtol=1` with a 100 ps limit takes 952 steps and 10 s, and its arm, crossing and stop edges lie within 5, 0.2 and 7 ps of the 2 ps run (tt, 2 uA).

- **Offset samples ran into their time-out.** With `lm_pa1` extracted, every finger is its own device and each DC point of the offset sweeps costs about 4.5 times as much as on schematics. On a loaded machine a sample took 10 to 12 CPU minutes, and the bench's 10-minute limit stopped most of the 30 samples of a whole run. The limit is back at the 30-minute default and the configuration doubles every time-out (`patience = 2`). The trimmed walk runs the same sweeps on the whole receiver, estimated at 25 CPU minutes a sample, so it moved to `make walk-trimmed` and stands in `signoff/pending`.
- **Whole run after the sweep fix.** With `noopiter` and the shorter sweeps (the offset bench and the trimmed walk), a `.ci/run` of commit d258de6 on a clean clone took 1663 s on 8 cores, the receiver's spec group 1143 s of it and its three faults 491 s. Near the end of the spec group only `late_arm` at tt was seen running: its 46 runs go one after another in one command. The trimmed walk stays outside CI: `make walk-trimmed` took about 17 minutes on 8 cores (8 samples, each about 17 CPU minutes).
- **Whole run with the model and the trim benches.** `.ci/run` of commit a1a9785 on a clean clone took 3435 s on 8 cores, against 1663 s before this work: the receiver's spec group 1972 s and its faults 1433 s, while a recorded run of two simulations and a low-priority model run shared the machine for most of it. The model bench takes 6 to 12 minutes a corner on two threads (its `lm_tia` raster and DC sweeps, `pa_dac`, and at tt the transistors' walk), and the fault `dac_msb_swap_model` runs it again at every corner, two corners at a time, which is most of the fault time. `late_arm` (15 minutes at tt, its runs one after another) is the other long stretch. A trim-only model bench for `model_trim` and its fault (the network linearised at rest, which is where a trim runs) would take off most of the fault time; it is not built.
- **Start-up loads.** `startup` loaded every bias output with a 4/1 diode. Each output now feeds the bias diode of its own block, and `lm_arm` whole. The bias error stays below 1e-6 % at every corner, and the start-up device carries under 1e-12 nA at the end of the ramp, with a peak of 1 to 77 nA during it, which shows that the probe reads the device. The disconnected start-up device of `bias_startup_open` still gives 100 % at tt and ss_cold.
- **Arm window with noise.** `arm_noise` gives a 2 uA echo with seeded noise at `in` of the input-referred spectrum of a normal-mode `.noise` run (1 MHz to 1 GHz, 7.97 mV rms at the comparator input), with its slow band as points 5 ns apart from time zero and its fast band at 0.25 ns from 45 ns before the echo. With ten seeds at tt, `cmp` rose up to 8 times after the mark while `arm` was high (44 in all), every echo was marked once, 4875 to 5045 ps after its onset (4917 ps without noise), and the first-edge latch gave no second `stop`. The injected noise over the 30 ns before the echo was 5.007 mV against 4.920 mV predicted, and the bench fails itself outside 0.8 to 1.25 of the prediction.

- **Sweeps crossed in `signoff sim`.** `signoff sim signoff/linmark.toml walk` runs every `at` value of every row on the bench at every corner given, so with `walk_cap` and `walk_shape` one call made 25 runs, among them capacitance and pulse width crossed. `make walk-schematic` and `make walk-cap` pin the other parameter with a second `--at`, which gives one run a corner and value.
- **Overload bench.** `overload` finds the devices on `in` and `out` of `lm_tia` and on `out` and `ref` of `lm_pa1` in the netlist that signoff writes, schematic or extracted, and takes the largest voltage between any two of their terminals over a 20 ns run with one echo. Devices whose terminals sit on `vdd` and `vss` show the supply itself (1.98 V at the ff corners), and where several devices tie the one named is the first in netlist order. On the extraction the 50 mA echo raises `in` only to 2.94 V against 2.79 V for 20 mA at tt, while the schematic goes to 3.47 V; the cause was not found. The bench takes about 2.1 CPU minutes a corner (budget 10 at five corners).

- **Level names lost in a list.** A `walk` deck that chose its levels from a `set` list printed `delay_ps_2E-06`, because ngspice turns the words of such a list into numbers, and the model bench, which reads the delays by level, stopped. The levels are quoted in the list, and the deck prints the same lines as before to the last digit (ss and tt at 1.98 V and 85 C on the design of commit 027ef65).
- **Time reversal in `trim_noise`.** With the load level one of the ten seeds stopped on a time reversal in d_cosim at a clock edge: every edge fell on a point of the noise source, whose 5 ns grid cut the step there, and ngspice rejected a step after the logic had taken the edge. The points now lie halfway between the edges. The design before the change gives the same ten codes with either grid, and with the load level every seed ends within one step (7.9 mV rms at the comparator input).
- **`late_arm` stepped from a distant floor.** With the load level the search left the largest echo that did not arm at 796.9 nA while one of 803.7 nA still armed, 2.9 ns after its crossing, at ss_cold. The leads are interpolated in the logarithm of the overdrive over that floor, so the sixteen targets from -0.05 to -0.8 ns landed near one amplitude and gave -48 to -495 ps, and `late_arm_reach` missed (-495 against at most -500 ps). Four more rounds now quarter the interval under the smallest armed echo: floor 803.63 nA, leads down to -774 ps at ss_cold and -801 ps at tt, no late mark, 67 runs a corner against 54 and 58.

### CI time with five corners

A `signoff run --only spec` of commit 31a0533 at four corners took 259 CPU minutes (15,569 s user, on a machine shared with three other simulation jobs): `offset` 74, `model` 39, `late_arm` 27, `trim_noise` 25, `function` 25, `power_up` 21, `echo_pair` 17 and `noise` 10 CPU minutes, read from the processes of each run folder. A fifth corner adds a quarter to every corner bench, so each of the long benches was cut without changing its figures.

- **Start-up file written under a running deck.** The model bench failed at ss_hot with "Pclm is not positive" from the kit's model check: its two streams of decks share a folder, each run rewrote `.spiceinit`, and a deck that started while the other truncated it ran without `ng_nomodcheck`. The file is now replaced whole, and only when it differs.
- **Trip sweeps by Newton steps.** Every DC point of the trip sweeps costs a gmin stepping, and each code took 9 coarse points and 10 halvings. The first code still does, which gives the comparator input at the trip (the lm_pa2 output is linear there) and the slope of its coarse step. Every later code takes Newton steps on the comparator input from the line through the two trips before it, and two points half a resolution either side of the result bracket the trip as the halvings would, widened a resolution at a time if both lie on one side. About 4 points a code against 19: over six samples at ss_cold every code was the same and the trips lay within 4.6 uV of the halvings' (resolution 4.9 uV), at about 40 CPU s a sample. A Newton point is not written, because it can fall within the print precision of a bracket point, which `offset.py` refuses as a repeated input. `power_up` and `trim_noise` take their DC search from the same sweep (power_up at ss_cold: the same code, 167 against about 300 CPU s).
- **`pa_dac`'s sweeps.** Each code runs only the 2 mV grid points around its crossings, from the line through the last two codes, about 102 points against 544. ngspice's `meas ... when` reads a crossing between a sweep's first two points from the next two and fails on a two-point sweep, so one more point runs below. The offsets stay the same to the last digit at all five corners and with the MSB fault, at 17 against 77 CPU s at tt.
- **Trim-only model bench.** A trim holds the input network at rest, so `model_trim` runs only the rest levels, the chain (its wide sweep cut to +-40 mV), the comparator at 1 and 2 V/ns and `pa_dac`, and the model runs with `+lm_rx_trim_only`. Codes and residuals match the whole model bench at tt (0.485 mV) and ss_cold (0.407 mV), the MSB fault gives 6.44 and 6.13 mV, and it takes 70 to 100 CPU s a corner against 500 to 716 s for the whole model, which now runs at tt only.
- **`late_arm` side by side.** Four consecutive targets planned from the same points all landed high (552, 525, 501 and 479 ps for targets of 500 to 350 ps) and left holes, so the leads are cut into four descending runs stepped side by side, and each echo lands next to the one above it as before. The bisection runs three points a round. The run takes 4 minutes on four cores against 11, at about the same CPU time. At ss_cold it found one echo marked late (lead -142.9 ps, `stop` 963 ps after its normal delay) that the single steps had passed over (see lm_tcomp). Each run now ends once `arm` is low again after 12 ns (`stop when`), since nothing can mark after that: at tt every figure stayed the same (56 runs, 30 echoes stepped, no late mark, leads -1137.9 to 495.5 ps) at 415 against 698 CPU s (tt, both on a lightly loaded machine).
- **A shorter trim request in `trim_noise`.** With the request 1 us instead of 2 us after its 200 ns reset, two of the ten seeds stopped on a time reversal reported by d_cosim's Icarus shim (a step rejected after the logic had advanced, with `stop` toggling on the noise), so the bench keeps the datasheet's 2 us. Its ten trims take about 29 CPU minutes at tt, about half of it from the 5 ns points of the noise source, which double the time points of a run (146 against 68 CPU s for one trim without the noise).
- **Runs that start last run alone.** signoff starts the runs of the locked rows first, in the lock's order, and then those of the project's rows in the order they stand in `signoff/linmark.toml`, eight at a time. In run D of the datasheet (`.ci/run` of commit bebb626 on a clean clone) `trim_noise`, whose ten seeds take about 10 minutes of wall time five at a time, started 1888 s into the spec group and ran alone from 2285 s to 2465 s. The project's rows now stand longest first (`trim_noise`, `power_up`, `late_arm`, `echo_pair`, then `arm_noise`, `walk_cap` and `arm_threshold`). In run E (below) `trim_noise` started 529 s into the run and `late_arm` by 836 s, and the group ended with short runs (`model_trim`, `pa_dac`). The longest single run is now the model bench at tt, a locked row that starts where the lock puts it (523 to 1910 s): its `lm_tia` raster and DC tables run one after another in one deck, and splitting them is the next cut of wall time.
- **`model_trim` one slope a deck.** The trim-only model bench ran the comparator's two slopes in one deck after the chain. It now runs one deck a slope, side by side, while `pa_dac` runs beside the chain. Each point of the comparator deck is a run of its own, and the parameter file at tt is the same to the last digit, at 58 s of wall time against about 100 s. The DAC fault runs this bench at five corners two at a time, most of the fault group's time.
- **A cheaper clamp sweep lands elsewhere.** With `option noopiter` the `clamp` sweep takes 11 s at tt against 102 s, but its rest level comes out 0.85 mV higher (0.7638 against 0.7630 V) and the PMOS rest current 0.080 against 0.082 uA. A sweep that starts at 0.755 V without the option gives the same 0.7638 V, so the long sweep from 0.45 V reaches the rest level on another solution at 0.763 V (1.5 uA apart in the current into `in`). The sweep was left as it was, since the cut would move the figures; which element holds the second solution is not found yet.
- **Runs D and E.** Run D took 2955 s on 8 cores (spec group 2442 s, faults 462 s) and 18,820 s of user and 295 s of system CPU time. Run E (`.ci/run` of commit 80f3369 on a clean clone, with the two changes above) gave every figure of run D to the last digit in 2553 s (spec group 2107 s, faults 353 s) and 17,057 s of user and 259 s of system time, 289 CPU minutes. Both ran on a machine on which `noise` at tt alone took 49 s against 36 s in the session that measured the earlier runs; the same design, commit bebb626, landed elsewhere in 1803 s. Run F (commit be0b3f3, comments and documents only, with no CPU reading) gave the same figures again in 2205 s (spec group 1760 s, faults 380 s) and 14,252 s of user and 231 s of system time, 241 CPU minutes; the spread between runs of the same design is that of the machine. All three miss the 30 minutes and the 200 CPU minutes on this machine; the row `ci-time` in `signoff/pending` holds it.

CPU budget a bench, summing to 200 CPU minutes for the whole `.ci/run`, against run E (CPU time of the processes in each bench's run folders, read every second; all five corners where a bench runs them):

| Bench | Budget | Run E |
|---|---|---|
| `trim_noise` (tt, ten seeds) | 27 | 38.9 |
| `late_arm` (tt, ss_cold) | 22 | 31.2 |
| `echo_pair` | 19 | 27.5 |
| `offset` (30 samples at ss_cold) | 19 | 27.4 |
| `walk` with `walk_cap` (two more runs at tt) | 18 | 25.4 |
| `model` (tt) | 13 | 19.1 |
| `power_up` | 13 | 18.6 |
| `model_trim`, clean and with `dac_msb_swap_model` | 13 | 19.0 |
| `arm_threshold` | 12 | 17.7 |
| `function` | 12 | 16.7 |
| `arm_noise` (tt, ten seeds) | 11 | 15.3 |
| `clamp` | 7 | 9.8 |
| `noise` | 3 | 4.5 |
| `tcomp_gate` (tt, ss_cold, ff_hot) | 3 | 4.5 |
| `pa_dac`, clean and with `dac_msb_swap` | 2 | 2.7 |
| `flow` | 1 | 1.8 |
| the rest: `tia_settle`, `psrr`, `supply`, `loop`, `startup`, `logic`, `trim_sign`, `bias_startup_open`, both drawn blocks' configurations, the builds and the unit tests | 5 | 7.9 |
| whole `.ci/run` | 200 | 288.6 |

Every bench runs about 1.4 times its budget on this machine, so the budgets hold only on one about 1.45 times faster. In run H (`.ci/run` of commit 7861a51, with `overload` and `walk_shape` added) every bench took about 1.3 times its run E time again, 386 CPU minutes and 3391 s in all; `overload` took 9.8 CPU minutes against its budget of 10, and `walk` with its eleven runs 46.6, about 17 of them `walk_shape`'s four against a budget of 15. The next cuts in order of size would be `trim_noise`'s noise source (its 5 ns points double the time points of each trim) and `late_arm`'s number of runs, both of which move figures and need the comparison of before and after.

## Crossed corners

`make crossed` runs each block's shortest bench at four crossings beside the locked corners: ss at 1.98 V and -20 C (ss_cold_high), ff at 1.62 V and 85 C (ff_hot_low), ss transistors with low passives at 1.62 V and -20 C (ss_cold_rlow) and ff transistors with high passives at 1.98 V and -20 C (ff_cold_rhigh), all with `lm_tia` and `lm_pa1` extracted. One run of the second cut (bias_op, startup, loop, clamp, tia_settle, pa_ac, pa_dac, comp_tran, tcomp_gate, function, walk) gave:

- **ff_hot_low failed at first.** The 2 uA echo gave no `stop` at code 10000 (`walk`), the PMOS clamp carried 4.4 uA at rest against the 0.4 uA budget (`clamp`), and the chain gain in `pa_ac` fell to 20.2 dB with 16 mV of common-mode margin at the `lm_pa1` input (that bench feeds each block an ideal 20 uA, while `lm_bias` gives 28 uA there). After a trim, `function` still marked all three echoes there (code 15).
- **Unarmed 2 uA echo: the arm threshold.** In the whole receiver the 2 uA echo peaked at -66 mV at the lm_pa2 output there against -86 mV at tt, while the arm threshold, set by the pair's overdrive, rises with the hotter, larger bias. The threshold was nearer the 2 uA peak than the budget's half (see lm_arm). With xr1a at l=24 `make crossed CROSSED=ff_hot_low` gives walk 193 ps with every echo marked (188 and 195 ps with the APD capacitance 10 % off), `function` 3 echoes at code 15, reset time 72 us, smallest DAC step 0.58 mV, `tcomp_gate` 0, bias start-up below 1e-8 %.
- **PMOS clamp leakage at rest, listed.** The lvt clamp (80/0.35) leaks 4.4 uA with its gate 0.13 V above its source at 85 C on the ff corner. The bias diode runs at Vds near zero and the clamp at about 0.7 V, so drain-induced barrier lowering makes the clamp carry far more than its half of the diode's 12 nA. Two attempts: a standard-threshold clamp and diode (same sizes) carry 16 nA at rest there but lose the knee (2.4 kOhm at ff_hot_low, 4.0 kOhm at tt against 800 Ohm) and walk 284 ps at tt; lvt clamp and diode at l=0.5 carry 0.59 uA and walk 382 ps at tt (`clamp`, `walk`, extracted). The row stays missed at this crossing and is listed in `signoff/pending`; a diode that sees the clamp's drain voltage would be the next attempt.
- **Everything else holds.** Walk was 222 ps (ss_cold_high), 204 ps (ss_cold_rlow) and 237 ps (ff_cold_rhigh), at most 241 ps with the APD capacitance 10 % off. The reset time was 72 to 95 us, the DAC stayed monotonic (smallest step 0.41 mV), `tcomp_gate` and the bias start-up passed, and `function` marked three echoes at every crossing. `comp_tran` finished at three crossings (it was stopped at ff_cold_rhigh before its transient ended).
- **The 63 uA echo after a 2 mA echo at ff_cold_rhigh.** With the lower threshold (l=24, still DC-coupled) `function` there marked only 2 echoes: the baseline that `ref` leaves after the clipped 2 mA echo held `arm` high (see lm_arm). With the coupled `lm_arm` input all three are marked.
- **Final run.** `make crossed` on the design of commit d258de6 (coupled `lm_arm`, 8/0.5 gain and decision stages): walk 222, 193, 204 and 237 ps (ss_cold_high, ff_hot_low, ss_cold_rlow, ff_cold_rhigh), 184 to 240 ps with the APD capacitance 10 % off; `function` 3 echoes at each (codes 16, 15, 15, 16); reset time 72 to 95 us; smallest DAC step 0.41 mV; `tcomp_gate` 0; bias error below 1e-8 %; clamps within budget except the PMOS clamp at rest at ff_hot_low (4.4 uA). `comp_tran` there gives `arm` 29 to 36 ns wide at ff_hot_low, short of the 30 to 60 ns plan for near-threshold echoes, and 39 to 52 ns at the other three crossings.
- **After the load level.** `make crossed` on the design of commit 16f948a: walk 211, 204, 205 and 204 ps (ss_cold_high, ff_hot_low, ss_cold_rlow, ff_cold_rhigh), at most 228 ps with the APD capacitance 10 % off; `function` 3 echoes at each; arm threshold at most 0.494 of the 2 uA lobe (ff_hot_low, 0.493 before) and at least 6.26 times the noise (ss_cold_high, 6.10 before); reset time 72 to 99 us; clamps within budget except the PMOS clamp at rest at ff_hot_low (4.41 uA). At 1.62 V the sink is off at ff, so ff_hot_low runs the circuits of before with the new devices idle. On the same circuits `loop` gives 106.1, 95.5, 103.8 and 109.8 deg of phase margin at the four crossings (run L of the datasheet).
