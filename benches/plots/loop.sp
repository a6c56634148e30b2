* Grus-Wake plot deck loop: loop gain and phase at pg, two injections, mid code

vsup vdd 0 {vdd}
ven enr 0 {vdd}
ren enr en 1k

xmirror pgm va vb vcore ibias isense vdd 0 bg_mirror
xcore va vb vcore ttop 0 bg_core
xtrim ttop trim4 trim3 trim2 trim1 trim0 vdd 0 bg_trim
xamp vb va pg ibias rel hold en_b vdd 0 bg_amp
xstartup pg isense rel hold en en_b vdd 0 bg_startup
xhold vcore vref hold_en sample vdd 0 bg_hold
cwpg pg 0 60f
cwva va 0 20f
cwvb vb 0 20f
cwvcore vcore 0 30f
cwvref vref 0 30f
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

* Series and shunt injection at pg, both zero at DC
vx pgm pg dc 0 ac 1
ix 0 pg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Operating point by a transient from power-up, by Gear and ending on long steps as in the
* loop and psrr benches
option method=gear
optran 0 0 0 1u 1m 0
save v(pg) v(pgm) v(va) v(vb) v(vref) vx#branch
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end
if abs(v(va) - v(vb)) > 5m
  echo amplifier inputs not balanced at the operating point
  quit 1
end

* Voltage injection, then current injection
ac dec 40 10 100meg
let tv = -v(pg)/v(pgm)
alter @vx[acmag] = 0
alter @ix[acmag] = 1
ac dec 40 10 100meg
let forward = -vx#branch
let ti = (1 - forward)/forward

let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
wrdata loop.dat gain_db phase_deg

meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let pm_deg = 180 + phase_at_unity
echo pm_deg = $&pm_deg
.endc
.end
