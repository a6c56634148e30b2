* Grus-Wake wake: enable to within 1 mV of the final output, from a settled power-down, 2 pF load

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Mid code
vt4 trim4s 0 {vdd}
rt4 trim4s trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Enable at 2 us from a settled power-down, off again for 200 ns at 30 us
ven enr 0 pwl(0 0 2u 0 2.003u {vdd} 30u {vdd} 30.003u 0 30.2u 0 30.203u {vdd})
ren enr en 1k
cen en 0 50f

.control
set num_threads=1
save v(vref)
tran 10n 58u
let last = length(time) - 1
meas tran vfinal avg v(vref) from=26u to=29.9u
meas tran vfinal2 avg v(vref) from=54u to=58u
if vfinal < 0.45
  echo reference did not reach its working state
  quit 1
end

* Peak after each enable, for the downstream comparators
meas tran vpeak1 max v(vref) from=2u to=29.9u
meas tran vpeak2 max v(vref) from=30.2u to=58u
let peak_v = vpeak1
if vpeak2 > peak_v
  let peak_v = vpeak2
end

* Last time outside 1 mV, first wake and the wake after 200 ns off
let settle = 0
let settle2 = 0
let k = 0
while k <= last
  if time[k] > 2u
    if time[k] < 30u
      if abs(v(vref)[k] - vfinal) > 1m
        let settle = time[k] - 2.003u
      end
    end
  end
  if time[k] > 30.2u
    if abs(v(vref)[k] - vfinal2) > 1m
      let settle2 = time[k] - 30.203u
    end
  end
  let k = k + 1
end
if settle > 23u
  echo no settling inside the first window
  quit 1
end
if settle2 > 23u
  echo no settling inside the second window
  quit 1
end
let settle_us = 1e6*settle
let settle2_us = 1e6*settle2
let worst_us = settle_us
if settle2_us > worst_us
  let worst_us = settle2_us
end
echo from_off_us = $&settle_us
echo after_200ns_off_us = $&settle2_us
echo settle_us = $&worst_us
echo peak_v = $&peak_v
.endc
.end
