ikabb ac: gain, corner, selectivity and ripple at every gain code in both ranges
.include board.inc
.include pins.inc
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.control
set wr_singlescale
set wr_vecnames
foreach span 0 1
  foreach gaincode 0 1 2 3
    alterparam wide = $span
    alterparam code = $gaincode
    reset
    ac dec 40 1k 30meg
    wrdata ac_r{$span}_c{$gaincode}.dat v(out)
  end
end
.endc
.end
