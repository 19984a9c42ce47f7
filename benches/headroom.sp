ikabb headroom: Vds less Vdsat of every signal device over the largest swings, code 0 and code 3
.include board.inc
.include pins.inc
.param ftone=140k amplitude=150m
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames

* signal devices, as pairs of stack and kit device under xdut
set stacks = ( x1_pmos xch.xs1.xcore.xmo0.msky130_fd_pr__pfet_01v8_lvt x1_pmos xch.xs1.xcore.xmpc0.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks x1_nmos xch.xs1.xcore.xms0.msky130_fd_pr__nfet_01v8 x1_nmos xch.xs1.xcore.xmnc0.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks z1_pmos xch.xs1.xcore.xmp0.msky130_fd_pr__pfet_01v8_lvt z1_pmos xch.xs1.xcore.xmpz0.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks z1_pmos xch.xs1.xcore.xmp7.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks z1_nmos xch.xs1.xcore.xmn0.msky130_fd_pr__nfet_01v8 z1_nmos xch.xs1.xcore.xmnz0.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks z1_nmos xch.xs1.xcore.xmn7.msky130_fd_pr__nfet_01v8 )
set stacks = ( $stacks x1_mirror xch.xs1.xcore.xm4.msky130_fd_pr__pfet_01v8_lvt x1_pair xch.xs1.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt )
set stacks = ( $stacks x2_pmos xch.xs2.xconv.xmo0.msky130_fd_pr__pfet_01v8_lvt x2_pmos xch.xs2.xconv.xmpc.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks x2_nmos xch.xs2.xconv.xms0.msky130_fd_pr__nfet_01v8 )
set stacks = ( $stacks z2_pmos xch.xs2.xz.xmp0.msky130_fd_pr__pfet_01v8_lvt z2_pmos xch.xs2.xz.xmpz0.msky130_fd_pr__pfet_01v8_lvt )
set stacks = ( $stacks z2_nmos xch.xs2.xz.xmn0.msky130_fd_pr__nfet_01v8 )
set stacks = ( $stacks x2_mirror xch.xs2.xconv.xm4.msky130_fd_pr__pfet_01v8_lvt x2_pair xch.xs2.xconv.xm1.msky130_fd_pr__nfet_01v8_lvt )

* Slice 7's cascodes are steered off at code 0, so they are written at code 3 alone.
set code3_stacks = ( z1_pmos xch.xs1.xcore.xmpz7.msky130_fd_pr__pfet_01v8_lvt z1_nmos xch.xs1.xcore.xmnz7.msky130_fd_pr__nfet_01v8_lvt )

* stack map and vector lists
echo stack device > headroom_stacks.txt
set vectors = ( out vocm )
let is_stack = 1
foreach word $stacks
  if is_stack
    set stack = $word
  else
    echo $stack $word >> headroom_stacks.txt
    set vectors = ( $vectors @m.xdut.{$word}[vds] @m.xdut.{$word}[vdsat] )
  end
  let is_stack = 1 - is_stack
end
set code3_vectors = ( $vectors )
foreach word $code3_stacks
  if is_stack
    set stack = $word
  else
    echo $stack $word >> headroom_stacks.txt
    set code3_vectors = ( $code3_vectors @m.xdut.{$word}[vds] @m.xdut.{$word}[vdsat] )
  end
  let is_stack = 1 - is_stack
end
echo run frequency > headroom_runs.txt

* Every reset is followed by its own save: a device vector saved before the reset keeps
* reading the old circuit and writes its operating point at every time step.

* largest swing at x1: 300 mVpp in, code 0, narrow
alterparam code = 0
alterparam wide = 0
alterparam ftone = 140k
alterparam amplitude = 150m
reset
save $vectors
tran 20n 71.43u 0 20n
wrdata headroom_c0_narrow.dat $vectors
echo c0_narrow 140e3 >> headroom_runs.txt

* 600 mVpp at out: code 3, narrow
alterparam code = 3
alterparam amplitude = 37.5m
reset
save $code3_vectors
tran 20n 71.43u 0 20n
wrdata headroom_c3_narrow.dat $code3_vectors
echo c3_narrow 140e3 >> headroom_runs.txt

* 600 mVpp at out: code 3, wide
alterparam wide = 1
alterparam ftone = 560k
reset
save $code3_vectors
tran 5n 17.86u 0 5n
wrdata headroom_c3_wide.dat $code3_vectors
echo c3_wide 560e3 >> headroom_runs.txt
.endc
.end
