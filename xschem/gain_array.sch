v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -120 0 0 {name=p3 lab=gp}
C {iopin.sym} -1200 -80 0 0 {name=p4 lab=pc}
C {iopin.sym} -1200 -40 0 0 {name=p5 lab=nb}
C {iopin.sym} -1200 0 0 0 {name=p6 lab=nc}
C {iopin.sym} -1200 40 0 0 {name=p7 lab=z}
C {iopin.sym} -1200 80 0 0 {name=p8 lab=en1}
C {iopin.sym} -1200 120 0 0 {name=p9 lab=en1_b}
C {iopin.sym} -1200 160 0 0 {name=p10 lab=en2}
C {iopin.sym} -1200 200 0 0 {name=p11 lab=en2_b}
C {iopin.sym} -1200 240 0 0 {name=p12 lab=en3}
C {iopin.sym} -1200 280 0 0 {name=p13 lab=en3_b}
T {source units} -700 -40 0 0 0.2 0.2 {}
T {The PMOS unit of the x device,
W=4 L=1 at 10 uA.} -700 -10 0 0 0.2 0.2 {}
T {cascodes} -700 150 0 0 0.2 0.2 {}
T {The on-path cascodes (W=8 L=0.5 PMOS,
W=4 L=0.5 NMOS) run at the unit current
density of the x cascodes.} -700 180 0 0 0.2 0.2 {}
T {sink units} -700 460 0 0 0.2 0.2 {}
T {The NMOS unit of the x device,
W=8 L=16 at 10 uA.} -700 490 0 0 0.2 0.2 {}
T {slice 0 always on} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp0 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pu0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mpz0 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l5 lab=z}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 20 130 0 1 {name=l7 lab=pu0}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 160 0 0 {name=Mpd0 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 280 190 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 240 160 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 280 130 0 1 {name=l11 lab=pu0}
C {lab_pin.sym} 280 160 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=Mnd0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 240 320 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 280 350 0 1 {name=l15 lab=nu0}
C {lab_pin.sym} 280 320 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mnz0 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=z}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=nc}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=nu0}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mn0 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l21 lab=nu0}
C {lab_pin.sym} -20 480 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 510 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l24 lab=vss}
T {slice 1 on en1} 520 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=Mp1 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l25 lab=pu1}
C {lab_pin.sym} 540 0 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 580 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 160 0 0 {name=Mpz1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 190 0 1 {name=l29 lab=z}
C {lab_pin.sym} 540 160 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 580 130 0 1 {name=l31 lab=pu1}
C {lab_pin.sym} 580 160 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 160 0 0 {name=Mpd1 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 840 190 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l34 lab=en1}
C {lab_pin.sym} 840 130 0 1 {name=l35 lab=pu1}
C {lab_pin.sym} 840 160 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 320 0 0 {name=Mnd1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 290 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 800 320 0 0 {name=l38 lab=en1_b}
C {lab_pin.sym} 840 350 0 1 {name=l39 lab=nu1}
C {lab_pin.sym} 840 320 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 320 0 0 {name=Mnz1 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 290 0 1 {name=l41 lab=z}
C {lab_pin.sym} 540 320 0 0 {name=l42 lab=nc}
C {lab_pin.sym} 580 350 0 1 {name=l43 lab=nu1}
C {lab_pin.sym} 580 320 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 480 0 0 {name=Mn1 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 450 0 1 {name=l45 lab=nu1}
C {lab_pin.sym} 540 480 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 580 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 480 0 1 {name=l48 lab=vss}
T {slice 2 on en2} 1080 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=Mp2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l49 lab=pu2}
C {lab_pin.sym} 1100 0 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 1140 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 160 0 0 {name=Mpz2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 190 0 1 {name=l53 lab=z}
C {lab_pin.sym} 1100 160 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 1140 130 0 1 {name=l55 lab=pu2}
C {lab_pin.sym} 1140 160 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1380 160 0 0 {name=Mpd2 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 190 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1360 160 0 0 {name=l58 lab=en2}
C {lab_pin.sym} 1400 130 0 1 {name=l59 lab=pu2}
C {lab_pin.sym} 1400 160 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1380 320 0 0 {name=Mnd2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1360 320 0 0 {name=l62 lab=en2_b}
C {lab_pin.sym} 1400 350 0 1 {name=l63 lab=nu2}
C {lab_pin.sym} 1400 320 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=Mnz2 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 290 0 1 {name=l65 lab=z}
C {lab_pin.sym} 1100 320 0 0 {name=l66 lab=nc}
C {lab_pin.sym} 1140 350 0 1 {name=l67 lab=nu2}
C {lab_pin.sym} 1140 320 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=Mn2 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 450 0 1 {name=l69 lab=nu2}
C {lab_pin.sym} 1100 480 0 0 {name=l70 lab=nb}
C {lab_pin.sym} 1140 510 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1140 480 0 1 {name=l72 lab=vss}
T {slice 3 on en2} 1640 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=Mp3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l73 lab=pu3}
C {lab_pin.sym} 1660 0 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 1700 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 160 0 0 {name=Mpz3 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 190 0 1 {name=l77 lab=z}
C {lab_pin.sym} 1660 160 0 0 {name=l78 lab=pc}
C {lab_pin.sym} 1700 130 0 1 {name=l79 lab=pu3}
C {lab_pin.sym} 1700 160 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1940 160 0 0 {name=Mpd3 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1960 190 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1920 160 0 0 {name=l82 lab=en2}
C {lab_pin.sym} 1960 130 0 1 {name=l83 lab=pu3}
C {lab_pin.sym} 1960 160 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1940 320 0 0 {name=Mnd3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1960 290 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1920 320 0 0 {name=l86 lab=en2_b}
C {lab_pin.sym} 1960 350 0 1 {name=l87 lab=nu3}
C {lab_pin.sym} 1960 320 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 320 0 0 {name=Mnz3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 290 0 1 {name=l89 lab=z}
C {lab_pin.sym} 1660 320 0 0 {name=l90 lab=nc}
C {lab_pin.sym} 1700 350 0 1 {name=l91 lab=nu3}
C {lab_pin.sym} 1700 320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 480 0 0 {name=Mn3 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l93 lab=nu3}
C {lab_pin.sym} 1660 480 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 1700 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1700 480 0 1 {name=l96 lab=vss}
T {slice 4 on en3} 2200 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=Mp4 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 30 0 1 {name=l97 lab=pu4}
C {lab_pin.sym} 2220 0 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 2260 -30 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2260 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 160 0 0 {name=Mpz4 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 190 0 1 {name=l101 lab=z}
C {lab_pin.sym} 2220 160 0 0 {name=l102 lab=pc}
C {lab_pin.sym} 2260 130 0 1 {name=l103 lab=pu4}
C {lab_pin.sym} 2260 160 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 160 0 0 {name=Mpd4 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 190 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 2480 160 0 0 {name=l106 lab=en3}
C {lab_pin.sym} 2520 130 0 1 {name=l107 lab=pu4}
C {lab_pin.sym} 2520 160 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 320 0 0 {name=Mnd4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 290 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 2480 320 0 0 {name=l110 lab=en3_b}
C {lab_pin.sym} 2520 350 0 1 {name=l111 lab=nu4}
C {lab_pin.sym} 2520 320 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=Mnz4 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l113 lab=z}
C {lab_pin.sym} 2220 320 0 0 {name=l114 lab=nc}
C {lab_pin.sym} 2260 350 0 1 {name=l115 lab=nu4}
C {lab_pin.sym} 2260 320 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 480 0 0 {name=Mn4 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l117 lab=nu4}
C {lab_pin.sym} 2220 480 0 0 {name=l118 lab=nb}
C {lab_pin.sym} 2260 510 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2260 480 0 1 {name=l120 lab=vss}
T {slice 5 on en3} 2760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 0 0 0 {name=Mp5 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l121 lab=pu5}
C {lab_pin.sym} 2780 0 0 0 {name=l122 lab=gp}
C {lab_pin.sym} 2820 -30 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 2820 0 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 160 0 0 {name=Mpz5 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 190 0 1 {name=l125 lab=z}
C {lab_pin.sym} 2780 160 0 0 {name=l126 lab=pc}
C {lab_pin.sym} 2820 130 0 1 {name=l127 lab=pu5}
C {lab_pin.sym} 2820 160 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 160 0 0 {name=Mpd5 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3080 190 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 3040 160 0 0 {name=l130 lab=en3}
C {lab_pin.sym} 3080 130 0 1 {name=l131 lab=pu5}
C {lab_pin.sym} 3080 160 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3060 320 0 0 {name=Mnd5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3080 290 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 3040 320 0 0 {name=l134 lab=en3_b}
C {lab_pin.sym} 3080 350 0 1 {name=l135 lab=nu5}
C {lab_pin.sym} 3080 320 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 320 0 0 {name=Mnz5 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 290 0 1 {name=l137 lab=z}
C {lab_pin.sym} 2780 320 0 0 {name=l138 lab=nc}
C {lab_pin.sym} 2820 350 0 1 {name=l139 lab=nu5}
C {lab_pin.sym} 2820 320 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 480 0 0 {name=Mn5 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 450 0 1 {name=l141 lab=nu5}
C {lab_pin.sym} 2780 480 0 0 {name=l142 lab=nb}
C {lab_pin.sym} 2820 510 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2820 480 0 1 {name=l144 lab=vss}
T {slice 6 on en3} 3320 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 0 0 0 {name=Mp6 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 30 0 1 {name=l145 lab=pu6}
C {lab_pin.sym} 3340 0 0 0 {name=l146 lab=gp}
C {lab_pin.sym} 3380 -30 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 3380 0 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 160 0 0 {name=Mpz6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 190 0 1 {name=l149 lab=z}
C {lab_pin.sym} 3340 160 0 0 {name=l150 lab=pc}
C {lab_pin.sym} 3380 130 0 1 {name=l151 lab=pu6}
C {lab_pin.sym} 3380 160 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3620 160 0 0 {name=Mpd6 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3640 190 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3600 160 0 0 {name=l154 lab=en3}
C {lab_pin.sym} 3640 130 0 1 {name=l155 lab=pu6}
C {lab_pin.sym} 3640 160 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3620 320 0 0 {name=Mnd6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3640 290 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 3600 320 0 0 {name=l158 lab=en3_b}
C {lab_pin.sym} 3640 350 0 1 {name=l159 lab=nu6}
C {lab_pin.sym} 3640 320 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 320 0 0 {name=Mnz6 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 290 0 1 {name=l161 lab=z}
C {lab_pin.sym} 3340 320 0 0 {name=l162 lab=nc}
C {lab_pin.sym} 3380 350 0 1 {name=l163 lab=nu6}
C {lab_pin.sym} 3380 320 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3360 480 0 0 {name=Mn6 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3380 450 0 1 {name=l165 lab=nu6}
C {lab_pin.sym} 3340 480 0 0 {name=l166 lab=nb}
C {lab_pin.sym} 3380 510 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 3380 480 0 1 {name=l168 lab=vss}
T {slice 7 on en3} 3880 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 0 0 0 {name=Mp7 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 30 0 1 {name=l169 lab=pu7}
C {lab_pin.sym} 3900 0 0 0 {name=l170 lab=gp}
C {lab_pin.sym} 3940 -30 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 3940 0 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3920 160 0 0 {name=Mpz7 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3940 190 0 1 {name=l173 lab=z}
C {lab_pin.sym} 3900 160 0 0 {name=l174 lab=pc}
C {lab_pin.sym} 3940 130 0 1 {name=l175 lab=pu7}
C {lab_pin.sym} 3940 160 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 160 0 0 {name=Mpd7 L=0.5 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4200 190 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 4160 160 0 0 {name=l178 lab=en3}
C {lab_pin.sym} 4200 130 0 1 {name=l179 lab=pu7}
C {lab_pin.sym} 4200 160 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4180 320 0 0 {name=Mnd7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 290 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 4160 320 0 0 {name=l182 lab=en3_b}
C {lab_pin.sym} 4200 350 0 1 {name=l183 lab=nu7}
C {lab_pin.sym} 4200 320 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 320 0 0 {name=Mnz7 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 290 0 1 {name=l185 lab=z}
C {lab_pin.sym} 3900 320 0 0 {name=l186 lab=nc}
C {lab_pin.sym} 3940 350 0 1 {name=l187 lab=nu7}
C {lab_pin.sym} 3940 320 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3920 480 0 0 {name=Mn7 L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3940 450 0 1 {name=l189 lab=nu7}
C {lab_pin.sym} 3900 480 0 0 {name=l190 lab=nb}
C {lab_pin.sym} 3940 510 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 3940 480 0 1 {name=l192 lab=vss}
T {eight unit slices on z} -40 -340 0 0 0.2 0.2 {}
T {Each slice steers its PMOS current to z or through a dump cascode to vss, and draws its NMOS current from z or through a dump cascode from vdd.
A unit is switched by steering and never by starving, so every device on gp stays saturated and the follower's load does not move with the gain code.} -40 -310 0 0 0.2 0.2 {}
T {Slice 0 has its dump gates tied off and is kept for matching.} -40 -200 0 0 0.2 0.2 {}
