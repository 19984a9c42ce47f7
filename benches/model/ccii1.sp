ikabb model block: CCII1 core with its bias, follower, x resistance, z copy and port admittances at each gain code
.param code=0
.param on1={min(code, 1)} on2={min(max(code - 1, 0), 1)} on3={max(code - 2, 0)}
vdd vdd 0 {vdd}

* bias from the reference current, as in the channel
iiref vdd iref 10u
ciref iref 0 1p
xbias vdd 0 iref nc pc tb nb2 pc2 pb abp abn nl bias

* static enables and their complements
ven1 en1 0 {on1*vdd}
ven1b en1_b 0 {(1 - on1)*vdd}
ven2 en2 0 {on2*vdd}
ven2b en2_b 0 {(1 - on2)*vdd}
ven3 en3 0 {on3*vdd}
ven3b en3_b 0 {(1 - on3)*vdd}

* y at the 1.0 V common mode, x loaded by stage 1's R2 to it, z held at stage 2's a level.
* vx carries the current from R2 into x.
vy y 0 dc 1.0 ac 0
vdrive drive 0 dc 1.0 ac 0
xr2 xr drive 0 sky130_fd_pr__res_high_po_5p73 L=50.49
vx xr x dc 0
vz z 0 dc 1.0 ac 0
* z's current as a voltage, for the noise run
hsense zsense 0 vz 1
xcore vdd 0 y x x gp z iref nc pc pb tb en1 en1_b en2 en2_b en3 en3_b gn abp abn nl ccii1_core

.control
set wr_singlescale
set wr_vecnames
foreach gaincode 0 1 2 3
  alterparam code = $gaincode
  reset
  foreach port y drive z
    alter v{$port} acmag = 1
    ac dec 40 10k 30meg
    wrdata ccii1_{$port}_c{$gaincode}.dat v(x) i(vx) i(vy) i(vz)
    alter v{$port} acmag = 0
  end
end

* noise current into z's short at code 3, each device's spectrum kept
set filetype = ascii
noise v(zsense) vdrive dec 10 1k 1meg 1
setplot previous
write ccii1_noise.raw
.endc
.end
