* Grus-Wake plot deck drift: vref from -40 to 125 C at codes 0, 16 and 31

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

* One sweep a code
foreach code 0 16 31
  foreach k 0 1 2 3 4
    let pin = (floor($code/2^$k) - 2*floor($code/2^($k + 1)))*vcorner
    alter vt$k dc = $&pin
  end
  dc temp -40 125 5
  if vecmin(v(vref)) < 0.45
    echo reference left its working state in the temperature sweep
    quit 1
  end
  let vref_v = v(vref)
  wrdata drift_code{$code}.dat vref_v
  let code_box = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/(mean(v(vref))*165)
  echo box_code{$code}_ppm_per_c = $&code_box

  if $code = 16
    meas dc cold_v find v(vref) at=-40
    meas dc room_v find v(vref) at=27
    meas dc hot_v find v(vref) at=125
    let box_ppm_per_c = 1e6*(vecmax(v(vref)) - vecmin(v(vref)))/(mean(v(vref))*165)
    echo box_ppm_per_c = $&box_ppm_per_c
  end
end
.endc
.end
