v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -1200 -120 0 0 {name=p3 lab=gp}
C {iopin.sym} -1200 -80 0 0 {name=p4 lab=gn}
C {iopin.sym} -1200 -40 0 0 {name=p5 lab=pc2}
C {iopin.sym} -1200 0 0 0 {name=p6 lab=nc2}
C {iopin.sym} -1200 40 0 0 {name=p7 lab=z}
T {eight unit slices, always on} -40 -260 0 0 0.2 0.2 {}
T {Four copies of the two-unit x device in ccii2: both rows, each under its cascode.} -40 -230 0 0 0.2 0.2 {}
T {push units} -700 40 0 0 0.2 0.2 {}
T {The PMOS unit of CCII2's x device,
W=12 L=1 at Iq.} -700 70 0 0 0.2 0.2 {}
T {cascodes} -700 160 0 0 0.2 0.2 {}
T {PMOS W=16 L=0.6 on pc2, NMOS W=8
L=0.5 on nc2, as on the x device, so
the z2 copy keeps the x device's delay
on both rows.} -700 190 0 0 0.2 0.2 {}
T {pull units} -700 460 0 0 0.2 0.2 {}
T {The NMOS unit of CCII2's x device,
W=12 L=1.5 at Iq.} -700 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mp0 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pu0}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mpz0 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l5 lab=pu0}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=pc2}
C {lab_pin.sym} 20 190 0 1 {name=l7 lab=z}
C {lab_pin.sym} 20 160 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=Mnz0 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=z}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=nc2}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=nu0}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=Mn0 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l13 lab=nu0}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 20 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 480 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 0 0 0 {name=Mp1 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 300 0 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 340 30 0 1 {name=l19 lab=pu1}
C {lab_pin.sym} 340 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 160 0 0 {name=Mpz1 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 130 0 1 {name=l21 lab=pu1}
C {lab_pin.sym} 300 160 0 0 {name=l22 lab=pc2}
C {lab_pin.sym} 340 190 0 1 {name=l23 lab=z}
C {lab_pin.sym} 340 160 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 320 0 0 {name=Mnz1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 290 0 1 {name=l25 lab=z}
C {lab_pin.sym} 300 320 0 0 {name=l26 lab=nc2}
C {lab_pin.sym} 340 350 0 1 {name=l27 lab=nu1}
C {lab_pin.sym} 340 320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 480 0 0 {name=Mn1 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 340 450 0 1 {name=l29 lab=nu1}
C {lab_pin.sym} 300 480 0 0 {name=l30 lab=gn}
C {lab_pin.sym} 340 510 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 340 480 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=Mp2 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 660 30 0 1 {name=l35 lab=pu2}
C {lab_pin.sym} 660 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 160 0 0 {name=Mpz2 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 130 0 1 {name=l37 lab=pu2}
C {lab_pin.sym} 620 160 0 0 {name=l38 lab=pc2}
C {lab_pin.sym} 660 190 0 1 {name=l39 lab=z}
C {lab_pin.sym} 660 160 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 320 0 0 {name=Mnz2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 290 0 1 {name=l41 lab=z}
C {lab_pin.sym} 620 320 0 0 {name=l42 lab=nc2}
C {lab_pin.sym} 660 350 0 1 {name=l43 lab=nu2}
C {lab_pin.sym} 660 320 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 480 0 0 {name=Mn2 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 660 450 0 1 {name=l45 lab=nu2}
C {lab_pin.sym} 620 480 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 660 510 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 660 480 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 0 0 0 {name=Mp3 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 -30 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l50 lab=gp}
C {lab_pin.sym} 980 30 0 1 {name=l51 lab=pu3}
C {lab_pin.sym} 980 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 160 0 0 {name=Mpz3 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l53 lab=pu3}
C {lab_pin.sym} 940 160 0 0 {name=l54 lab=pc2}
C {lab_pin.sym} 980 190 0 1 {name=l55 lab=z}
C {lab_pin.sym} 980 160 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 320 0 0 {name=Mnz3 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 290 0 1 {name=l57 lab=z}
C {lab_pin.sym} 940 320 0 0 {name=l58 lab=nc2}
C {lab_pin.sym} 980 350 0 1 {name=l59 lab=nu3}
C {lab_pin.sym} 980 320 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 480 0 0 {name=Mn3 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l61 lab=nu3}
C {lab_pin.sym} 940 480 0 0 {name=l62 lab=gn}
C {lab_pin.sym} 980 510 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=Mp4 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l66 lab=gp}
C {lab_pin.sym} 1300 30 0 1 {name=l67 lab=pu4}
C {lab_pin.sym} 1300 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 160 0 0 {name=Mpz4 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 130 0 1 {name=l69 lab=pu4}
C {lab_pin.sym} 1260 160 0 0 {name=l70 lab=pc2}
C {lab_pin.sym} 1300 190 0 1 {name=l71 lab=z}
C {lab_pin.sym} 1300 160 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 320 0 0 {name=Mnz4 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 290 0 1 {name=l73 lab=z}
C {lab_pin.sym} 1260 320 0 0 {name=l74 lab=nc2}
C {lab_pin.sym} 1300 350 0 1 {name=l75 lab=nu4}
C {lab_pin.sym} 1300 320 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 480 0 0 {name=Mn4 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1300 450 0 1 {name=l77 lab=nu4}
C {lab_pin.sym} 1260 480 0 0 {name=l78 lab=gn}
C {lab_pin.sym} 1300 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1300 480 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=Mp5 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 1620 30 0 1 {name=l83 lab=pu5}
C {lab_pin.sym} 1620 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 160 0 0 {name=Mpz5 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l85 lab=pu5}
C {lab_pin.sym} 1580 160 0 0 {name=l86 lab=pc2}
C {lab_pin.sym} 1620 190 0 1 {name=l87 lab=z}
C {lab_pin.sym} 1620 160 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 320 0 0 {name=Mnz5 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 290 0 1 {name=l89 lab=z}
C {lab_pin.sym} 1580 320 0 0 {name=l90 lab=nc2}
C {lab_pin.sym} 1620 350 0 1 {name=l91 lab=nu5}
C {lab_pin.sym} 1620 320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 480 0 0 {name=Mn5 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 450 0 1 {name=l93 lab=nu5}
C {lab_pin.sym} 1580 480 0 0 {name=l94 lab=gn}
C {lab_pin.sym} 1620 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1620 480 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 0 0 0 {name=Mp6 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1900 0 0 0 {name=l98 lab=gp}
C {lab_pin.sym} 1940 30 0 1 {name=l99 lab=pu6}
C {lab_pin.sym} 1940 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 160 0 0 {name=Mpz6 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 130 0 1 {name=l101 lab=pu6}
C {lab_pin.sym} 1900 160 0 0 {name=l102 lab=pc2}
C {lab_pin.sym} 1940 190 0 1 {name=l103 lab=z}
C {lab_pin.sym} 1940 160 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 320 0 0 {name=Mnz6 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 290 0 1 {name=l105 lab=z}
C {lab_pin.sym} 1900 320 0 0 {name=l106 lab=nc2}
C {lab_pin.sym} 1940 350 0 1 {name=l107 lab=nu6}
C {lab_pin.sym} 1940 320 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 480 0 0 {name=Mn6 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1940 450 0 1 {name=l109 lab=nu6}
C {lab_pin.sym} 1900 480 0 0 {name=l110 lab=gn}
C {lab_pin.sym} 1940 510 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1940 480 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 0 0 0 {name=Mp7 L=1 W=12 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -30 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l114 lab=gp}
C {lab_pin.sym} 2260 30 0 1 {name=l115 lab=pu7}
C {lab_pin.sym} 2260 0 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 160 0 0 {name=Mpz7 L=0.6 W=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 130 0 1 {name=l117 lab=pu7}
C {lab_pin.sym} 2220 160 0 0 {name=l118 lab=pc2}
C {lab_pin.sym} 2260 190 0 1 {name=l119 lab=z}
C {lab_pin.sym} 2260 160 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 320 0 0 {name=Mnz7 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 290 0 1 {name=l121 lab=z}
C {lab_pin.sym} 2220 320 0 0 {name=l122 lab=nc2}
C {lab_pin.sym} 2260 350 0 1 {name=l123 lab=nu7}
C {lab_pin.sym} 2260 320 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 480 0 0 {name=Mn7 L=1.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 450 0 1 {name=l125 lab=nu7}
C {lab_pin.sym} 2220 480 0 0 {name=l126 lab=gn}
C {lab_pin.sym} 2260 510 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2260 480 0 1 {name=l128 lab=vss}
