* Grus-Wake start-up with pg swept down: least net pull on pg before the release, and where it releases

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

ven enr 0 {vdd}
ren enr en 1k
.nodeset v(xdut.xstartup.up)={vdd} v(xdut.xstartup.down)=0

* pg from vdd to 0 V in 400 us. At 4 mV/us its 7 pF of gates take 30 pA, so the source's
* current is the circuit's own pull on pg at each level.
vpg xdut.pg 0 pwl(0 {vdd} 20u {vdd} 420u 0)

.control
set num_threads=1
save v(vref) v(xdut.va) v(xdut.vb) v(xdut.xstartup.lo) i(vpg)
tran 100n 420u 0 200n

let half = @vsup[dc]/2
let dba = v(xdut.vb) - v(xdut.va)
let t_release = -1
let t_op = -1
meas tran t_release when v(xdut.xstartup.lo)=$&half fall=1 from=25u
if t_release < 25u
  echo no release in the sweep
  quit 1
end
meas tran t_op when dba=0 rise=1 from=$&t_release
if t_op <= t_release
  echo no operating point after the release
  quit 1
end

* Least pull while engaged. i(vpg) is negative while the circuit pulls pg down.
let engaged = (time ge 25u) * (time lt t_release)
let worst = vecmax(i(vpg) * engaged - (1 - engaged))
let pull_ua = -1e6 * worst

meas tran v_release find v(vref) at=$&t_release
meas tran v_op find v(vref) at=$&t_op
meas tran d_release find dba at=$&t_release
let release_pct = 100 * v_release / v_op
let drive_mv = -1000 * d_release
echo pull_ua = $&pull_ua
echo release_pct = $&release_pct
echo drive_mv = $&drive_mv
.endc
.end
