* Grus-Wake supply: settled current enabled, then in power-down at codes 0 and 31

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Enabled 1 to 30 us at mid code, off from 30 us at code 0, code 31 from 60 us
ven enr 0 pwl(0 0 1u 0 1.003u {vdd} 30u {vdd} 30.003u 0)
ren enr en 1k
vt4 t4s 0 pwl(0 0 1u 0 1.003u {vdd} 30u {vdd} 30.003u 0 60u 0 60.003u {vdd})
vt0 t0s 0 pwl(0 0 60u 0 60.003u {vdd})
rt4 t4s trim4 1k
rt3 t0s trim3 1k
rt2 t0s trim2 1k
rt1 t0s trim1 1k
rt0 t0s trim0 1k

.control
set num_threads=1
save v(vref) i(vsup)
tran 20n 90u
meas tran vref_on avg v(vref) from=25u to=29.9u
meas tran i_on avg i(vsup) from=25u to=29.9u
meas tran i_off0 avg i(vsup) from=50u to=59.9u
meas tran i_off31 avg i(vsup) from=80u to=90u
if vref_on < 0.45
  echo reference not in its working state while enabled
  quit 1
end
let on_ua = -1e6*i_on
let off_code0_na = -1e9*i_off0
let off_code31_na = -1e9*i_off31
let off_na = off_code0_na
if off_code31_na > off_na
  let off_na = off_code31_na
end
echo on_ua = $&on_ua
echo off_code0_na = $&off_code0_na
echo off_code31_na = $&off_code31_na
echo off_na = $&off_na
.endc
.end
