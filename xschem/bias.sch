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
T {The 10 uA iref enters nb. Mref, nfet_01v8 6/16,
sets nb for every pull-down copy.} -80 -170 0 0 0.2 0.2 {}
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
T {The same arrangement for the NMOS units: Mncb copies
the NMOS cascode as a diode, Mnca runs in triode and
holds q near 0.6 V, which leaves the lvt units about
0.2 V over their Vdsat.} 1600 -170 0 0 0.2 0.2 {}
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
C {iopin.sym} -560 160 0 0 {name=p10 lab=abp}
C {iopin.sym} -560 200 0 0 {name=p11 lab=abn}
C {iopin.sym} -560 240 0 0 {name=p12 lab=nl}
T {class-AB sink bias} 5840 -200 0 0 0.2 0.2 {}
T {nl mirrors 10 uA into the control's sink in the core and into
the abp stack. The wide lvt diode leaves about 0.05 V of
Vdsat, so the abp stack keeps its room at 1.62 V.} 5840 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5920 0 0 0 {name=Mnlp L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5940 30 0 1 {name=l92 lab=nl}
C {lab_pin.sym} 5900 0 0 0 {name=l93 lab=pb}
C {lab_pin.sym} 5940 -30 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 5940 0 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 200 0 0 {name=Mnl L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5940 170 0 1 {name=l96 lab=nl}
C {lab_pin.sym} 5900 200 0 0 {name=l97 lab=nl}
C {lab_pin.sym} 5940 230 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 5940 200 0 1 {name=l99 lab=vss}
T {abp replica stack} 6400 -200 0 0 0.2 0.2 {}
T {Two copies of the PMOS unit over two copies of Mcp, at the
core's density, so vdd - abp is one unit's Vsg plus the
control's at 5 uA. Mrcp sits in its own n-well on pq, as Mcp
does on gp, so the stack leaves about 0.2 V for the sink
at ss, 1.62 V, -40 C.} 6400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6480 0 0 0 {name=Mrpu0 L=2 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6500 30 0 1 {name=l100 lab=pq}
C {lab_pin.sym} 6460 0 0 0 {name=l101 lab=pq}
C {lab_pin.sym} 6500 -30 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 6500 0 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6480 200 0 0 {name=Mrcp0 L=1 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6500 230 0 1 {name=l104 lab=abp}
C {lab_pin.sym} 6460 200 0 0 {name=l105 lab=abp}
C {lab_pin.sym} 6500 170 0 1 {name=l106 lab=pq}
C {lab_pin.sym} 6500 200 0 1 {name=l107 lab=pq}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6760 0 0 0 {name=Mrpu1 L=2 W=40 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6780 30 0 1 {name=l108 lab=pq}
C {lab_pin.sym} 6740 0 0 0 {name=l109 lab=pq}
C {lab_pin.sym} 6780 -30 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 6780 0 0 1 {name=l111 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6760 200 0 0 {name=Mrcp1 L=1 W=80 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6780 230 0 1 {name=l112 lab=abp}
C {lab_pin.sym} 6740 200 0 0 {name=l113 lab=abp}
C {lab_pin.sym} 6780 170 0 1 {name=l114 lab=pq}
C {lab_pin.sym} 6780 200 0 1 {name=l115 lab=pq}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6480 400 0 0 {name=Mrpk L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6500 370 0 1 {name=l116 lab=abp}
C {lab_pin.sym} 6460 400 0 0 {name=l117 lab=nl}
C {lab_pin.sym} 6500 430 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 6500 400 0 1 {name=l119 lab=vss}
T {abn replica stack} 7120 -200 0 0 0.2 0.2 {}
T {The mirror image: two copies of the NMOS unit under two
copies of Mcn, fed 10 uA from pb.} 7120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 0 0 0 {name=Mrns L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 30 0 1 {name=l120 lab=abn}
C {lab_pin.sym} 7180 0 0 0 {name=l121 lab=pb}
C {lab_pin.sym} 7220 -30 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 7220 0 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 200 0 0 {name=Mrcn0 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 170 0 1 {name=l124 lab=abn}
C {lab_pin.sym} 7180 200 0 0 {name=l125 lab=abn}
C {lab_pin.sym} 7220 230 0 1 {name=l126 lab=nq}
C {lab_pin.sym} 7220 200 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7200 400 0 0 {name=Mrnu0 L=8 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7220 370 0 1 {name=l128 lab=nq}
C {lab_pin.sym} 7180 400 0 0 {name=l129 lab=nq}
C {lab_pin.sym} 7220 430 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 7220 400 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7480 200 0 0 {name=Mrcn1 L=1 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7500 170 0 1 {name=l132 lab=abn}
C {lab_pin.sym} 7460 200 0 0 {name=l133 lab=abn}
C {lab_pin.sym} 7500 230 0 1 {name=l134 lab=nq}
C {lab_pin.sym} 7500 200 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7480 400 0 0 {name=Mrnu1 L=8 W=6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7500 370 0 1 {name=l136 lab=nq}
C {lab_pin.sym} 7460 400 0 0 {name=l137 lab=nq}
C {lab_pin.sym} 7500 430 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 7500 400 0 1 {name=l139 lab=vss}
