ikabb loop: phase margin of each conveyor's follower loop by Tian's method, probe between xo and x, at rest and at the signal's crests
.include board.inc
.include pins.inc
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 0
xdut vdd 0 in vcm vocm out iref gain1 gain0 range xo1 x1 xo2 x2 channel

* probes: series voltage and shunt current, both with zero AC until a run sets one.
* The shunt source also forces the crest currents: a positive one flows into x, which then sinks it.
vprobe1 x1 xo1 dc 0 ac 0
iprobe1 0 x1 dc 0 ac 0
vprobe2 x2 xo2 dc 0 ac 0
iprobe2 0 x2 dc 0 ac 0

.control
set wr_singlescale

* at rest, codes 0 and 3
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

* x2's crest: the DC current that moves out by 300 mV, scaled from a 10 uA trial each way
alterparam wide = 0
alterparam code = 0
reset
op
let out_rest = v(out)
set out_rest = $&out_rest
alter iprobe2 dc = 10u
op
let out_sink = v(out)
set out_sink = $&out_sink
alter iprobe2 dc = -10u
op
let out_source = v(out)
set out_source = $&out_source
alter iprobe2 dc = 0
echo trial_a out_rest_v out_sink_v out_source_v > crest_x2.txt
echo 10e-6 $out_rest $out_sink $out_source >> crest_x2.txt
let crest = 10e-6*0.3/abs($out_sink - $out_rest)
set x2_sink = $&crest
let crest = 10e-6*0.3/abs($out_source - $out_rest)
set x2_source = $&crest

echo span conveyor case current_a > crest_currents.txt
foreach span 0 1
  alterparam wide = $span
  alterparam code = 0
  reset

  * x1's crest: the largest x1 current per volt of source up to the -3 dB corner, times 150 mV
  alter vsource acmag = 1
  ac dec 40 10k 100meg
  alter vsource acmag = 0
  wrdata crest_r{$span}.dat v(out) i(vprobe1)
  let gain = mag(v(out))
  let band = gain ge gain[0]/sqrt(2)
  let crest = 0.15*vecmax(mag(i(vprobe1))*band)
  set x1_crest = $&crest

  * both signs at each conveyor's crest, and CCII1 at 46 uA, which no row judges
  let current_1_crest_sink = $x1_crest
  let current_1_crest_source = -$x1_crest
  let current_1_overload_sink = 46e-6
  let current_1_overload_source = -46e-6
  let current_2_crest_sink = $x2_sink
  let current_2_crest_source = -$x2_source
  set currents = $curplot
  foreach conveyor 1 2
    set cases = ( crest_sink crest_source )
    if $conveyor = 1
      set cases = ( crest_sink crest_source overload_sink overload_source )
    end
    foreach case $cases
      let forced = {$currents}.current_{$conveyor}_{$case}
      alter iprobe{$conveyor} dc = $&forced
      echo $span $conveyor $case $&forced >> crest_currents.txt

      alter vprobe{$conveyor} acmag = 1
      ac dec 40 10k 3g
      set voltage_run = $curplot
      alter vprobe{$conveyor} acmag = 0
      alter iprobe{$conveyor} acmag = 1
      ac dec 40 10k 3g
      set current_run = $curplot
      alter iprobe{$conveyor} acmag = 0
      alter iprobe{$conveyor} dc = 0
      let cross = {$voltage_run}.i(vprobe{$conveyor})*{$current_run}.v(x{$conveyor}) - {$voltage_run}.v(x{$conveyor})*{$current_run}.i(vprobe{$conveyor})
      let tian = 2*cross + {$voltage_run}.v(x{$conveyor}) + {$current_run}.i(vprobe{$conveyor})
      let loop_gain = -1/(1 - 1/tian)
      wrdata loop_ccii{$conveyor}_r{$span}_c0_{$case}.dat loop_gain
    end
  end
end
.endc
.end
