* an extracted core cut down to one device of each role, as the noise bench's cells.spice holds it
.subckt ccii1_core vdd vss y fb xo gp z nb nc pc pb tb en1 en1_b en2 en2_b en3 en3_b gn abp abn nl
X0 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X1 q gn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.87
+ ps=6.58 w=3 l=8
X2 vdd gp p vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 q nc xo vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=0.5
X4 net_177_75_39_63 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 gp cz vss sky130_fd_pr__res_high_po_2p85 l=1
Cw0 cz gp 2.365e-16
.ends ccii1_core
