# Range switches

Each filter capacitor is a wide segment Cw, always in, and a narrow segment Cs that a
switch adds for the narrow range. The grounded capacitors (C1 of each stage) switch the
bottom plate of Cs to vss with an nfet_01v8 whose gate sees the full supply. The floating
capacitors (C2 of each stage, between a and the conveyor's y node b) have the bottom
plate of Cs on a and the switch between its top plate and b, so that in the wide range b
sees only the switch's drain and the top plate hangs on a, which is a low-sensitivity
node. The floating switch is a native nfet_03v3_nvt, because a transmission gate of
nfet_01v8_lvt and pfet_01v8 could not meet its on-resistance at ss_cold (doc/failures.md).

Every figure here is from the banks' schematics, in `signoff run signoff/ikabb.toml` on
2026-12-24.

## Switches

| Cell | Device | W (um) | nf | L (um) | Between | Gate |
|---|---|---|---|---|---|---|
| cbank_s1c1 | nfet_01v8 | 120 | 8 | 0.15 | bottom plate, vss | narrow |
| cbank_s2c1 | nfet_01v8 | 30 | 2 | 0.15 | bottom plate, vss | narrow |
| cbank_s1c2, cbank_s2c2 | nfet_03v3_nvt | 20 | 2 | 0.5 | b, top plate | narrow |

The grounded switches keep Ron Cs near 0.5 ns at the worst corner, a fifth of the 2.3 ns
that gives 0.01 rad at 700 kHz. The native switch has a threshold near zero, so its gate at
the supply keeps about 0.4 V of overdrive at 1.2 V and ss_cold, and with its gate at 0 V
it is off in the wide range at every corner. It is weakest at 1.62 V and 85 C, which no
locked corner combines with the slow process, so its width was set at that crossing: 246
ohm at ss, 1.62 V, 85 C (doc/crossings.md), where W = 14 had read 361 ohm.

## On-resistance

benches/switch_ron.sp feeds 1 uA into the inner top-plate net and reads its rise above b,
with b swept from 0.8 to 1.2 V. The grounded switches get 100 uA into the bottom plate.
The project row `switch_ron` holds the worst floating figure to 300 ohm at every corner.

| Common mode (V) | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| 0.8 | 112 | 102 | 120 | 82 | 138 |
| 0.9 | 119 | 112 | 124 | 87 | 146 |
| 1.0 | 128 | 127 | 130 | 93 | 157 |
| 1.1 | 138 | 148 | 137 | 100 | 169 |
| 1.2 | 152 | 181 | 144 | 110 | 186 |
| cbank_s1c1 switch | 7.4 | 7.3 | 8.1 | 6.3 | 8.9 |
| cbank_s2c1 switch | 29.7 | 29.1 | 32.6 | 25.1 | 35.8 |

All figures are in ohms.

## Bank values and loads

benches/bank_values.sp measures each bank at 700 kHz in both ranges. Values at tt:

| Cell | Narrow (pF) | Wide (pF) | Load at a, wide (pF) | Load at b, wide (fF) |
|---|---|---|---|---|
| cbank_s1c1 | 96.93 | 24.27 | | |
| cbank_s1c2 | 32.89 | 8.17 | 0.265 | 7.8 |
| cbank_s2c1 | 19.38 | 4.87 | | |
| cbank_s2c2 | 19.49 | 4.84 | 0.176 | 7.8 |

The wide segments were set on the typical ac bench so that the range ratio is 4.0, which
took Cw at about 0.25 of the narrow value. Both ranges were then scaled together so that
they sit midway between ss_cold_low_rc and ff_hot_high_rc (doc/conveyors.md). The loads at
a are the estimated metal3 bottom plates (12.37 aF/um2 over 1.1 times the MIM area, plus
40.99 aF/um of edge), drawn as wire loads in the schematics, as are the floating bottom
plates of the grounded Cs (0.52 pF and 0.12 pF). The 7.8 fF at b stays well inside the
30 fF that stage 2's b may carry besides C2.
