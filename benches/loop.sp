* Grus-Wake loop: amplifier loop through the core, broken at the PMOS gate line

* The leaf cells are joined here as in grus_wake, with pg split into the amplifier side (pg) and
* the mirror gates (pgm). A replica bg_mirror on pg, its drains held at the operating point,
* keeps the gate load on the amplifier. lbreak closes the loop for the operating point and
* opens it for the AC run.

vsup vdd 0 {vdd}
ven enr 0 {vdd}
ren enr en 1k

xmirror pgm va vb vref ibias isense en vdd bg_mirror
xcore va vb vref ttop 0 bg_core
xtrim ttop trim4 trim3 trim2 trim1 trim0 vdd 0 bg_trim
xamp vb va pg ibias rel hold en en_b vdd 0 bg_amp
xstartup pg isense rel hold en en_b vdd 0 bg_startup
cwpg pg 0 60f
cwva va 0 20f
cwvb vb 0 20f
cwvref vref 0 30f
cload vref 0 2p

* Mid code
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Replica gate load
xreplica pg repa repb repc repd repe en vdd bg_mirror
vrepa repa 0 0.7
vrepb repb 0 0.7
vrepc repc 0 0.6
vrepd repd 0 0.6
vrepe repe 0 1.4

* Loop break
lbreak pg pgm 1n
cbreak pgm inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1

* Operating point by a transient from power-up, so the start-up circuit picks the state
optran 0 0 0 50n 40u 0
save v(pg) v(pgm) v(va) v(vb) v(vref) v(ibias) v(isense)
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end

* Replica drains to the operating point, then open the loop for AC
let bias_va = v(va)
let bias_vb = v(vb)
let bias_vref = v(vref)
let bias_ibias = v(ibias)
let bias_isense = v(isense)
alter vrepa dc = $&bias_va
alter vrepb dc = $&bias_vb
alter vrepc dc = $&bias_vref
alter vrepd dc = $&bias_ibias
alter vrepe dc = $&bias_isense
alter lbreak = 1g
optran 1 1 1 50n 40u 0
ac dec 40 10 100meg
if v(vref)[0] < 0.45
  echo loop operating point moved out of its working state
  quit 1
end
let gain = -v(pg)/v(pgm)
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac dc_gain_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
meas ac phase_at_unity find phase_deg at=unity_hz
let pm_deg = 180 + phase_at_unity
echo pm_deg = $&pm_deg
.endc
.end
