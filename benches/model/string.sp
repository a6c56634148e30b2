* Grus-Wake model bench: the trim string alone at every code against temperature

vsup vdd 0 {vdd}
xtrim ttop trim4 trim3 trim2 trim1 trim0 vdd 0 bg_trim
itop 0 ttop {itop}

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
save v(ttop)
dc vcode 0 31 1 temp -40 125 16.5
wrdata string.dat v(ttop)
.endc
.end
