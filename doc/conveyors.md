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
| PMOS unit while x sinks 46 uA, times its Iq | 0.35 | 0.57 | 0.70 | 0.48 | 0.63 |
| NMOS unit while x sources 46 uA, times its Iq | 0.84 | 0.79 | 0.73 | 0.81 | 0.76 |

The table gives the weaker row at 46 uA, at 1.62 V for ss_cold and ff_hot_high_rc and at
the corner's supply otherwise (the bench sweeps 1.62, 1.8 and 1.98 V at each corner, and
the lowest is 0.35 at ss, 1.62 V, -40 C). The PMOS side is the weaker one cold, because
there the control sits at gp - gn = 0.22 V and Mcn carries 6.6 of the 10.6 uA.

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
its own size, as CCII1 has, and a 45 / 1 mirror drives gp. The x device is two push units
on gp and two pull units on gn, each under a cascode, and zout holds eight copies of both
rows, so stage 2 multiplies by four and DC cancels at z2. A floating control between gp
and gn sets the quiescent unit current Iq, and Cg ties gn to gp above the control's own
pole, so both rows stay in the follower loop at its crossing. Every bias is made inside
CCII2 from the nb2 and pc2 it receives.

| Device | Type | W / L (um) | Current | Why |
|---|---|---|---|---|
| Push unit (x: Mo0, Mo1, zout: 8) | pfet_01v8_lvt | 12 / 1 | Iq | the old 48 / 2 unit's density at half the current, so pc2 still fits, with a quarter of the gate on gp |
| PMOS cascode (x: Mpc, zout: 8) | pfet_01v8_lvt | 16 / 0.6 a unit | Iq | L between the unit's room (longer is worse at ss_cold) and the cascode's (shorter is worse at ff_hot) |
| Pull unit (x: Ms0, Ms1, zout: 8) | nfet_01v8_lvt | 12 / 1.5 | Iq | lvt so that the control's NMOS stack fits at 1.62 V |
| NMOS cascode (x: Ms2, zout: 8) | nfet_01v8_lvt | 8 / 0.5 a unit | Iq | gate on nc2; without it z2's output conductance cost 0.44 dB of gain |
| Control PMOS Mo2 | pfet_01v8_lvt, own n-well, body on gp | 200 / 1 | 10 uA at Iq | weak inversion, for the replica stack's room |
| Control NMOS Ms3 | nfet_01v8_lvt | 10 / 1 | 10 uA at Iq | |
| Ib source Mo3, sink Ms4 | pfet_01v8_lvt, nfet_01v8 | 64 / 2, 32 / 2 | 20 uA | feed the control, so the pair's balance is untouched |
| Pair cascodes Ms13, Ms14 | nfet_01v8_lvt | 40 / 0.5 | 100 uA | gate on vcg, one Vgs of Ms15 (1 / 1.5 at 10 uA) above the tail node |
| Mirror M3, M4 | pfet_01v8_lvt | 45 / 1 | 100 uA | half the old gate area, for the mirror pole |
| Cc, Rz | cap_mim_m3_1, res_high_po_1p41 | 20 x 20, L 6 | | 0.81 pF and about 1.6 kohm from gp to vdd |
| Cg | cap_mim_m3_1 | 30 x 30 | | 1.8 pF from gp to gn |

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
stack leaves 0.25 V. With 600 mVpp at out (`fullscale` deck at tt, code 0), each z2 unit
swings from 3.9 to 8.9 uA (push) and from 3.1 to 9.8 uA (pull), so the off side keeps 0.59
Iq and the eight units deliver about 47 uA peak.

The x device and zout use cascodes of the same size a unit, so that each row reaches z2
with the x device's delay. The two rows each carry a strongly distorted half (HD2 near
-18 dBc at 300 mVpp), and only their difference is linear. A short x cascode beside long
z2 cascodes left a part of those halves in out, as the failure notes record under
"Class-AB CCII2 distorting through its follower error".

The follower crosses at 2.0 (ss_cold) to 2.8 (ff_hot_high_rc) times its old frequency,
from `loop` at each corner (schematic CCII2, extracted CCII1 core). Crossings span codes 0
and 3 in both ranges, and each margin is the lowest of the four.

| Corner | Crossing before (MHz) | Crossing now (MHz) | Margin before (deg) | Margin now (deg) |
|---|---|---|---|---|
| tt | 34.8 to 35.7 | 87.7 to 89.5 | 65.0 | 60.9 |
| ss_cold | 47.8 to 48.8 | 94.0 to 95.7 | 64.2 | 58.5 |
| ff_hot | 27.4 to 28.4 | 75.3 to 77.0 | 67.8 | 67.7 |
| ss_cold_low_rc | 46.6 to 47.9 | 97.3 to 99.5 | 65.7 | 61.9 |
| ff_hot_high_rc | 29.1 to 29.7 | 81.3 to 82.7 | 65.0 | 61.4 |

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
does not come from CCII1's follower error.

Under 20 mismatch samples (`headroom` at ff_hot_high_rc, extracted core) the smallest
margin is 0.0577 V, on z2's PMOS stack, over the 0.05 V row, and out's offset spans 2.2 to
50.9 mV. With the class-A CCII1 core the same run had read 0.045 V.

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
| ss_cold | 1.62 | 4.05 / 4.01 | 4.0 / 6.6 | 0.184 | 0.193 |
| ss_cold | 1.98 | 4.75 / 4.71 | 5.4 / 5.6 | 0.527 | 0.546 |
| tt | 1.62 | 4.90 / 4.83 | 5.8 / 5.0 | 0.568 | 0.261 |
| tt | 1.8 | 5.22 / 5.15 | 6.4 / 4.6 | 0.740 | 0.437 |
| tt | 1.98 | 5.55 / 5.48 | 7.0 / 4.2 | 0.913 | 0.615 |
| ff_hot | 1.62 | 5.61 / 5.47 | 7.1 / 4.0 | 0.913 | 0.323 |
| ff_hot | 1.98 | 6.25 / 6.11 | 8.1 / 3.2 | 1.260 | 0.677 |

The abp room is vdd - Vsg,unit - Vsg,control - Vdsat,sink of the stack that hangs from
vdd, and the abn room its mirror image, vdd - abn - Vdsat of the push device. At ss,
1.62 V, -40 C they are 0.18 and 0.19 V against 0.1 V. Iq stays between 4.0 and 6.3 uA
over the five corners and three supplies, inside 0.5 to 2 times its 5 uA design value.
It still rises 6 % (tt) to 9 % (ss_cold) for each 0.18 V of supply, because gp follows vdd while gn does
not, so the control devices see gp - gn grow from 0.22 V to 0.95 V while their replicas
sit at their own Vgs. The same effect moves part of Ib from Mcn to Mcp at ff. With
L = 0.5 in the control the rise was 10 to 12 % a step and Iq spread from 3.8 to 7.3 uA, so the
control and its copies are L = 1.

## Headroom

The `headroom` bench reads Vds minus Vdsat of every signal device at the largest swings
(300 mVpp in at code 0, and 600 mVpp at out at code 3 in both ranges), then again with
600 mVpp at out at 0.9 of the nominal corner at codes 0 and 3. The core's devices are read
through replicas whose terminals copy the core's nets, since extraction renumbers them.
Project rows hold the smallest at 0.05 V at both places. Figures are from `signoff run
signoff/ikabb.toml` on 2026-12-24, in volts.

| Stack | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| x1 PMOS (unit and cascode) | 0.165 | 0.147 | 0.173 | 0.142 | 0.092 |
| x1 NMOS | 0.190 | 0.315 | 0.089 | 0.329 | 0.085 |
| z1 PMOS | 0.164 | 0.146 | 0.173 | 0.141 | 0.102 |
| z1 NMOS | 0.197 | 0.326 | 0.092 | 0.329 | 0.099 |
| x1 pair | 0.116 | 0.113 | 0.110 | 0.108 | 0.117 |
| x2 PMOS | 0.096 | 0.094 | 0.089 | 0.082 | 0.103 |
| z2 PMOS | 0.090 | 0.091 | 0.081 | 0.075 | 0.080 |
| z2 NMOS | 0.175 | 0.166 | 0.175 | 0.163 | 0.114 |
| x2 mirror | 0.295 | 0.539 | 0.063 | 0.533 | 0.081 |
| Smallest near the corner | -0.008 (x1 NMOS) | -0.134 (x1 PMOS) | -0.063 (x1 NMOS) | 0.070 (z2 PMOS) | -0.400 (x1 PMOS) |

Under 20 mismatch samples the smallest margin is 0.057 V at ff_hot_high_rc and 0.082 V
at ss_cold, both on z2's PMOS stack. The mismatch row leaves out the runs near the
corner, which it does not read, so that CI stays within its time.

Near the corner x1's stacks leave saturation at four corners, and the row stands in
signoff/pending. At ss_cold and ff_hot_high_rc the tone at 630 kHz or 2.52 MHz lies 1.19
and 1.28 times above the corner, so the source needs far more than the specified input
and stage 1's b node, which x follows, swings nearly from rail to rail.

## Offset and full scale

out's DC offset against vocm is 0.5 to 10.8 mV without mismatch. Under 20 mismatch
samples it reaches 51 mV, mostly from the DC match of the eight gain slices' units, which
stage 2 passes and z2 multiplies by four. The full-scale figures near the corner are
given above, under "Both conveyors class-AB".

## Stability and linearity

Cc sets gp as the dominant pole and Rz puts a zero near the unity crossing. Cg, from gp
to gn, carries gp's swing to the NMOS row above a few MHz, where the control alone would
lag. At rest, from `loop` on the extracted core (`signoff sim signoff/ikabb.toml loop
--corner C --samples 0` at the five corners, 2026-12-25), CCII1 crosses at 23 to 33 MHz with
70.2 deg or more, and CCII2 at 75 to 100 MHz with 58.6 deg or more, its worst at ss_cold.
CCII1's loop gain at 140 and 560 kHz is 35.9 to 47.4 dB over the corners, codes and
ranges (37.1 to 47.5 dB before the change). Extraction first cost 10 deg, mostly from diffusion on the x device's drain node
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
from the runs above.

| Conveyor | Corner | Crest, sunk / sourced (uA) | Margin at rest, sunk, sourced (deg) | Loop gain at 2.52 MHz at rest, sunk, sourced (dB) |
|---|---|---|---|---|
| CCII1 | tt | 22.9 / 22.9 | 73.2, 65.2, 66.1 | 21.1, 24.0, 23.5 |
| CCII1 | ss_cold | 21.1 / 21.1 | 78.4, 57.0, 64.8 | 20.9, 24.2, 24.7 |
| CCII1 | ff_hot | 25.4 / 25.4 | 70.3, 66.7, 65.2 | 20.9, 22.8, 22.6 |
| CCII1 | ss_cold_low_rc | 26.8 / 26.8 | 73.9, 59.0, 63.6 | 22.5, 26.6, 26.1 |
| CCII1 | ff_hot_high_rc | 19.9 / 19.9 | 73.3, 69.0, 67.9 | 20.2, 22.0, 21.7 |
| CCII2 | tt | 11.6 / 11.7 | 60.9, 56.8, 58.3 | 28.4, 33.1, 27.6 |
| CCII2 | ss_cold | 10.6 / 10.6 | 58.6, 52.0, 52.5 | 28.5, 34.2, 29.3 |
| CCII2 | ff_hot | 13.1 / 13.2 | 67.7, 65.3, 64.8 | 24.3, 29.0, 23.5 |
| CCII2 | ss_cold_low_rc | 14.1 / 14.1 | 61.9, 56.9, 56.8 | 28.9, 34.8, 29.3 |
| CCII2 | ff_hot_high_rc | 9.9 / 9.9 | 61.4, 58.4, 59.8 | 26.0, 29.8, 25.1 |

Before the change CCII1 read 46.6 to 62.5 deg sunk and 53.4 to 58.1 deg sourced, and 22.0 to
24.3 dB at 2.52 MHz at rest, so the mend costs about 2 dB of loop gain at rest at the wide
range's full-scale tone. The project row `phase_margin_crest` holds every crest case at 45 deg.

The change moves the channel's other figures a little, from runs of each bench at each
corner on the extracted core (2026-12-25). THD at the 300 mVpp row falls from -49.5 to
-47.2 dBc at ss_cold, the wide range's ripple (a stretch row) rises from 0.85 to 0.91 dB at
ff_hot, the wide corner at ss_cold_low_rc rises from 3623 to 3627 kHz, and the full-scale
gain error at code 0 at ff_hot_high_rc falls from 0.95 to 0.94 dB. Full-scale THD at 0.9
of the nominal corner, a row already pending, moves by up to 1 dB (-35.9 dBc wide at code
0 at ss_cold, against -36.5). Noise, supply, function, the gain steps, headroom and the
model's rows read as before. At the crossing of ss, 1.62 V, -40 C with low RC the wide
corner now reads 3635.6 to 3641.2 kHz against 3640 kHz, outside CI.

The 46 uA that a 600 mVpp output would need at code 0 lies past the specified input, and
`loop` prints it for CCII1 under names that no row judges:

| Corner | Margin at 46 uA, sunk / sourced (deg) | Loop gain at 2.52 MHz, sunk / sourced (dB) |
|---|---|---|
| tt | 59.2 / 57.3 | 26.3 / 25.6 |
| ss_cold | 43.8 / 48.7 | 27.9 / 27.3 |
| ff_hot | 63.7 / 60.1 | 24.2 / 24.2 |
| ss_cold_low_rc | 52.5 / 55.9 | 28.9 / 27.8 |
| ff_hot_high_rc | 63.7 / 57.7 | 24.0 / 24.0 |

Before the change these read 28.8 / 39.9 deg at ss_cold.

`crest_step` holds the crest current at x, steps it by 2 uA with 1 ns edges, and reads
`ring_pct`: the largest excursion of v(x) against the first peak, of the other sign and
after it, about the settled value. Its runs (`signoff sim signoff/ikabb.toml crest_step
--corner C --samples 0`, extracted core, 2026-12-25) give, in percent:

| Case | tt | ss_cold | ff_hot | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| CCII1 at rest | 0.6 | 0.1 | 0.4 | 0.1 | 1.7 |
| CCII1, crest sunk | 13.6 | 23.2 | 7.7 | 19.3 | 10.2 |
| CCII1, crest sourced | 0.1 | 0.1 | 0.1 | 0.1 | 0.1 |
| CCII1, 46 uA sunk (no row) | 20.0 | 35.7 | 11.2 | 26.0 | 16.0 |
| CCII1, 46 uA sourced (no row) | 5.4 | 9.9 | 2.7 | 6.0 | 5.5 |
| CCII2 at rest | 8.3 | 11.4 | 6.1 | 4.7 | 13.5 |
| CCII2, crest sunk | 11.3 | 17.1 | 3.0 | 10.4 | 11.7 |
| CCII2, crest sourced | 12.8 | 18.7 | 12.4 | 12.0 | 17.9 |

Before the change CCII1 read 0.2 to 2.7 % at rest, 9.1 to 34.4 % with the crest sunk and
5.8 to 9.6 % with it sourced. The sourcing crest is mended and the sinking one is not:
CCII1 still rings past the `crest_ringing` row's 10 % there at four corners, a single slow
undershoot as the gn path catches up with gp. CCII2 misses the row at every corner, at
rest too where its margin is 58.6 deg, and the row stands in signoff/pending.

THD at the row's 300 mVpp source is -49.5 dBc at worst (ss_cold) and -52.7 dBc at tt,
against the -55 dBc stretch target.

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
| Narrow | 492.9 kHz | 906.3 kHz | 490 to 910 kHz | 0.08 to 0.11 % |
| Wide | 1983 kHz | 3623 kHz | 1960 to 3640 kHz | 0.11 to 0.12 % |

The room left is 0.6 and 0.4 % at the two ends of the narrow range, and 1.2 and 0.5 % in
the wide range. Against the corner's mismatch (20 samples at ss_cold_low_rc and
ff_hot_high_rc from the datasheet's runs, doc/datasheet_figures.md) that is 5 sigma at
either end of the narrow range, and 10 and 4 sigma in the wide one. CCII2's faster
crossing raised the highest wide corner, and at ss, -40 C with low RC it now needs the
lowest supply: at 1.62 V it reads 3634.7 to 3639.5 kHz against 3640 kHz, a crossing of the
specified ranges outside CI, where 2 of 10 mismatch samples pass the limit. The wide banks
are not re-centred yet, and signoff/pending lists it.

## Noise

Input noise from 1 kHz to 700 kHz at 18 dB in the narrow range is 47.2 uVrms at 27 C and
54.3 uVrms at 85 C against 60 uV (`signoff run`, tt). The shares at 85 C are the stage 1
resistors 30.8 uV, stage 2 21.5, x1's NMOS units 21.0, the gain array 20.2, x1's PMOS units
and cascodes 19.1, the pair, mirror and control 16.9 and the bias 3.8.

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
