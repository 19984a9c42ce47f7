# Crossing runs

The locked corners tie the supply to the process and pair the passives with the
transistors in four ways. The specification's ranges also allow other combinations, so
the shortest benches of every block (ac for the filter and the gain array, loop for both
conveyors, switch_ron for the range switches) run once at seven crossings with
`make crossings`, which uses `signoff/crossings/crossings.toml`. The figures are from the
run of 2026-12-24, with the extracted core and the other cells from their schematics, and
no mismatch. They predate the class-AB conveyors and were not run again. A run of `ac`
on the class-AB channel at ss, 1.62 V, -40 C with low RC, from the review of the class-AB
channel (doc/design_review.rst), reads the wide corner at 3634.7 to 3639.5 kHz against
3640 kHz, and signoff/pending lists it.

| Crossing | Process, supply, temperature, passives |
|---|---|
| slow_hot_fast_passives | ss, 1.62 V, 85 C, low R and C |
| fast_cold_slow_passives | ff, 1.98 V, -40 C, high R and C |
| fast_hot_low_supply | ff, 1.62 V, 85 C, low R and C |
| slow_hot_slow_passives | ss, 1.62 V, 85 C, high R and C |
| low_rc_cold | tt, 1.8 V, -40 C, low R and C |
| high_rc_hot | tt, 1.8 V, 85 C, high R and C |
| slow_cold_fast_passives_low_supply | ss, 1.62 V, -40 C, low R and C |

## Results

| Crossing | Narrow corner (kHz) | Wide corner (kHz) | Gain steps (dB) | Phase margin (deg) | Floating switch (ohm) |
|---|---|---|---|---|---|
| slow_hot_fast_passives | 844 to 847 | 3421 to 3435 | 6.011 to 6.018 | 66.1 to 68.4 | 246 |
| fast_cold_slow_passives | 529 to 531 | 2106 to 2111 | 6.012 to 6.018 | 57.0 to 63.8 | 90 |
| fast_hot_low_supply | 834 to 837 | 3381 to 3396 | 6.011 to 6.018 | 66.0 to 69.7 | 186 |
| slow_hot_slow_passives | 498 to 499 | 2001 to 2010 | 6.008 to 6.017 | 64.0 to 66.3 | 246 |
| low_rc_cold | 898 to 901 | 3594 to 3603 | 6.012 to 6.018 | 63.9 to 67.2 | 118 |
| high_rc_hot | 497 to 498 | 1995 to 2002 | 6.011 to 6.018 | 63.7 to 65.8 | 180 |
| slow_cold_fast_passives_low_supply | 898 to 901 | 3598 to 3609 | 6.009 to 6.018 | 64.6 to 67.9 | 181 |

Every crossing meets every row that these benches print. The narrow corner stays inside
the lock's two RC extremes, ss_cold_low_rc and ff_hot_high_rc, because it rises with slower
transistors, a higher supply and lower RC. The wide corner does not follow the supply so
closely since the move to the 0.01 dB response. At ss, -40 C with low RC it reads 3609 kHz
at 1.62 V against 3606 kHz at ss_cold_low_rc (1.98 V), so the seventh crossing was added
for it. It leaves 0.86 % of room under 3640 kHz, which is about ten sigma of the wide
corner's mismatch. The smallest margin, 57.0 deg at ff, 1.98 V, -40 C, is CCII1's at its
highest crossing frequency.

## What failed and was mended

The first cut broke hot at 1.62 V. At ss and ff with low RC the gain steps reached 6.75
and 7.20 dB, and at ss with high RC the narrow corner fell to 299 kHz with -31.7 dBc of
THD, because the PMOS cascodes ran out of room and the off slices still conducted from z1.
The floating switch also read 361 ohm at ss, 1.62 V, 85 C. The tracking cascode bias, the
steered off slices and a wider switch mended all four, and signoff/hot_low_supply.toml
keeps those three crossings as rows that CI runs: gain steps, narrow corner, THD and the
floating switch. Its run on the same day, on the 0.01 dB design, gives steps of 6.008 to 6.018 dB, a
narrow corner of 498 to 847 kHz, THD of -48.6 dBc at worst and the switch at 246 ohm.
