* bg_startup alone: sensed current at release and at re-engage, en high, pg held at mid-rail

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut pg isense rel hold en en_b vdd 0 bg_startup

vpg pgs 0 {vdd/2}
rpg pgs pg 20k

* Sense current from vdd, 1 uA per volt of ramp: 0 to 8 uA in 1.6 ms and back
vramp ramp 0 pwl(0 0 20u 0 1.62m 8 3.22m 0)
gsense vdd isense ramp 0 1u

.control
set num_threads=1
save v(ramp) v(rel) v(isense)
let vcorner = @vsup[dc]
let half = vcorner/2

tran 0.1u 3.24m 0 0.5u

let rel_start = -1
let release_ua = -1
let reengage_ua = -1
meas tran rel_start find v(rel) at=10u
meas tran release_ua find v(ramp) when v(rel)=$&half rise=1
meas tran reengage_ua find v(ramp) when v(rel)=$&half fall=1

* rel must start low, rise on the way up and fall on the way down
if rel_start > 0.1*vcorner
  echo rel is not low before the ramp
  quit 1
end
if release_ua <= 0
  echo no release found
  quit 1
end
if reengage_ua <= 0
  echo no re-engage found
  quit 1
end

let hysteresis_ratio = reengage_ua/release_ua
echo release_ua = $&release_ua
echo reengage_ua = $&reengage_ua
echo hysteresis_ratio = $&hysteresis_ratio
.endc
.end
