Design review
=============

The design was reviewed nine times by reviewers who had no part in it. The plan was
reviewed before any circuit work, with only the requirements and the plan to hand. The
first cut was read as netlists and measured figures after it landed. The revised design
(new bias, pair cascodes, steered slices, wide resistors) was given, with the
specification, to one more reviewer who worked concrete cases by calculation and by
simulation on a clone. The move from a 0.1 dB to a 0.01 dB Chebyshev response was given
the same way to a fourth reviewer. The signed-off channel, the plan for class-AB
conveyors and modes, the class-AB channel itself, the plan's revision for the signal's
peaks, and the channel built on that revision were each given to one more. Each
row gives the failing case as it was shown, its severity, the fix, the bench or run that
covers it, and where it stands. "Now" figures name their runs. Unless a row says
otherwise they come from the channel with the extracted core and the other cells from
their schematics.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 1
     - Noise at 18 dB, narrow, tt: 95 to 113 uV from passives at 8 kohm and the x1 bias devices, against 60 uV.
     - blocks noise
     - Low-impedance stage 1 with C1 = 3 C2, long strong-inversion x devices, each source budgeted.
     - ``noise`` at 27 and 85 C, with each block's share printed
     - Met after finding C1. 50.9 uV at 27 C, 57.3 uV at 85 C, over the whole 1 kHz to 700 kHz band.
   * - 2
     - Range ratio 3.61 to 3.75 with Cw = C/4, from the conveyor delay.
     - blocks range ratio
     - Wide capacitors set on the typical bench.
     - ``ac`` at every code and corner
     - Met. 3.977 to 4.061.
   * - 3
     - An off unit starved at its cascode loads gp with a triode device and moves the follower with the code.
     - costs range ratio and margin
     - Units steered to the rails, so every gp device stays saturated.
     - ``ac`` per code, ``loop`` at codes 0 and 3
     - Fixed, and the steering reworked after finding 13.
   * - 4
     - Floating range switches cut off at ss_cold, on-resistance of kohms.
     - costs thd and corner
     - Transmission gates under 300 ohm at ss_cold, planned.
     - ``switch_ron`` at every corner, project row ``switch_ron``
     - Fixed otherwise. A native nfet_03v3_nvt, now W = 20, reads 186 ohm at worst over the locked corners and 246 ohm at ss, 1.62 V, 85 C.
   * - 5
     - Breaking the loop at fb leaves the Sallen-Key path closed, so the margin misreads.
     - misreports margin
     - Probe between xo and x, margin at the highest unity crossing.
     - ``loop``; figures code tested on a loop with a notch and on loops past 180 deg
     - Fixed. 58.2 deg at worst.
   * - 6
     - Wide stopband floor near 14 MHz from the follower error.
     - costs attenuation
     - C1 = 3 C2, fast followers, an output pole as fallback.
     - ``ac`` at every corner
     - Met without the fallback. 45.8 dB at worst, ss_cold_low_rc, with C1 = 2 C2 since finding C1 (see C2).
   * - 7
     - Stage 2 node swing at full scale leaves the pair's input range at ss_cold.
     - costs full-scale linearity
     - x2 current halved by the z2 ratio, RL equal to stage 1's R1 + R2.
     - ``function``, ``fullscale`` near 0.9 of the corner in both ranges
     - Met. Full-scale gain within 0.13 dB of small signal at every corner.
   * - 8
     - Corner centring leaves little room at the slow-hot and fast-cold crossings.
     - crossings at the edge
     - Centre from the typical transistor run.
     - ``make crossings``; lock's two RC extremes
     - Superseded by finding 11 and 17. Centred between ss_cold_low_rc and ff_hot_high_rc.
   * - 9
     - The floating bottom plate of each switched grounded segment is not in the schematic.
     - costs range ratio
     - Add it as a wire load and size Cw net of it.
     - ``ac``, ``bank_values``
     - Fixed. Estimated plate loads are drawn in every bank.
   * - 10
     - Grounded parasitic at stage 2's b lowers Q by 2 Q^2 Cb/C.
     - costs ripple and ratio
     - At most 30 fF at b besides C2.
     - ``ac`` ripple and ratio; project row ``b_node_load``
     - Held. The switch puts 7.9 fF on b in the wide range; R2's substrate capacitance is about 18 fF more.

A second reading of the plan against the specification added four cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - P1
     - Low RC at -40 C gives the highest narrow corner, and no locked corner then ran it.
     - crossing at the edge
     - Run the RC extremes.
     - the lock's ss_cold_low_rc and ff_hot_high_rc
     - Closed by finding 11.
   * - P2
     - No bench drives out to 600 mVpp, so a z2 that clips at two thirds of full scale passes.
     - hides clipping
     - Function tone at full scale; repeat near 0.9 of the corner in both ranges.
     - ``function``, ``fullscale``
     - Fixed. ``fullscale`` runs both ranges at every corner.
   * - P3
     - A THD bench in the narrow range alone can pass while the wide range misses.
     - hides a miss
     - Run thd in both ranges and report both.
     - ``thd`` prints both ranges under thd_dbc
     - Fixed. The wide range is the worse one at every corner but ss_cold.
   * - P4
     - A switched-out floating Cs with its bottom plate on b loads b with its plate parasitic and drops the wide Q.
     - costs wide ripple and ratio
     - Bottom plate on a, switch at b, its capacitance counted in b's budget.
     - ``bank_values``, ``ac``
     - Fixed. b sees 7.9 fF in the wide range.

Second round, after the first cut
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 11
     - The lock's slow and fast corners were not the corner frequency's extremes. At ff, 1.62 V, 85 C, high RC the first cut gave 251 kHz, steps of 7.52 dB and -31.7 dBc; at ss, 1.98 V, -40 C, low RC, 915 kHz.
     - hid corner, step and THD failures
     - Lock adds ss_cold_low_rc and ff_hot_high_rc.
     - every row at five corners
     - Met at all five. Narrow 493.4 to 903.7 kHz, wide 1981 to 3606 kHz, steps 6.005 to 6.019 dB, THD -48.2 dBc at worst.
   * - 12
     - PMOS units at 0.35 V of overdrive under a cascode biased from a lone diode left the cascode 0.19 V hot at 1.62 V.
     - broke gain step and THD
     - Tracking cascode bias, units at 0.17 V of Vdsat, headroom table.
     - ``headroom``, project row ``headroom`` (0.05 V)
     - Met. 0.065 V at worst, on z2's PMOS stack at ss_cold_low_rc, and 0.063 V under mismatch (project row ``headroom_mismatch``).
   * - 13
     - An off slice's dumps pulled pu and nu below z1 while its cascodes stayed biased, so it conducted to and from z1: 1.35 dB lost at code 0.
     - broke gain step
     - Off slices switch their z-side cascode gates to the rails and steer through dump cascodes at the same bias.
     - ``ac`` at every corner; ``make crossings``; the crossing rows of signoff/hot_low_supply.toml
     - Fixed. Steps 6.005 to 6.019 dB at the locked corners and 6.008 to 6.018 dB hot at 1.62 V.
   * - 14
     - At full scale and 1.62 V, out's trough left z2's NMOS cascodes 0.06 V, and no row saw it.
     - cost full-scale linearity
     - z2's overdrives from the headroom table; a full-scale bench.
     - ``fullscale`` (row on its gain), ``headroom``
     - Fixed. z2's sinks have no cascode and keep 0.210 V at worst. Full-scale THD is recorded, not a row: -39 to -44 dBc near the narrow corner and -34 to -39 dBc near the wide one at ff_hot_high_rc under 20 mismatch samples.
   * - 15
     - The plan's THD levers did not move THD at ff_hot; the z2 copy added 3 dB.
     - left THD open
     - Measure first by node, one change at a time.
     - node split runs (doc/failures.md), ``thd`` at every corner
     - Met. The split found x1's follower error and the z2 copy; pair cascodes and long CCII2 devices closed them.
   * - 16
     - 50 dB of loop gain by length would lower the mirror pole; lower unit overdrive leaves M4 without room.
     - risked margin and ratio
     - Gain from cascodes, M3 and M4 wide, Cc and Rz retuned.
     - ``loop`` at every corner, loop gain printed at 140 and 560 kHz
     - Met. 58.2 deg at worst; CCII1's loop gain 42 to 53 dB at 140 kHz.
   * - 17
     - The corner moved 2.5 % (narrow) and 3.4 % (wide) with process and supply, on top of the passives' 1.80:1.
     - left no room at the extremes
     - Find the cause, bring it under 1 %, centre, widen short resistors.
     - ``ac`` at every corner; corner under mismatch
     - Fixed. The cause was the kit's poly width following the transistor corner; wide resistors cut it to about 1 %, and both ranges are centred.
   * - 18
     - Out's DC offset was in no budget.
     - cost full-scale room
     - Offset in the headroom table; PMOS copies sized for DC matching; offset recorded under mismatch.
     - ``headroom``, ``fullscale``
     - Recorded, 41 mV at worst at ff_hot_high_rc and 51 mV at ss_cold over 20 samples, with z2's room held by ``headroom_mismatch``.
   * - 19
     - CI printed signoff's failures but not the project's own pending rows.
     - hid open work
     - CI prints signoff/pending whole.
     - every CI log
     - Fixed.

Review of the revised design
----------------------------

The reviewer ran the benches on a clone of the design before its core was drawn again,
and worked the offset and code-change cases with decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - R1
     - Gain step under mismatch: 5.76 dB at ss_cold and ss_cold_low_rc with the locked seed, 6.335 dB with another seed. The W = 20, L = 1 units matched to 1.86 % in gm at ss_cold.
     - broke gain step under mismatch
     - Units at four times the gate area, same W/L.
     - ``gain_step_mismatch`` at all five corners
     - Fixed. Units 40 / 2; steps 5.852 to 6.190 dB over 20 samples at every corner. The first step, one unit to two, spreads most, with a sigma of 0.090 dB at ss_cold_low_rc, which the row ``gain_step_sigma`` holds under 0.1 dB.
   * - R2
     - Offset at out under mismatch: sigma 44 mV at ss_cold, and a sample at +74 mV left z2's cascodes 0.04 V at the full-scale crest.
     - cost margin
     - Larger units; offset recorded under mismatch.
     - ``fullscale`` and ``headroom`` with samples
     - Fixed in part. With the larger units and the split slice's sinks equal to the others, the offset reaches 41 mV at ff_hot_high_rc and 51 mV at ss_cold; z2 keeps 0.063 V, held by the row ``headroom_mismatch``; full-scale THD under mismatch is recorded in doc/conveyors.md.
   * - R3
     - A gain change from code 0 to 3 at ss_cold kicked pc from 0.66 to 1.00 V and out by 141 mV for 5.9 us.
     - outside the specification, whose gain pins are static
     - About 10 pF of MOS gate on pc and on nc.
     - own code-step deck
     - Fixed in part. pc now moves 48 mV and recovers in 0.3 us; out still rings with the filter's own step response.
   * - R4
     - The layout core drew the old schematic and failed LVS.
     - broke the core's configuration
     - Redraw.
     - signoff/ccii1_core.toml
     - Fixed. DRC clean, LVS match.
   * - R5
     - Figures given for review were taken from different runs: noise 58.6 uV at 85 C, margin 58.3 deg, THD -48.3 dBc.
     - misreported
     - Every figure names its run.
     - this table, README, doc/conveyors.md
     - Fixed.
   * - R6
     - Wide-range ripple 0.76 dB at tt and 1.67 dB at ff_hot against the 0.7 dB stretch target; CCII2 crosses at 25 to 57 MHz.
     - stretch row missed
     - Faster CCII2, or a lower stage 2 Q in the wide range.
     - ``ac`` ripple
     - Open, listed. 1.51 dB at ff_hot after finding C1; three attempts in doc/failures.md.
   * - R7
     - The phase margin folded a loop past 180 deg back to a positive margin.
     - latent misreport
     - Margin from the phase unwrapped from low frequency.
     - tests of loops at 60, -20 and -120 deg
     - Fixed.
   * - R8
     - The pending list and the crossing notes still described the first cut.
     - misreported
     - Update them.
     - signoff/pending, doc/crossings.md
     - Fixed.

The reviewer also checked the operating points at 24 combinations of process, RC, supply
and temperature, the off slices at every code, start-up with gp, vcg, pc and nc forced to
the wrong rail, the pair cascodes at the y and x peaks, the stage 2 sinks at out's trough,
the switches in the wide range and eight more crossings, and found them sound.

Review of the 0.01 dB response
------------------------------

The noise bench had integrated only to 631 kHz, and over the whole band the channel read
65.1 uV at 85 C. The filter then moved to a 0.01 dB Chebyshev response, with stage 1 at
C1 = 2 C2 and R3 = 20.9 kohm and stage 2's R2 at 35.1 kohm (doc/failures.md). The
reviewer got the specification and the changed design, ran the benches on the design
at tt, ss_cold_low_rc, ff_hot_high_rc, ss_cold and at five crossings, and worked the noise
referral, the pole data, the node swings near the corner and stage 2's b node by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - C1
     - Noise over 1 kHz to 700 kHz at tt, 85 C, with the 0.1 dB response: 65.1 uV against 60 uV. The top tenth of the band carries a fifth of the power, through stage 1's denominator.
     - blocks noise
     - 0.01 dB response. Stage 1's denominator falls by about 10 % rms over the band and the input noise by 12 %, confirmed by hand within a point.
     - ``noise`` with a linear sweep that ends at 700 kHz and prints its ends, checked by the figures code
     - Met. 57.3 uV at 85 C.
   * - C2
     - C1 = 2 C2 undoes part of finding 6: stage 1 carries the 14 MHz floor, 4.2 dB above its ideal biquad at ss_cold_low_rc, and the smaller C1 adds about 2.4 dB to it. The worst wide attenuation is 45.6 dB, at ss, 1.62 V, -40 C, low RC.
     - low
     - None. The margin to 40 dB holds at every corner and crossing run.
     - ``ac`` attenuation rows
     - 45.8 dB at worst over the locked corners.
   * - C3
     - The highest wide corner no longer needs the highest supply: at ss, -40 C, low RC it reads 3608.9 kHz at 1.62 V against 3606.2 kHz at 1.98 V.
     - low
     - That combination added to the crossing runs.
     - ``make crossings``, doc/crossings.md
     - 3609 kHz, 0.86 % under 3640 kHz, about ten sigma of the corner's mismatch.
   * - C4
     - doc/conveyors.md gave ten sigma of corner room from the previous design's samples and the noise shares of the 631 kHz band; this table gave 57.6 uV, 47.2 dB and 1.74 dB.
     - documents
     - Figures replaced by those of the 0.01 dB design.
     - this table, doc/conveyors.md
     - Fixed. 11 to 12 sigma from the datasheet's mismatch runs.
   * - C5
     - The lower ripple costs selectivity: ideal attenuation at five times the corner falls from 64.0 to 60.8 dB, and at DECT's adjacent channel (1.728 MHz) at tt from 41.0 to 38.0 dB ideal.
     - low
     - None, no row is broken. The datasheet states it.
     - ``ac`` at every corner
     - 37.0 dB at 1.728 MHz at tt, 26.0 dB at worst (ss_cold_low_rc).

The reviewer also found sound: the 0.01 dB pole data and the test values built on them,
x1's current near the corner, which does not peak because stage 1's Q is under 0.707
(23 uA), stage 2's
node swings at full scale near the corner (111 and 116 mV, lower than before), the headroom
near the corner at ss_cold (0.076 V against 0.073 V at the bench's own frequencies), the
b node's Q error (3.0 % wide at 30 fF), and the phase margin at the crossings (57.0 deg at
worst).

Review after sign-off
---------------------

The signed-off channel was read from a clean clone as netlists and benches by a reviewer
with no part in it, who also ran ``fullscale`` at code 0 and compared the ``ac`` response
with the ideal 0.01 dB shape. Its findings carry the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 20
     - ``headroom`` and ``fullscale`` put their full-scale tones at a fifth of the corner and at 18 dB only. Near the corner z1 swings about 121 mV against 43 mV, and full-scale THD at 0.9 of the corner is -44 / -36 dBc (narrow / wide) at tt and -34 / -30 dBc at ff_hot, while every row passed.
     - hid full-scale failures
     - Both benches run 600 mVpp at out at 0.9 of the corner at codes 0 and 3 in both ranges; new project rows ``full_scale_thd`` (-40 dBc), ``full_scale_gain_code0`` (1 dB) and ``headroom_near_corner`` (0.05 V), beside ``full_scale_gain`` at code 3.
     - ``fullscale``, ``headroom`` at every corner
     - Built. Full-scale THD is -49.4 / -44.1 dBc (narrow / wide) at tt at code 0 and -42.2 dBc at worst at code 3 (``signoff run signoff/ikabb.toml``). ``full_scale_thd`` stays pending in the wide range at ss_cold, ff_hot and ss_cold_low_rc (-36.6 to -38.6 dBc) and at code 0 at ff_hot_high_rc, and ``headroom_near_corner`` at ff_hot_high_rc; finding 32 questions the stimulus itself.
   * - 21
     - At 0 dB a full-scale output needs about 600 mVpp in, so x1 must source 46 uA peak from its 40 uA class-A bias. At ff_hot_high_rc the tone at 0.9 of the corner loses 1.8 to 2.8 dB, out moves 95 to 105 mV off vocm and THD is -26 / -28 dBc.
     - the channel cannot carry full scale at 0 dB
     - Class-AB x stages in both conveyors.
     - ``fullscale`` at code 0, every corner; row ``full_scale_gain_code0``
     - Built. At ff_hot_high_rc and code 0 the gain error fell from 1.85 / 3.05 to 0.87 / 0.95 dB, so ``full_scale_gain_code0`` is met at every corner. THD there stays at -25.9 / -27.3 dBc, because the source is driven to 2.06 Vpp and stage 1's b node swings from 0.38 to 1.61 V on 1.62 V (``signoff run signoff/ikabb.toml``; three attempts in doc/failures.md).
   * - 22
     - Against the ideal 0.01 dB shape the wide range deviates by 0.5 to 1.5 dB in band and falls 6 to 18 dB short of it at 14 MHz, from CCII2's lag against poles four times higher.
     - costs ripple and stopband
     - CCII2's unity crossing doubled at every corner.
     - ``loop`` (CCII2's crossing), ``ac`` ripple (stretch row)
     - Built. CCII2 crosses at 75 to 99 MHz against 27 to 49 MHz, from ``loop`` at each corner with the schematic CCII2. The wide ripple at ff_hot fell from 1.51 to 0.85 dB (``signoff run signoff/ikabb.toml``), still over the 0.7 dB stretch.
   * - 23
     - Seven zout units where eight are meant cost 1.16 dB and were caught only by the 1 dB function row, with 0.37 dB to spare; no model row moved, because alpha2 sets no pole.
     - fault caught thinly
     - The model prints its passband gain at every code and range against 0 dB and 6.02 dB a step, with the project row ``model_gain`` (0.75 dB); the zout fault is listed against that row.
     - ``model`` at every corner; the fault ``zout_seven_units``
     - Fixed. 0.05 to 0.41 dB over the corners (the resistor ratio against the fixed 1 kohm source), and the fault reads 1.12 to 1.57 dB (``signoff run signoff/ikabb.toml``, class-AB channel).
   * - 24
     - The datasheet's 300 mVpp input is the source voltage, and the pin sees about 260 mVpp at 140 kHz.
     - misreported the input level
     - The datasheet gives the source level and the pin level beside it.
     - ``thd`` prints the level at the in pin in each range
     - Fixed. 260.2 mVpp at 140 kHz and 260.4 mVpp at 560 kHz at tt.

Review of the class-AB and modes plan
-------------------------------------

The plan's revision for class-AB conveyors and its modes (power-down and an AGC loop) was
read by a reviewer with no part in it, working cases by hand. Findings 26 to 29 belong to
the modes, which are not built yet, and stand as planned until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 25
     - The control's replica PMOS stack hangs from vdd. At ss, 1.62 V, -40 C, with the control PMOS at 0.75 V source-bulk, it leaves the replica's sink 30 to 60 mV.
     - class-AB cannot bias at the slow, cold, low-supply corner
     - The row reads vdd - Vsg,unit - Vsg,control - Vdsat,sink, at least 0.1 V, with the control PMOS in its own well tied to its source or in weak inversion.
     - bias-point run of the control and both replica stacks at ss, 1.62 V, -40 C; Iq at 1.62, 1.8 and 1.98 V
     - Fixed. Mcp is 80 / 1 in its own n-well tied to gp. ``classab_bias`` on the schematic core reads an abp room of 0.184 V and an abn room of 0.181 V at ss, 1.62 V, -40 C, and Iq of 4.89, 5.21 and 5.53 uA at tt at 1.62, 1.8 and 1.98 V. Noise at 85 C is 54.3 uV at tt (``signoff run signoff/ikabb.toml``, extracted core).
   * - 26
     - AGC thresholds on one polarity against vocm: opposed comparator offsets and out's own offset shrink the window under one gain step, so the loop hunts.
     - hunting, wrong code
     - Both polarities of out - vocm, Vhigh 0.85 and Vlow 0.28 of full scale, offsets budgeted against the worst step.
     - hunting sweep on the model, planned
     - Planned, not built.
   * - 27
     - During power-down the comparators decide on their offsets and the AGC walks its code.
     - wrong gain at wake-up
     - pd stops the comparators' clock and freezes code and counters; the loop stays blind for 10 us after pd falls.
     - logic bench with pd high and forced comparator outputs, planned
     - Planned, not built.
   * - 28
     - A 2 us blanking time cannot hold in the narrow range, where stage 2 needs 1.8 to 3.1 us to settle within 0.5 dB.
     - wrong code, AGC settling
     - Blanking 3.5 us (narrow) and 1 us (wide); a settling row per range.
     - gain-change settling bench, planned
     - Planned, not built.
   * - 29
     - A transistor-level AGC loop at five corners would outrun CI's time.
     - CI cannot run the modes
     - The controller through d_cosim on Icarus, one settling run per corner in CI, hunting sweeps on the model.
     - CI time, planned
     - Planned, not built.

Review of the class-AB channel
------------------------------

The class-AB channel was given with the specification to one reviewer with no part in
it, who ran the channel's benches and copies of them on a clone, with the extracted core
and seed 1. Its findings follow. It did not run DRC, a whole ``signoff run``, ``thd``,
``function``, ``core_step``, the model, the logic or the flow, and it found the noise,
the supply current, the phase margin at rest, start-up from nine initial states, Iq over
supply, the off side at the peaks, the control's replicas, the off slices and the layout's
centroids sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 30
     - ``tests/faults/swapped_en2.patch`` and ``tests/faults/zout_seven_units.patch`` no longer apply: the first expects the 18-pin core instance, the second removes class-A devices that zout no longer holds. Both faults then fail to build and count as not caught.
     - the planted circuit faults are untested
     - Both patches rebased on the class-AB netlists. The zout fault removes a whole push-pull unit (Mp7, Mpz7, Mnz7, Mn7).
     - ``faults`` in ``signoff run signoff/ikabb.toml``
     - Fixed. In ``signoff run signoff/ikabb.toml`` the swapped en2 pins are caught by the gain step row (-6.02 dB at ss_cold_low_rc) and the zout fault by ``model_gain`` (1.12 to 1.57 dB against 0.75 dB).
   * - 31
     - With a DC current forced through x before the loop is broken, the follower's phase margin at ss_cold falls from 72.0 deg at rest to 42.6 deg with 23 uA sunk (the THD row's crest) and 28.7 deg with 46 uA sunk; CCII2 reads 50.8 deg with 12 uA sunk. ``loop`` reads the idle bias only.
     - margin at the signal's peaks
     - CCII1 takes Cc at 11 pF and Rz at about 220 ohm for the sourcing crest, and Cg (0.5 pF) from gp to gn for the sinking one, which more Cg would cure at the cost of the full-scale gain at code 0. ``loop`` forces each conveyor's crest current of the same run through x, both signs, code 0, both ranges; ``crest_step`` reads the ringing after a 2 uA step with the crest held.
     - ``phase_margin_crest`` and ``crest_ringing`` in ``signoff/ikabb.toml``
     - Margin fixed: 56.7 deg at worst for CCII1 and 56.4 deg for CCII2 at their crests, 43.5 deg for CCII1 at 46 uA sunk (printed only), from ``signoff sim signoff/ikabb.toml loop`` at the five corners on 2026-12-25. Ringing open: CCII1 rings 0.1 % with its crest sourced but up to 23.5 % with it sunk, CCII2 up to 14.0 % with its crest sunk (``crest_step``, same date), and ``crest_ringing`` stands in signoff/pending.
   * - 32
     - ``fullscale`` and the near-corner ``headroom`` runs put the tone at 0.9 of the nominal corner and size the source with no limit. At ff_hot_high_rc the tone is 1.28 times that corner's own corner and the source reaches 2.06 Vpp at code 0, 6.9 times the specified input; at ss_cold_low_rc the tone is at 0.70 of the corner.
     - the rows do not measure what they claim
     - Not changed, so that no row is eased. New rows beside them (finding 42) drive the largest specified signal at 0.9 of each corner's own corner.
     - ``fullscale``, ``headroom``; ``fullscale_own``
     - The old rows stay printed and pending at code 0 (``full_scale_thd`` -35.0 dBc at ss_cold and -26.2 dBc at ff_hot_high_rc; ``headroom_near_corner`` -0.127 and -0.369 V). The new rows are met (finding 42).
   * - 33
     - ``classab_bias`` reads the core's devices by name, so it runs only on the schematic core, and no row reads Iq over supply, the weaker row at 46 uA or the abp and abn room.
     - the class-AB budgets are not gated
     - Not fixed yet: read the core through replicas by net, as ``headroom`` does, and hold the three budgets as rows.
     - ``classab_bias --schematic``
     - Fixed. ``classab_bias`` reads CCII1 through replicas on the core's nets and runs on the extracted core. Rows ``classab_iq``, ``classab_weak_row`` and ``classab_room`` hold at every corner over 1.62 to 1.98 V: Iq 0.72 to 1.37 of 5 uA, the weaker row at 0.34 of its Iq, and 0.142 V of room (CCII2's abp stack at ss, 1.62 V, -40 C).
   * - 34
     - The layout draws each NMOS unit as two 3 / 8 fingers, while the schematic, the abn replica in bias and the headroom replicas used one 6 / 8 device, which the kit bins apart. Extracted Iq was 3.68 uA against 4.05 uA on the schematic at ss, 1.62 V.
     - bias replica does not copy the drawn unit
     - The schematic unit, its replicas in bias and the headroom replicas are 6 / 8 with two fingers.
     - LVS of ``signoff/ccii1_core.toml``; ``classab_bias``
     - Fixed. LVS matches, and ``classab_bias --schematic`` reads Iq of 4.03 uA at ss, 1.62 V, -40 C with 0.184 and 0.181 V of abp and abn room.
   * - 35
     - pc and nc run their replicas at 10 uA, twice the class-AB units' idle density, nc's triode device is nfet_01v8 under lvt units, and pc2 still copies the class-A CCII2 unit and cascode. x1's NMOS margin spreads from 0.084 V at ff_hot_high_rc to 0.313 V at ss_cold.
     - uneven margins
     - Not fixed yet: rebuild pc, nc and pc2 from copies of the class-AB unit and cascode at the unit's density.
     - ``headroom`` and ``headroom_mismatch``
     - Fixed. pc, nc and pc2 are two 5 uA strings of cascode copies over unit copies in triode. x1's NMOS stack reads 0.193 to 0.251 V and its PMOS stack 0.116 to 0.142 V over the five corners; ``headroom_mismatch`` reads 0.0642 V at ff_hot_high_rc (``signoff sim``, 2026-12-25, before CCII2's four units a row merged).
   * - 36
     - At ss, 1.62 V, -40 C with low RC, a crossing of the specified ranges, the wide corner reads 3634.7 to 3639.5 kHz against 3640 kHz, and 2 of 10 mismatch samples pass the limit. doc/crossings.md still gives the figures from before CCII2 was made faster.
     - corner window at a crossing
     - Every wide segment 0.8 % larger and every narrow total 0.5 %, centring both ranges between ff_hot_high_rc and this crossing.
     - ``make crossings``, which now ends with ``ac`` under 10 mismatch samples at both ends of the wide range
     - Fixed. The wide corner spans 1975 to 3618 kHz under 10 mismatch samples at the two ends, 0.74 and 0.61 % inside the limits (``make crossings``, 2026-12-25). doc/crossings.md gives the seven crossings again.
   * - 37
     - README and doc/conveyors.md still described class-A conveyors, signoff/pending listed the class-AB conveyors as not built and kept ``full_scale_gain_code0``, which is now met (0.91 dB at ff_hot_high_rc), and the failure notes gave ``headroom_mismatch`` as open at 0.045 V where it reads 0.0577 V.
     - stale documents
     - README, doc/conveyors.md, doc/failures.md and signoff/pending brought to the class-AB channel.
     - reading
     - Fixed.

Review of the class-AB channel at its peaks
-------------------------------------------

The class-AB channel was run from a clean clone and probed with copies of its decks: a
harmonic read of each stage at full scale in the wide range, and source steps at code 0.
The plan's revision for the signal's peaks was then read by one reviewer with no part in
it, who ran copies of ``loop`` with DC currents forced through x and a gp-gn capacitor
added, crest steps, CCII2 bias points at 1, 1.5 and 2 times Iq, and transients at 0.9 of
the measured corner. Unless a row says otherwise, "Now" figures are from ``signoff sim
signoff/ikabb.toml BENCH --corner C --samples 0`` at the five corners on 2026-12-25, on the
merged channel with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 38
     - A Cg from gp to gn in CCII1 mends only the sinking crest (28.8 to 59.1 deg with 2 pF at ss_cold, code 0, narrow, 46 uA); sourcing 46 uA the crossing moves from 34.5 to 88.5 MHz and the margin falls to 32.6 deg with 2 pF, and the idle margin from 71.3 to 63.3 deg.
     - the planned fix fails its own row and spends the locked margin
     - Compensation sized at the sourcing crest: Cc at about 11 pF and Rz at about 220 ohm, so that the sourcing crossing stays at 34 to 59 MHz, and Cg at 0.5 pF for the sinking side. Cascode compensation into g1 and Miller capacitors from xo to gp and gn were run and dropped, since the x stage's own gain is only 1.3 to 4 (doc/failures.md). The core is redrawn with them.
     - ``loop`` crest cases, both signs, both ranges, every corner; row ``phase_margin_crest``
     - Met. CCII1 keeps 70.4 deg or more at rest and 56.7 deg or more at its crests; at 46 uA it keeps 43.5 deg sunk and 49.8 deg sourced at ss_cold (printed, no row). Loop gain at 2.52 MHz at rest is 20.1 to 22.4 dB against 22.0 to 24.3 dB before. The drawn core has zero DRC errors and an LVS match, and its layout fault is still caught.
   * - 39
     - A full-scale source step at ss_cold, code 0, was taken as proof of no ringing, although x1 then carries under 1 uA at 60 ns; with 46 uA held sunk a 2 uA step of 1 ns edges rings at about 20 MHz for some 150 ns.
     - a false claim of stability at the crest
     - The claim dropped. ``crest_step`` holds each crest current of the same run at x and steps it by 2 uA with 1 ns edges; ``ring_pct`` is the largest excursion of x of the other sign after the first peak, as a share of that peak.
     - ``crest_step``; row ``crest_ringing`` (10 %)
     - Open, in signoff/pending. CCII1 reads 0.1 % at its sourcing crest and 7.7 to 23.5 % at its sinking crest, a ring near 17 MHz that dies in three lobes; CCII2 reads 3.5 to 7.6 % sourcing and 9.7 to 14.0 % sinking. Cg of 3 pF or more brings CCII1 under 10 %, but breaks the met ``full_scale_gain_code0`` row at ff_hot_high_rc (1.10 dB against 1 dB), where the source is driven to about 2 Vpp. Five attempts are recorded in doc/failures.md.
   * - 40
     - Fixed crest currents of 46, 23 and 12 uA suit tt only: the x2 current that moves out by 300 mV runs from 14.1 uA at ss_cold_low_rc to 9.9 uA at ff_hot_high_rc.
     - the row passes a design that fails at its real crest
     - Each crest is found in the same run at each corner: x2's from a 10 uA trial each way scaled to 300 mV at out, x1's from the largest x1 current per volt of source up to the -3 dB corner of that run, times 150 mV; code 0 only. The figure code checks the forced currents against the crests it recomputes.
     - ``loop``, ``crest_step``; unit tests in tests/test_loop.py
     - Fixed. The crests read 19.9 to 26.8 uA at x1 and 9.9 to 14.2 uA at x2 over the five corners.
   * - 41
     - Equal push and pull k and a higher Iq in CCII2 were tried (0.3 dB; 0.2 and 1.3 dB at 1.25 and 1.5 times Iq); about 8 dB is needed, and more Iq takes z2's PMOS stack at the crest from 0.071 to 0.054 V and CCII2's abp room from 0.142 to 0.095 V.
     - the planned levers cannot close the row and break headroom rows
     - The source measured first: stage 2 alone from a pure current showed CCII2's follower error carrying the H2. Each row now has four units and zout sixteen at the same density and Iq, so each unit swings half as far; Cg was removed, Rz shortened, and Cc grown to 22 um for the margin at ff, 1.98 V, -40 C.
     - stage-2 harmonic read (doc/failures.md); ``fullscale``, ``fullscale_own``, ``classab_bias``
     - Met. Stage 2 alone at ff_hot reads out H2 -46.4 dBc against -39.1. In the channel the largest specified signal at 0.9 of the wide corner reads -46.2 dBc at ff_hot (code 3, 600 mVpp at out), z2's PMOS stack keeps 0.100 V at ss_cold_low_rc, CCII2's abp room is still 0.142 V, and noise at 85 C is 55.4 uV (54.3 before).
   * - 42
     - 600 mVpp at out at 0.9 of the measured corner at code 0 needs about 700 mVpp at the source, past the specified 300 mVpp; at 300 mVpp in, out near the corner is only 257 to 262 mVpp at code 0.
     - the new row fails by design and pulls room from elsewhere
     - Rows ``full_scale_thd_own`` (-40 dBc, stretch -46), ``full_scale_gain_own`` (1 dB) and ``headroom_own`` (0.05 V) drive the smaller of 600 mVpp at out and 300 mVpp at the source, at 0.9 of the corner measured in the same run, codes 1 and 3, both ranges, and print the source level. The rows at the nominal corner stay unchanged and printed.
     - ``fullscale_own`` at every corner
     - Met. THD -46.2 dBc at worst (ff_hot, wide, code 3), gain within 0.03 dB, stacks 0.068 V or more; the source reaches 300 mVpp at code 1 (out 500 to 537 mVpp) and 84 to 89 mVpp at code 3.

Review of the channel at its crests
-----------------------------------

The channel built on that revision (CCII1's new compensation and redrawn core, the crest
cases and the crest step bench, four units a row in CCII2, the rows at the largest
specified signal, the class-AB bias rows, the rebuilt cascode replicas and the centred
banks) was given with the specification to one reviewer with no part in it. It ran
``signoff sim`` benches one corner at a time on a clone with the extracted core, scratch
decks in plain ngspice, and a hand calculation of the ringing figure for a two-pole loop.
It did not run a whole ``signoff run``, ``headroom_mismatch`` at ss_cold, the gain step's
mismatch rows, the model sweep, the datasheet runs, or the logic and the flow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 14 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 43
     - ``headroom_own`` is met at all five corners (0.068 V at worst) but still stood in signoff/pending, and signoff turns a pending row with nothing failing under it into a failure, so the run ends ``SIGNOFF FAIL``.
     - CI fails
     - The row taken off the pending list, with the other stale entries.
     - the CI run's last line
     - Fixed.
   * - 44
     - CCII2's margin at rest is 54.25 deg at ff, 1.98 V, -40 C with high RC, a crossing of the specified ranges, against the specification's 55 deg; nothing listed it.
     - specification row missed at a crossing
     - CCII2's Cc from 20 to 22 um (0.98 pF). The crossing is kept as a row in ``signoff/fast_cold.toml``, which CI runs.
     - ``loop`` in ``signoff/fast_cold.toml``; ``make crossings``
     - Fixed. 58.4 deg at that crossing, 65.6 deg or more at the locked corners (``make crossings`` and ``signoff sim signoff/ikabb.toml loop``, 2026-12-25).
   * - 45
     - The zout fault (fifteen of sixteen slices) reads 0.740 dB at tt against the 0.75 dB ``model_gain`` row and is caught only at ss_cold_low_rc and ff_hot; ``function`` would not catch it.
     - fault caught thinly
     - A model row ``model_alpha2`` holds zout's current ratio at 4 within 2 %, and the fault is aimed at it. ``model_gain`` is unchanged.
     - the ``zout_seven_units`` fault on ``model_alpha2``
     - Fixed. alpha2 reads 4.000 to 4.006 over the corners, and 3.753 at tt with the fault (a patched copy, ``signoff sim signoff/ikabb.toml model --corner tt``).
   * - 46
     - signoff/pending, README and the conveyor notes still gave figures from before the banks were centred again and before four units a row (the wide corner at the crossing, CCII2's ringing, noise, the corners), and the banks had changed with no recorded run.
     - stale documents
     - Every bench run again at the five corners on the merged channel, with the mismatch rows and the crossings, and the documents brought to those runs.
     - reading
     - Fixed.
   * - 47
     - The crest margins are thinner at crossings than at the locked corners: CCII1's sinking crest is 46.97 deg at ss, 1.62 V, -40 C with low RC (ringing 29.1 %), and CCII2's sourcing crest 48.7 deg at ff, 1.98 V, -40 C with high RC.
     - thin margin outside the locked corners
     - Recorded. ``make crossings`` now runs ``crest_step`` beside ``loop``.
     - ``make crossings``
     - Both pass 45 deg: 47.0 and 52.1 deg after CCII2's Cc grew (doc/crossings.md).
   * - 48
     - ``phase_margin_crest`` at 45 deg does not bound the ringing: for a two-pole loop the ringing figure is the step overshoot, and 10 % needs about 58.5 deg, while CCII1's sinking crest keeps 57.0 deg at ss_cold and rings 23.5 %. The notes called the waveform a single slow undershoot; it is a ring near 17 MHz in three lobes.
     - a claim the figure does not support
     - The notes describe the waveform as measured and no longer take the crest margin as proof of a clean step; ``crest_ringing`` judges it.
     - ``crest_step``
     - Fixed in doc/conveyors.md and signoff/pending; ``crest_ringing`` stays pending.
   * - 49
     - ``headroom_near_corner`` also misses at two crossings where the tone lies below the corner: -0.016 V at ff, 1.62 V, 85 C with low RC (x1's PMOS stack) and 0.020 V at ff, 1.98 V, -40 C with high RC (x1's NMOS stack), since the source is still driven past the specified input.
     - pending reason incomplete
     - Both cases listed in the row's pending reason and in doc/crossings.md.
     - ``headroom`` at those crossings
     - Listed; the row at the largest specified signal, ``headroom_own``, is met.

The reviewer also found sound: the crest currents' signs and their source in the same run
at each range (x1's crest peaks at 10 kHz, which is conservative), the source and out
levels and the tone of ``fullscale_own``, the replicas of ``classab_bias`` against the
extracted devices and at two more crossings, the rebuilt cascode replicas at four
crossings and under mismatch at ff_hot_high_rc, the locked rows at the locked corners,
``hot_low_supply``, the four fault patches, the drawn core's DRC and LVS, and the unit tests.

