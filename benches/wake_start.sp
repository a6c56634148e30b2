* Grus-Wake wake from a settled power-down: enable to within 1 mV of the working level, 2 pF load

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

* en low at the operating point, rising at 2 us
ven enr 0 pwl(0 0 2u 0 2.003u {vdd})
ren enr en 1k
cen en 0 50f

.control
set num_threads=1
save v(vref) v(xdut.xstartup.lo) v(en)
tran 10n 22u 0 40n

* The working level is the mean of the last 2 us. A part that has not reached the startup
* rows' window by then never settled, and gets the whole window as its figure.
let t_on = 2.003e-6
let t_end = 22e-6
let tail = time ge (t_end - 2e-6)
let level = mean(v(vref) * tail) / mean(tail)
let settle = t_end - t_on
if level > 0.561
  if level < 0.639
    let outside = abs(v(vref) - level) gt 1m
    let settle = vecmax(time * outside) - t_on
  end
end
if settle < 0
  let settle = 0
end

* Engagements: the flag high when enable rises, plus each rising edge after it
let last = length(time) - 1
let count = 0
let was_high = 0
let was_enabled = 0
let k = 0
while k <= last
  let high = v(xdut.xstartup.lo)[k] gt 0.9
  let enabled = v(en)[k] gt 0.9
  if enabled > was_enabled
    let count = count + high
  end
  if enabled
    if high > was_high
      let count = count + 1
    end
  end
  let was_high = high
  let was_enabled = enabled
  let k = k + 1
end

let settle_us = 1e6*settle
echo settle_us = $&settle_us
echo level_v = $&level
echo engaged = $&count
.endc
.end
