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
common-centroid row.

| Device | Type | W / L (um) | Current | Why |
|---|---|---|---|---|
| PMOS unit (x: 4, slices: 8) | pfet_01v8_lvt | 40 / 2, nf 2 | 10 uA | W/L 20 gives 0.17 V of Vdsat at ff, 85 C; 80 um2 of gate holds the first step's sigma under 0.09 dB |
| PMOS cascode (x: 4, slices: 8 to z, 8 to dump) | pfet_01v8_lvt | 32 / 0.5 | 10 uA | about 0.1 V of Vdsat, short for a high pole at p |
| NMOS sink (x: 4, slices: 8) | nfet_01v8 | 6 / 16, nf 2 | 10 uA | 0.5 V of Vdsat, so its thermal noise current is low |
| NMOS cascode | nfet_01v8_lvt | 8 / 0.5 | 10 uA | lvt keeps nc 0.3 V under a 1.62 V supply |
| Pair M1, M2 | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | moderate inversion, gm about 2.6 mS |
| Pair cascodes M1c, M2c | nfet_01v8_lvt | 120 / 0.5 | 150 uA a side | gate on vcg, the tail node plus one Vgs |
| Level shift Mls | nfet_01v8_lvt | 1 / 1 | 10 uA from Mlp | sets vcg, so the pair keeps about 0.15 V |
| Mirror M3, M4 | pfet_01v8_lvt | 270 / 1 | 150 uA | room for M4 above gp at ff, 85 C |
| Tail Mt | nfet_01v8 | 60 / 1 | 300 uA at tt | 30 copies of the tail diode |
| Cc, Rz | cap_mim_m3_1, res_high_po_2p85 | 70 x 70, L 1 | | 9.8 pF and about 260 ohm from gp to vdd |

The x device is four units, so one slice is alpha = 1/4. Slice 0 is always on, slice 1
follows en1, slices 2 and 3 en2, and slices 4 to 7 en3. A slice is switched by steering,
never by starving. Each slice has a z-side and a dump-side cascode on each polarity, with
the same bias. An off slice's z-side gates go to the rails (pz to vdd, nz to vss) and its
dump gates to pc and nc, so the unit's drain stays where the on state holds it and gp sees
the same load at every code. One set of minimum-size transmission gates with pull devices
drives each enable group's four gate nets.

The pair's cascodes matter for linearity. The x current runs at 59 % modulation at
300 mVpp in, and the follower error that this needs at gp is what distorts the x current.
With M1 alone on gp, the gain there was about 40 and THD at ff_hot was -46 dBc in the wide
range. The cascodes leave M4's output resistance alone on gp, which raises the follower's
loop gain by 5 to 8 dB. Their gate, vcg, rides on the tail node s through Mls, so the
pair keeps about 0.15 V across it as y swings by 0.15 V.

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
| nb | Mref, a copy of the CCII1 sink, diode on iref | CCII1 sinks, every pull-down copy |
| pb | Mpb, a 32 / 2 PMOS diode fed from nb | the push copies into nc, nb2, vcg and the Widlar source |
| pc | Mpca (7 / 2, triode, gate on pc) under Mpcb (a copy of the cascode, diode), pulled by 10 uA | CCII1's PMOS cascodes: unit drains at Vdsat plus a margin |
| nc | Mnca (2.5 / 16, triode) under Mncb (a copy of the cascode, diode), pushed by 10 uA | CCII1's NMOS cascodes |
| pc2 | the same stack with copies of CCII2's unit and cascode | CCII2's PMOS cascodes |
| nb2 | Mref2, a copy of the CCII2 sink | CCII2 and zout sinks |
| tb | a Widlar source in weak inversion, Mw2 four times Mw1 over Rw = 5 kohm | both tails: 10 uA at tt, about 0.8 times that at ss_cold and 1.2 times at ff_hot |

The triode device under each cascode replica tracks the unit's Vdsat, because a unit at
lower overdrive drops less across the triode copy too. The Widlar tail lets the pair's gm
rise with temperature, so the follower's unity crossing spreads less between ss_cold and
ff_hot, and Cc can stay smaller for the same margin at ss_cold. pc and nc each carry
about 10 pF of MOS gate, because a gain change swings seven cascode gates between a rail
and the bias and their charge would otherwise move pc by 0.3 V for a few microseconds.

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
