# Crossing runs

The locked corners move the passives with the transistors (slow with high RC, fast with
low RC) and tie the supply to the process. The specification's ranges also allow the
other combinations, so the shortest benches of every block (ac for the filter and the
gain array, loop for both conveyors, tgate_ron for the range switches) were run once at
five crossings with `make crossings`, which uses `signoff/crossings/crossings.toml`. The
figures are from the schematic, on 2026-12-24, with no mismatch.

| Crossing | Process, supply, temperature, passives |
|---|---|
| slow_hot_fast_passives | ss, 1.62 V, 85 C, low R and C |
| fast_cold_slow_passives | ff, 1.98 V, -40 C, high R and C |
| fast_hot_low_supply | ff, 1.62 V, 85 C, low R and C |
| low_rc_cold | tt, 1.8 V, -40 C, low R and C |
| high_rc_hot | tt, 1.8 V, 85 C, high R and C |

## Results

| Crossing | Narrow corner (kHz) | Wide corner (kHz) | Gain steps (dB) | Phase margin (deg) | Floating switch (ohm) |
|---|---|---|---|---|---|
| slow_hot_fast_passives | 547 to 832 | 2283 to 3370 | 6.04 to 6.75 | 78.0 to 86.2 | 361 |
| fast_cold_slow_passives | 527 to 531 | 2088 to 2100 | 6.00 to 6.02 | 75.2 to 84.0 | 130 |
| fast_hot_low_supply | 461 to 797 | 1894 to 3221 | 6.08 to 7.20 | 77.3 to 86.7 | 273 |
| low_rc_cold | 896 to 900 | 3559 to 3570 | 6.00 to 6.02 | 75.2 to 83.0 | 170 |
| high_rc_hot | 497 to 501 | 1993 to 2004 | 6.02 to 6.02 | 80.9 to 86.0 | 263 |

The two RC extremes hold. The highest narrow corner is 900 kHz at low RC and -40 C,
1.1 % inside the 910 kHz limit, and the lowest is 497 kHz at high RC and 85 C, 1.5 %
inside 490 kHz. The wide range keeps 2 % at both ends.

## What fails

Both crossings that run hot at 1.62 V break the channel. The gain steps reach 6.75 dB
and 7.20 dB, and the corner moves with the gain code (461 to 797 kHz), so the stage 2
filter is loaded by the z1 array. At 85 C and 1.62 V the PMOS cascodes of the x devices
and the z copies keep under 0.2 V across them, because pc sits at 0.71 V while x and z1
stay at the 1.0 V common mode, and their output resistance collapses. The more z1 units
are on, the lower the shunt resistance on stage 2's input node.

Raising pc fixes it, but takes the headroom from the PMOS units below the cascodes. Two
settings of the pc diode (bias Mpc) were tried and undone:

| Mpc W (um) | fast_hot_low_supply steps | slow_hot steps | THD at tt | THD at ss_cold |
|---|---|---|---|---|
| 1.0 (kept) | 6.08 to 7.20 | 6.04 to 6.75 | -47.1 dBc | -48.5 dBc |
| 1.3 | 6.04 to 6.37 | 6.03 to 6.17 | -45.5 dBc | -47.2 dBc |
| 1.6 | 6.02 to 6.11 | 6.01 to 6.03 | -44.2 dBc | -45.6 dBc |

So the PMOS stack of unit and cascode does not fit between 1.62 V and the 1.0 V common
mode at 85 C with both devices saturated. This case is on the pending list. The floating
switch also reads 361 ohm at slow-hot, over the 300 ohm that the project row holds at
ss_cold alone, and is listed with it.
