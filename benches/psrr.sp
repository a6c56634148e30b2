* Grus-Wake psrr: supply to output transfer at 10 kHz, 2 pF load, mid code

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 dc {vdd} ac 1
* Enable driven high from the same supply, as the microcontroller's logic does
ren vdd en 1k
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Mid code; the trim pins follow the supply as their drivers do
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

.control
set num_threads=1

* Operating point by a transient from power-up, so the start-up circuit picks the state. The
* linearisation keeps the last step's charge currents, which the trapezoidal rule leaves ringing
* in the PNPs' base current, so the transient runs by Gear to 1 ms and ends on long steps.
option method=gear
optran 0 0 0 1u 1m 0
save v(vref) v(vdd) v(xdut.rel) v(xdut.hold)
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end

* Start-up released, flags at the rails. Both figures start at a failing value, so a node that
* cannot be read fails the bench.
let rel_low_mv = 1000
let hold_high_mv = 1000
let rel_low_mv = 1000*(v(vdd) - v(xdut.rel))
let hold_high_mv = 1000*v(xdut.hold)
if rel_low_mv > 10 or hold_high_mv > 10
  echo start-up flags not at the rails: rel $&rel_low_mv mV below vdd, hold $&hold_high_mv mV
  quit 1
end
echo rel_low_mv = $&rel_low_mv
echo hold_high_mv = $&hold_high_mv

* Near 1.9 MHz the loop's leftover supply feed through the mirror and amplifier meets the supply
* coupled into the trim string by the gates of its on switches, at equal size and opposite phase,
* which gives a narrow peak in rejection there (it goes when bg_trim's supply is held quiet).
ac dec 10 10 10meg
let rejection = -db(v(vref))
meas ac db_10k find rejection at=10k
meas ac db_100 find rejection at=100
meas ac db_1meg find rejection at=1meg
.endc
.end
