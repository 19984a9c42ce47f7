ikabb classab_bias: bias point of CCII1's class-AB control and its two replica stacks, and the unit current over supply
vdd vdd 0 {vdd}

* bias from the reference current, as in the channel
iiref vdd iref 10u
ciref iref 0 1p
xbias vdd 0 iref nc pc tb nb2 pc2 pb abp abn nl bias

* code 0, y and z at the 1.0 V common mode, x loaded by stage 1's R2
ven1 en1 0 0
ven1b en1_b 0 {vdd}
ven2 en2 0 0
ven2b en2_b 0 {vdd}
ven3 en3 0 0
ven3b en3_b 0 {vdd}
vy y 0 1.0
vdrive drive 0 1.0
xr2 x drive 0 sky130_fd_pr__res_high_po_5p73 L=50.49
vz z 0 1.0
* x1's peak current, taken from x (positive) or pushed into it
ipeak x 0 dc 0
xcore vdd 0 y x x gp z iref nc pc pb tb en1 en1_b en2 en2_b en3 en3_b gn abp abn nl ccii1_core

.control
set wr_singlescale
set wr_vecnames
save all @m.xcore.xmo0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xms0.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmcn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xbias.xmrpk.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xbias.xmrns.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xmck.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcore.xmcs.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
echo supply iq_p_ua iq_n_ua control_p_ua control_n_ua abp_room_v abn_room_v gp gn abp abn > classab_bias.txt
echo supply weak_p_ratio weak_n_ratio > classab_peak.txt
foreach supply 1.62 1.8 1.98
  alter vdd dc = $supply
  op
  let iq_p = 1e6*@m.xcore.xmo0.msky130_fd_pr__pfet_01v8_lvt[id]
  let iq_n = 1e6*@m.xcore.xms0.msky130_fd_pr__nfet_01v8_lvt[id]
  let control_p = 1e6*@m.xcore.xmcp.msky130_fd_pr__pfet_01v8_lvt[id]
  let control_n = 1e6*@m.xcore.xmcn.msky130_fd_pr__nfet_01v8_lvt[id]
  * room left in each replica stack for its current source
  let abp_room = v(abp) - @m.xbias.xmrpk.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let abn_room = v(vdd) - v(abn) - @m.xbias.xmrns.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  echo $supply $&iq_p $&iq_n $&control_p $&control_n $&abp_room $&abn_room $&v(gp) $&v(gn) $&v(abp) $&v(abn) >> classab_bias.txt
  print iq_p iq_n control_p control_n abp_room abn_room v(gp) v(gn) v(abp) v(abn) v(x) v(xbias.pq) v(xbias.nq)
  * the weaker side at 46 uA either way, as a fraction of its own quiescent current
  set quiet_p = $&iq_p
  set quiet_n = $&iq_n
  dc ipeak -46u 46u 46u
  let unit_p = 1e6*@m.xcore.xmo0.msky130_fd_pr__pfet_01v8_lvt[id]
  let unit_n = 1e6*@m.xcore.xms0.msky130_fd_pr__nfet_01v8_lvt[id]
  let weak_p = unit_p[0]/$quiet_p
  let weak_n = unit_n[2]/$quiet_n
  echo $supply $&weak_p $&weak_n >> classab_peak.txt
  print unit_p unit_n weak_p weak_n
  print @m.xcore.xmck.msky130_fd_pr__nfet_01v8_lvt[vdsat] v(gn) @m.xcore.xmcs.msky130_fd_pr__pfet_01v8_lvt[vdsat] 1e6*@m.xcore.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] 1e6*@m.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
end
.endc
.end
