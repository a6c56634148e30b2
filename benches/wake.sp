* Grus-Wake wake: enable to within 1 mV of the final output, from a settled power-down and after power-downs of 10 ns to 1 us, 2 pF load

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

* Enable at 2 us from a settled power-down. From 14 us the enable falls every 13 us, for 10,
* 20, 30, 50, 100, 150, 200, 500 and 1000 ns, so every wake gets at least 12 us to settle.
* bg_startup ignores lows shorter than 13.5 to 34 ns, so 20, 30 and 50 ns fall on either side
* of that at some corners.
ven enr 0 pwl(0 0 2u 0 2.003u {vdd}
+ 14u {vdd} 14.003u 0 14.01u 0 14.013u {vdd}
+ 27u {vdd} 27.003u 0 27.02u 0 27.023u {vdd}
+ 40u {vdd} 40.003u 0 40.03u 0 40.033u {vdd}
+ 53u {vdd} 53.003u 0 53.05u 0 53.053u {vdd}
+ 66u {vdd} 66.003u 0 66.1u 0 66.103u {vdd}
+ 79u {vdd} 79.003u 0 79.15u 0 79.153u {vdd}
+ 92u {vdd} 92.003u 0 92.2u 0 92.203u {vdd}
+ 105u {vdd} 105.003u 0 105.5u 0 105.503u {vdd}
+ 118u {vdd} 118.003u 0 119u 0 119.003u {vdd})
ren enr en 1k
cen en 0 50f

.control
set num_threads=1
save v(vref)

* The maximum step lets the settled stretches pass quickly; edges and wake-ups still get
* the steps they need.
tran 10n 131u 0 40n

* Enable edges, window ends and off times
compose start values 2.003e-6 14.013e-6 27.023e-6 40.033e-6 53.053e-6 66.103e-6 79.153e-6 92.203e-6 105.503e-6 119.003e-6
compose stop values 14e-6 27e-6 40e-6 53e-6 66e-6 79e-6 92e-6 105e-6 118e-6 131e-6
compose off_ns values 0 10 20 30 50 100 150 200 500 1000

let settle_worst = 0
let peak_v = 0
let k = 0
while k < 10
  let t_on = start[k]
  let t_end = stop[k]
  let t_avg = t_end - 1.5e-6
  let window = (time gt t_on) * (time lt t_end)

  * The peak is taken from the falling edge, so a rise while en is low counts too
  let t_fall = t_on
  if k > 0
    let t_fall = stop[k-1]
  end
  let peak_window = (time gt t_fall) * (time lt t_end)

  * Final output of this wake
  * Each figure starts at a failing value, so a line that does not evaluate fails the deck
  let vfinal = 0
  let last = t_end
  let peak = 10
  let tail = (time ge t_avg) * (time le t_end)
  let vfinal = mean(v(vref) * tail) / mean(tail)
  if vfinal < 0.45
    echo reference did not reach its working state after the wake at $&t_on s
    quit 1
  end

  * Last time outside 1 mV, and the peak
  let outside = abs(v(vref) - vfinal) gt 1m
  let last = vecmax(time * window * outside)
  let settle = last - t_on
  if settle < 0
    let settle = 0
  end
  if last > t_avg
    echo no settling inside the window after the wake at $&t_on s
    quit 1
  end
  let peak = vecmax(v(vref) * peak_window)
  if peak > peak_v
    let peak_v = peak
  end
  if settle > settle_worst
    let settle_worst = settle
  end

  let off = off_ns[k]
  set off = "$&off"
  let settle_us = 1e6*settle
  if k = 0
    let dip_mv = -1000*vecmin(v(vref) * window)
    echo from_off_us = $&settle_us
    echo dip_mv = $&dip_mv
  else
    echo settle_off_{$off}ns_us = $&settle_us
    echo peak_off_{$off}ns_v = $&peak
  end
  let k = k + 1
end

let settle_us = 1e6*settle_worst
echo settle_us = $&settle_us
echo peak_v = $&peak_v
.endc
.end
