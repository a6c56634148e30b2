* Grus-Wake plot deck trim: vref at every code and the DNL of each step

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
set wr_singlescale
set wr_vecnames

* Operating point by a transient from power-up
optran 0 0 0 200n 20u 0
save v(vref)
let vcorner = @vsup[dc]
let level = vector(32)
let dnl = vector(32)
let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let pin = (floor(code/2^$k) - 2*floor(code/2^($k + 1)))*vcorner
    alter vt$k dc = $&pin
  end
  op
  if v(vref) < 0.45
    echo reference not in its working state
    quit 1
  end
  let level[code] = v(vref)
  let code = code + 1
end

* DNL of the step into each code, against the mean step
let lsb = (level[31] - level[0])/31
let worst = 0
let code = 1
while code < 32
  let dnl[code] = (level[code] - level[code - 1])/lsb - 1
  if abs(dnl[code]) > worst
    let worst = abs(dnl[code])
  end
  let code = code + 1
end

let lsb_mv = 1000*lsb
let code0_v = level[0]
let code31_v = level[31]
echo lsb_mv = $&lsb_mv
echo max_abs_dnl_lsb = $&worst
echo code0_v = $&code0_v
echo code31_v = $&code31_v

* Own plot with the code as its scale, for wrdata
setplot new
let trim_code = vector(32)
let vref_v = level
let dnl_lsb = dnl
setscale trim_code
wrdata trim.dat vref_v dnl_lsb
.endc
.end
