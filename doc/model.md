# Behavioural model

The model in ikabb/model.py is the channel written as nodal equations and solved at every
frequency with NumPy. Its values come from block simulations at the same corner, so it
follows the transistors through process, supply and temperature without a fitted constant.
ikabb/model_bench.py runs those blocks, compares the model with the channel on transistors,
and runs the full sweeps that CI leaves out. The model imports nothing that simulates, so it
can be read and tested alone, and the command line is the bench's:

    python3 -m ikabb.model_bench bench    the signoff command bench, in $SIGNOFF_DIR
    python3 -m ikabb.model_bench sweep    every code and range at the five corners (make model-sweep)

## Equations

With ideal conveyors the two sections are those of the architecture. Stage 1 is the
transadmittance Sallen-Key section, with R1 including the 1 kohm source:

    Iz1/Vin = alpha / (R1 R2 R3 C1 C2 s^2 + R2 (R3 C2 + R1 (C1 + C2)) s + R1 + R2)

Stage 2 is the current-mode section:

    Iz2/Iz1 = 4 / (R1 R2 C1 C2 s^2 + R1 (C1 + C2) s + 1)

and z2 drives RL, so the passband gain is 4 alpha RL / (R1 + R2). alpha is a quarter of the
number of gain slices that are on (1, 2, 4 and 8 for codes 0 to 3), and stage 2's z output
holds four times CCII2's x device.

The model keeps this topology but replaces every ideal part with what its block shows. Each
conveyor is a Thevenin source at x, `Vx = g Vy - (rx + s Lx) i`, where i is the current out
of x. Lx stands for the follower's finite loop gain, which makes the x impedance rise with
frequency above the loop's dominant pole at rx/(2 pi Lx). z sends out
`alpha (1 + s tau) (i + (gx + s cx) Vx)`, because the x device also feeds the conveyor's own
load at x (the sense input, the sinks and the cascode drains), and the z units copy that
current too. y loads its node with cy, and z with gz + s cz. Each bank is a capacitor behind
its switch's series resistance, with the plate loads of the floating banks to ground. Each
resistor carries half its substrate capacitance at each end, as the kit's model does. The
bench board (source, pin capacitance, the 100 ohm returns of vcm and vocm, the ADC model) and
the netlists' estimated wire loads are read from benches/board.inc and spice/*.spice, and the
model checks that each element still sits on the nodes it expects.

The result is H(f) = out/vin for any code and range. The same nodal matrix gives the
transfer from every internal node to out, which refers each noise source to the input.

## Parameters

Every value is read at the corner being simulated. The conveyors and banks are read at each
range's nominal corner (700 kHz and 2.8 MHz), where they matter most. The values below are
from `signoff sim signoff/ikabb.toml model --corner tt --samples 0` on 2026-12-24, with the
extracted core and every other cell from its schematic. Where a value is given for both
ranges, the narrow one comes first.

| Parameter | Block simulation that gives it | Value at tt |
|---|---|---|
| Stage 1 R1, R2, R3 | resistor deck typed out from spice/stage1.spice, 1 MHz | 2584, 2933, 20854 ohm |
| Stage 2 R1, R2, and RL | the same deck, from spice/stage2.spice and spice/ikabb.spice | 2951, 35167, 6361 ohm |
| Resistor substrate capacitance | the same deck, both ends driven together | 17 to 67 fF |
| Stage 1 C1, C2 | benches/model/banks.sp | 73.27 and 37.31 pF, 18.62 and 9.39 pF |
| Stage 2 C1, C2 | benches/model/banks.sp | 23.80 and 23.94 pF, 6.06 and 6.03 pF |
| Narrow bank series resistance (s1c1, s1c2, s2c1, s2c2) | benches/model/banks.sp | 4.2, 72, 17, 72 ohm |
| Floating bank plate loads at a and b | benches/model/banks.sp | 283 and 47 fF (stage 1), 198 and 47 fF (stage 2) |
| alpha, codes 0 to 3 | benches/model/ccii1.sp, z current over x current at 10 kHz | 0.250, 0.500, 1.000, 2.000 |
| rx1 | ccii1.sp, x driven through stage 1's R2 | 22.5 and 22.9 ohm |
| Lx1 (follower pole) | the same run | 11.07 uH (0.32 MHz) |
| Follower gain g1 | ccii1.sp, y driven | 1.0002 and 1.0009 |
| gx1, cx1 | the y run against the x run | 0.33 uS, 318 fF |
| cy1 | the y run | 79 fF |
| gz1, cz1, codes 0 to 3 | ccii1.sp, z driven | 0.084 to 0.667 uS, 210 to 251 fF |
| alpha2 | benches/model/ccii2.sp, with zout | 4.003 |
| rx2 | ccii2.sp, x driven through stage 2's R1 | 87.1 and 81.1 ohm |
| Lx2 (follower pole) | the same run | 12.89 uH (1.08 MHz) |
| Follower gain g2 | ccii2.sp, y driven | 1.0007 and 1.0010 |
| gx2, cx2 | the y run against the x run | 0.47 uS, 83 fF |
| cy2 | the y run | 49 fF |
| gz2, cz2 | ccii2.sp, z driven | 1.87 uS, 198 fF |
| Noise currents at x1, z1 (code 3) | ccii1.sp, .noise of z's short circuit current | 3.8 and 5.4 pA/rtHz at 100 kHz |
| Pair input noise y1 | the same run | 5.7 nV/rtHz at 100 kHz |
| Noise currents at x2, z2 | ccii2.sp, .noise | 3.6 and 7.8 pA/rtHz at 100 kHz |
| Pair input noise y2 | the same run | 8.4 nV/rtHz at 100 kHz |
| Wire loads, board | spice/*.spice, benches/board.inc | as drawn |

The z copies' tau is under 0.14 ns in both conveyors, and the wide banks' series
resistance is negligible. Note that a change to the follower or the z copies moves the model
with the transistors, since it reads them from its blocks.

The noise of each block comes from ngspice's spectrum of every device at z's short, grouped
by what the device does. In the core the groups follow the devices' nets, because extraction
renumbers them: sinks and output units make the x current, the pair, its mirror and the
compensation the y voltage, and the gain slices and the bias the z current. Each group is
referred back to its own source through the block's load and the conveyor's values.

## Agreement

The `model` bench runs the four block decks, then the channel's own ac at code 0 in both
ranges (benches/model/channel.sp, the circuit of the `ac` bench). The model is evaluated on
the transistor run's frequencies, and both corners are read by the same code, the first
fall 3 dB below the gain at 10 kHz (ikabb.measure.corner). The bench prints
f3db_error_pct, the larger of the two ranges' |model - transistor| / transistor, and each
range's figures beside it. Any failed simulation or missing record stops it with an error.

These are model against extracted-core channel figures, from
`signoff sim signoff/ikabb.toml model --corner CORNER --samples 0` at each corner, run on
2026-12-24 by `make model-sweep`.

| Corner | Model, narrow (kHz) | Transistors, narrow (kHz) | Model, wide (kHz) | Transistors, wide (kHz) | f3db_error_pct |
|---|---|---|---|---|---|
| tt | 655.3 | 656.5 | 2628.7 | 2644.5 | 0.60 |
| ss_cold | 529.9 | 530.7 | 2111.1 | 2120.1 | 0.42 |
| ff_hot | 833.5 | 835.2 | 3365.6 | 3391.7 | 0.77 |
| ss_cold_low_rc | 898.4 | 900.1 | 3581.8 | 3604.1 | 0.62 |
| ff_hot_high_rc | 492.7 | 493.4 | 1981.7 | 1990.5 | 0.44 |

The specification allows 5 %. The model sits low in both ranges, by 0.1 to 0.2 % narrow and
0.4 to 0.8 % wide. Its passband gain at code 0 matches the channel within 0.003 dB at tt.
A first cut without the inner load gx + s cx was 2.6 % low in the wide range at tt, so
that load, which the z copies repeat, carries most of the agreement.

The model's gain at code 0 in each range is printed beside the transistor run's
(gain_model_narrow_db and gain_transistor_narrow_db, and the same for wide).

Above about four times the corner the model falls faster than the channel, which floors
near -72 dB through paths the model does not hold. Attenuation rows are therefore left to
the transistor benches.

## Passband gain

A unit count that is wrong in the gain array or in zout scales alpha or alpha2, and so the
gain, but it moves no pole, so the corner agreement above cannot see it. The bench therefore
also evaluates the model at 10 kHz at every code in both ranges and prints each gain
(gain_model_narrow_c0_db and so on), its error against the ideal step
(gain_error_narrow_c0_db), and gain_error_db, the largest magnitude of those errors. The
project row model_gain holds gain_error_db at 0.75 dB or less.

The reference is 0 dB at code 0 and 20 log 2 (6.02 dB) more for each code. 0 dB is the
specification's gain at code 0, and the function row measures the channel against it too.
6.02 dB is the exact step of the array, which doubles the units that are on. A reference
built from the resistors (RL over R1, R2 and the source) was not used, because a resistor
slip would then hide in it. The error therefore holds the resistors' own ratio,
RL / (1 kohm + R1 + R2), which is -0.20 dB at tt and grows where the resistors are low
against the fixed 1 kohm source.

| Corner | Error at code 0, narrow (dB) | At code 3, narrow (dB) | At code 0, wide (dB) | At code 3, wide (dB) | gain_error_db |
|---|---|---|---|---|---|
| tt | -0.205 | -0.220 | -0.203 | -0.219 | 0.220 |
| ss_cold | -0.131 | -0.157 | -0.132 | -0.158 | 0.158 |
| ff_hot | -0.351 | -0.361 | -0.347 | -0.358 | 0.361 |
| ss_cold_low_rc | -0.472 | -0.486 | -0.471 | -0.484 | 0.486 |
| ff_hot_high_rc | -0.019 | -0.041 | -0.018 | -0.041 | 0.041 |

These are from `signoff sim signoff/ikabb.toml model --corner CORNER --samples 0` at each
corner on 2026-12-24, extracted core, other cells from their schematics. Codes 1 and 2 lie
between codes 0 and 3. ss_cold_low_rc reads the most, because its low resistors put RL
furthest below the source and R1 + R2. One unit too few in zout or in the array costs
1.16 dB on top of these, so the limit of 0.75 dB sits between the two. The error grows by about 0.015 dB
from code 0 to code 3, where alpha falls slightly short of 2.

Since zout has sixteen slices, the planted slip (fifteen slices where sixteen are meant,
tests/faults/zout_seven_units.patch, run on a copy) costs 0.56 dB and moves alpha2 to 3.75.
gain_error_db sees it only where the resistor ratio already pulls the gain down most: at
ss_cold_low_rc it reads 0.996 dB against 0.439 dB without the slip (`signoff sim
signoff/ikabb.toml model --corner ss_cold_low_rc` on a patched copy, 2026-12-25), and at tt
0.74 dB, just inside the row. With eight slices the same slip cost 1.16 dB and gave
1.367 dB at tt. The bench's alpha2 is therefore held by a row of its own, model_alpha2, at
4 within 2 %: it reads 4.000 to 4.006 over the five corners (`signoff sim
signoff/ikabb.toml model` at each corner, 2026-12-25), and the fault is aimed at that row.

## Sweeps and noise

`make model-sweep` runs the bench at the five corners one at a time, computes the gain,
its error against 20 log of 1, 2, 4 and 8, the corner and the step for every code in both
ranges, and compares the model's noise with the `noise` bench at tt. doc/model_sweep.md
holds its last results, failures included.

At 18 dB in the narrow range, from 1 kHz to 700 kHz, the model gives 50.8 uV at 27 C and
57.1 uV at 85 C against the noise bench's 50.9 and 57.3 uV. The model first showed that the
noise bench stopped at 631 kHz, the last point of its old decade sweep under 700 kHz, which
had hidden the top of the band, where the input-referred noise is highest.
