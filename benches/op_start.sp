* Grus-Wake from an operating point with en high and the start-up engaged: time to within 1 mV of the working level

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

* The guess: power-down latch set, start-up engaged, core at about half its current. ngspice
* finds several operating points here (the working one, one with the latch half-way), and
* without a full guess which one it lands on changes with the netlist.
.nodeset v(xdut.xstartup.up)={vdd} v(xdut.xstartup.down)=0 v(xdut.xstartup.on)={vdd} v(xdut.en_b)=0
.nodeset v(xdut.xstartup.lo)={vdd} v(xdut.xstartup.det_b)=0 v(xdut.xstartup.det)=0.72
.nodeset v(xdut.hold)={vdd} v(xdut.rel)=0
.nodeset v(xdut.pg)=0.4 v(xdut.isense)=0.58 v(xdut.ibias)=0.61
.nodeset v(xdut.va)=0.67 v(xdut.vb)=0.67 v(xdut.vcore)=0.33

* A 0.2 uA pull on pg for 100 ns at 1 us, so that a balanced but unstable point leaves
ikick xdut.pg 0 pulse(0 0.2u 1u 10n 10n 100n 1)

.control
set num_threads=1
save v(vref) v(xdut.xstartup.lo)
op
let op_v = v(vref)
let op_lo = v(xdut.xstartup.lo)
echo op_v = $&op_v
echo op_lo_v = $&op_lo
tran 10n 20u 0 40n

* The working level is the mean of the last 2 us; see benches/wake_start.sp
let t_end = 20e-6
let tail = time ge (t_end - 2e-6)
let level = mean(v(vref) * tail) / mean(tail)
let settle = t_end
if level > 0.561
  if level < 0.639
    let outside = abs(v(vref) - level) gt 1m
    let settle = vecmax(time * outside)
  end
end

let settle_us = 1e6*settle
echo settle_us = $&settle_us
echo level_v = $&level
.endc
.end
