Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was shown with a failing case.
The plan was fixed for each, and the last column names the test or run that
covers it. "Pending" rows are listed in ``signoff/pending`` until their test
lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With ``stop = cmp and arm`` and a comparator without hysteresis, every
       later upward crossing of the ring inside the 30 to 60 ns arm window gives
       another edge (about 5 ns after the mark at 63 uA), so the TDC sees false
       targets.
     - fatal
     - The first rising ``cmp`` while ``arm`` is high sets a latch that drives
       ``stop``; the latch clears when ``arm`` falls and is bypassed in trim.
     - ``function`` (one ``stop`` edge per echo, none between echoes);
       ``arm_window_noise`` (a 2 uA echo with seeded noise at ``in``, ten
       seeds at tt, one edge each and none late).
   * - R2
     - Residual offset is walk: at 2 uA the zero-crossing slope at the
       ``lm_pa1`` input is 3.4 to 6e6 V/s, so 1 mV costs 170 to 300 ps, and an
       offset-binary DAC without a zero code leaves 0.4 mV even without
       mismatch.
     - serious
     - A fixed half step makes code 10000 exactly zero; step 0.5 mV, range
       about +-8 mV; walk budget redone with 40 ps for residual offset.
     - ``walk`` at code 10000 at every corner; ``pa_dac`` (zero at 10000);
       ``make model-trimmed`` (the model's walk with each of the 30 residuals
       of the offset bench at ss_cold, a recorded run).
   * - R3
     - The echo was undefined. A 3 ns flat top with a low input Q puts the
       first crossing on the plateau, where the slope collapses and 2 uA jitter
       reaches 270 to 555 ps.
     - serious
     - One echo for every bench: 1 ns rise, 2 ns top, 1 ns fall; input
       resistance raised for a Q of 1.1 to 1.4.
     - Every timing bench uses that echo; ``noise`` (jitter) at every corner.
   * - R4
     - At 1.62 V and -20 C plain lvt clamps need about 0.68 V, so the core
       saturates from about 110 uA with no clamp conducting.
     - serious
     - Clamp gates level-shifted from the output in the first cut, biased
       from a replica of the rest level of ``in`` in the second (T1, T2).
     - ``walk`` at ss_cold, and ``clamp`` at every corner (current at rest
       and resistance 150 mV from rest at ``in``).
   * - R5
     - In trim mode the noise at the ``lm_pa1`` input is about 0.4 mV rms
       against a 0.5 mV step, so noise picks wrong codes in 0.5 to 3 % of
       parts; DC sweeps cannot show it.
     - serious
     - A capacitor switched onto the ``lm_pa2`` outputs in trim mode narrows
       the chain to about 15 MHz.
     - ``pa_ac`` (trim bandwidth); ``trim_noise`` (ten trims at tt with
       seeded noise of the trim-mode spectrum at ``in``, each within one step
       of the DC search's code).
   * - R6
     - A 100 nF DC block settles through the TIA in 31 to 46 us, and an
       echo's charge on it still reaches the next echo through a 1 us
       ``ref``; benches starting from the operating point with rising echoes
       cannot see either.
     - serious
     - 1 uF DC block, 200 ns ``ref``, a switch across RF while ``rst_n`` is
       low, and ``function`` echoes in falling order.
     - ``function`` (2 mA, 63 uA, 2 uA in that order); ``power_up`` (trim
       after a power-up from a discharged DC block, at every corner);
       ``echo_pair`` (a 2 uA echo 1.2 us after a 20 mA echo, at every
       corner).
   * - R7
     - The planted fault "MSB array halved" still converges within one step,
       so it is never caught.
     - serious
     - The planted fault is a swapped MSB steering pair instead.
     - The fault ``dac_msb_swap``, caught by the ``pa_dac`` row and by the
       model's trim (``model_trim``, fault ``dac_msb_swap_model``) at every
       corner in each CI run, and by ``offset_trimmed`` with ``--release``.
   * - R8
     - The code is lost at every reset with no way to reload it, and an
       untrimmed part can hide a 2 uA echo from the arm threshold.
     - serious
     - ``code_in[4:0]`` and ``load`` added.
     - ``logic`` (the ``lm_trim`` bench around the model: trims in both
       signs, load with one edge, trim dropped, reset in a search, unknown
       outputs), row ``logic_bench``; fault ``trim_sign``.
   * - R9
     - The layout fault "RF drawn short" is caught by LVS, not by the analog
       row.
     - minor
     - The layout fault adds capacitance on ``in`` through a long strap
       instead.
     - The fault ``in_strap``, caught by ``in_wiring``.

Second review
-------------

A second reading of the plan gave four more cases. They were checked by
simulation where a circuit existed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - S1
     - Clamps that conduct while the core is still linear hold ``in`` nearly
       still, so the inductor current builds slowly and the crossing waits
       for the falling edge of the echo (about 1 ns of walk predicted).
     - serious
     - Held in form, not in size: the crossing came about 300 ps late at
       200 uA and early at 2 mA. The clamp width and shifts and the
       ``lm_pa1`` bandwidth were retuned over all four corners.
     - ``walk`` at every corner.
   * - S2
     - An echo just above the arming threshold can raise ``arm`` after the
       zero crossing, so the latch waits for a later, false rising ``cmp``.
     - serious
     - ``lm_tcomp`` samples ``cmp`` when ``arm`` rises and blocks the latch
       until ``arm`` falls if ``cmp`` is already high.
     - Built in ``lm_tcomp`` and seen in a development run at tt only. A
       bench case on the whole receiver: ``late_arm`` (see T5).
   * - S3
     - The start-up bench compares the bias with its own final value, so a
       bias stuck at zero current passes.
     - serious
     - ``startup`` takes its reference from a separate operating point and
       fails when either current is below a live minimum.
     - ``startup``.
   * - S4
     - A system without ``clk`` cannot load a stored code if ``load`` is
       clocked.
     - serious
     - ``load`` is synchronous and needs one rising ``clk`` edge while high;
       the datasheet states it.
     - ``lm_trim`` test bench (reload with exactly one edge).

Third review
------------

The first cut as built and the revised plan were read again before the
second cut. The findings and what covers them:

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Clamps referred to ``out`` follow (1+A0) times the excursion of
       ``in`` and look like tens of ohms near onset. Walk was met by a tuned
       cancellation with 11 ps to spare at ss_cold.
     - serious
     - Clamps referred to the rest level of ``in`` through a replica of the
       input device's operating point.
     - ``walk`` at every corner and ``walk_cap`` at tt, on the extracted
       core, and ``walk_trimmed`` over 8 samples at ss_cold (``make
       walk-trimmed``, 187 to 205 ps). On the schematic
       the second cut walks 268 ps at ss_cold; the extracted core meets the
       row (see the design notes).
   * - T2
     - A MOS clamp driven at its source cannot give a 20 to 40 mV dead zone
       and 300 to 800 Ohm beyond it.
     - serious
     - Budget as a knee: at most 0.4 uA at rest and at most 800 Ohm within
       150 mV of rest, with the gates driven from the amplified excursion.
     - ``clamp`` at every corner.
   * - T3
     - At power-up the 1 uF DC block starts at 0 V and RL alone charges it
       with a time constant near 1 ms, so a trim after a 150 us reset runs
       with the TIA saturated.
     - serious
     - ``lm_tia`` sources a charging current while ``settle`` is high,
       stopped as ``in`` reaches the replica level.
     - ``tia_settle`` at every corner; ``power_up`` at every corner (the
       whole receiver from a discharged DC block, 150 us of reset, trim 2 us
       after the release: the DC search's code at each corner, 2 uA echo
       marked).
   * - T4
     - An AC reading of the TIA input capacitance cannot catch a 100 fF
       strap, because the closed loop makes the input look inductive.
     - serious
     - The ``lm_tia`` row reads the extracted wiring capacitance on ``in``
       from the netlist.
     - ``in_wiring`` in ``signoff/lm_tia.toml`` (74 fF against at most
       100 fF) and the fault ``in_strap`` (174 fF).
   * - T5
     - The block latch of ``lm_tcomp`` closes before the first-edge flop
       leaves reset, so a rising ``cmp`` in that gap is lost and a later edge
       gives ``stop``.
     - serious
     - The flop takes edges only after a delay that covers its recovery, and
       the block latch closes after that delay, so an edge is either taken
       or blocked. The flop holds once it has taken an edge.
     - ``tcomp_gate`` (the block alone, first ``cmp`` edge stepped across
       ``arm``) and ``late_arm`` (whole receiver, arm lead stepped from -0.8
       to +0.5 ns), both at tt and ss_cold. On the first cut ``late_arm``
       gave four late marks at ss_cold. Before the third cut its echoes,
       stepped side by side, found one more at ss_cold, where the flop sat
       at its setup boundary; an lvt arbiter replaced the flop, and
       ``tcomp_gate`` now steps 0.5 ps windows across the boundary (tt,
       ss_cold, ff_hot in CI).
   * - T6
     - The new rows as first written add 230 to 350 CPU minutes.
     - serious
     - Eight samples of five amplitudes for the trimmed walk, capacitance at
       tt in CI, a fine step only around measured edges, and every sample
       and capacitance its own run.
     - The whole run's wall time, stated with each landing: 1663 s on 8
       cores for ``.ci/run`` of commit d258de6; the trimmed walk runs as
       ``make walk-trimmed``, outside CI.
   * - T7
     - Supply ripple reaches the comparator input amplified about 10 times
       through RL and the single-ended ``ref``.
     - serious
     - Reported, with a supply-noise requirement in the datasheet.
     - ``psrr`` at every corner (at most 23.5 dB from 1 to 300 MHz, against
       a project limit of 24 dB); the datasheet asks for ripple below
       0.2 mV peak in that band.


Found at the crossed corners
----------------------------

The crossed-corner runs of the second cut (``make crossed``) showed two faults
of the plan's arming, not found by a review. The arming input changed with
them, and that change was then reviewed in the same way, by a reviewer with
only the specification, the plan and the changed block (C3).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The arm threshold sat at 60 % of the 2 uA echo, not half, and rose
       with the bias current: at ff, 1.62 V, 85 C with low passives the
       2 uA echo was not armed.
     - serious
     - Threshold stage load ratio lowered; smallest armed echo near 0.9 uA
       at tt.
     - ``late_arm`` (amplitude at which ``arm`` rises at the crossing, tt
       and ss_cold), ``walk`` at every corner, ``make crossed``.
   * - C2
     - A clipped echo moves ``ref`` by 3 to 8 mV, and the baseline it
       leaves in ``out - ref`` held ``arm`` high for up to 470 ns, so the
       next echo 400 ns later was not marked at ff, 1.98 V, -20 C with high
       passives (26 ns to spare at the locked ff_cold).
     - serious
     - ``lm_arm`` takes its input through coupling capacitors (about
       55 ns), so neither that baseline nor the chain's offset reaches the
       threshold.
     - ``function`` at every corner (2 mA, 63 uA, 2 uA, 400 ns apart),
       ``make crossed``. The baseline's effect on the timing of the next
       echo: ``echo_pair`` at every corner (the datasheet's minimum echo
       separation of 1.2 us).
   * - C3
     - Review of the coupled input (``lm_arm`` alone): mismatch spread the
       threshold over 21.5 to 38 mV at ss_cold, 7 of 30 samples below 6
       times the rms noise. After the fix, without mismatch, it still moves
       from 32 mV (ss_cold) to 42 mV (ss_hot) with the pair's overdrive.
     - serious
     - Gain and decision stages at 8/0.5 (27 to 39 mV over 16 samples at
       ss_cold). Before the third cut the threshold came to an explicit
       offset on the coupled gates from a Vbe and Delta-Vbe reference (V1).
     - ``arm_threshold`` at every corner; the 30-sample runs of ``make
       arm-mismatch`` miss at ss_cold and ff_hot and stand in
       ``signoff/pending`` (``arm-mismatch``).


Found at 1.98 V and 85 C
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ss, 1.98 V, 85 C walk was 321 ps: after a clipped lobe only RL,
       tied to ``vdd``, lifts ``out``.
     - serious
     - A sink on ``out`` returns RL to about 1.6 V.
     - ``walk`` in ``signoff/linmark_hot_high.toml``; ``make
       walk-crossings``.

Found in the loop bench
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The loop bench gave the TIA's phase margin about 18 deg high: its
       current ratio took the wrong sign.
     - minor
     - Sign turned: 96 to 110 deg (run L).
     - ``loop``; its test with 1 pF on the break.

Found in the datasheet
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - A late drop of ``trim`` still raised ``done``; an echo soon after
       ``rst_n`` was marked 0.93 ns early; ``arm`` outlasted 60 ns.
     - minor
     - Steps 4 and 5 and the port table restated.
     - No test; documents only.

Before the third cut
--------------------

The second cut with its model, logic and datasheet was measured again before
the third cut: a clean ``.ci/run``, walk on a finer amplitude grid and for
other echo widths, the waveforms of a 20 mA echo, supply ripple at and above
the datasheet's limit, echo pairs off the benched amplitudes, and every row at
ff, 1.98 V, 85 C (U1 to U9). The revised plan was then read by one reviewer
with only the specification and the plan, by reading and arithmetic (V1 to
V5). Rows marked "later" are covered by the work that builds the third cut of
the front end and the supply change, and stand in ``signoff/pending`` until
then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A 20 mA echo drives ``in`` to 2.79 V and then -1.01 V (tt,
       extracted). M1 sees 2.9 V from gate to drain, the n+ junctions on
       ``in`` are forward-biased, the settle switch conducts on the negative
       lobe, and the mark comes 2 ns late or after the walk window.
     - fatal
     - Clamps that hold ``in`` within the rails up to 20 mA, both lobes, at
       every corner.
     - ``overload`` at every corner (20 mA rows, 50 mA reported) and
       ``walk_wide_all``, both listed in ``signoff/pending``: the first
       attempt at such clamps did not fit the wiring budget on ``in``
       (W1 to W8 below).
   * - U2
     - Seven amplitudes miss the delay's peaks near 6.3 uA and 300 to
       450 uA: 226 ps against 197 ps at tt on 14 amplitudes.
     - serious
     - Four amplitudes a decade.
     - ``walk`` (17 amplitudes from 2 uA to 20 mA at every corner).
   * - U3
     - An echo of 2.3 ns FWHM walks 317 ps at tt and 265 ps at ss_cold.
     - serious
     - Walk taken from the input network over pulse width.
     - ``walk_shape`` at tt and ss_cold, listed in ``signoff/pending``.
   * - U4
     - No corner is fast and hot, where the lvt PMOS clamp leaks 4.6 uA at
       rest and the noise is highest.
     - serious
     - ff_hot (ff, 1.98 V, 85 C, low passives) is a fifth locked corner.
     - Every row at ff_hot. The clamp's rest current there is listed in
       ``signoff/pending`` until the third cut mends the clamps.
   * - U5
     - The schematic alone walks 268 ps at ss_cold; about 50 ps of the
       extracted walk comes from capacitance at the clamp nodes that the
       schematic does not hold.
     - serious
     - The capacitances that the walk relies on become drawn devices.
     - ``make walk-schematic`` (recorded), listed in ``signoff/pending``
       while the schematic and the extraction differ by more than 30 ps.
   * - U6
     - The supply reaches the comparator input at +23.4 dB, so 10 mV of
       ripple fires ``arm`` and ``stop`` on a quiet input.
     - serious
     - The supply becomes a common-mode signal (at most -6 dB).
     - Later: ``psrr`` with the new limit and ``ripple``. Until then the
       ``psrr`` row holds the present figure and the datasheet asks for
       0.2 mV.
   * - U7
     - ``.ci/run`` took 58 minutes on 8 cores, mostly the whole model bench
       again at every corner for the DAC fault and ``late_arm``'s decks one
       after another.
     - serious
     - At most 30 minutes and 200 CPU minutes; a trim-only model bench for
       the model's trim row and its fault; ``late_arm`` decks side by side.
     - The whole run's wall and CPU time, with each bench's CPU time and
       its budget, in the design notes: 2553 s and 289 CPU minutes for
       ``.ci/run`` of commit 80f3369 on a slower machine, listed as
       ``ci-time`` in ``signoff/pending``.
   * - U8
     - ``startup`` loads every bias output with a 4/1 diode and cannot see a
       start-up device that stays weakly on.
     - minor
     - Each output loaded with the diode of its block; the start-up
       device's current once running is a figure.
     - ``startup`` (rows ``bias_settling``, ``bias_kick`` and
       ``arm_reference_settling``).
   * - U9
     - R1's seeded noise in the arm window was marked pending here but was
       not in ``signoff/pending``.
     - minor
     - Built.
     - ``arm_window_noise`` (ten seeds at tt).
   * - V1
     - An arm threshold ratioed to the bias rises with 1/(mu R), 1.4 times
       from ss_cold to ss_hot and 1.6 times to ff_hot, past half the 2 uA
       lobe there; the window is only 1.26 times wide at ff_hot.
     - serious
     - A flat offset on the coupled gates; mismatch where the window allows,
       else a trim.
     - ``arm_threshold`` at every corner and at the ff, 1.62 V, 85 C
       crossing (``make crossed``); 30 samples at ss_cold and ff_hot by
       ``make arm-mismatch``.
   * - V2
     - Within the rails a constant input resistance cannot reach 20 mA, and
       above a few mA pulse width moves the crossing most.
     - serious
     - ``walk_shape`` runs from 2 uA to 20 mA; the datasheet states the
       pulse widths.
     - ``walk_shape``, listed in ``signoff/pending``.
   * - V3
     - A supply cancellation must match within about 3 % at 146 MHz; a
       low-passed dummy, a dummy in place of ``ref`` and an RC filter do not
       serve.
     - serious
     - Those candidates dropped; the noise share of the change stated.
     - Later: ``psrr``, ``noise`` at every corner, ``echo_pair``.
   * - V4
     - The benches at five corners sum to about 196 CPU minutes before the
       layout and the flow, so the planned cuts alone miss 30 minutes.
     - serious
     - A CPU budget of 200 minutes with one a bench; ``pa_dac`` made cheap;
       the trimmed walk and the arm mismatch run stay make targets.
     - As U7.
   * - V5
     - The plan cited a review row it does not define, and the reference
       paper without its title.
     - minor
     - Mended in the plan.
     - None needed.

Third cut of the front end, first attempt
-----------------------------------------

The first attempt at the third cut added two limiters at ``in`` behind the
clamps: a 500/0.15 standard-threshold NMOS to ``vss`` whose gate follows
``in`` through an lvt follower in its own p-well, and a 300/0.15 one from
``vdd`` whose gate sits on two lvt diodes. One reviewer with only the
specification, the plan and that schematic read it by arithmetic, while a
trial layout was drawn. Simulation of the schematic and the trial layout then
answered each finding. The attempt was not taken, because the trial layout put
245 fF of wiring on ``in`` against the 100 fF of the ``in_wiring`` row (W2).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - The sinking limiter's rest gate level is ``in`` less an lvt Vgs, so
       it does not track the standard threshold. From ss_cold to ff_hot the
       gate rises at least 0.10 V against threshold, and the estimate gives
       9 to 20 uA at rest at ff_hot against 0.4 uA.
     - serious
     - Simulation gave 0.31 uA at ff_hot (``clamp`` with copies of the
       limiters at the TIA's node voltages, schematic). A gate set from a
       standard-threshold replica servoed to the rest level would make the
       rest current a ratio. Not built, with the attempt.
     - The ``clamp`` rows, with each limiter added to its clamp.
   * - W2
     - The limiters add about 0.34 pF at ``in`` (junctions, and the overlap
       of the sourcing limiter to its decoupled gate), about 0.66 pF of TIA
       input capacitance against the plan's 0.4 pF, which puts the ring
       near 217 MHz and moves the 2 uA crossing by about 70 ps.
     - serious
     - Confirmed: the 2 uA echo came 88 ps later at tt on schematics, and
       the trial layout added 188 fF of wiring on ``in``, most of it the
       coupling of the limiters' drain and source columns. The attempt was
       not taken. A limiter for 20 mA needs a faster gate, so that a narrow
       device carries the current, or a path through the core.
     - ``in_wiring`` of the drawn block; ``walk``.
   * - W3
     - The PMOS clamp's 4.6 uA at rest at ff_hot does not follow from its
       diode ratio (12 nA times 80/160 is 6 nA).
     - serious
     - At ff_hot the lvt PMOS diode carries its 12 nA with Vsg near zero, in
       its linear region, so it cannot set the clamp's gate above its source,
       where the clamp would be off. Not mended in this cut.
     - ``clamp_p_rest`` at ff_hot, listed in ``signoff/pending``.
   * - W4
     - The limiter with its follower is a shunt loop at ``in`` (loop gain
       about 10 at 14 mA, follower pole near 0.55 GHz), estimated at 15 deg
       of phase margin without the feed-forward capacitance from ``in`` to
       the gate and 50 deg with it, and not shown.
     - minor
     - Not taken with the attempt; a later form needs a loop probe at the
       limiter's gate with 14 mA into ``in``.
     - None yet.
   * - W5
     - The follower's 200 uA discharges about 0.8 pF of limiter gate at
       0.25 V/ns, so about 1 mA still flows when ``in`` recrosses its rest
       level at ss_cold and the 20 mA crossing moves earlier.
     - minor
     - Not taken with the attempt.
     - None yet.
   * - W6
     - With the DC block at 0 V at power-up, the sourcing limiter feeds
       28 to 50 mA from ``vdd`` until ``in`` comes within 0.37 V of rest,
       four to six times the charger's 8 mA.
     - minor
     - Not taken with the attempt; a later form that feeds ``in`` from
       ``vdd`` needs the peak supply current in ``power_up``.
     - None yet.
   * - W7
     - The follower's isolated p-well puts about 40 fF of junction on its
       output that the schematic does not hold.
     - minor
     - Not taken with the attempt.
     - None yet.
   * - W8
     - The new legs add 0.2 mA of supply current (``lm_rx`` 9.0 mA against
       the plan's 8.8 mA), within the 17.6 mA of the specification.
     - minor
     - None needed.
     - ``supply_current``.

Checked and found sound in the review: the first lobe at ss_cold (``in``
0.70 V above rest, 0.12 V under ``vdd``, with the follower saturated), the
second lobe (about 9 mA of inductor current, ``in`` at least 0.1 V above
ground at every corner, so that the settle switch, the charger and the n+
junctions on ``in`` stay off), 50 mA (``in`` about 0.17 V above ``vdd`` at
ss_cold, under 0.2 V forward on the charger's drain), the sourcing limiter's
rest current and its gate bias, the noise of the new devices, and the
follower's rising edge.
