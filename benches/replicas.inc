* core replicas and the signal stacks that the headroom and full-scale benches read

* The drawn core's devices are renumbered when it is extracted, so each core device is
* read through a replica of its size whose terminals copy the core's own nets. The
* replicas draw their current from the copies, never from the core. Slice 0 stands for
* every gain slice, since all of them are on at code 3.
.subckt copy out node
ecopy out 0 node 0 1
.ends

* copies of the core's nets
xc_gp c_gp xdut.xch.xs1.gp copy
xc_p c_p xdut.xch.xs1.xcore.p copy
xc_x c_x xdut.x1 copy
xc_pc c_pc xdut.xch.pc copy
xc_q c_q xdut.xch.xs1.xcore.q copy
xc_gn c_gn xdut.xch.xs1.gn copy
xc_nc c_nc xdut.xch.nc copy
xc_pu c_pu xdut.xch.xs1.xcore.pu0 copy
xc_nu c_nu xdut.xch.xs1.xcore.nu0 copy
xc_z c_z xdut.xch.z1 copy
xc_d2 c_d2 xdut.xch.xs1.xcore.d2 copy
xc_g1 c_g1 xdut.xch.xs1.xcore.g1 copy
xc_s c_s xdut.xch.xs1.xcore.s copy
xc_y c_y xdut.xch.xs1.b copy

* core replicas, at the sizes of xschem/ccii1_core.py
xrep_unit c_p c_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2
xrep_pcas c_x c_pc c_p vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=2
xrep_sink c_q c_gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=8 nf=2
xrep_ncas c_x c_nc c_q 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
xrep_zunit c_pu c_gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=2
xrep_zpcas c_z c_pc c_pu vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=2
xrep_zsink c_nu c_gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=6 L=8 nf=2
xrep_zncas c_z c_nc c_nu 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1
xrep_mirror c_gp c_d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=270 L=1 nf=45
xrep_pair c_g1 c_y c_s 0 sky130_fd_pr__nfet_01v8_lvt W=120 L=0.5 nf=12

* This block runs before the deck's own, and leaves the stack map in headroom_stacks.txt
* and the device vectors in $vectors for the deck to save.
.control
* signal devices, as pairs of stack and kit device
set stacks = ( x1_pmos xrep_unit.msky130_fd_pr__pfet_01v8_lvt x1_pmos xrep_pcas.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks x1_nmos xrep_sink.msky130_fd_pr__nfet_01v8_lvt x1_nmos xrep_ncas.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks z1_pmos xrep_zunit.msky130_fd_pr__pfet_01v8_lvt z1_pmos xrep_zpcas.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks z1_nmos xrep_zsink.msky130_fd_pr__nfet_01v8_lvt z1_nmos xrep_zncas.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks x1_mirror xrep_mirror.msky130_fd_pr__pfet_01v8_lvt x1_pair xrep_pair.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks x2_pmos xdut.xch.xs2.xconv.xmo0.msky130_fd_pr__pfet_01v8_lvt x2_pmos xdut.xch.xs2.xconv.xmpc.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks x2_nmos xdut.xch.xs2.xconv.xms0.msky130_fd_pr__nfet_01v8_lvt x2_nmos xdut.xch.xs2.xconv.xms2.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks z2_pmos xdut.xch.xs2.xz.xmp0.msky130_fd_pr__pfet_01v8_lvt z2_pmos xdut.xch.xs2.xz.xmpz0.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks z2_nmos xdut.xch.xs2.xz.xmn0.msky130_fd_pr__nfet_01v8_lvt z2_nmos xdut.xch.xs2.xz.xmnz0.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks x2_mirror xdut.xch.xs2.xconv.xm4.msky130_fd_pr__pfet_01v8_lvt x2_pair xdut.xch.xs2.xconv.xm1.msky130_fd_pr__nfet_01v8_lvt x2_pair xdut.xch.xs2.xconv.xms14.msky130_fd_pr__nfet_01v8_lvt )

* stack map and vector list
echo stack device > headroom_stacks.txt
set vectors = ( out vocm )
let is_stack = 1
foreach word $stacks
  if is_stack
    set stack = $word
  else
    echo $stack $word >> headroom_stacks.txt
    set vectors = ( $vectors @m.{$word}[vds] @m.{$word}[vdsat] )
  end
  let is_stack = 1 - is_stack
end
.endc
