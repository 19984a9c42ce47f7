ikabb model block: CCII2 with its z output and bias, follower, x resistance, z copy and port admittances
vdd vdd 0 {vdd}

* bias from the reference current, as in the channel
iiref vdd iref 10u
ciref iref 0 1p
xbias vdd 0 iref nc pc tb nb2 pc2 pb abp abn nl bias

* y at the 1.0 V common mode, x loaded by stage 2's R1 to it, z held at vocm.
* vx carries the current from R1 into x, and gp keeps stage 2's wire load.
vy y 0 dc 1.0 ac 0
vdrive drive 0 dc 1.0 ac 0
xr1 xr drive 0 sky130_fd_pr__res_high_po_5p73 L=50.82
vx xr x dc 0
vz z 0 dc {vdd/2} ac 0
xconv vdd 0 y x x gp gn nc2 nb2 pc2 tb ccii2
xz vdd 0 gp gn pc2 nc2 z zout
cwgp gp 0 20f
cwgn gn 0 20f
* z's current as a voltage, for the noise run
hsense zsense 0 vz 1

.control
set wr_singlescale
set wr_vecnames
foreach port y drive z
  alter v{$port} acmag = 1
  ac dec 40 10k 30meg
  wrdata ccii2_{$port}.dat v(x) i(vx) i(vy) i(vz)
  alter v{$port} acmag = 0
end

* noise current into z's short, each device's spectrum kept
set filetype = ascii
noise v(zsense) vdrive dec 10 1k 1meg 1
setplot previous
write ccii2_noise.raw
.endc
.end
