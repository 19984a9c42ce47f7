# Conveyors and bias

Both conveyors are class-AB CCIIs built the same way. An nfet_01v8_lvt pair with cascodes
and a PMOS mirror load drives gp, the common gate of a row of PMOS units, and a floating
control between gp and gn drives a row of NMOS units on gn. The x device is a few unit
pairs, each unit under its own cascode, and its drain xo joins the pair's sense input fb
and the filter resistor at x. Every z copy is the same push and pull pair with the same
cascodes, so DC cancels at z and signal is copied unit for unit. Figures are from runs on
2026-12-24 with the extracted core in every channel bench and the other cells from their
schematics, unless a line says otherwise. The sections on each conveyor give the
schematic runs made while it was designed.

## CCII1 and its gain array

CCII1 and the eight gain slices are one leaf cell, `ccii1_core`, typed out by
xschem/ccii1_core.py, because its layout puts the x units and the slice units in one
common-centroid row. The x stage is class-AB: four PMOS units on gp and four NMOS units on
gn, each under its cascode, and a floating control between gp and gn that sets the idle
current of every unit (Iq, 5 uA at tt) and lets either row carry the peak. Figures in this
section are from the schematic core (`signoff sim ... --schematic`), run before the core
was redrawn.

| Device | Type | W / L (um) | Current | Why |
|---|---|---|---|---|
| PMOS unit Mo0..3, Mp0..7 | pfet_01v8_lvt | 40 / 2, nf 2 | 5 uA idle | W/L 20 fits the unit and cascode between 1.62 V and x; 80 um2 for matching |
| PMOS cascode Mpc0..3, Mpz0..7, Mpd0..7 | pfet_01v8_lvt | 32 / 0.5, nf 2 | 5 uA idle | about 0.1 V of Vdsat, short for a high pole at p |
| NMOS unit Ms0..3, Mn0..7 | nfet_01v8_lvt | 6 / 8, nf 2 | 5 uA idle | about 0.2 V of Vdsat, so the abn stack fits under 1.62 V; 48 um2 for matching |
| NMOS cascode Mnc0..3, Mnz0..7, Mnd0..7 | nfet_01v8_lvt | 8 / 0.5 | 5 uA idle | lvt keeps nc 0.3 V under a 1.62 V supply |
| Control PMOS Mcp | pfet_01v8_lvt, own n-well on gp | 80 / 1, nf 8 | 5 uA idle | W/L 80 near weak inversion, no body effect |
| Control NMOS Mcn | nfet_01v8_lvt | 40 / 1, nf 4 | 5 uA idle | W/L 40 near weak inversion |
| Control source Mcs | pfet_01v8_lvt | 32 / 2, nf 2 | 10 uA | a pb copy, Ib into gp |
| Control sink Mck | nfet_01v8_lvt | 40 / 1, nf 4 | 10 uA | an nl copy, Ib out of gn at about 0.05 V of Vdsat |
| Pair M1, M2 | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | moderate inversion, gm about 2.6 mS |
| Pair cascodes M1c, M2c | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | gate on vcg, the tail node plus one Vgs |
| Level shift Mls | nfet_01v8_lvt | 1 / 1 | 10 uA from Mlp | sets vcg, so the pair keeps about 0.15 V |
| Mirror M3, M4 | pfet_01v8_lvt | 270 / 1 | 150 uA | room for M4 above gp at ff, 85 C |
| Tail Mt | nfet_01v8 | 60 / 1 | 300 uA at tt | 30 copies of the tail diode |
| Cc, Rz | cap_mim_m3_1, res_high_po_2p85 | 74 x 74, L 0.7 | | 11 pF and about 220 ohm from gp to vdd, sized at the sourcing crest |
| Cg | cap_mim_m3_1 | 16 x 16 | | 0.5 pF from gp to gn, for the sinking crest; more costs the full-scale gain at code 0 |

The pair still drives gp alone. Mcs pushes Ib (10 uA) into gp, Mck takes it out of gn, and
Mcp and Mcn share it between them, so the pair's own balance is untouched. The PMOS
unit's Vsg plus Mcp's equals vdd - abp, and the NMOS unit's Vgs plus Mcn's equals abn.
Both sums come from replica stacks in `bias` (see Bias), which sets Iq.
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
| PMOS unit while x sinks 46 uA, times its Iq | 0.34 | 0.57 | 0.70 | 0.48 | 0.63 |
| NMOS unit while x sources 46 uA, times its Iq | 0.85 | 0.78 | 0.73 | 0.81 | 0.75 |

The table gives the weaker row at 46 uA on the extracted core (`classab_bias`, 2026-12-25),
at 1.62 V for ss_cold and ff_hot_high_rc and at the corner's supply otherwise. The bench
sweeps 1.62, 1.8 and 1.98 V at each corner, and the `classab_weak_row` row holds the
lowest, 0.34 at ss, 1.62 V, -40 C, at 0.2 or more (see Bias).

### Class-AB against class-A

Runs of the channel with the schematic core at each corner, before (class-A, the previous
revision) and after. THD is the `thd` row, full scale the `fullscale` bench with 600 mVpp
at out and the tone at 0.9 of the nominal corner.

| Figure | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| Iq at the corner's supply (uA) | 5.22 | 4.05 | 6.25 | 4.77 | 5.58 |
| Gain steps (dB), before | 6.012 to 6.018 | 6.005 to 6.017 | 6.015 to 6.019 | 6.013 to 6.019 | 6.008 to 6.017 |
| Gain steps (dB), after | 6.017 to 6.020 | 6.016 to 6.019 | 6.018 to 6.020 | 6.018 to 6.020 | 6.014 to 6.019 |
| Narrow corner (kHz), before | 655.5 to 658.4 | 529.8 to 531.6 | 833.7 to 838.6 | 898.6 to 903.5 | 492.6 to 494.1 |
| Narrow corner (kHz), after | 655.5 to 659.3 | 529.8 to 532.6 | 833.9 to 839.2 | 898.6 to 904.6 | 492.5 to 494.4 |
| Wide corner (kHz), before | 2634 to 2642 | 2110 to 2116 | 3382 to 3392 | 3590 to 3604 | 1982 to 1987 |
| Wide corner (kHz), after | 2639 to 2649 | 2113 to 2121 | 3391 to 3401 | 3596 to 3613 | 1986 to 1991 |
| THD, narrow / wide (dBc), before | -58.6 / -52.0 | -58.7 / -55.3 | -50.8 / -48.1 | -58.5 / -53.4 | -52.9 / -50.2 |
| THD, narrow / wide (dBc), after | -59.7 / -52.7 | -59.5 / -51.1 | -54.7 / -52.1 | -61.5 / -54.6 | -53.7 / -50.2 |
| Phase margin, worst of both conveyors (deg), before | 65.0 | 59.7 | 67.8 | 65.7 | 64.9 |
| Phase margin, worst of both conveyors (deg), after | 65.0 | 64.3 | 66.7 | 65.7 | 65.0 |
| CCII1 phase margin, worst (deg), before | 68.2 | 59.7 | 68.5 | 66.5 | 69.4 |
| CCII1 phase margin, worst (deg), after | 69.5 | 75.1 | 66.7 | 70.3 | 69.6 |
| CCII1 crossing, narrow, code 0 (MHz), before | 52.1 | 81.6 | 40.0 | 70.0 | 43.5 |
| CCII1 crossing, narrow, code 0 (MHz), after | 34.0 | 37.7 | 31.5 | 42.9 | 29.3 |
| Full-scale THD code 0, narrow / wide (dBc), before | -45.0 / -36.5 | -45.1 / -29.0 | -35.3 / -31.3 | -43.1 / -34.5 | -26.3 / -27.0 |
| Full-scale THD code 0, narrow / wide (dBc), after | -43.9 / -34.7 | -47.1 / -35.8 | -34.0 / -30.2 | -41.7 / -34.8 | -25.9 / -26.9 |
| Full-scale gain error code 0, narrow / wide (dB), before | 0.02 / 0.03 | 0.03 / 0.02 | 0.03 / 0.05 | 0.01 / 0.05 | 1.85 / 3.05 |
| Full-scale gain error code 0, narrow / wide (dB), after | 0.00 / 0.06 | 0.00 / 0.04 | 0.04 / 0.10 | 0.02 / 0.06 | 0.94 / 1.51 |
| Full-scale THD code 3, narrow / wide (dBc), before | -44.1 / -35.6 | -46.9 / -39.0 | -34.2 / -30.0 | -41.8 / -33.6 | -41.7 / -36.2 |
| Full-scale THD code 3, narrow / wide (dBc), after | -43.8 / -35.1 | -46.9 / -38.5 | -33.6 / -29.5 | -41.5 / -33.4 | -41.5 / -35.7 |
| Full-scale gain error code 3, narrow / wide (dB), before | 0.01 / 0.02 | 0.03 / 0.02 | 0.01 / 0.06 | 0.00 / 0.04 | 0.08 / 0.08 |
| Full-scale gain error code 3, narrow / wide (dB), after | 0.01 / 0.02 | 0.03 / 0.01 | 0.01 / 0.07 | 0.01 / 0.05 | 0.07 / 0.08 |
| Function gain error (dB), before | 0.21 | 0.18 | 0.34 | 0.46 | 0.08 |
| Function gain error (dB), after | 0.21 | 0.17 | 0.33 | 0.46 | 0.07 |
| Headroom, smallest (V), before | 0.078 | 0.073 | 0.076 | 0.066 | 0.085 |
| Headroom, smallest (V), after | 0.079 | 0.074 | 0.074 | 0.067 | 0.085 |
| Supply (mA), before | 0.836 | 0.747 | 0.937 | 0.869 | 0.813 |
| Supply (mA), after | 0.821 | 0.715 | 0.935 | 0.847 | 0.802 |

Input noise at tt (`noise`, 18 dB, narrow) is 47.1 uVrms at 27 C and 53.9 uVrms at 85 C,
against 51.0 and 57.4 uV for the class-A core on the same schematic run. At 85 C the x1
NMOS units give 20.6 uV (the sinks gave 21.6), the PMOS units and cascodes 19.2 (24.3), the
gain array 20.0 (23.1) and the pair, mirror and control 16.9 (16.6). The gain step's
sigma under 20 mismatch samples at tt is 0.046 dB (`ac --samples 20`), against 0.045 dB
for the class-A core and the 0.1 dB row.

The follower now crosses at 29 to 43 MHz with Cc at 7.7 pF. With the class-A 9.8 pF it
crossed at 25 to 37 MHz, which cost 3 dB of THD in the wide range (doc/failures.md).

Class-AB did not bring the full-scale THD at code 0 and ff_hot_high_rc below -26 dBc.
There the tone at 630 kHz sits 1.28 times above the corner (493 kHz), so the source needs
1.9 Vpp and stage 1's b node, which x follows, swings from 0.38 to 1.61 V on a 1.62 V
supply. No x stage with a unit and a cascode under vdd can follow that, and the pair's
cascodes lose their room at the same crest. The class-AB stage did halve the gain error
there (1.85 to 0.92 dB narrow, 3.05 to 1.40 dB wide), and out's shift off vocm fell from
103 to 107 mV to 72 to 75 mV.

## CCII2 and its z output

CCII2 is class-AB. Its nfet_01v8_lvt pair (40 / 0.5 at 100 uA a side) now has cascodes of
its own size, as CCII1 has, and a 45 / 1 mirror drives gp. The x device is four push units
on gp and four pull units on gn, each under a cascode, and zout holds sixteen copies of one
unit of each row, so stage 2 multiplies by four and DC cancels at z2. A floating control
between gp and gn sets the quiescent unit current Iq. Every bias is made inside CCII2 from
the nb2 and pc2 it receives. Until 2026-12-25 the x device had two units a row, zout eight
slices, and a 1.8 pF Cg from gp to gn; "Four units a row" below gives the reason for the
change and its figures.

| Device | Type | W / L (um) | Current | Why |
|---|---|---|---|---|
| Push unit (x: Mo0, Mo1, Mo12, Mo13, zout: 16) | pfet_01v8_lvt | 12 / 1 | Iq | the old 48 / 2 unit's density at half the current, so pc2 still fits; four a row halve each unit's swing |
| PMOS cascode (x: Mpc, zout: 16) | pfet_01v8_lvt | 16 / 0.6 a unit | Iq | L between the unit's room (longer is worse at ss_cold) and the cascode's (shorter is worse at ff_hot) |
| Pull unit (x: Ms0, Ms1, Ms16, Ms17, zout: 16) | nfet_01v8_lvt | 12 / 1.5 | Iq | lvt so that the control's NMOS stack fits at 1.62 V |
| NMOS cascode (x: Ms2, zout: 16) | nfet_01v8_lvt | 8 / 0.5 a unit | Iq | gate on nc2; without it z2's output conductance cost 0.44 dB of gain |
| Control PMOS Mo2 | pfet_01v8_lvt, own n-well, body on gp | 200 / 1 | 10 uA at Iq | weak inversion, for the replica stack's room |
| Control NMOS Ms3 | nfet_01v8_lvt | 10 / 1 | 10 uA at Iq | |
| Ib source Mo3, sink Ms4 | pfet_01v8_lvt, nfet_01v8 | 64 / 2, 32 / 2 | 20 uA | feed the control, so the pair's balance is untouched |
| Pair cascodes Ms13, Ms14 | nfet_01v8_lvt | 40 / 0.5 | 100 uA | gate on vcg, one Vgs of Ms15 (1 / 1.5 at 10 uA) above the tail node |
| Mirror M3, M4 | pfet_01v8_lvt | 45 / 1 | 100 uA | half the old gate area, for the mirror pole |
| Cc, Rz | cap_mim_m3_1, res_high_po_1p41 | 22 x 22, L 4 | | 0.98 pF and about 1.1 kohm from gp to vdd; 22 um, since 20 um left 54.3 deg at ff, 1.98 V, -40 C with high RC |

Every device of the x stage, the control and the local references is named Mo (PMOS) or Ms
(NMOS) and a number, because the model bench groups a CCII2 device by those names.

The control is Monticelli's floating pair. Each replica stack runs at 10 uA: two push unit
copies as a diode from vdd under a diode copy of Mo2 (abp), and two pull unit copies as a
diode from vss under a diode copy of Ms3 (abn). Where the control carries 10 uA a side, the
translinear loops put the units at half the replica current. The local references start
from a copy of the nb2 sink (10 uA), which feeds a PMOS diode (pl). pl feeds an NMOS diode
(nl) at a low Vdsat for the sinks under abp and gn, the Ib source, the level shift and the
nc2 stack. nc2 comes from a diode copy of two NMOS cascodes over a 1 / 1.5 device in triode
with its gate on nc2, which holds the pull units' drains near 0.3 V.

From a bias-point run at tt, Iq is 4.89, 5.30 and 5.71 uA at 1.62, 1.8 and 1.98 V, and
3.72 uA at ss_cold (1.62 V, -40 C). There the PMOS replica stack reads vdd less 0.758 V
(unit), 0.640 V (control) and 0.080 V (sink Vdsat), which leaves 0.142 V, and the NMOS
stack leaves 0.25 V. Both are unchanged by the four-unit x device, since the units keep
their density and Iq (0.142 V and 3.72 uA at ss_cold in a bias-point run of stage 2 before
and after). With 600 mVpp at out at 2.52 MHz (stage 2 alone at ff_hot, wide range), each x
unit swings from 5.6 to 8.2 uA (push) and from 4.8 to 9.0 uA (pull), against 5.1 to 10.4 and
3.8 to 11.8 uA with two units a row, and the sixteen zout units deliver about 47 uA peak.

The x device and zout use cascodes of the same size a unit, so that each row reaches z2
with the x device's delay. The two rows each carry a strongly distorted half (HD2 near
-18 dBc at 300 mVpp), and only their difference is linear. A short x cascode beside long
z2 cascodes left a part of those halves in out, as the failure notes record under
"Class-AB CCII2 distorting through its follower error".

The class-AB follower crossed at 2.0 (ss_cold) to 2.8 (ff_hot_high_rc) times the class-A
one, from `loop` at each corner (schematic CCII2, extracted CCII1 core). Crossings span
codes 0 and 3 in both ranges, and each margin is the lowest of the four. The class-A and
two-unit columns are from runs on 2026-12-24, the four-unit ones from `signoff sim
signoff/ikabb.toml loop --corner CORNER` on 2026-12-25, first with Cc at 20 um and then,
on the merged channel, at 22 um.

| Corner | Crossing, class-A (MHz) | Crossing, two units (MHz) | Crossing, four units, Cc 20 / 22 um (MHz) | Margin, class-A / two / four units, Cc 20 / 22 um (deg) |
|---|---|---|---|---|
| tt | 34.8 to 35.7 | 87.7 to 89.5 | 87.9 to 90.0 / 82.6 to 84.8 | 65.0 / 60.9 / 60.0 / 65.6 |
| ss_cold | 47.8 to 48.8 | 94.0 to 95.7 | 99.2 to 101.5 / 94.2 to 96.6 | 64.2 / 58.5 / 61.4 / 67.1 |
| ff_hot | 27.4 to 28.4 | 75.3 to 77.0 | 74.0 to 76.2 / 68.9 to 71.1 | 67.8 / 67.7 / 64.3 / 69.2 |
| ss_cold_low_rc | 46.6 to 47.9 | 97.3 to 99.5 | 108.1 to 110.9 / 101.1 to 104.0 | 65.7 / 61.9 / 61.0 / 66.3 |
| ff_hot_high_rc | 29.1 to 29.7 | 81.3 to 82.7 | 75.2 to 77.0 / 71.0 to 72.9 | 65.0 / 61.4 / 61.4 / 67.2 |

Stage 2's Q no longer rises with CCII2's lag, so its corners moved, and the stage 2 banks
were rescaled to centre both ranges again (narrow 492.9 to 905.0 kHz, wide 1975.6 to
3613.4 kHz between ff_hot_high_rc and ss_cold_low_rc). The ripple at ff_hot, the stretch
row's worst before, fell from 1.51 to 0.79 dB.

With 600 mVpp at out and the tone at 0.9 of the corner (`fullscale`, schematic CCII2 with
the class-A CCII1 core), the gain stayed within 0.05 dB of the small-signal gain at code 3 at
every corner, and full-scale THD at code 3 at tt went from -44.1 / -35.6 dBc (narrow / wide)
to -49.5 / -42.0 dBc. THD at the row's 300 mVpp was -50.5 dBc at tt and -46.7 dBc at ff_hot
in the wide range, against -52.0 and -48.2 before, because the class-AB rows' halves leave
more second harmonic in out than the class-A copy did.

### Both conveyors class-AB

With both conveyors class-AB and the extracted core, full scale at 0.9 of the nominal
corner reads as below (`signoff run signoff/ikabb.toml`, 2026-12-24). The gain error is the
full-scale tone's gain against the small-signal gain.

| Corner | THD code 0, narrow / wide (dBc) | THD code 3, narrow / wide (dBc) | Gain error code 0, narrow / wide (dB) |
|---|---|---|---|
| tt | -49.4 / -44.1 | -49.5 / -42.2 | 0.00 / 0.01 |
| ss_cold | -43.8 / -36.5 | -51.8 / -44.0 | 0.02 / 0.09 |
| ff_hot | -43.3 / -38.0 | -42.9 / -38.4 | 0.01 / 0.00 |
| ss_cold_low_rc | -47.0 / -38.5 | -46.5 / -40.1 | 0.01 / 0.03 |
| ff_hot_high_rc | -25.9 / -27.3 | -47.8 / -42.8 | 0.87 / 0.95 |

The narrow range holds -40 dBc everywhere but at code 0 at ff_hot_high_rc, where the
tone lies above that corner's own corner and the source is driven to 2.06 Vpp. The wide
range misses it by up to 3.4 dB at ss_cold, ff_hot and ss_cold_low_rc. A smaller Cc in
CCII1 did not move the wide figure at ff_hot (doc/failures.md), so the distortion there
does not come from CCII1's follower error. It came from CCII2, and "Four units a row"
below gives the same figures after the change.

Under 20 mismatch samples (`headroom` at ff_hot_high_rc, extracted core) the smallest
margin is 0.0577 V, on z2's PMOS stack, over the 0.05 V row, and out's offset spans 2.2 to
50.9 mV. With the class-A CCII1 core the same run had read 0.045 V.

### Four units a row

After both conveyors went class-AB the wide range still missed -40 dBc at full scale, and
the second harmonic came from CCII2. Stage 2 alone, with node a driven by an ideal sine
current for 300 mV of peak at out at 2.52 MHz (the setup is in the failure notes), showed
where. Each half of the x stage carries an H2 of -13 to -16 dBc of its own, and only the
difference of the two rows is linear. gp must carry the curve that makes the difference
follow the filter's current, and what the pair cannot supply shows as follower error at
x2, whose H2 across R1 gives the x current, and so z2, its H2. The z copy adds 1 to 2 dB
from out's swing on its units.

We spread each row over four units at the same density and Iq, and zout over sixteen
slices, so the ratio stays four. Each unit swings about half as far, and the curve at gp
falls by about four. The doubled gate load on gp and gn took CCII2's margin down to 40.6
deg at ss_cold, which a larger Cc would have bought back only with loop gain at the tone.
Removing Cg and shortening Rz from L = 6 to L = 4 restored it, because gn now carries
twenty unit gates and Cg only added their load to gp. The wire loads on gp and gn went
from 20 to 40 fF. The push unit and its cascode keep their sizes, so the pc2 replica in
bias needs no change.

Harmonics of stage 2 alone, schematic CCII2, wide range, 2.52 MHz, 300 mV of peak at out
(scratch copies, 2026-12-25):

| Corner | out H2 before (dBc) | out H2 after (dBc) | Follower error H2 after (uV) |
|---|---|---|---|
| tt | -42.2 | -49.1 | 59 |
| ss_cold | -43.7 | -49.3 | 52 |
| ff_hot | -39.1 | -46.4 | 77 (218 before) |
| ss_cold_low_rc | -41.5 | -48.3 | 52 |
| ff_hot_high_rc | -41.8 | -46.0 | 57 |

In the channel at ff_hot, code 3, with 600 mVpp at out at 0.9 of the wide corner measured in
the same run (3.05 MHz, `fullscale_own`), out carries H2 -45.8 dBc against -39.0 dBc before
(scratch copies of the bench's deck, 2026-12-25), 0.2 dB short of the -46 dBc target.

The cost, from `signoff sim signoff/ikabb.toml BENCH --corner CORNER` on 2026-12-25 with
the extracted CCII1 core and the other cells from their schematics:

| Figure | Before | After |
|---|---|---|
| CCII2 margin at rest, worst corner (deg) | 58.5 (ss_cold) | 60.0 (tt) |
| CCII2 margin with 0.3 V / (4 RL) forced through x2, sinking and sourcing, worst corner (deg) | 52.0 and 52.5 (ss_cold) | 62.0 (tt) and 51.6 (ss_cold) |
| CCII2 loop gain at 2.52 MHz, wide, code 0 (dB) | 23.5 (ss_cold) | 26.6 (ss_cold), 25.1 to 32.0 over the corners |
| Input noise at 18 dB, narrow, tt, 27 and 85 C (uV) | 47.2, 54.3 | 48.1, 55.3 (stage 2's share at 85 C 21.5 to 24.0) |
| Supply current at 18 dB, wide, tt (mA) | 0.85 | 0.90 |
| CCII2 abp room at ss_cold (V) | 0.142 | 0.142 |
| z2 PMOS stack at out's crest, ss_cold_low_rc, 600 mVpp near the corner (V) | 0.071 | 0.108 |
| Narrow and wide corners, ff_hot_high_rc to ss_cold_low_rc (kHz) | 492.9 to 906.3, 1983 to 3623 | 495.7 to 907.6, 1990.7 to 3616.8 |
| Ripple, worst (dB, stretch row) | 0.85 (ff_hot) | 0.75 (ff_hot) |
| `headroom`, smallest at a fifth of the corner and near it, ss_cold_low_rc (V) | 0.075 and 0.070 (z2 PMOS) | 0.108 and 0.099 |
| `headroom` at a fifth of the corner, ff_hot and ff_hot_high_rc (V) | 0.063 (x2 mirror) and 0.080 (z2 PMOS) | 0.072 and 0.078 (z2 PMOS) |
| THD at 300 mVpp, worst corner (dBc) | -49.5 (ss_cold) | -50.3 (ss_cold) |
| Function row gain error, ss_cold_low_rc (dB) | 0.46 | 0.42 |

The crest cases are scratch copies of `loop` at code 0 in both ranges, with the DC current
that moves out by 300 mV found in the same run (9.9 uA at ff_hot_high_rc to 14.1 uA at
ss_cold_low_rc); the before figures are from the same copies at ss_cold only. CCII2's own
stacks keep 0.064 V or more in every full-scale run below. `headroom_mismatch` (20 samples)
was not run again.

Full scale at 0.9 of the nominal corner (`fullscale`, 600 mVpp at out, codes 0 and 3). The
before figures are from the sign-off run of 2026-12-24, the after figures from
`signoff sim signoff/ikabb.toml fullscale --corner CORNER` on 2026-12-25. THD in dBc,
narrow / wide.

| Corner | Code 0 before | Code 0 after | Code 3 before | Code 3 after |
|---|---|---|---|---|
| tt | -49.4 / -44.1 | -56.2 / -52.5 | -49.5 / -42.2 | -56.4 / -49.7 |
| ss_cold | -43.8 / -36.5 | -45.6 / -38.2 | -51.8 / -44.0 | -57.7 / -51.6 |
| ff_hot | -43.3 / -38.0 | -52.1 / -42.4 | -42.9 / -38.4 | -51.7 / -45.1 |
| ss_cold_low_rc | -47.0 / -38.5 | -54.1 / -42.9 | -46.5 / -40.1 | -52.9 / -46.3 |
| ff_hot_high_rc | -25.9 / -27.3 | -27.9 / -28.9 | -47.8 / -42.8 | -51.1 / -47.8 |

The two cases still under -40 dBc are at code 0 with the tone above that corner's own
corner, where the source is driven to 1.5 and 2 Vpp and stage 1's b node runs out of
supply. The gain error stays at 0.10 dB or less except at code 0 at ff_hot_high_rc (0.66 /
0.80 dB).

Full scale at the largest specified signal (`fullscale_own`): the smaller of 600 mVpp at out
and 300 mVpp at the source, at 0.9 of the corner measured in the same run, codes 1 and 3.
The source reaches 300 mVpp at code 1 (out 500 to 536 mVpp) and 84 to 89 mVpp at code 3. The
before figures are from scratch copies of the bench's deck with the two-unit CCII2, the
after figures from `signoff sim signoff/ikabb.toml fullscale_own --corner CORNER`, both on
2026-12-25. THD in dBc, narrow / wide; the smallest stack margin over the four cases in V.

| Corner | Tones, narrow / wide (kHz) | Code 1 before | Code 1 after | Code 3 before | Code 3 after | Stacks before | Stacks after |
|---|---|---|---|---|---|---|---|
| tt | 595 / 2385 | -50.5 / -43.3 | -57.7 / -50.8 | -49.3 / -42.2 | -56.3 / -49.5 | 0.089 | 0.112 |
| ss_cold | 481 / 1924 | -51.5 / -44.2 | -56.7 / -50.3 | -51.0 / -44.0 | -56.6 / -50.5 | 0.091 | 0.106 |
| ff_hot | 759 / 3056 | -45.4 / -40.7 | -55.3 / -48.2 | -43.9 / -38.8 | -52.9 / -45.8 | 0.017 | 0.017 |
| ss_cold_low_rc | 816 / 3258 | -48.6 / -41.2 | -55.3 / -48.2 | -47.5 / -40.5 | -54.1 / -47.6 | 0.071 | 0.103 |
| ff_hot_high_rc | 448 / 1797 | -48.2 / -44.7 | -53.7 / -51.2 | -47.2 / -43.5 | -52.3 / -49.4 | 0.034 | 0.034 |

The -40 dBc row now holds at every corner with 5.8 dB to spare, and the -46 dBc stretch
row misses only at ff_hot in the wide range at code 3 (-45.8 dBc). The gain error is
0.03 dB or less everywhere. The stack margin misses 0.05 V at ff_hot and ff_hot_high_rc on
CCII1's z1 and x1 stacks, which the change in stage 2 does not move (see the failure notes).
The bench takes 158 s at tt on one thread.

On the merged channel, with the rebuilt cascode replicas, CCII1's new compensation,
CCII2's Cc at 22 um and the banks centred again (`signoff sim signoff/ikabb.toml fullscale_own
--corner C --samples 0` at the five corners, 2026-12-25, extracted core), the largest
specified signal reads as below: tone in kHz, source and out levels in mVpp, THD in dBc.

| Corner | Narrow, code 1 | Narrow, code 3 | Wide, code 1 | Wide, code 3 |
|---|---|---|---|---|
| tt | 593 kHz, 300 / 513 mVpp, -57.2 dBc | 594 kHz, 87 / 599 mVpp, -55.4 dBc | 2371 kHz, 300 / 531 mVpp, -49.8 dBc | 2368 kHz, 85 / 599 mVpp, -48.9 dBc
| ss_cold | 479 kHz, 300 / 516 mVpp, -56.0 dBc | 479 kHz, 87 / 599 mVpp, -55.7 dBc | 1912 kHz, 300 / 530 mVpp, -49.1 dBc | 1909 kHz, 85 / 599 mVpp, -49.6 dBc
| ff_hot | 756 kHz, 300 / 508 mVpp, -55.4 dBc | 757 kHz, 88 / 600 mVpp, -52.8 dBc | 3041 kHz, 300 / 533 mVpp, -47.7 dBc | 3036 kHz, 84 / 599 mVpp, -46.2 dBc
| ss_cold_low_rc | 812 kHz, 300 / 500 mVpp, -54.7 dBc | 814 kHz, 89 / 599 mVpp, -53.1 dBc | 3240 kHz, 300 / 520 mVpp, -46.8 dBc | 3238 kHz, 86 / 598 mVpp, -46.6 dBc
| ff_hot_high_rc | 446 kHz, 300 / 521 mVpp, -53.7 dBc | 446 kHz, 86 / 599 mVpp, -52.2 dBc | 1787 kHz, 300 / 537 mVpp, -51.5 dBc | 1782 kHz, 84 / 599 mVpp, -49.5 dBc

The rows are met: THD -46.2 dBc at worst (ff_hot, wide, code 3), so the -46 dBc stretch
row is met too, the gain within 0.03 dB, and every stack keeps 0.068 V or more (z1's
NMOS stack at ff_hot_high_rc, code 3), since nc's replica now runs at the units' density.

## Bias

`bias` takes 10 uA into nb and makes every other bias by mirrors, so nothing is
self-biased. Its schematic is typed out by xschem/bias.py, which takes CCII1's unit,
cascode and control sizes from xschem/ccii1_core.py, so the replicas follow the core.

| Node | Made by | Sets |
|---|---|---|
| nb | Mref, nfet_01v8 6 / 16, diode on iref | every pull-down copy |
| pb | Mpb, a 32 / 2 PMOS diode fed from nb | the push copies into nc, nb2, nl, abn, vcg, the Widlar source and CCII1's control |
| pc | two strings, each a copy of the 32 / 0.5 cascode (diode) over eight copies of the 40 / 2 unit in series, gates on pc, pulled by 10 uA | CCII1's PMOS cascodes |
| nc | two strings, each a copy of the 8 / 0.5 cascode (diode) over eight copies of the 6 / 8 NMOS unit in series, gates on nc, pushed by 10 uA | CCII1's NMOS cascodes |
| pc2 | two strings, each a copy of CCII2's 16 / 0.6 cascode (diode) over two columns of thirteen copies of its 12 / 1 push unit in series, pulled by 10 uA | CCII2's and zout's PMOS cascodes |
| nl | Mnl, nfet_01v8_lvt 40 / 1, diode fed 10 uA from pb | the control's sink Mck and the abp stack's sink |
| abp | two PMOS unit copies (diode) over two Mcp copies (diode, own n-well), pulled by an nl copy | CCII1's control PMOS Mcp |
| abn | two NMOS unit copies (diode) under two Mcn copies (diode), pushed by a pb copy | CCII1's control NMOS Mcn |
| nb2 | Mref2, a copy of the CCII2 sink | CCII2 and zout sinks |
| tb | a Widlar source in weak inversion, Mw2 four times Mw1 over Rw = 5 kohm | both tails: 10 uA at tt, about 0.8 times that at ss_cold and 1.2 times at ff_hot |

### Cascode replicas

Each cascode bias is a low-voltage cascode replica built from the devices it biases. The
10 uA reference is split over two strings, so each string runs at 5 uA, the idle current of
one unit, and every copy sits at the density of the device it copies. In a string the
cascode copy is a diode, and below it the unit copies run in triode with their gates on the
bias. Their drop sets the string's top node, which is where the unit's drain sits in the
core, because the core's cascode sees the same gate and current as its copy. Since the
triode devices are the unit itself (same type, W/L and corner), the drop follows the unit's
Vdsat over process and temperature. The number of copies in series sets the margin above
Vdsat, in steps of about 0.014 V (PMOS) and 0.035 V (NMOS) at this length.

The counts were chosen from bias-point runs of the channel at the five corners, where
each stack's margins at rest were set against `headroom`'s figures at the peaks. The
split between a unit and its cascode is what the count decides, and each was picked to
make the smaller of the two as even as it can over the corners:

- CCII1's PMOS stack has its least total room at ff_hot_high_rc (1.62 V, 85 C) and its
  unit margin matters most at ss_cold_low_rc. Eight copies leave the unit 0.18 to 0.21 V
  over its Vdsat at rest and the stack 0.116 to 0.142 V at the peaks.
- CCII1's NMOS stack had far more room under the unit than over it (the old nfet_01v8
  triode device put q about 0.7 V up, and the cascode kept 0.085 V at ff_hot_high_rc).
  Eight copies bring q down by about 0.16 V, which leaves 0.19 to 0.26 V at the peaks.
- z2's PMOS stack is short of room at ff_hot_high_rc with out at its crest, where the
  cascode limits, and at the other corners, where the unit limits. Seven copies kept the
  unit where the class-A replica held it, but under mismatch at ff_hot_high_rc the cascode
  then carried the whole spread of out's offset (Design failures, "Mismatch row at
  ff_hot_high_rc missed after the bias cell grew"). Two columns of thirteen,
  half a step between six and seven, give about 10 mV of the unit's room to the cascode,
  which holds the mismatch row with 14 mV to spare and costs the unit-limited corners 10
  to 12 mV.

The NMOS strings are nfet_01v8_lvt of L = 8 like the unit, clear of the kit's 2 to 4 um bin
that stops ngspice at ff, 85 C. The old replicas ran one cascode copy at 10 uA, twice the unit's
density, and nc's triode device was an nfet_01v8 under lvt units, so its drop followed a
different threshold and mobility.

The replica strings add about 10 pF of gate on pc (sixteen 40 / 2 copies) and 6 pF on nc,
beside the 10 pF MOS capacitors Mdpc and Mdnc, which stay. A gain change swings seven
cascode gates between a rail and the bias, and without them their charge moves pc by 0.3 V
for a few microseconds.

The rebuilt replicas leave the other rows where they were, from `signoff sim` runs on
2026-12-25 with the extracted core. `ac` at the five corners gives gain steps of 6.014 to
6.019 dB, a narrow corner of 492.8 to 906.2 kHz and a wide one of 1983.5 to 3622.9 kHz.
`noise` at tt gives 47.1 uV at 27 C and 54.2 uV at 85 C (bias 3.8 uV of it). `loop` keeps
58.97 deg or more, `thd` -49.6 dBc at worst (ss_cold), and `fullscale` at ff_hot_high_rc
keeps the code-0 gain error at 0.88 dB.

### Class-AB control bias

The Widlar tail lets the pair's gm rise with temperature, so the follower's unity crossing
spreads less between ss_cold and ff_hot, and Cc can stay smaller for the same margin at
ss_cold.

Each class-AB replica stack runs 10 uA through two copies of the unit and two of the
control device, so it sits at the core's current density with 5 uA a unit and 5 uA in
each control device. The abp stack hangs from vdd, so its room is the design's tightest
figure: vdd - Vsg,unit - Vsg,control - Vdsat,sink must stay at 0.1 V or more at ss, 1.62 V,
-40 C. Two choices keep it there. Mcp and its copies sit in their own n-well tied to their
source, which takes the body effect out of Vsg,control, and the sink is a wide lvt device
at about 0.05 V of Vdsat (a copy of the 0.5 V nb sink would have left nothing). The abn
stack is the mirror image, with lvt NMOS units at about 0.2 V of Vdsat, and its push
device is a pb copy. CCII2 makes its own two stacks the same way from nb2.

The `classab_bias` bench reads both conveyors at rest at 1.62, 1.8 and 1.98 V at each
corner, with y at 1.0 V and x loaded by its filter resistor (CCII1 at code 0 with z at
1.0 V), then CCII1 again with 46 uA taken from x and pushed into it. CCII1's units and
control devices are read through replicas whose terminals copy the core's nets (p, q, gp
and gn), because the extracted core renumbers its devices. CCII2 and the stacks in bias
are schematic and are read by name. Three project rows hold its figures at every corner:
`classab_iq` (Iq of each row over its 5 uA design value, 0.5 to 2), `classab_weak_row`
(the weaker row over its own Iq with x1's 46 uA peak, 0.2 or more) and `classab_room` (abp
and abn room of both conveyors, 0.1 V or more). The run takes 12 to 17 s a corner.

Figures from `signoff sim signoff/ikabb.toml classab_bias --corner CORNER --samples 0` on
2026-12-25, extracted CCII1 core, bias and CCII2 from their schematics. Each cell gives
the figure at 1.62 V, then at 1.98 V.

| Corner | CCII1 Iq, PMOS / NMOS (uA) | CCII2 Iq, PMOS / NMOS (uA) | CCII1 abp / abn room (V) | CCII2 abp / abn room (V) | Weaker row at 46 uA (of Iq) |
|---|---|---|---|---|---|
| tt | 4.85 / 4.79, 5.49 / 5.42 | 4.99 / 4.71, 5.82 / 5.50 | 0.568 / 0.251, 0.913 / 0.605 | 0.515 / 0.338, 0.861 / 0.689 | 0.52, 0.61 |
| ss_cold | 3.99 / 3.95, 4.68 / 4.64 | 3.78 / 3.63, 4.72 / 4.52 | 0.184 / 0.181, 0.527 / 0.534 | 0.142 / 0.250, 0.486 / 0.601 | 0.34, 0.48 |
| ff_hot | 5.58 / 5.44, 6.22 / 6.08 | 6.10 / 5.32, 6.85 / 6.06 | 0.913 / 0.315, 1.260 / 0.669 | 0.850 / 0.411, 1.197 / 0.762 | 0.63, 0.70 |
| ss_cold_low_rc | 4.00 / 3.95, 4.70 / 4.63 | 3.83 / 3.59, 4.76 / 4.48 | 0.184 / 0.181, 0.527 / 0.534 | 0.142 / 0.250, 0.486 / 0.601 | 0.34, 0.48 |
| ff_hot_high_rc | 5.55 / 5.46, 6.20 / 6.11 | 5.97 / 5.49, 6.73 / 6.23 | 0.913 / 0.315, 1.260 / 0.669 | 0.850 / 0.411, 1.197 / 0.762 | 0.63, 0.71 |

Over the five corners and three supplies Iq stays between 3.95 and 6.22 uA in CCII1 and
between 3.59 and 6.85 uA in CCII2, so `classab_iq` reads 0.72 to 1.37. The tightest room is
CCII2's abp stack at ss, 1.62 V, -40 C (0.142 V), then CCII1's abn and abp stacks there (0.181 and 0.184 V).
The weaker row is the PMOS row while x sinks, lowest at ss, 1.62 V, -40 C, where the control
sits at gp - gn = 0.22 V and Mcn carries 6.6 of the 10.6 uA. The NMOS row keeps 0.73 to 0.85
of its Iq while x sources. The two cold corners and the two hot ones differ only in the
passives, which no stack holds, so their rooms agree. The schematic core reads within 1 %
of these (4.03 against 3.99 uA at ss, 1.62 V).

Iq rises 6 % (tt) to 9 % (ss_cold) for each 0.18 V of supply, because gp follows vdd while
gn does not, so the control devices see gp - gn grow from 0.22 V to 0.95 V while their
replicas sit at their own Vgs. The same effect moves part of Ib from Mcn to Mcp at ff. With
L = 0.5 in the control the rise was 10 to 12 % a step and Iq spread from 3.8 to 7.3 uA, so
the control and its copies are L = 1.

## Headroom

The `headroom` bench reads Vds minus Vdsat of every signal device at the largest swings
(300 mVpp in at code 0, and 600 mVpp at out at code 3 in both ranges), then again with
600 mVpp at out at 0.9 of the nominal corner at codes 0 and 3. The core's devices are read
through replicas whose terminals copy the core's nets, since extraction renumbers them.
Project rows hold the smallest at 0.05 V at both places. Figures are from `signoff sim
signoff/ikabb.toml headroom --corner CORNER --samples 0` on 2026-12-25 with the extracted
core, before and after the cascode replicas were rebuilt, in volts. A run takes 3.2 to
4.6 minutes a corner.

| Stack | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| x1 PMOS (unit and cascode), before | 0.165 | 0.147 | 0.173 | 0.142 | 0.092 |
| x1 PMOS, after | 0.136 | 0.122 | 0.142 | 0.116 | 0.123 |
| x1 NMOS, before | 0.190 | 0.315 | 0.089 | 0.329 | 0.085 |
| x1 NMOS, after | 0.246 | 0.224 | 0.251 | 0.193 | 0.246 |
| z1 PMOS, before | 0.164 | 0.146 | 0.173 | 0.141 | 0.102 |
| z1 PMOS, after | 0.135 | 0.121 | 0.142 | 0.116 | 0.133 |
| z1 NMOS, before | 0.197 | 0.326 | 0.092 | 0.329 | 0.099 |
| z1 NMOS, after | 0.246 | 0.224 | 0.251 | 0.192 | 0.260 |
| x2 PMOS, before | 0.096 | 0.094 | 0.089 | 0.082 | 0.103 |
| x2 PMOS, after | 0.084 | 0.084 | 0.077 | 0.072 | 0.091 |
| z2 PMOS, before | 0.090 | 0.091 | 0.081 | 0.075 | 0.080 |
| z2 PMOS, after | 0.078 | 0.080 | 0.069 | 0.064 | 0.086 |
| x1 pair | 0.116 | 0.113 | 0.110 | 0.108 | 0.117 |
| z2 NMOS | 0.175 | 0.166 | 0.175 | 0.163 | 0.114 |
| x2 mirror | 0.295 | 0.539 | 0.063 | 0.533 | 0.081 |
| Smallest, before | 0.090 (z2 PMOS) | 0.091 (z2 PMOS) | 0.063 (x2 mirror) | 0.075 (z2 PMOS) | 0.080 (z2 PMOS) |
| Smallest, after | 0.078 (z2 PMOS) | 0.080 (z2 PMOS) | 0.063 (x2 mirror) | 0.064 (z2 PMOS) | 0.081 (x2 mirror) |
| Smallest near the corner, before | -0.008 (x1 NMOS) | -0.134 (x1 PMOS) | -0.063 (x1 NMOS) | 0.070 (z2 PMOS) | -0.400 (x1 PMOS) |
| Smallest near the corner, after | 0.074 (z2 PMOS) | -0.112 (x1 PMOS) | 0.060 (x2 mirror) | 0.059 (z2 PMOS) | -0.370 (x1 PMOS) |
| Smallest, merged channel | 0.111 (z2 PMOS) | 0.109 (x2 pair) | 0.072 (x2 mirror) | 0.100 (z2 PMOS) | 0.090 (z2 PMOS) |
| Smallest near the corner, merged channel | 0.103 (x1 pair) | -0.127 (x1 PMOS) | 0.070 (x2 mirror) | 0.092 (z1 PMOS) | -0.369 (x1 PMOS) |

The last two lines are the merged channel, with four units a row in CCII2 (its Cc at
22 um), CCII1's new compensation and the banks centred again (`signoff sim
signoff/ikabb.toml headroom --corner C --samples 0` at the five corners, 2026-12-25),
where CCII2's stacks swing half as far a unit. The pair, z2's NMOS stack and x2's mirror do
not depend on the three replicas and did not move with them. CCII1's stacks now spread by 0.026 V (PMOS) and 0.058 V (NMOS) over the corners,
against 0.081 and 0.244 V before. x1's NMOS stack had been held by its cascode, since q sat
well above the unit's need, and its cascode near the corner now keeps 0.150 V at tt and
0.097 V at ff_hot where it was under water, so the near-corner row is now met at tt and
ff_hot as well as at ss_cold_low_rc. CCII2's PMOS stacks give up 10 to 12 mV, except z2's at ff_hot_high_rc,
which gains 6 mV there, where the mismatch row is tightest (see Cascode replicas). They
now read 0.064 to 0.091 V, against 0.075 to 0.103 V before.

Under 20 mismatch samples (`signoff sim signoff/ikabb.toml headroom --corner CORNER
--samples 20 --at near_corner=0 -j 2`, 2026-12-25, extracted core, 11 minutes a corner on
two cores) the smallest margin is 0.0642 V at ff_hot_high_rc and 0.0653 V at ss_cold, both on
z2's PMOS stack, against 0.0574 and 0.082 V with the old replicas. At ff_hot_high_rc z2's
PMOS margin has a mean of 0.082 V and a sigma of 0.010 V over the samples, against 0.083 and
0.014 V before, because the unit and the cascode now share the spread of out's offset. The
mismatch row leaves out the runs near the corner, which it does not read, so that CI stays
within its time.

Near the corner x1's stacks still leave saturation at ss_cold and ff_hot_high_rc, and the
row stands in signoff/pending. There the tone at 630 kHz or 2.52 MHz lies 1.19 and 1.28
times above the corner, so the source needs far more than the specified input and stage
1's b node, which x follows, swings nearly from rail to rail. At ss_cold x1's PMOS stack
has 0.053 V for its unit and -0.112 V for its cascode, so no split of pc can close it.

## Offset and full scale

out's DC offset against vocm is 3.1 to 10.7 mV without mismatch (`headroom` at the five
corners, 2026-12-25). Under 20 mismatch samples at ss_cold and ff_hot_high_rc it reaches
38.6 mV (`signoff sim signoff/ikabb.toml headroom --samples 20 --at near_corner=0`, same
date), against 51 mV with two units a row in CCII2, mostly from the DC match of the eight
gain slices' units, which stage 2 passes and z2 multiplies by four. The same runs keep
0.062 V of stack margin at worst (z2's PMOS stack at ff_hot_high_rc). The full-scale
figures are given above, under "Both conveyors class-AB" and "Four units a row".

## Stability and linearity

Cc sets gp as the dominant pole and Rz puts a zero near the unity crossing. Cg, from gp
to gn, carries gp's swing to the NMOS row above a few MHz, where the control alone would
lag. At rest, from `loop` on the extracted core (`signoff sim signoff/ikabb.toml loop
--corner C --samples 0` at the five corners, 2026-12-25), CCII1 crosses at 23 to 32 MHz with
70.4 deg or more, and CCII2, with four units a row and its Cc at 22 um, at 69 to 104 MHz
with 65.6 deg or more. CCII1's loop gain at 140 and 560 kHz is 35.8 to 47.3 dB over the
corners, codes and ranges (37.1 to 47.5 dB before its Cc grew). Extraction first cost 10 deg, mostly from diffusion on the x device's drain node
p, which the layout keeps on inner columns.

### CCII1 at its crests

A class-AB follower is not the same loop at the signal's crest as at rest. When x
sources, the PMOS row carries most of the current and its gm rises to about 1.5 times its
rest value at the crest of a 300 mVpp source, and the crossing follows it. When x sinks,
Mcn is left with under a tenth of Ib, gn's own pole falls to about 1.4 MHz, and the NMOS
row, which then carries the current, sits behind a second integrator. The old compensation
(7.7 pF, 260 ohm, no Cg) kept 46.6 deg at ss_cold with the crest sunk, but a 2 uA step into
x rang by 34 % of its first peak there, and by up to 9.6 % with the crest sourced. Above
Rz's zero the sourcing crossing follows Rz and not Cc, so Rz was shortened and Cc grown to
hold that crossing down. Cg gives the gn path a direct route at the crossing. 4 pF of Cg
held the sinking crest's ringing to 5.4 % on the drawn core, but it drags the idle row's gate with the
clipped one when x1 is driven past the specified input, and the full-scale gain at code 0
at ff_hot_high_rc rose to 1.185 dB against its 1 dB row, so Cg is 0.5 pF.
doc/failures.md records the alternatives that were run and why they were dropped.

`loop` forces each conveyor's crest current through x with the probe's shunt source before
the loop is broken, at code 0 in both ranges. The crests come from the same run: x1's is
the largest x1 current per volt of source up to the -3 dB corner, times 150 mV, and x2's
is the DC current that moves out by 300 mV, scaled from a 10 uA trial each way. The
margins below are the worse of the two ranges and the loop gains are the narrow range's,
from `signoff sim signoff/ikabb.toml loop --corner C --samples 0` at the five corners on
2026-12-25, on the merged channel (extracted core, four units a row in CCII2 with its Cc at
22 um, rebuilt cascode replicas, banks centred again).

| Conveyor | Corner | Crest, sunk / sourced (uA) | Margin at rest, sunk, sourced (deg) | Loop gain at 2.52 MHz at rest, sunk, sourced (dB) |
|---|---|---|---|---|
| CCII1 | tt | 22.9 / 22.9 | 73.2, 65.1, 66.3 | 21.1, 24.0, 23.4 |
| CCII1 | ss_cold | 21.1 / 21.1 | 78.5, 56.7, 65.2 | 20.8, 24.2, 24.6 |
| CCII1 | ff_hot | 25.4 / 25.4 | 70.4, 66.8, 65.5 | 20.9, 22.7, 22.5 |
| CCII1 | ss_cold_low_rc | 26.8 / 26.8 | 73.9, 58.9, 63.8 | 22.4, 26.5, 26.0 |
| CCII1 | ff_hot_high_rc | 19.9 / 19.9 | 73.5, 69.0, 68.2 | 20.1, 21.9, 21.7 |
| CCII2 | tt | 11.7 / 11.7 | 65.6, 66.9, 60.7 | 31.0, 32.9, 30.2 |
| CCII2 | ss_cold | 10.6 / 10.7 | 67.1, 69.3, 56.4 | 31.3, 33.4, 31.3 |
| CCII2 | ff_hot | 13.2 / 13.2 | 69.2, 69.7, 65.6 | 28.1, 30.1, 27.0 |
| CCII2 | ss_cold_low_rc | 14.1 / 14.2 | 66.3, 67.4, 58.8 | 31.4, 33.9, 31.3 |
| CCII2 | ff_hot_high_rc | 9.9 / 10.0 | 67.2, 69.4, 63.0 | 29.4, 31.1, 28.5 |

Before the change CCII1 read 46.6 to 62.5 deg sunk and 53.4 to 58.1 deg sourced, and 22.0 to
24.3 dB at 2.52 MHz at rest, so the mend costs about 2 dB of loop gain at rest at the wide
range's full-scale tone. The project row `phase_margin_crest` holds every crest case at 45 deg.

The larger Cc moves the channel's other figures a little. On the core alone (runs of
each bench at each corner on 2026-12-25, before the other changes merged) THD at the
300 mVpp row fell from -49.5 to -47.2 dBc at ss_cold, the full-scale gain error at code 0
at ff_hot_high_rc from 0.95 to 0.94 dB, and the wide corner at ss_cold_low_rc rose from
3623 to 3627 kHz, which the banks now absorb (see Corner centring).

The 46 uA that a 600 mVpp output would need at code 0 lies past the specified input, and
`loop` prints it for CCII1 under names that no row judges:

| Corner | Margin at 46 uA, sunk / sourced (deg) | Loop gain at 2.52 MHz, sunk / sourced (dB) |
|---|---|---|
| tt | 59.3 / 58.0 | 26.1 / 25.4 |
| ss_cold | 43.5 / 49.8 | 27.6 / 27.1 |
| ff_hot | 63.9 / 60.7 | 24.0 / 24.1 |
| ss_cold_low_rc | 52.6 / 56.5 | 28.6 / 27.7 |
| ff_hot_high_rc | 63.8 / 58.6 | 23.9 / 23.8 |

Before the change these read 28.8 / 39.9 deg at ss_cold.

`crest_step` holds the crest current at x, steps it by 2 uA with 1 ns edges, and reads
`ring_pct`: the largest excursion of v(x) against the first peak, of the other sign and
after it, about the settled value. Its runs (`signoff sim signoff/ikabb.toml crest_step
--corner C --samples 0`, extracted core, 2026-12-25) give, in percent:

| Case | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| CCII1 at rest | 0.6 | 0.1 | 0.4 | 0.1 | 1.7 |
| CCII1, crest sunk | 13.7 | 23.5 | 7.7 | 19.4 | 10.2 |
| CCII1, crest sourced | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| CCII1, 46 uA sunk (no row) | 19.8 | 35.8 | 11.0 | 25.8 | 15.8 |
| CCII1, 46 uA sourced (no row) | 4.8 | 9.0 | 2.1 | 5.4 | 4.7 |
| CCII2 at rest | 3.6 | 3.4 | 4.6 | 0.6 | 6.9 |
| CCII2, crest sunk | 10.7 | 14.0 | 9.7 | 10.6 | 11.8 |
| CCII2, crest sourced | 5.5 | 7.6 | 3.5 | 5.1 | 7.1 |

Before the change CCII1 read 0.2 to 2.7 % at rest, 9.1 to 34.4 % with the crest sunk and
5.8 to 9.6 % with it sourced. The sourcing crest is mended and the sinking one is not:
CCII1 still rings past the `crest_ringing` row's 10 % there at four corners: at ss_cold x
peaks at 5.75 mV, swings back to -1.35 mV at 53 ns and to +0.20 mV at 97 ns, a ring near
17 MHz that dies in three lobes. The crest margin does not bound it: CCII1 keeps 56.7 deg
there, while a two-pole loop at that margin would overshoot by about 12 %, because the gn
path's slow pole adds a doublet below the crossing. The margin row is therefore no proof of
a clean step, and `crest_ringing` is the row that judges it. CCII2 misses it with its crest sunk at four
corners (9.7 to 14.0 %), by one undershoot at about 60 MHz. With its Cc at 20 um CCII2
read 8.0 to 12.8 % at its crests and up to 7.9 % at rest, and with two units a row up to
18.7 % and 13.5 %. The row stands in signoff/pending.

THD at the row's 300 mVpp source is -47.8 dBc at worst (ss_cold) and -50.2 dBc at tt,
against the -55 dBc stretch target (`signoff sim signoff/ikabb.toml thd`, 2026-12-25).

## Corner centring

The kit moves res_high_po's width with the transistor corner, so a narrow resistor moves
the channel's corner with the process. With 0.69 um bodies the narrow corner read 923 kHz
at ss, 1.98 V and 895 kHz at ff, 1.62 V, both at -40 C with low RC. The low-value filter
resistors are now 5.73 um wide, stage 1's R3 and RL 2.85 um, and stage 2's R2 1.41 um,
since its substrate capacitance lands on b. The capacitor banks were then scaled to centre
both ranges between ss_cold_low_rc and ff_hot_high_rc. The filter is a 0.01 dB Chebyshev
response, because the 0.1 dB one put too much of the noise at the top of the band
(doc/failures.md), and the banks were centred again for it.

The top of the wide range is not a locked corner but the crossing at ss, 1.62 V, -40 C
with low RC, where CCII2's faster class-AB crossing lifts the wide corner above its value
at ss_cold_low_rc. Both ranges are therefore centred between ff_hot_high_rc and that
crossing: every wide segment is 0.8 % larger than before and every narrow total 0.5 %.
The figures are from `signoff sim signoff/ikabb.toml ac` at the locked corners and from
`make crossings` on 2026-12-25, without mismatch and under 10 mismatch samples.

| Range | Lowest (ff_hot_high_rc) | Highest | Under 10 mismatch samples | Limits |
|---|---|---|---|---|
| Narrow | 493.5 kHz | 904.0 kHz (ss_cold_low_rc) | 492.6 kHz (low end only) | 490 to 910 kHz |
| Wide | 1978 kHz | 3611 kHz (ss, 1.62 V, -40 C, low RC) | 1975 and 3618 kHz | 1960 to 3640 kHz |

Under mismatch each end of the wide range keeps 0.74 and 0.61 % of room, and the narrow
range 0.53 % at its low end. The narrow range's top, at ss_cold_low_rc, was not run under
mismatch; at 1.62 V there the narrow corner spans 896.4 to 903.3 kHz over the samples. The sigma of the wide corner under mismatch is about 0.15 %
(2.9 and 4.7 kHz), so each end lies four sigma or more inside.

## Noise

Input noise from 1 kHz to 700 kHz at 18 dB in the narrow range is 48.2 uVrms at 27 C and
55.4 uVrms at 85 C against 60 uV (`signoff sim signoff/ikabb.toml noise --corner tt`,
2026-12-25, extracted core). The shares at 85 C are the stage 1 resistors 30.9 uV, stage 2
24.2 (21.5 with two units a row in CCII2), x1's NMOS units 21.0, the gain array 20.2, x1's
PMOS units and cascodes 19.1, the pair, mirror and control 17.0 and the bias 3.8.

## Layout

The drawn core is typed out by layout/ccii1_core.tcl, a Magic script that places the
kit's device generators and joins them with straight tracks on metal 1 to 4. The units
stand in fifteen slots along one array: a dummy at each end, the x device's four units,
the eight slices, and slice 1 split into two halves around slice 0. The order puts the
centroid of every group (x device, slice 0, en1, en2, en3) on the array centre. Each slot
is a column that holds, from the top, the PMOS unit on gp, its z-side and dump cascodes,
the band of cascode gate tracks, the NMOS cascodes and the NMOS unit on gn, so both
polarities keep the same common-centroid pattern. The NMOS units (6 / 8) are long, so each
is drawn as two 3 um fingers turned on their side, which also lets slice 1 split finger
for finger. Their gate pads are joined into one chain that runs to the gn spine. The x
device's cascodes stand alone with p and q on their inner columns and a dummy half on the
rail beside them, because diffusion on p cost 10 deg of phase margin in the first
extraction.

The class-AB control sits under Cc, beside the gp and gn spines. Mcn and Mck form a row
just inside the substrate ring, the gp and gn tracks run above them, and Mcp sits above
the tracks in an n-well of its own, tapped to gp, because its body is tied to its source.
Every control device has gn on its inner columns. Mcs, a copy of Mlp, stands next to Mlp
in the main n-well, shares its pb gate bar and has its drain on the end of the gp bar. nb
is still a port of the cell, but nothing inside uses it, so its label sits on a pad of
its own.

The compensation fills the left end. Cc (74 um a side) has Rz above it, and Cg (16 um a
side) stands further left, level with the foot of Cc. Cg's top plate rises on metal 4 and
joins Rz's gp end on the metal 2 track above Cc, and its bottom plate, gn, runs down on
metal 3 to the control's gn track, so neither plate crosses the other capacitor. The core
is 273.8 x 112.9 um (`make layout`), 31 um wider than before. Extraction is capacitance
only, as before.
