ikabb thd_level: THD and gain against the tone's level at one fifth of the corner, 0 and 18 dB gain, both ranges
.include ../board.inc
.include ../pins.inc
.param ftone=140k millivolts=150
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 sin(1.0 {millivolts*1m} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
echo range code millivolts > thd_level.txt

* Tone peaks at the source in mV: 50 to 600 mVpp at 0 dB, and about 75 mVpp to 1 Vpp at out at 18 dB.
* Ten periods are run and the last four taken, as in the thd bench.
foreach span 0 1
  alterparam wide = $span
  if $span = 0
    alterparam ftone = 140k
  else
    alterparam ftone = 560k
  end
  alterparam code = 0
  foreach level 25 40 60 85 120 150 200 250 300
    alterparam millivolts = $level
    reset
    if $span = 0
      tran 20n 71.43u 0 20n
    else
      tran 5n 17.86u 0 5n
    end
    wrdata thd_level_r{$span}_c0_{$level}.dat v(out)
    echo $span 0 $level >> thd_level.txt
  end
  alterparam code = 3
  foreach level 4.8 7 10 15 22 31 45 64
    alterparam millivolts = $level
    reset
    if $span = 0
      tran 20n 71.43u 0 20n
    else
      tran 5n 17.86u 0 5n
    end
    wrdata thd_level_r{$span}_c3_{$level}.dat v(out)
    echo $span 3 $level >> thd_level.txt
  end
end
.endc
.end
