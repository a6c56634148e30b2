* Grus-Wake model bench: the whole circuit at every code, one DC sweep of the code

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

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

* First point by a transient from power-up, then Newton from code to code
optran 0 0 0 200n 20u 0
save v(vref) v(trim0) v(trim4)
dc vcode 0 31 1
if vecmin(v(vref)) < 0.45
  echo reference not in its working state
  quit 1
end
wrdata whole.dat v(vref)
.endc
.end
