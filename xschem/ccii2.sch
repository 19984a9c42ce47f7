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
C {iopin.sym} -640 0 0 0 {name=p7 lab=nb2}
C {iopin.sym} -640 80 0 0 {name=p9 lab=pc2}
C {iopin.sym} -640 120 0 0 {name=p10 lab=tb}
T {mirror load} -80 -240 0 0 0.2 0.2 {}
T {W=90 L=1 at 100 uA a side, so M4 keeps
room above gp at ff, 85 C while gp swings.} -80 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=1 W=90 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d2}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 0 {name=M4 L=1 W=90 nf=15 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=gp}
C {lab_pin.sym} 260 0 0 0 {name=l6 lab=d2}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 300 0 0 1 {name=l8 lab=vdd}
T {input pair} -80 110 0 0 0.2 0.2 {}
T {W=40 L=0.5 at 100 uA a side. lvt for headroom
below the pair at ss, -40 C. Small, because y is
stage 2's b node, which must carry little.} -80 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=M2 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l9 lab=d2}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=s}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 320 0 0 {name=M1 L=0.5 W=40 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 290 0 1 {name=l13 lab=gp}
C {lab_pin.sym} 260 320 0 0 {name=l14 lab=y}
C {lab_pin.sym} 300 350 0 1 {name=l15 lab=s}
C {lab_pin.sym} 300 320 0 1 {name=l16 lab=vss}
T {tail} -80 420 0 0 0.2 0.2 {}
T {Twenty copies of the tb diode at equal density.
Short for a low Vdsat below the pair.} -80 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 620 0 0 {name=Mt L=1 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 160 590 0 1 {name=l17 lab=s}
C {lab_pin.sym} 120 620 0 0 {name=l18 lab=tb}
C {lab_pin.sym} 160 650 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 160 620 0 1 {name=l20 lab=vss}
T {compensation} 720 -240 0 0 0.2 0.2 {}
T {Cc, about 1.8 pF, makes gp the dominant pole
of the follower loop. Rz, about 450 ohm, puts
a zero near the x node and mirror poles.} 720 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cc model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=cz}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 160 0 0 {name=Rz L=0.8 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 130 0 1 {name=l23 lab=cz}
C {lab_pin.sym} 800 190 0 1 {name=l24 lab=gp}
C {lab_pin.sym} 780 160 0 0 {name=l25 lab=vss}
T {x source units} 1320 -240 0 0 0.2 0.2 {}
T {Two units of W=48 L=2 at 10 uA, the unit of
every z2 copy. L=2 keeps out's swing from moving
the copies' current; CCII2's lower unity crossing
tolerates the longer gate. lvt for the pair's room.} 1320 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=Mo0 L=2 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l26 lab=p}
C {lab_pin.sym} 1380 0 0 0 {name=l27 lab=gp}
C {lab_pin.sym} 1420 -30 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1420 0 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=Mo1 L=2 W=48 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l30 lab=p}
C {lab_pin.sym} 1660 0 0 0 {name=l31 lab=gp}
C {lab_pin.sym} 1700 -30 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l33 lab=vdd}
T {x cascodes} 1680 270 0 0 0.2 0.2 {}
T {W=64 L=1 a unit, biased from pc2: long for the
z2 copies' output resistance, wide for a 0.1 V Vdsat.} 1680 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 300 0 0 {name=Mpc L=1 W=128 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 330 0 1 {name=l34 lab=xo}
C {lab_pin.sym} 1380 300 0 0 {name=l35 lab=pc2}
C {lab_pin.sym} 1420 270 0 1 {name=l36 lab=p}
C {lab_pin.sym} 1420 300 0 1 {name=l37 lab=vdd}
T {x sink units} 1320 560 0 0 0.2 0.2 {}
T {W=8 L=8 on nb2, with no cascode: out swings down
to 0.51 V at 1.62 V, and 0.3 V of Vdsat leaves the
z2 copies room there with out's offset.} 1320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 760 0 0 {name=Ms0 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 730 0 1 {name=l42 lab=xo}
C {lab_pin.sym} 1380 760 0 0 {name=l43 lab=nb2}
C {lab_pin.sym} 1420 790 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1420 760 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 760 0 0 {name=Ms1 L=8 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 730 0 1 {name=l46 lab=xo}
C {lab_pin.sym} 1660 760 0 0 {name=l47 lab=nb2}
C {lab_pin.sym} 1700 790 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1700 760 0 1 {name=l49 lab=vss}
