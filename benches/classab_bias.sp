ikabb classab_bias: bias point of both conveyors' class-AB controls and replica stacks over supply, and CCII1's weaker row at its peak
vdd vdd 0 {vdd}

* bias from the reference current, as in the channel
iiref vdd iref 10u
ciref iref 0 1p
xbias vdd 0 iref nc pc tb nb2 pc2 pb abp abn nl bias

* CCII1 at code 0, y and z at the 1.0 V common mode, x loaded by stage 1's R2.
* The complementary enables sit on vdd itself, so they follow each supply step.
ven on 0 0
vy y 0 1.0
vdrive drive 0 1.0
xr2 x drive 0 sky130_fd_pr__res_high_po_5p73 L=50.49
vz z 0 1.0
* x1's peak current, taken from x (positive) or pushed into it (negative)
ipeak x 0 dc 0
xcore vdd 0 y x x gp z iref nc pc pb tb on vdd on vdd on vdd gn abp abn nl ccii1_core

* CCII2, y at the common mode, x loaded by stage 2's R1
vy2 y2 0 1.0
vdrive2 drive2 0 1.0
xr1 x2 drive2 0 sky130_fd_pr__res_high_po_5p73 L=50.82
xconv vdd 0 y2 x2 x2 gp2 gn2 nc2 nb2 pc2 tb ccii2

* The drawn core's devices are renumbered when it is extracted, so CCII1's units and
* control devices are read through replicas whose terminals copy the core's nets. The
* replicas draw their current from the copies, never from the core.
.subckt copy out node
ecopy out 0 node 0 1
.ends
xc_p c_p xcore.p copy
xc_q c_q xcore.q copy
xc_gp c_gp gp copy
xc_gn c_gn gn copy

* replicas at the sizes of xschem/ccii1_core.py
xrep_unit_p c_p c_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2
xrep_unit_n c_q c_gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=8 nf=2
xrep_control_p c_gn abp c_gp c_gp sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8
xrep_control_n c_gp abn c_gn 0 sky130_fd_pr__nfet_01v8_lvt W=40 L=1 nf=4

.control
set wr_singlescale
set wr_vecnames
save all @m.xrep_unit_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrep_unit_n.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xrep_control_p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xrep_control_n.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias.xmrpk.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbias.xmrns.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xconv.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xconv.xms0.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xconv.xmo2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xconv.xms3.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xconv.xms7.msky130_fd_pr__nfet_01v8[vdsat] @m.xconv.xmo9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo conveyor supply iq_p_ua iq_n_ua control_p_ua control_n_ua abp_room_v abn_room_v > classab_bias.txt
echo supply peak_ua unit_p_ua unit_n_ua > classab_peak.txt
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply

  * idle point of both conveyors
  alter ipeak dc = 0
  op
  let iq_p = 1e6*@m.xrep_unit_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let iq_n = 1e6*@m.xrep_unit_n.msky130_fd_pr__nfet_01v8_lvt[id]
  let control_p = 1e6*@m.xrep_control_p.msky130_fd_pr__pfet_01v8_lvt[id]
  let control_n = 1e6*@m.xrep_control_n.msky130_fd_pr__nfet_01v8_lvt[id]
  let abp_room = v(abp) - @m.xbias.xmrpk.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let abn_room = v(vdd) - v(abn) - @m.xbias.xmrns.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo ccii1 $supply $&iq_p $&iq_n $&control_p $&control_n $&abp_room $&abn_room >> classab_bias.txt
  let iq_p = 1e6*@m.xconv.xmo0.msky130_fd_pr__pfet_01v8_lvt[id]
  let iq_n = 1e6*@m.xconv.xms0.msky130_fd_pr__nfet_01v8_lvt[id]
  let control_p = 1e6*@m.xconv.xmo2.msky130_fd_pr__pfet_01v8_lvt[id]
  let control_n = 1e6*@m.xconv.xms3.msky130_fd_pr__nfet_01v8_lvt[id]
  let abp_room = v(xconv.abp) - @m.xconv.xms7.msky130_fd_pr__nfet_01v8[vdsat]
  let abn_room = v(vdd) - v(xconv.abn) - @m.xconv.xmo9.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo ccii2 $supply $&iq_p $&iq_n $&control_p $&control_n $&abp_room $&abn_room >> classab_bias.txt
  print v(gp) v(gn) v(abp) v(abn) v(xcore.p) v(xcore.q) v(gp2) v(gn2) v(xconv.abp) v(xconv.abn)

  * CCII1's units with x1's peak taken from x and pushed into it
  foreach peak 0 46 -46
    alter ipeak dc = {$peak}u
    op
    let unit_p = 1e6*@m.xrep_unit_p.msky130_fd_pr__pfet_01v8_lvt[id]
    let unit_n = 1e6*@m.xrep_unit_n.msky130_fd_pr__nfet_01v8_lvt[id]
    echo $supply $peak $&unit_p $&unit_n >> classab_peak.txt
  end
end
.endc
.end
