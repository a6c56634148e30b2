* Grus-Wake dnl: output at every trim code, steps against the mean LSB

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Trim pins from the code, through 1 kOhm
vcode code 0 0
bt4 t4s 0 v = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
bt3 t3s 0 v = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
bt2 t2s 0 v = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
bt1 t1s 0 v = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
bt0 t0s 0 v = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

.control
set num_threads=1

* First point by a transient from power-up, so the start-up circuit picks the state, then
* Newton from code to code. The levels match separate operating points to 0.1 uV.
optran 0 0 0 200n 20u 0
save v(vref)
dc vcode 0 31 1
if vecmin(v(vref)) < 0.45
  echo reference not in its working state
  quit 1
end
wrdata dnl.dat v(vref)
let level = v(vref)

* Steps against the mean step
let lsb = (level[31] - level[0])/31
let worst = 0
let smallest = 1
let k = 0
while k < 31
  let step = (level[k + 1] - level[k])/lsb
  if abs(step - 1) > worst
    let worst = abs(step - 1)
  end
  if step < smallest
    let smallest = step
  end
  let k = k + 1
end
let lsb_mv = 1000*lsb
echo lsb_mv = $&lsb_mv
echo min_step_lsb = $&smallest
echo max_abs_lsb = $&worst
.endc
.end
