ikabb fullscale_own: the largest specified signal at 0.9 of the corner measured at each code and range
.include board.inc
.include pins.inc
.param ftone=1meg amplitude=0
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.include replicas.inc

.control
set wr_singlescale
set wr_vecnames
set vectors = ( $vectors source )

* Each case drives the smaller of 600 mVpp at out and 300 mVpp at the source (an
* amplitude of 150 mV behind the 1 kohm source), sized from the small-signal gain at
* the tone. The tone sits at 0.9 of the -3 dB corner that the same run measures, and
* the record keeps 24 periods, of which the figures take the last 8.
foreach span 0 1
  foreach gaincode 1 3
    set case = c{$gaincode}_r{$span}
    alterparam code = $gaincode
    alterparam wide = $span
    alterparam amplitude = 0
    reset
    save out
    ac dec 200 10k 20meg
    wrdata fullscale_own_ac_{$case}.dat v(out)
    let level = vdb(out)[0] - 3
    meas ac corner_{$case} when vdb(out)=$&level fall=1
    let ftone = 0.9*corner_{$case}
    set ftone = $&ftone
    let lowest = 0.98*ftone
    let highest = 1.02*ftone
    ac lin 5 $&lowest $&highest
    wrdata fullscale_own_tone_{$case}.dat v(out)
    let amplitude = 0.3/abs(v(out)[2])
    if amplitude > 0.15
      let amplitude = 0.15
    end
    set amplitude = $&amplitude
    let step = 1/(320*$ftone)
    let stop = 24/$ftone
    set step = $&step
    set stop = $&stop
    alterparam ftone = $ftone
    alterparam amplitude = $amplitude
    reset
    save $vectors
    tran $step $stop 0 $step
    wrdata fullscale_own_{$case}.dat $vectors
    echo frequency amplitude > fullscale_own_{$case}.txt
    echo $ftone $amplitude >> fullscale_own_{$case}.txt
  end
end
.endc
.end
