v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -640 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -640 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} -640 -160 0 0 {name=p3 lab=y}
C {iopin.sym} -640 -120 0 0 {name=p4 lab=fb}
C {iopin.sym} -640 -80 0 0 {name=p5 lab=xo}
C {iopin.sym} -640 -40 0 0 {name=p6 lab=gp}
C {iopin.sym} -640 0 0 0 {name=p7 lab=gn}
C {iopin.sym} -640 40 0 0 {name=p8 lab=nc2}
C {iopin.sym} -640 80 0 0 {name=p9 lab=nb2}
C {iopin.sym} -640 120 0 0 {name=p10 lab=pc2}
C {iopin.sym} -640 160 0 0 {name=p11 lab=tb}
T {Every device of the x stage, its class-AB control and its local references
is named Mo (PMOS) or Ms (NMOS) and a number, the x group of the model bench.} -640 260 0 0 0.2 0.2 {}
T {mirror load} -80 -240 0 0 0.2 0.2 {}
T {W=45 L=1 at 100 uA a side. The old 90 / 1 left 53 deg
at ss_cold with the pair cascodes; L=1 keeps M4's
output resistance on gp.} -80 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=1 W=45 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d2}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=M4 L=1 W=45 nf=9 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 300 30 0 1 {name=l7 lab=gp}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vdd}
T {pair cascodes} -80 110 0 0 0.2 0.2 {}
T {Copies of the pair. gp must carry the class-AB
curve of the x stage, and M1's own drain on gp let
that curve back into the follower error.} -80 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=Ms13 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=d2}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=vcg}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=d2n}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 240 0 0 {name=Ms14 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 210 0 1 {name=l13 lab=gp}
C {lab_pin.sym} 260 240 0 0 {name=l14 lab=vcg}
C {lab_pin.sym} 300 270 0 1 {name=l15 lab=g1}
C {lab_pin.sym} 300 240 0 1 {name=l16 lab=vss}
T {input pair} -80 330 0 0 0.2 0.2 {}
T {W=40 L=0.5 at 100 uA a side. lvt for headroom
below the pair at ss, -40 C. Small, because y is
stage 2's b node, which must carry little.} -80 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=M2 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=d2n}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=s}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 480 0 0 {name=M1 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 450 0 1 {name=l21 lab=g1}
C {lab_pin.sym} 260 480 0 0 {name=l22 lab=y}
C {lab_pin.sym} 300 510 0 1 {name=l23 lab=s}
C {lab_pin.sym} 300 480 0 1 {name=l24 lab=vss}
T {tail} -80 580 0 0 0.2 0.2 {}
T {Twenty copies of the tb diode at equal density.
Short for a low Vdsat below the pair.} -80 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 760 0 0 {name=Mt L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l25 lab=s}
C {lab_pin.sym} 120 760 0 0 {name=l26 lab=tb}
C {lab_pin.sym} 160 790 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 160 760 0 1 {name=l28 lab=vss}
T {cascode gate} 560 330 0 0 0.2 0.2 {}
T {Ms15, W=1 L=1.5 at 10 uA, sits vcg one
large Vgs above s, so the pair keeps
about 0.2 V as y moves.} 560 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 240 0 0 {name=Mo11 L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 210 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 240 0 0 {name=l30 lab=pl}
C {lab_pin.sym} 660 270 0 1 {name=l31 lab=vcg}
C {lab_pin.sym} 660 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=Ms15 L=1.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l33 lab=vcg}
C {lab_pin.sym} 620 480 0 0 {name=l34 lab=vcg}
C {lab_pin.sym} 660 510 0 1 {name=l35 lab=s}
C {lab_pin.sym} 660 480 0 1 {name=l36 lab=vss}
T {compensation} 960 -240 0 0 0.2 0.2 {}
T {Cc, about 1 pF, sets gp as the dominant pole.
22 um a side, because 20 um left 54 deg at ff,
1.98 V, -40 C with high RC, a crossing outside
the locked corners. Rz, about 1.1 kohm, puts its
zero near the crossing. There
is no gp-gn capacitor: with four units a row, gn
carries twenty unit gates, and a Cg only loaded gp
and cost phase margin.} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=Cc model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l37 lab=cz}
C {lab_pin.sym} 1040 30 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 160 0 0 {name=Rz L=4 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 130 0 1 {name=l39 lab=cz}
C {lab_pin.sym} 1040 190 0 1 {name=l40 lab=gp}
C {lab_pin.sym} 1020 160 0 0 {name=l41 lab=vss}
T {x push units} 1520 -240 0 0 0.2 0.2 {}
T {Four PMOS units, W=12 L=1 at Iq, the unit of every
z2 copy. Four units a row keep each unit's swing at
full scale near half of Iq, where both rows conduct
and the curve that gp must carry stays small.} 1520 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mo0 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l45 lab=gp}
C {lab_pin.sym} 1620 30 0 1 {name=l46 lab=p}
C {lab_pin.sym} 1620 0 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 0 0 0 {name=Mo1 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l49 lab=gp}
C {lab_pin.sym} 1900 30 0 1 {name=l50 lab=p}
C {lab_pin.sym} 1900 0 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 0 0 0 {name=Mo12 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l145 lab=gp}
C {lab_pin.sym} 2060 30 0 1 {name=l146 lab=p}
C {lab_pin.sym} 2060 0 0 1 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 0 0 0 {name=Mo13 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l148 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l149 lab=gp}
C {lab_pin.sym} 2220 30 0 1 {name=l150 lab=p}
C {lab_pin.sym} 2220 0 0 1 {name=l151 lab=vdd}
T {x cascodes} 1520 110 0 0 0.2 0.2 {}
T {PMOS W=16 L=0.6 and NMOS W=8 L=0.5 a unit, as in zout,
so both copies see the same delay on each row. Short for
a pole well above the crossing.} 1520 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 240 0 0 {name=Mpc L=0.6 W=64 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 210 0 1 {name=l52 lab=p}
C {lab_pin.sym} 1580 240 0 0 {name=l53 lab=pc2}
C {lab_pin.sym} 1620 270 0 1 {name=l54 lab=xo}
C {lab_pin.sym} 1620 240 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 440 0 0 {name=Ms2 L=0.5 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 410 0 1 {name=l56 lab=xo}
C {lab_pin.sym} 1580 440 0 0 {name=l57 lab=nc2}
C {lab_pin.sym} 1620 470 0 1 {name=l58 lab=q}
C {lab_pin.sym} 1620 440 0 1 {name=l59 lab=vss}
T {x pull units} 1520 560 0 0 0.2 0.2 {}
T {Four NMOS units, W=12 L=1.5 at Iq, lvt so that the
control's NMOS stack fits under a 1.62 V supply.} 1520 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 760 0 0 {name=Ms0 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 730 0 1 {name=l60 lab=q}
C {lab_pin.sym} 1580 760 0 0 {name=l61 lab=gn}
C {lab_pin.sym} 1620 790 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1620 760 0 1 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1880 760 0 0 {name=Ms1 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l64 lab=q}
C {lab_pin.sym} 1860 760 0 0 {name=l65 lab=gn}
C {lab_pin.sym} 1900 790 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1900 760 0 1 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 760 0 0 {name=Ms16 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 730 0 1 {name=l152 lab=q}
C {lab_pin.sym} 2020 760 0 0 {name=l153 lab=gn}
C {lab_pin.sym} 2060 790 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2060 760 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 760 0 0 {name=Ms17 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 730 0 1 {name=l156 lab=q}
C {lab_pin.sym} 2180 760 0 0 {name=l157 lab=gn}
C {lab_pin.sym} 2220 790 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2220 760 0 1 {name=l159 lab=vss}
T {class-AB control} 2400 -240 0 0 0.2 0.2 {}
T {Mo2 and Ms3 carry Ib = 20 uA between gp and gn, 10 uA each at Iq.
Mo2 is W=200 L=1 in weak inversion in its own n-well, body on gp,
so its replica stack leaves its sink 0.14 V at ss, 1.62 V, -40 C.} 2400 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 0 0 0 {name=Mo2 L=1 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 1 {name=l68 lab=gp}
C {lab_pin.sym} 2460 0 0 0 {name=l69 lab=abp}
C {lab_pin.sym} 2500 30 0 1 {name=l70 lab=gn}
C {lab_pin.sym} 2500 0 0 1 {name=l71 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 0 0 0 {name=Ms3 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2780 -30 0 1 {name=l72 lab=gp}
C {lab_pin.sym} 2740 0 0 0 {name=l73 lab=abn}
C {lab_pin.sym} 2780 30 0 1 {name=l74 lab=gn}
C {lab_pin.sym} 2780 0 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2480 300 0 0 {name=Mo3 L=2 W=64 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 2460 300 0 0 {name=l77 lab=pl}
C {lab_pin.sym} 2500 330 0 1 {name=l78 lab=gp}
C {lab_pin.sym} 2500 300 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 300 0 0 {name=Ms4 L=2 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 270 0 1 {name=l80 lab=gn}
C {lab_pin.sym} 2740 300 0 0 {name=l81 lab=nl}
C {lab_pin.sym} 2780 330 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 2780 300 0 1 {name=l83 lab=vss}
T {local references} 3200 -240 0 0 0.2 0.2 {}
T {A copy of the nb2 sink feeds the PMOS diode Mo4 (pl),
which feeds the NMOS diode Ms6 (nl). nl runs at a low
Vdsat for the sinks under abp and gn.} 3200 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3280 0 0 0 {name=Mo4 L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3300 -30 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 3260 0 0 0 {name=l85 lab=pl}
C {lab_pin.sym} 3300 30 0 1 {name=l86 lab=pl}
C {lab_pin.sym} 3300 0 0 1 {name=l87 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3280 300 0 0 {name=Ms5 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 1 {name=l88 lab=pl}
C {lab_pin.sym} 3260 300 0 0 {name=l89 lab=nb2}
C {lab_pin.sym} 3300 330 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 3300 300 0 1 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 0 0 0 {name=Mo5 L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3580 -30 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 3540 0 0 0 {name=l93 lab=pl}
C {lab_pin.sym} 3580 30 0 1 {name=l94 lab=nl}
C {lab_pin.sym} 3580 0 0 1 {name=l95 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3560 300 0 0 {name=Ms6 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 270 0 1 {name=l96 lab=nl}
C {lab_pin.sym} 3540 300 0 0 {name=l97 lab=nl}
C {lab_pin.sym} 3580 330 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 3580 300 0 1 {name=l99 lab=vss}
T {control bias} 4000 -240 0 0 0.2 0.2 {}
T {Replica stacks at 10 uA: two unit copies as a diode under
a control copy as a diode on each side, so Iq is half
the replica current wherever the control carries 10 uA.} 4000 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 0 0 0 {name=Mo6 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 -30 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 4060 0 0 0 {name=l101 lab=rp}
C {lab_pin.sym} 4100 30 0 1 {name=l102 lab=rp}
C {lab_pin.sym} 4100 0 0 1 {name=l103 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4360 0 0 0 {name=Mo7 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4380 -30 0 1 {name=l104 lab=vdd}
C {lab_pin.sym} 4340 0 0 0 {name=l105 lab=rp}
C {lab_pin.sym} 4380 30 0 1 {name=l106 lab=rp}
C {lab_pin.sym} 4380 0 0 1 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 300 0 0 {name=Mo8 L=1 W=200 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4100 270 0 1 {name=l108 lab=rp}
C {lab_pin.sym} 4060 300 0 0 {name=l109 lab=abp}
C {lab_pin.sym} 4100 330 0 1 {name=l110 lab=abp}
C {lab_pin.sym} 4100 300 0 1 {name=l111 lab=rp}
C {sky130_fd_pr/nfet_01v8.sym} 4080 600 0 0 {name=Ms7 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4100 570 0 1 {name=l112 lab=abp}
C {lab_pin.sym} 4060 600 0 0 {name=l113 lab=nl}
C {lab_pin.sym} 4100 630 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 4100 600 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4880 0 0 0 {name=Mo9 L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4900 -30 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 4860 0 0 0 {name=l117 lab=pl}
C {lab_pin.sym} 4900 30 0 1 {name=l118 lab=abn}
C {lab_pin.sym} 4900 0 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4880 300 0 0 {name=Ms8 L=1 W=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4900 270 0 1 {name=l120 lab=abn}
C {lab_pin.sym} 4860 300 0 0 {name=l121 lab=abn}
C {lab_pin.sym} 4900 330 0 1 {name=l122 lab=rn}
C {lab_pin.sym} 4900 300 0 1 {name=l123 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4880 600 0 0 {name=Ms9 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4900 570 0 1 {name=l124 lab=rn}
C {lab_pin.sym} 4860 600 0 0 {name=l125 lab=rn}
C {lab_pin.sym} 4900 630 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 4900 600 0 1 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5160 600 0 0 {name=Ms10 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5180 570 0 1 {name=l128 lab=rn}
C {lab_pin.sym} 5140 600 0 0 {name=l129 lab=rn}
C {lab_pin.sym} 5180 630 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 5180 600 0 1 {name=l131 lab=vss}
T {NMOS cascode bias} 5600 -240 0 0 0.2 0.2 {}
T {Ms11 copies two unit cascodes as a diode. Ms12, W=1 L=1.5 in
triode with its gate on nc2, holds the unit drains near 0.3 V:
room for the units at their peaks, and for the z2 cascodes
with out at 0.51 V.} 5600 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5680 0 0 0 {name=Mo10 L=2 W=32 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5700 -30 0 1 {name=l132 lab=vdd}
C {lab_pin.sym} 5660 0 0 0 {name=l133 lab=pl}
C {lab_pin.sym} 5700 30 0 1 {name=l134 lab=nc2}
C {lab_pin.sym} 5700 0 0 1 {name=l135 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 300 0 0 {name=Ms11 L=0.5 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5700 270 0 1 {name=l136 lab=nc2}
C {lab_pin.sym} 5660 300 0 0 {name=l137 lab=nc2}
C {lab_pin.sym} 5700 330 0 1 {name=l138 lab=q2}
C {lab_pin.sym} 5700 300 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5680 600 0 0 {name=Ms12 L=1.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5700 570 0 1 {name=l140 lab=q2}
C {lab_pin.sym} 5660 600 0 0 {name=l141 lab=nc2}
C {lab_pin.sym} 5700 630 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 5700 600 0 1 {name=l143 lab=vss}
