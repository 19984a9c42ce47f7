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
T {NMOS reference} -80 -200 0 0 0.2 0.2 {}
T {The 10 uA iref enters nb.
Mref is a copy of the NMOS sink unit.} -80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mref L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=nb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=nb}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=vss}
T {PMOS cascode bias} 480 -200 0 0 0.2 0.2 {}
T {Mpull copies iref out of the diode Mpc.
Mpc has a quarter of the PMOS unit's W/L,
so pc sits low enough for the PMOS cascodes.} 480 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 0 0 0 {name=Mpc L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=pc}
C {lab_pin.sym} 540 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 580 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=Mpull L=16 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 170 0 1 {name=l9 lab=pc}
C {lab_pin.sym} 540 200 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 580 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 200 0 1 {name=l12 lab=vss}
T {NMOS cascode bias} 1040 -200 0 0 0.2 0.2 {}
T {Mpush copies pc into the diode Mnc.
Mnc (W=1.5 L=8) sets nc so that the sink
cascodes leave each unit 0.44 V at tt and
0.35 V at ss, -40 C, enough to saturate it
while out swings down to 0.5 V.} 1040 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=Mpush L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 30 0 1 {name=l13 lab=nc}
C {lab_pin.sym} 1100 0 0 0 {name=l14 lab=pc}
C {lab_pin.sym} 1140 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1140 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=Mnc L=8 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1140 170 0 1 {name=l17 lab=nc}
C {lab_pin.sym} 1100 200 0 0 {name=l18 lab=nc}
C {lab_pin.sym} 1140 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1140 200 0 1 {name=l20 lab=vss}
T {tail bias} 1600 -200 0 0 0.2 0.2 {}
T {Mtb, W=2 L=1 at 10 uA, is the diode that
the ccii tails copy at equal current density.} 1600 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=Mpusht L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 30 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 1660 0 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 1700 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1700 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=Mtb L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 170 0 1 {name=l25 lab=tb}
C {lab_pin.sym} 1660 200 0 0 {name=l26 lab=tb}
C {lab_pin.sym} 1700 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1700 200 0 1 {name=l28 lab=vss}
