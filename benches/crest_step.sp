ikabb crest_step: each follower's ringing after a 2 uA step into x with its crest current held, code 0, narrow
.include board.inc
.include pins.inc
.param hold1=0 step1=0 hold2=0 step2=0
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 0
xdut vdd 0 in vcm vocm out iref gain1 gain0 range xo1 x1 xo2 x2 channel

* the x currents are read through zero-volt probes between xo and x
vprobe1 x1 xo1 dc 0
vprobe2 x2 xo2 dc 0

* held current and step into each x, positive into x; the step starts at 20 ns with a 1 ns edge
iforce1 0 x1 pwl(0 {hold1} 20n {hold1} 21n {hold1 + step1})
iforce2 0 x2 pwl(0 {hold2} 20n {hold2} 21n {hold2 + step2})

.control
set wr_singlescale

* x2's crest: the DC current that moves out by 300 mV, scaled from a 10 uA trial each way
op
let out_rest = v(out)
set out_rest = $&out_rest
alterparam hold2 = 10u
reset
op
let out_sink = v(out)
set out_sink = $&out_sink
alterparam hold2 = -10u
reset
op
let out_source = v(out)
set out_source = $&out_source
alterparam hold2 = 0
echo trial_a out_rest_v out_sink_v out_source_v > crest_x2.txt
echo 10e-6 $out_rest $out_sink $out_source >> crest_x2.txt
let crest = 10e-6*0.3/abs($out_sink - $out_rest)
set x2_sink = $&crest
let crest = 10e-6*0.3/abs($out_source - $out_rest)
set x2_source = $&crest

* x1's crest: the largest x1 current per volt of source up to the -3 dB corner, times 150 mV
reset
alter vsource acmag = 1
ac dec 40 10k 100meg
alter vsource acmag = 0
wrdata crest_r0.dat v(out) i(vprobe1)
let gain = mag(v(out))
let band = gain ge gain[0]/sqrt(2)
let crest = 0.15*vecmax(mag(i(vprobe1))*band)
set x1_crest = $&crest

* at rest, at both crests, and CCII1 at 46 uA, which no row judges
let current_1_rest = 0
let current_1_crest_sink = $x1_crest
let current_1_crest_source = -$x1_crest
let current_1_overload_sink = 46e-6
let current_1_overload_source = -46e-6
let current_2_rest = 0
let current_2_crest_sink = $x2_sink
let current_2_crest_source = -$x2_source
set currents = $curplot
echo span conveyor case current_a > crest_currents.txt
foreach conveyor 1 2
  set cases = ( rest crest_sink crest_source )
  if $conveyor = 1
    set cases = ( rest crest_sink crest_source overload_sink overload_source )
  end
  foreach case $cases
    let forced = {$currents}.current_{$conveyor}_{$case}
    echo 0 $conveyor $case $&forced >> crest_currents.txt
    alterparam hold{$conveyor} = $&forced
    alterparam step{$conveyor} = 2u
    reset
    save x{$conveyor}
    tran 0.1n 320n 0 0.1n
    wrdata step_ccii{$conveyor}_{$case}.dat v(x{$conveyor})
    alterparam hold{$conveyor} = 0
    alterparam step{$conveyor} = 0
  end
end
.endc
.end
