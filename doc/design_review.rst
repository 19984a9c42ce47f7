Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it and got
only the requirements and the plan. A second reading of the plan against the
specification added cases 11 to 14. Each row gives the failing case as it was shown, its
severity, the fix and the bench or run that covers it, and where it stands in the
schematic run of 2026-12-24 (``signoff run signoff/ikabb.toml``).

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
     - Met. 49.7 uV at 27 C, 56.2 uV at 85 C, after the sink units went to L = 16 and stage 1 to 0.8 of the planned impedance.
   * - 2
     - Range ratio 3.61 to 3.75 with Cw = C/4, from the conveyor delay.
     - blocks range ratio
     - Wide capacitors set on the typical bench.
     - ``ac`` at every code and corner
     - Met. The wide segments came out near 0.25 of the narrow ones, ratio 3.978 to 4.009.
   * - 3
     - An off unit starved at its cascode loads gp with a triode device and moves the follower with the code.
     - costs range ratio and margin
     - Units steered to the rails, so every gp device stays saturated.
     - ``ac`` per code, ``loop`` at codes 0 and 3
     - Fixed. Corners move under 0.5 % between codes, margins differ under 0.5 deg.
   * - 4
     - Floating range switches cut off at ss_cold, on-resistance of kohms.
     - costs thd and corner
     - Transmission gates under 300 ohm at ss_cold, planned.
     - ``tgate_ron`` at ss_cold, project row ``switch_ron``
     - Fixed otherwise. The gate of nfet_01v8_lvt and pfet_01v8 measured 12.6 kohm at ss_cold from body effect; a native nfet_03v3_nvt gives 260 ohm.
   * - 5
     - Breaking the loop at fb leaves the Sallen-Key path closed, so the margin misreads.
     - misreports margin
     - Probe between xo and x, margin at the highest unity crossing.
     - ``loop``; figures code tested on a loop with a notch
     - Fixed. 76.9 to 86.0 deg.
   * - 6
     - Wide stopband floor near 14 MHz from the follower error.
     - costs attenuation
     - C1 = 3 C2, fast followers, an output pole as fallback.
     - ``ac`` at every corner
     - Met without the fallback. 52.8 dB worst at ff_hot.
   * - 7
     - Stage 2 node swing at full scale leaves the pair's input range at ss_cold.
     - costs full-scale linearity
     - x2 current halved by the z2 ratio, RL equal to stage 1's R1 + R2.
     - ``function`` (full scale at 140 kHz); tone near the corner listed
     - Open in part. Full scale at 140 kHz holds within 0.44 dB at every corner; the tone near 0.9 of the corner is on the pending list.
   * - 8
     - Corner centring leaves little room at the slow-hot and fast-cold crossings.
     - crossings at the edge
     - Centre from the typical transistor run.
     - ``make crossings``
     - Crossings run (doc/crossings.md). The RC extremes hold, but hot at 1.62 V the gain steps reach 7.2 dB, which is listed.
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
     - ``ac`` ripple and ratio
     - Held. b carries the y gate, 10 fF of estimated wiring and 5.5 fF of switch.
   * - 11
     - Low RC at -40 C gives the highest narrow corner and, with a 2 % high ratio, a wide corner above 3.64 MHz; no locked corner runs it.
     - crossing at the edge
     - Centre near 657 kHz and 2.63 MHz within 1 %; crossings at low RC -40 C and high RC 85 C.
     - ``ac`` at tt; ``make crossings``
     - Centred at 659 to 662 kHz and 2.629 to 2.639 MHz. Low RC at -40 C gives 900 kHz and 3.57 MHz, high RC at 85 C 497 kHz and 1.99 MHz, all inside.
   * - 12
     - No bench drives out to 600 mVpp, so a z2 that clips at two thirds of full scale passes.
     - hides clipping
     - Function tone at full scale; repeat near 0.9 of the corner in both ranges.
     - ``function``
     - Fixed at 140 kHz (37.5 mV in, 600 mVpp out). The tone near the corner is on the pending list.
   * - 13
     - A THD bench in the narrow range alone can pass while the wide range misses.
     - hides a miss
     - Run thd in both ranges and report both.
     - ``thd`` prints both ranges under thd_dbc
     - Fixed in the bench. The row itself misses at ff_hot, -41.5 dBc, and is pending.
   * - 14
     - A switched-out floating Cs with its bottom plate on b loads b with its plate parasitic and drops the wide Q.
     - costs wide ripple and ratio
     - Bottom plate on a, switch at b, its capacitance counted in b's budget, plate parasitics modelled.
     - ``bank_values``, ``ac``
     - Fixed. b sees 5.5 fF in the wide range.
