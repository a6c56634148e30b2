* Grus-Wake plot deck psrr: supply rejection from 10 Hz to 10 MHz, 2 pF load, mid code

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 dc {vdd} ac 1
ren vdd en 1k
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Mid code
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point by a transient from power-up, by Gear and ending on long steps as in the
* loop and psrr benches
option method=gear
optran 0 0 0 1u 1m 0
save v(vref)
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end

ac dec 40 10 10meg
let rejection_db = -db(v(vref))
wrdata psrr.dat rejection_db
meas ac db_10k find rejection_db at=10k
meas ac db_1meg find rejection_db at=1meg
.endc
.end
