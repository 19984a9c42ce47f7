ikabb loop: phase margin of each conveyor's follower loop by Tian's method, probe between xo and x
.include board.inc
.include pins.inc
vdd vdd 0 {vdd}
vsource source 0 dc 1.0
xdut vdd 0 in vcm vocm out iref gain1 gain0 range xo1 x1 xo2 x2 channel

* probes: series voltage and shunt current, both with zero AC until a run sets one
vprobe1 x1 xo1 dc 0 ac 0
iprobe1 0 x1 dc 0 ac 0
vprobe2 x2 xo2 dc 0 ac 0
iprobe2 0 x2 dc 0 ac 0

.control
set wr_singlescale
foreach span 0 1
  foreach gaincode 0 3
    alterparam wide = $span
    alterparam code = $gaincode
    reset
    foreach conveyor 1 2
      alter vprobe{$conveyor} acmag = 1
      ac dec 40 10k 3g
      set voltage_run = $curplot
      alter vprobe{$conveyor} acmag = 0
      alter iprobe{$conveyor} acmag = 1
      ac dec 40 10k 3g
      set current_run = $curplot
      alter iprobe{$conveyor} acmag = 0
      let cross = {$voltage_run}.i(vprobe{$conveyor})*{$current_run}.v(x{$conveyor}) - {$voltage_run}.v(x{$conveyor})*{$current_run}.i(vprobe{$conveyor})
      let tian = 2*cross + {$voltage_run}.v(x{$conveyor}) + {$current_run}.i(vprobe{$conveyor})
      let loop_gain = -1/(1 - 1/tian)
      wrdata loop_ccii{$conveyor}_r{$span}_c{$gaincode}.dat loop_gain
    end
  end
end
.endc
.end
