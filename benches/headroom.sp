ikabb headroom: Vds less Vdsat of every signal device over the largest swings, at a fifth of the corner and near it
.include board.inc
.include pins.inc
.param ftone=140k amplitude=150m near_corner=1
.csparam near_corner={near_corner}
vdd vdd 0 {vdd}
vsource source 0 dc 1.0 ac 1 sin(1.0 {amplitude} {ftone})
xdut vdd 0 in vcm vocm out iref gain1 gain0 range ikabb

.include replicas.inc

.control
set wr_singlescale
set wr_vecnames

echo run frequency place > headroom_runs.txt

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
echo c0_narrow 140e3 fifth >> headroom_runs.txt

* 600 mVpp at out: code 3, narrow
alterparam code = 3
alterparam amplitude = 37.5m
reset
save $vectors
tran 20n 71.43u 0 20n
wrdata headroom_c3_narrow.dat $vectors
echo c3_narrow 140e3 fifth >> headroom_runs.txt

* 600 mVpp at out: code 3, wide
alterparam wide = 1
alterparam ftone = 560k
reset
save $vectors
tran 5n 17.86u 0 5n
wrdata headroom_c3_wide.dat $vectors
echo c3_wide 560e3 fifth >> headroom_runs.txt

* 600 mVpp at out at 0.9 of the corner, codes 0 and 3, where z1 swings most. The tone
* is sized from the small-signal gain at its frequency, as in the fullscale bench. The
* mismatch row sets near_corner to 0 and leaves these runs out, since it reads the
* fifth-of-corner figure only.
if $&near_corner > 0.5
  foreach gaincode 0 3
    alterparam code = $gaincode

    alterparam wide = 0
    alterparam ftone = 630k
    reset
    save out
    ac lin 5 610k 650k
    let amplitude = 0.3/abs(v(out)[2])
    set amplitude = $&amplitude
    alterparam amplitude = $amplitude
    reset
    save $vectors
    tran 5n 38.1u 0 5n
    wrdata headroom_c{$gaincode}_narrow_corner.dat $vectors
    echo c{$gaincode}_narrow_corner 630e3 corner >> headroom_runs.txt

    alterparam wide = 1
    alterparam ftone = 2.52meg
    reset
    save out
    ac lin 5 2.44meg 2.6meg
    let amplitude = 0.3/abs(v(out)[2])
    set amplitude = $&amplitude
    alterparam amplitude = $amplitude
    reset
    save $vectors
    tran 1.25n 9.53u 0 1.25n
    wrdata headroom_c{$gaincode}_wide_corner.dat $vectors
    echo c{$gaincode}_wide_corner 2.52e6 corner >> headroom_runs.txt
  end
end
.endc
.end
