* Grus-Wake drift: box-method drift from -40 to 125 C at the code trimmed at 27 C and 1.8 V

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Trim pins through 1 kOhm
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

.control
set num_threads=1

* Operating point by a transient from power-up, so the start-up circuit picks the state
optran 0 0 0 200n 20u 0
save v(vref)
let vcorner = @vsup[dc]

* Trim at 27 C and 1.8 V, same rule as the tester comparator. A one-point temperature
* sweep keeps the deck's own temperature untouched.
alter vsup dc = 1.8
alter ven dc = 1.8
let code = 0
let bit = 16
while bit >= 1
  let trial = code + bit
  foreach k 0 1 2 3 4
    let pin = (floor(trial/2^$k) - 2*floor(trial/2^($k + 1)))*1.8
    alter vt$k dc = $&pin
  end
  dc temp 27 27 1
  if v(vref) < 0.45
    echo reference not in its working state during the trim search
    quit 1
  end
  if v(vref) <= 0.60125
    let code = trial
  end
  let bit = bit/2
end

* Temperature sweep at the corner supply
alter vsup dc = $&vcorner
alter ven dc = $&vcorner
foreach k 0 1 2 3 4
  let pin = (floor(code/2^$k) - 2*floor(code/2^($k + 1)))*vcorner
  alter vt$k dc = $&pin
end
dc temp -40 125 5
let vmin = vecmin(v(vref))
let vmax = vecmax(v(vref))
if vmin < 0.45
  echo reference left its working state in the temperature sweep
  quit 1
end
let box = 1e6*(vmax - vmin)/(mean(v(vref))*165)

echo code = $&code
echo vref_max_v = $&vmax
echo vref_min_v = $&vmin
echo box_ppm_per_c = $&box

.endc
.end
