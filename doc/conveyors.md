# Conveyors and bias

Both conveyors are class-A CCIIs built the same way. An nfet_01v8_lvt pair with a PMOS
mirror load drives gp, the common gate of a row of PMOS units. The x device is a few of
those units, each under its own PMOS cascode, with NMOS sinks below it, and its drain xo
joins the pair's sense input fb and the filter resistor at x. Every z copy is the same
unit with the same cascode and sink, so DC cancels at z and signal is copied unit for
unit. This note describes the revision that closed the channel at the five locked corners
and on the drawn core. Figures are from `signoff run signoff/ikabb.toml` on 2026-12-24,
with the extracted core in every bench and the other cells from their schematics, unless a
line says otherwise.

## CCII1 and its gain array

CCII1 and the eight gain slices are one leaf cell, `ccii1_core`, typed out by
xschem/ccii1_core.py, because its layout puts the x units and the slice units in one
common-centroid row. The x stage is class-AB: four PMOS units on gp and four NMOS units on
gn, each under its cascode, and a floating control between gp and gn that sets the idle
current of every unit (Iq, 5 uA at tt) and lets either row carry the peak. Figures in this
section are from the schematic core (`signoff sim ... --schematic`), because the drawn core
is still the class-A one.

| Device | Type | W / L (um) | Current | Why |
|---|---|---|---|---|
| PMOS unit Mo0..3, Mp0..7 | pfet_01v8_lvt | 40 / 2, nf 2 | 5 uA idle | W/L 20 fits the unit and cascode between 1.62 V and x; 80 um2 for matching |
| PMOS cascode Mpc0..3, Mpz0..7, Mpd0..7 | pfet_01v8_lvt | 32 / 0.5, nf 2 | 5 uA idle | about 0.1 V of Vdsat, short for a high pole at p |
| NMOS unit Ms0..3, Mn0..7 | nfet_01v8_lvt | 6 / 8, nf 1 | 5 uA idle | about 0.2 V of Vdsat, so the abn stack fits under 1.62 V; 48 um2 for matching |
| NMOS cascode Mnc0..3, Mnz0..7, Mnd0..7 | nfet_01v8_lvt | 8 / 0.5 | 5 uA idle | lvt keeps nc 0.3 V under a 1.62 V supply |
| Control PMOS Mcp | pfet_01v8_lvt, own n-well on gp | 40 / 0.5, nf 4 | 5 uA idle | W/L 80 near weak inversion, no body effect |
| Control NMOS Mcn | nfet_01v8_lvt | 20 / 0.5, nf 2 | 5 uA idle | W/L 40 near weak inversion |
| Control source Mcs | pfet_01v8_lvt | 32 / 2, nf 2 | 10 uA | a pb copy, Ib into gp |
| Control sink Mck | nfet_01v8_lvt | 40 / 1, nf 4 | 10 uA | an nl copy, Ib out of gn at about 0.05 V of Vdsat |
| Pair M1, M2 | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | moderate inversion, gm about 2.6 mS |
| Pair cascodes M1c, M2c | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | gate on vcg, the tail node plus one Vgs |
| Level shift Mls | nfet_01v8_lvt | 1 / 1 | 10 uA from Mlp | sets vcg, so the pair keeps about 0.15 V |
| Mirror M3, M4 | pfet_01v8_lvt | 270 / 1 | 150 uA | room for M4 above gp at ff, 85 C |
| Tail Mt | nfet_01v8 | 60 / 1 | 300 uA at tt | 30 copies of the tail diode |
| Cc, Rz | cap_mim_m3_1, res_high_po_2p85 | 70 x 70, L 1 | | 9.8 pF and about 260 ohm from gp to vdd |

The pair still drives gp alone. Mcs pushes Ib (10 uA) into gp, Mck takes it out of gn, and
Mcp and Mcn share it between them, so the pair's own balance is untouched. With abp and
abn from replica stacks in `bias` (see Bias), the loops vdd, unit, Mcp, abp and vss, NMOS
unit, Mcn, abn hold the sum of the unit's and the control's gate voltages, which sets Iq.
When x must source, gp falls, Mcp turns off and Mcn takes all of Ib, so gn cannot fall
further than the Vgs step of Mcn from Ib/2 to Ib. The NMOS row therefore keeps a floor
current instead of cutting off, and the same holds the other way round. Mcp sits in its
own n-well tied to gp, and its replica in bias is drawn the same way.

The NMOS units are nfet_01v8_lvt of L = 8, because the kit's nfet_01v8_lvt bin from 2 to
4 um of length stops ngspice at ff and 85 C (a negative saturation velocity), see
doc/failures.md. Since both rows carry signal, the NMOS units set the gain step's spread
as much as the PMOS units do.

The x device is four unit pairs, so one slice is alpha = 1/4. Slice 0 is always on, slice
1 follows en1, slices 2 and 3 en2, and slices 4 to 7 en3. A slice is switched by steering,
never by starving. Each slice has a z-side and a dump-side cascode on each polarity, with
the same bias. An off slice's z-side gates go to the rails (pz to vdd, nz to vss) and its
dump gates to pc and nc, so the unit's drain stays where the on state holds it, and gp and
gn see the same load at every code. One set of minimum-size transmission gates with pull
devices drives each enable group's four gate nets.

The pair's cascodes matter for linearity. The follower error at gp is what distorts the x
current. With M1 alone on gp, the gain there was about 40 and THD at ff_hot was -46 dBc in
the wide range. The cascodes leave M4's output resistance alone on gp, which raises the
follower's loop gain by 5 to 8 dB. Their gate, vcg, rides on the tail node s through Mls,
so the pair keeps about 0.15 V across it as y swings by 0.15 V.

| Peak test (classab_bias, 46 uA out of or into x, code 0) | ss_cold | tt | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| PMOS unit while x sinks 46 uA, times its Iq | 0.27 | 0.58 | 0.68 | 0.27 | 0.68 |
| NMOS unit while x sources 46 uA, times its Iq | 0.85 | 0.75 | 0.70 | 0.86 | 0.70 |

The table gives the weaker row at 46 uA, at 1.62 V for ss_cold and ff_hot_high_rc and at
the corner's supply otherwise (the bench sweeps 1.62, 1.8 and 1.98 V at each corner, and
the lowest is 0.27 at ss, 1.62 V, -40 C). The PMOS side is the weaker one cold, because
there the control sits at gp - gn = 0.22 V and Mcn carries 7.1 of the 10.6 uA.

### Class-AB against class-A

Runs of the channel with the schematic core at each corner, before (class-A, the previous
revision) and after. THD is the `thd` row, full scale the `fullscale` bench with 600 mVpp
at out and the tone at 0.9 of the nominal corner.

| Figure | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Iq at the corner's supply (uA) | 5.43 | 3.84 | 7.30 | 4.75 | 6.10 |
| Gain steps (dB), before | 6.012 to 6.018 | 6.005 to 6.017 | 6.015 to 6.019 | 6.013 to 6.019 | 6.008 to 6.017 |
| Gain steps (dB), after | 6.017 to 6.020 | 6.016 to 6.019 | 6.017 to 6.020 | 6.018 to 6.020 | 6.014 to 6.019 |
| Narrow corner (kHz), before | 655.5 to 658.4 | 529.8 to 531.6 | 833.7 to 838.6 | 898.6 to 903.5 | 492.6 to 494.1 |
| Narrow corner (kHz), after | 655.7 to 659.5 | 529.8 to 532.7 | 835.0 to 840.2 | 898.8 to 904.9 | 492.9 to 494.7 |
| Wide corner (kHz), before | 2634 to 2642 | 2110 to 2116 | 3382 to 3392 | 3590 to 3604 | 1982 to 1987 |
| Wide corner (kHz), after | 2642 to 2652 | 2115 to 2122 | 3399 to 3409 | 3599 to 3616 | 1989 to 1993 |
| THD worst (dBc), before | -52.0 | -55.3 | -48.1 | -53.4 | -50.2 |
| THD worst (dBc), after | -51.9 | -48.5 | -51.3 | -53.6 | -48.7 |
| CCII1 phase margin worst (deg), before | 68.2 | 59.7 | 68.5 | 66.5 | 69.4 |
| CCII1 phase margin worst (deg), after | 74.4 | 82.1 | 69.7 | 75.8 | 74.2 |
| CCII1 crossing, narrow, code 0 (MHz), after | 30.6 | 31.6 | 30.7 | 37.2 | 27.5 |
| Full-scale THD code 0, narrow / wide (dBc), before | -45.0 / -36.5 | -45.1 / -29.0 | -35.3 / -31.3 | -43.1 / -34.5 | -26.3 / -27.0 |
| Full-scale THD code 0, narrow / wide (dBc), after | -43.8 / -34.6 | -45.3 / -34.7 | -33.9 / -29.9 | -41.6 / -34.9 | -26.0 / -27.3 |
| Full-scale gain error code 0, narrow / wide (dB), before | 0.02 / 0.03 | 0.03 / 0.02 | 0.03 / 0.05 | 0.01 / 0.05 | 1.85 / 3.05 |
| Full-scale gain error code 0, narrow / wide (dB), after | 0.00 / 0.05 | 0.00 / 0.01 | 0.02 / 0.07 | 0.02 / 0.06 | 0.86 / 1.40 |
| Full-scale THD code 3, narrow / wide (dBc), before | -44.1 / -35.6 | -46.9 / -39.0 | -34.2 / -30.0 | -41.8 / -33.6 | -41.7 / -36.2 |
| Full-scale THD code 3, narrow / wide (dBc), after | -43.7 / -35.1 | -46.9 / -38.4 | -33.6 / -29.6 | -41.5 / -33.5 | -41.6 / -35.7 |
| Full-scale gain error code 3, worst (dB), before | 0.02 | 0.03 | 0.06 | 0.04 | 0.08 |
| Full-scale gain error code 3, worst (dB), after | 0.02 | 0.03 | 0.07 | 0.05 | 0.08 |
| Function gain error (dB), before | 0.21 | 0.18 | 0.34 | 0.46 | 0.08 |
| Function gain error (dB), after | 0.20 | 0.17 | 0.31 | 0.46 | 0.06 |
| Headroom, smallest (V), after | 0.079 | 0.074 | 0.074 | 0.067 | 0.087 |
| Supply (mA), before | 0.836 | 0.747 | 0.937 | 0.869 | 0.813 |
| Supply (mA), after | 0.823 | 0.712 | 0.949 | 0.847 | 0.808 |

Input noise at tt (`noise`, 18 dB, narrow) is 47.4 uVrms at 27 C and 54.4 uVrms at 85 C,
against 51.0 and 57.4 uV for the class-A core on the same schematic run. At 85 C the x1
NMOS units give 21.0 uV (the sinks gave 21.6), the PMOS units and cascodes 19.8 (24.3), the
gain array 20.5 (23.1) and the pair, mirror and control 16.9 (16.6). The gain step's
sigma under 20 mismatch samples at tt is 0.041 dB (`ac --samples 20`), against 0.1 dB.

Class-AB did not bring the full-scale THD at code 0 and ff_hot_high_rc below -26 dBc.
There the tone at 630 kHz sits 1.28 times above the corner (493 kHz), so the source needs
1.9 Vpp and stage 1's b node, which x follows, swings from 0.38 to 1.61 V on a 1.62 V
supply. No x stage with a unit and a cascode under vdd can follow that, and the pair's
cascodes lose their room at the same crest. The class-AB stage did halve the gain error
there (1.85 to 0.86 dB narrow, 3.05 to 1.40 dB wide), and out's shift off vocm fell from
103 to 107 mV to 69 to 72 mV.

## CCII2 and its z output

CCII2 has the same topology with a 40 / 0.5 pair at 100 uA a side, a 90 / 1 mirror and a
30 x 30 Cc. Its x device is two units, and zout holds eight, so stage 2 multiplies by
four. Here the units are pfet_01v8_lvt 48 / 2 with cascodes 64 / 1, longer than CCII1's.
out swings 600 mVpp, and through a short cascode that swing reached the z2 units' drains,
which made the z2 copy distort more than the x2 current it copies. CCII2's lower unity
crossing tolerates the longer devices. The NMOS sinks of x2 and z2 (nfet_01v8 8 / 8,
gate nb2) have no cascode, because out swings down to 0.51 V at 1.62 V.

## Bias

`bias` takes 10 uA into nb and makes every other bias by mirrors, so nothing is
self-biased.

| Node | Made by | Sets |
|---|---|---|
| nb | Mref, nfet_01v8 6 / 16, diode on iref | every pull-down copy |
| pb | Mpb, a 32 / 2 PMOS diode fed from nb | the push copies into nc, nb2, nl, abn, vcg, the Widlar source and CCII1's control |
| pc | Mpca (7 / 2, triode, gate on pc) under Mpcb (a copy of the cascode, diode), pulled by 10 uA | CCII1's PMOS cascodes: unit drains at Vdsat plus a margin |
| nc | Mnca (2.5 / 16, triode) under Mncb (a copy of the cascode, diode), pushed by 10 uA | CCII1's NMOS cascodes |
| nl | Mnl, nfet_01v8_lvt 40 / 1, diode fed 10 uA from pb | the control's sink Mck and the abp stack's sink |
| abp | two PMOS unit copies (diode) over two Mcp copies (diode, own n-well), pulled by an nl copy | CCII1's control PMOS Mcp |
| abn | two NMOS unit copies (diode) under two Mcn copies (diode), pushed by a pb copy | CCII1's control NMOS Mcn |
| pc2 | the same stack as pc with copies of CCII2's unit and cascode | CCII2's PMOS cascodes |
| nb2 | Mref2, a copy of the CCII2 sink | CCII2 and zout sinks |
| tb | a Widlar source in weak inversion, Mw2 four times Mw1 over Rw = 5 kohm | both tails: 10 uA at tt, about 0.8 times that at ss_cold and 1.2 times at ff_hot |

The triode device under each cascode replica tracks the unit's Vdsat, because a unit at
lower overdrive drops less across the triode copy too. The Widlar tail lets the pair's gm
rise with temperature, so the follower's unity crossing spreads less between ss_cold and
ff_hot, and Cc can stay smaller for the same margin at ss_cold. pc and nc each carry
about 10 pF of MOS gate, because a gain change swings seven cascode gates between a rail
and the bias and their charge would otherwise move pc by 0.3 V for a few microseconds.

Each replica stack runs 10 uA through two copies of the unit and two of the control
device, so it sits at the core's current density with 5 uA a unit and 5 uA in each
control device. The abp stack hangs from vdd, so its room is the design's tightest
figure: vdd - Vsg,unit - Vsg,control - Vdsat,sink must stay at 0.1 V or more at ss, 1.62 V,
-40 C. Two choices keep it there. Mcp and its copies sit in their own n-well tied to their
source, which takes the body effect out of Vsg,control, and the sink is a wide lvt device
at about 0.05 V of Vdsat (a copy of the 0.5 V nb sink would have left nothing). The abn
stack is the mirror image, with lvt NMOS units at about 0.2 V of Vdsat, and its push
device is a pb copy.

The `classab_bias` bench reads the control and both stacks at code 0, with y and z at
1.0 V and x loaded by R2, at 1.62, 1.8 and 1.98 V (schematic core).

| Corner | Supply | Iq, PMOS / NMOS unit (uA) | Mcp / Mcn (uA) | abp room (V) | abn room (V) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | 3.84 / 3.80 | 3.4 / 7.1 | 0.230 | 0.168 |
| ss_cold | 1.98 | 4.74 / 4.69 | 5.5 / 5.5 | 0.574 | 0.521 |
| tt | 1.62 | 4.95 / 4.88 | 6.1 / 4.7 | 0.621 | 0.237 |
| tt | 1.8 | 5.43 / 5.36 | 7.1 / 3.9 | 0.794 | 0.414 |
| tt | 1.98 | 5.94 / 5.88 | 8.0 / 3.2 | 0.967 | 0.591 |
| ff_hot | 1.62 | 6.12 / 6.00 | 8.3 / 2.8 | 0.971 | 0.301 |
| ff_hot | 1.98 | 7.30 / 7.19 | 9.7 / 1.7 | 1.318 | 0.655 |

The abp room is vdd - Vsg,unit - Vsg,control - Vdsat,sink of the stack that hangs from
vdd, and the abn room its mirror image, vdd - abn - Vdsat of the push device. At ss,
1.62 V, -40 C they are 0.23 and 0.17 V against 0.1 V. Iq stays between 3.8 and 7.3 uA
over the five corners and three supplies, inside 0.5 to 2 times its 5 uA design value.
It rises about 10 % for each 0.18 V of supply, because gp follows vdd while gn does not,
and the short control devices (L = 0.5) see gp - gn grow from 0.22 V to 0.9 V, while
their replicas sit at their own Vgs. That also shifts Ib from Mcn to Mcp at ff. The
replicas do not move with supply at all, so longer control devices would flatten this.

## Headroom

The `headroom` bench reads Vds minus Vdsat of every signal device at the largest swings
(300 mVpp in at code 0, and 600 mVpp at out at code 3 in both ranges). The core's devices
are read through replicas whose terminals copy the core's nets, since extraction
renumbers them. The project row holds the smallest at 0.05 V.

| Stack | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| x1 PMOS (unit and cascode) | 0.109 | 0.092 | 0.118 | 0.095 | 0.107 |
| x1 NMOS | 0.204 | 0.219 | 0.100 | 0.231 | 0.098 |
| z1 PMOS | 0.108 | 0.092 | 0.117 | 0.095 | 0.114 |
| z1 NMOS | 0.207 | 0.219 | 0.098 | 0.230 | 0.108 |
| x1 pair | 0.115 | 0.111 | 0.109 | 0.108 | 0.116 |
| z2 PMOS | 0.078 | 0.073 | 0.075 | 0.066 | 0.085 |
| z2 NMOS | 0.351 | 0.319 | 0.394 | 0.502 | 0.212 |
| x2 mirror | 0.329 | 0.594 | 0.077 | 0.564 | 0.119 |

All figures are in volts. Under 20 mismatch samples the smallest margin is 0.065 V at
ff_hot_high_rc and 0.065 V at ss_cold, both on z2's PMOS stack, which a project row
holds at 0.05 V too.

## Offset and full scale

out's DC offset against vocm is 0.6 to 5.0 mV at code 3 without mismatch. Under 20
mismatch samples it reaches 41 mV at ff_hot_high_rc and 51 mV at ss_cold, mostly from the
DC match of the eight gain slices' PMOS units and NMOS sinks, which stage 2 passes and z2
multiplies by four. A 600 mVpp tone near 0.9 of the corner at 18 dB keeps its gain within
0.14 dB of the small-signal gain in every sample. Its THD, which no row holds, is -39 to
-44 dBc near the narrow corner and -34 to -39 dBc near the wide one at ff_hot_high_rc, and
-43 to -49 and -36 to -40 dBc at ss_cold. Stage 2 then runs at 59 % modulation, as stage 1
does at the THD row's 300 mVpp, with less loop gain near its own corner.

## Stability and linearity

Cc sets gp as the dominant pole and Rz puts a zero near the unity crossing. The worst
phase margin is 58.2 deg, in CCII1 at ss_cold, where the crossing is 71 MHz. At ff_hot it
is 38 MHz. CCII1's loop gain at 140 kHz is 42 to 53 dB over the corners and codes. Extraction first cost 10 deg, mostly from diffusion on the x device's drain
node p, which the layout now keeps on inner columns.

THD at 300 mVpp in is -48.2 dBc at worst (ff_hot, wide range) and -52.0 dBc at tt. Split
by node, the second harmonic at ff_hot sits in x1's current, which is the follower error
at a 59 % modulated class-A output. The stretch target of -55 dBc is met at ss_cold only.

## Corner centring

The kit moves res_high_po's width with the transistor corner, so a narrow resistor moves
the channel's corner with the process. With 0.69 um bodies the narrow corner read 923 kHz
at ss, 1.98 V and 895 kHz at ff, 1.62 V, both at -40 C with low RC. The low-value filter
resistors are now 5.73 um wide, stage 1's R3 and RL 2.85 um, and stage 2's R2 1.41 um,
since its substrate capacitance lands on b. The capacitor banks were then scaled to centre
both ranges between ss_cold_low_rc and ff_hot_high_rc. The filter is a 0.01 dB Chebyshev
response, because the 0.1 dB one put too much of the noise at the top of the band
(doc/failures.md), and the banks were centred again for it.

| Range | Lowest (ff_hot_high_rc) | Highest (ss_cold_low_rc) | Limits | Sigma under mismatch |
|---|---|---|---|---|
| Narrow | 493.4 kHz | 903.7 kHz | 490 to 910 kHz | 0.06 % |
| Wide | 1981 kHz | 3606 kHz | 1960 to 3640 kHz | 0.09 % |

The room left is 0.7 % at both ends of the narrow range and 0.9 to 1.1 % in the wide
range, 11 to 12 sigma of the corner's mismatch (20 samples at ss_cold_low_rc and
ff_hot_high_rc from the datasheet's runs, doc/datasheet_figures.md). The wide resistors
cut that sigma from about 0.7 %. In the wide range the highest corner no longer needs the
highest supply, because at ss, -40 C with low RC it reads 3609 kHz at 1.62 V against
3606 kHz at 1.98 V (doc/crossings.md).

## Noise

Input noise from 1 kHz to 700 kHz is 50.9 uVrms at 27 C and 57.3 uVrms at 85 C against
60 uV. The shares at 85 C are the stage 1 resistors 30.8 uV, x1's output units 24.3, the
gain array 23.1, x1's sinks 21.6, stage 2 20.8, the pair and mirror 16.6 and the bias 3.0.
