* Grus-Wake plot deck wake: vref for 10 us after enable from a settled power-down, mid code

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

* Enable at 2 us
ven enr 0 pwl(0 0 2u 0 2.003u {vdd})
ren enr en 1k
cen en 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vref)
tran 10n 14u

meas tran final_v avg v(vref) from=12u to=14u
if final_v < 0.45
  echo reference did not reach its working state
  quit 1
end
meas tran peak_v max v(vref) from=2u to=14u

* Last time outside 1 mV of the final output
let last = length(time) - 1
let settle = 0
let k = 0
while k <= last
  if time[k] > 2u
    if abs(v(vref)[k] - final_v) > 1m
      let settle = time[k] - 2.003u
    end
  end
  let k = k + 1
end
let settle_us = 1e6*settle
echo settle_us = $&settle_us

let after_enable_us = 1e6*(time - 2.003u)
let vref_v = v(vref)
wrdata wake.dat after_enable_us vref_v
.endc
.end
