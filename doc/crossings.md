# Crossing runs

The locked corners tie the supply to the process and pair the passives with the
transistors in four ways. The specification's ranges also allow other combinations, so
the shortest benches of every block (ac for the filter and the gain array, loop and
crest_step for both conveyors, switch_ron for the range switches) run once at seven crossings with
`make crossings`, which uses `signoff/crossings/crossings.toml`. The figures are from the
run of 2026-12-25 (`make crossings`), on the class-AB channel with the range banks centred
again, CCII2's Cc at 22 um and the extracted core, the other cells from their schematics,
and no mismatch. The same target then runs `ac` under 10 mismatch samples at the wide
corner's two extremes.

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
| slow_hot_fast_passives | 842.6 to 846.9 | 3408 to 3416 | 6.017 to 6.019 | 68.9 to 72.9 | 246 |
| fast_cold_slow_passives | 528.6 to 530.8 | 2103 to 2105 | 6.016 to 6.019 | 58.4 to 74.0 | 90 |
| fast_hot_low_supply | 834.1 to 838.4 | 3373 to 3382 | 6.016 to 6.019 | 71.2 to 72.1 | 186 |
| slow_hot_slow_passives | 497.4 to 499.2 | 1999 to 2003 | 6.015 to 6.019 | 65.9 to 75.3 | 246 |
| low_rc_cold | 896.9 to 901.6 | 3589 to 3593 | 6.017 to 6.019 | 67.3 to 73.9 | 118 |
| high_rc_hot | 496.3 to 498.1 | 1989 to 1993 | 6.016 to 6.019 | 64.4 to 74.1 | 180 |
| slow_cold_fast_passives_low_supply | 897.9 to 902.7 | 3605 to 3611 | 6.017 to 6.019 | 70.4 to 75.9 | 181 |

Every crossing meets every row that these benches print. The narrow corner stays inside
the lock's two RC extremes, ss_cold_low_rc and ff_hot_high_rc, because it rises with slower
transistors, a higher supply and lower RC. The wide corner does not follow the supply so
closely: at ss, -40 C with low RC it reads 3611 kHz at 1.62 V against 3598 kHz at
ss_cold_low_rc (1.98 V), so that crossing, and not the locked corner, is the top of the
wide range. The wide banks are centred between it and ff_hot_high_rc. Under 10 mismatch
samples (`signoff sim signoff/ikabb.toml ac --samples 10`, at ss_cold_low_rc with
`--at vdd=1.62` and at ff_hot_high_rc) the wide corner spans 3599 to 3618 kHz and 1975 to
1986 kHz, 0.61 % and 0.74 % inside the specification's 3640 and 1960 kHz, and the narrow
corner 896.4 to 903.3 kHz and 492.6 to 495.5 kHz.

Before the banks were centred again, the wide corner at that crossing read 3635.6 to
3641.2 kHz with CCII1's new compensation, past the limit without mismatch, and the
narrow corner at ss_cold_low_rc 907.8 kHz. The smallest margin, 58.4 deg at ff, 1.98 V,
-40 C with high RC, is CCII2's. With its Cc at 20 um that crossing read 54.3 deg, under
the 55 deg row, which the failure notes record, and signoff/fast_cold.toml now holds the
row there in CI.

The crest cases of `loop` and `crest_step` ran at the same crossings
(`signoff sim signoff/crossings/crossings.toml loop crest_step`, 2026-12-25). Every crest
margin meets the 45 deg row, but two are thinner than at any locked corner: CCII1's sinking
crest at ss, 1.62 V, -40 C with low RC, where x1's crest is largest (47.0 deg, and 29.1 %
of ringing), and CCII2's at ff, 1.98 V, -40 C with high RC (52.1 deg). The ringing misses
the pending 10 % row at every crossing, as it does at the locked corners.

| Crossing | Smallest crest margin (deg) | Ringing, CCII1 crest sunk (%) | Ringing, CCII2 at its crests (%) |
|---|---|---|---|
| slow_hot_fast_passives | 60.3 | 14.9 | 10.4 |
| fast_cold_slow_passives | 52.1 | 12.1 | 12.9 |
| fast_hot_low_supply | 64.7 | 10.1 | 10.7 |
| slow_hot_slow_passives | 61.0 | 13.4 | 11.2 |
| low_rc_cold | 58.3 | 19.5 | 11.4 |
| high_rc_hot | 60.0 | 10.4 | 10.8 |
| slow_cold_fast_passives_low_supply | 47.0 | 29.1 | 15.1 |

`headroom` near the corner, a row already pending at the locked corners, also misses at two
crossings: at ff, 1.62 V, 85 C with low RC x1's PMOS stack reads -0.016 V, and at ff, 1.98 V,
-40 C with high RC x1's NMOS stack 0.020 V. Here the tone lies below the corner, but the
source is still driven past the specified input at code 0. These two runs were made
before CCII2's Cc grew to 22 um, which does not touch x1's stacks.

## What failed and was mended

The first cut broke hot at 1.62 V. At ss and ff with low RC the gain steps reached 6.75
and 7.20 dB, and at ss with high RC the narrow corner fell to 299 kHz with -31.7 dBc of
THD, because the PMOS cascodes ran out of room and the off slices still conducted from z1.
The floating switch also read 361 ohm at ss, 1.62 V, 85 C. The tracking cascode bias, the
steered off slices and a wider switch mended all four, and signoff/hot_low_supply.toml
keeps those three crossings as rows that CI runs: gain steps, narrow corner, THD and the
floating switch. Its run on the same day, on the 0.01 dB design, gives steps of 6.008 to 6.018 dB, a
narrow corner of 498 to 847 kHz, THD of -48.6 dBc at worst and the switch at 246 ohm.
