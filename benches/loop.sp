* Grus-Wake loop: loop gain of the amplifier through the core, at the PMOS gate line

* The loop stays closed. A series source (vx) and a shunt current (ix), both zero at DC, sit at pg
* between the amplifier's output and the mirror gates, and the loop gain comes from one run of
* each (Tian's two-injection method), so the operating point is the one the transient picks.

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

* Tail unit replica at the tail's gate and drain voltages, for its headroom. The drawn amplifier's
* devices are renumbered in extraction, so the tail itself cannot be read. mult only scales the
* kit's mismatch draw, so 1e12 keeps the replica at the typical device. Its sources are
* independent and take their values from the first operating point. Fed from ibias and the tail
* by controlled sources, the replica joined the power-up transient and moved the operating point
* it picks, and with it the loop gain.
vgref gref 0 0
vdref dref 0 0
xtailref dref gref 0 0 sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=1e12

* Injection at pg
vx pgm pg dc 0 ac 1
ix 0 pg dc 0 ac 0

.control
set num_threads=1

* Operating point by a transient from power-up, so the start-up circuit picks the state. The
* linearisation keeps the last step's charge currents, which the trapezoidal rule leaves ringing
* in the PNPs' base current, so the transient runs by Gear to 1 ms and ends on long steps.
option method=gear
optran 0 0 0 1u 1m 0
save v(pg) v(pgm) v(va) v(vb) v(vref) v(vdd) v(rel) v(hold) v(ibias) v(xamp.tail) vx#branch
save @m.xtailref.msky130_fd_pr__nfet_01v8[vdsat] @m.xtailref.msky130_fd_pr__nfet_01v8[vds]
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end
if abs(v(va) - v(vb)) > 5m
  echo amplifier inputs not balanced at the operating point
  quit 1
end

* Start-up released: a flag left part-way would half-short Rz and change the margin. Both
* figures start at a failing value, so a node that cannot be read fails the bench.
let rel_low_mv = 1000
let hold_high_mv = 1000
let rel_low_mv = 1000*(v(vdd) - v(rel))
let hold_high_mv = 1000*v(hold)
if rel_low_mv > 10 or hold_high_mv > 10
  echo start-up flags not at the rails: rel $&rel_low_mv mV below vdd, hold $&hold_high_mv mV
  quit 1
end
echo rel_low_mv = $&rel_low_mv
echo hold_high_mv = $&hold_high_mv
let offset_mv = 1000*(v(vb) - v(va))
echo offset_mv = $&offset_mv

* Replica at the tail's voltages. Each ac below repeats the power-up transient for its own
* operating point and solves the replica there, on its own, so no further op is needed.
let tail_v = v(xamp.tail)
let bias_v = v(ibias)
alter vgref dc = $&bias_v
alter vdref dc = $&tail_v

* Voltage injection
ac dec 40 10 100meg
let tv = -v(pg)/v(pgm)

* Current injection
alter @vx[acmag] = 0
alter @ix[acmag] = 1
ac dec 40 10 100meg
let forward = -vx#branch
let ti = (1 - forward)/forward

let gain = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let pm_deg = 180 + phase_at_unity
echo pm_deg = $&pm_deg

* Replica as solved in the current-injection run
let tail_headroom_mv = -1000
let tail_headroom_mv = 1000*(@m.xtailref.msky130_fd_pr__nfet_01v8[vds][0] - @m.xtailref.msky130_fd_pr__nfet_01v8[vdsat][0])
echo tail_headroom_mv = $&tail_headroom_mv
.endc
.end
