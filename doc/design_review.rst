Design review
=============

The design was reviewed four times by reviewers who had no part in it. The plan was
reviewed before any circuit work, with only the requirements and the plan to hand. The
first cut was read as netlists and measured figures after it landed. The revised design
(new bias, pair cascodes, steered slices, wide resistors) was given, with the
specification, to one more reviewer who worked concrete cases by calculation and by
simulation on a clone. The move from a 0.1 dB to a 0.01 dB Chebyshev response was given
the same way to a fourth reviewer. Each row gives the failing case as it was shown, its severity, the
fix, the bench or run that covers it, and where it stands. "Now" figures are from
``signoff run signoff/ikabb.toml`` on 2026-12-24, with the extracted core in every bench
and the other cells from their schematics.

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
