v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -560 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -120 0 0 {name=p3 lab=nb}
C {iopin.sym} -560 -80 0 0 {name=p4 lab=nc}
C {iopin.sym} -560 -40 0 0 {name=p5 lab=pc}
C {iopin.sym} -560 0 0 0 {name=p6 lab=tb}
C {iopin.sym} -560 40 0 0 {name=p7 lab=nb2}
C {iopin.sym} -560 80 0 0 {name=p8 lab=pc2}
C {iopin.sym} -560 120 0 0 {name=p9 lab=pb}
T {NMOS reference} -80 -200 0 0 0.2 0.2 {}
T {The 10 uA iref enters nb.
Mref is a copy of the NMOS sink unit.} -80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mref L=16 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {PMOS reference} 480 -200 0 0 0.2 0.2 {}
T {A W=32 L=2 PMOS diode fed by a copy of the sink
unit, so pb mirrors 10 uA into the NMOS cascode
bias, the stage 2 sink bias, the Widlar source and
the core's level shift.} 480 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=Mpb L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=Mpbn L=16 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l9 lab=pb}
C {lab_pin.sym} 540 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 580 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l12 lab=vss}
T {PMOS cascode bias} 1040 -200 0 0 0.2 0.2 {}
T {Mpcb is a copy of CCII1's cascode as a diode. Mpca,
about a sixth of the unit's W/L with its gate on pc,
runs in triode and holds its drain where the unit's
Vdsat plus about 0.09 V puts it, at every corner.} 1040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -40 0 0 {name=Mpca L=2 W=7 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 -10 0 1 {name=l13 lab=pt}
C {lab_pin.sym} 1100 -40 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 1140 -70 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1140 -40 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 100 0 0 {name=Mpcb L=0.5 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 130 0 1 {name=l17 lab=pc}
C {lab_pin.sym} 1100 100 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 1140 70 0 1 {name=l19 lab=pt}
C {lab_pin.sym} 1140 100 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=Mpcn L=16 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 230 0 1 {name=l21 lab=pc}
C {lab_pin.sym} 1100 260 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 1140 290 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1140 260 0 1 {name=l24 lab=vss}
T {NMOS cascode bias} 1600 -200 0 0 0.2 0.2 {}
T {The same arrangement for the sinks: Mncb copies
the NMOS cascode as a diode, Mnca is about 0.4 of
the sink unit's W/L in triode, for q at the sinks'
Vdsat plus about 0.1 V.} 1600 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -40 0 0 {name=Mncp L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -10 0 1 {name=l25 lab=nc}
C {lab_pin.sym} 1660 -40 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 1700 -70 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1700 -40 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 100 0 0 {name=Mncb L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 70 0 1 {name=l29 lab=nc}
C {lab_pin.sym} 1660 100 0 0 {name=l30 lab=nc}
C {lab_pin.sym} 1700 130 0 1 {name=l31 lab=nt}
C {lab_pin.sym} 1700 100 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=Mnca L=16 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l33 lab=nt}
C {lab_pin.sym} 1660 260 0 0 {name=l34 lab=nc}
C {lab_pin.sym} 1700 290 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1700 260 0 1 {name=l36 lab=vss}
T {tail bias} 2160 -200 0 0 0.2 0.2 {}
T {A Widlar source in weak inversion sets the tail current, about
nUT ln 4 / Rw, so it rises from cold to hot. The pair's gm then
moves less over temperature, which holds the follower's unity
crossing and phase margin at ss, -40 C and its loop gain at ff, 85 C.
Mw1 is fed from pb, so the source is not self-biased.} 2160 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -40 0 0 {name=Mwr L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -10 0 1 {name=l37 lab=wg}
C {lab_pin.sym} 2220 -40 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 2260 -70 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 2260 -40 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 120 0 0 {name=Mw1 L=1 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 90 0 1 {name=l41 lab=wg}
C {lab_pin.sym} 2220 120 0 0 {name=l42 lab=wg}
C {lab_pin.sym} 2260 150 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2260 120 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 120 0 0 {name=Mw2 L=1 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 90 0 1 {name=l65 lab=wd}
C {lab_pin.sym} 2500 120 0 0 {name=l66 lab=wg}
C {lab_pin.sym} 2540 150 0 1 {name=l67 lab=ws}
C {lab_pin.sym} 2540 120 0 1 {name=l68 lab=vss}
T {Rw, about 5 kohm: 10 uA at tt} 2560 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2520 280 0 0 {name=Rw L=22.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 250 0 1 {name=l69 lab=ws}
C {lab_pin.sym} 2520 310 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 2500 280 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -40 0 0 {name=Mwd L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 -10 0 1 {name=l72 lab=wd}
C {lab_pin.sym} 2500 -40 0 0 {name=l73 lab=wd}
C {lab_pin.sym} 2540 -70 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2540 -40 0 1 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -40 0 0 {name=Mtbp L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -10 0 1 {name=l76 lab=tb}
C {lab_pin.sym} 2780 -40 0 0 {name=l77 lab=wd}
C {lab_pin.sym} 2820 -70 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 2820 -40 0 1 {name=l79 lab=vdd}
T {Mtb, W=2 L=1, is the diode that the ccii tails
copy at equal current density.} 2800 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=Mtb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 170 0 1 {name=l80 lab=tb}
C {lab_pin.sym} 2780 200 0 0 {name=l81 lab=tb}
C {lab_pin.sym} 2820 230 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2820 200 0 1 {name=l83 lab=vss}
T {stage 2 sink bias} 3720 -200 0 0 0.2 0.2 {}
T {Mref2 is a copy of the stage 2 sink unit, which has
no cascode because out swings down to 0.51 V at 1.62 V.} 3720 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3800 0 0 0 {name=Mnb2p L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3820 30 0 1 {name=l45 lab=nb2}
C {lab_pin.sym} 3780 0 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 3820 -30 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 3820 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3800 200 0 0 {name=Mref2 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l49 lab=nb2}
C {lab_pin.sym} 3780 200 0 0 {name=l50 lab=nb2}
C {lab_pin.sym} 3820 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 3820 200 0 1 {name=l52 lab=vss}
T {stage 2 PMOS cascode bias} 4280 -200 0 0 0.2 0.2 {}
T {The same stack for pc2, with copies of CCII2's
long unit and cascode, whose output resistance
keeps the z2 copy linear while out swings.} 4280 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 -40 0 0 {name=Mpca2 L=2 W=6.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 -10 0 1 {name=l53 lab=pt2}
C {lab_pin.sym} 4340 -40 0 0 {name=l54 lab=pc2}
C {lab_pin.sym} 4380 -70 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 4380 -40 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 100 0 0 {name=Mpcb2 L=1 W=64 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 130 0 1 {name=l57 lab=pc2}
C {lab_pin.sym} 4340 100 0 0 {name=l58 lab=pc2}
C {lab_pin.sym} 4380 70 0 1 {name=l59 lab=pt2}
C {lab_pin.sym} 4380 100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4360 260 0 0 {name=Mpcn2 L=16 W=6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4380 230 0 1 {name=l61 lab=pc2}
C {lab_pin.sym} 4340 260 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 4380 290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 4380 260 0 1 {name=l64 lab=vss}
T {cascode bias decoupling} 5280 -200 0 0 0.2 0.2 {}
T {About 10 pF of gate on pc and on nc. A gain change swings seven cascode
gates between a rail and pc or nc, and their charge would otherwise kick
both biases by 0.3 V, with out moving 0.12 V for 6 us at ss_cold.} 5280 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5360 0 0 0 {name=Mdpc L=20 W=60 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 30 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 5340 0 0 0 {name=l85 lab=pc}
C {lab_pin.sym} 5380 -30 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 5380 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5360 200 0 0 {name=Mdnc L=20 W=60 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 170 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 5340 200 0 0 {name=l89 lab=nc}
C {lab_pin.sym} 5380 230 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 5380 200 0 1 {name=l91 lab=vss}
