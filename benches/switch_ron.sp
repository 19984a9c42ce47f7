ikabb switch_ron: on-resistance of the range switches in the narrow range, 0.8 to 1.2 V

* supplies and common mode
vsupply supply 0 {vdd}
vcm cm 0 1.0

* floating banks
xs1c2 cm cm supply 0 cbank_s1c2
xs2c2 cm cm supply 0 cbank_s2c2
* The switch ends on the inner net plate, which has no DC path of its own, so the current goes in there.
itg1 0 xs1c2.plate 1u
itg2 0 xs2c2.plate 1u

* grounded banks
xs1c1 cm supply 0 cbank_s1c1
xs2c1 cm supply 0 cbank_s2c1
ign1 0 xs1c1.bottom 100u
ign2 0 xs2c1.bottom 100u

.control
dc vcm 0.8 1.2 0.05
let r1 = (v(xs1c2.plate) - v(cm))/1u
let r2 = (v(xs2c2.plate) - v(cm))/1u
let worse = r2 gt r1
let ron = r1 + worse*(r2 - r1)
let ron_max_ohm = vecmax(ron)
echo "ron_max_ohm = $&ron_max_ohm"
let ron_0p8_ohm = ron[0]
let ron_0p9_ohm = ron[2]
let ron_1p0_ohm = ron[4]
let ron_1p1_ohm = ron[6]
let ron_1p2_ohm = ron[8]
echo "ron_0p8_ohm = $&ron_0p8_ohm"
echo "ron_0p9_ohm = $&ron_0p9_ohm"
echo "ron_1p0_ohm = $&ron_1p0_ohm"
echo "ron_1p1_ohm = $&ron_1p1_ohm"
echo "ron_1p2_ohm = $&ron_1p2_ohm"
let vcm_worst = cm[0]
let i = 0
while i < length(ron)
  if ron[i] >= ron_max_ohm
    let vcm_worst = cm[i]
  end
  let i = i + 1
end
echo "ron_worst_vcm_v = $&vcm_worst"
let ron_s1c1_ohm = v(xs1c1.bottom)[4]/100u
let ron_s2c1_ohm = v(xs2c1.bottom)[4]/100u
echo "ron_s1c1_ohm = $&ron_s1c1_ohm"
echo "ron_s2c1_ohm = $&ron_s2c1_ohm"
.endc
.end
