* bg_trim row: string resistance at codes 0, 16 and 31 against one reference unit

vsup vdd 0 {vdd}
xdut ttop trim4 trim3 trim2 trim1 trim0 vdd 0 bg_trim
iforce 0 ttop 5.3u

* One unit on its own gives the LSB (U/10) at this corner and temperature
xref rtop 0 0 sky130_fd_pr__res_high_po w=1.41 l=19.6
iref 0 rtop 1u

* Trim pins through 1 kOhm from supply-level sources
vt4 t4s 0 0
vt3 t3s 0 0
vt2 t2s 0 0
vt1 t1s 0 0
vt0 t0s 0 0
rt4 t4s trim4 1k
rt3 t3s trim3 1k
rt2 t2s trim2 1k
rt1 t1s trim1 1k
rt0 t0s trim0 1k

.control
set num_threads=1
let vcorner = @vsup[dc]

* Codes 0, 16, 31 and the LSB. Made before the first analysis, so the vector
* sits in the constant plot and every op can write it.
let level = vector(4)

* Code 0
op
let level[3] = v(rtop)/1u/10
let level[0] = v(ttop)/5.3u/level[3]

* Code 16
alter vt4 dc = $&vcorner
op
let level[1] = v(ttop)/5.3u/level[3]

* Code 31
alter vt3 dc = $&vcorner
alter vt2 dc = $&vcorner
alter vt1 dc = $&vcorner
alter vt0 dc = $&vcorner
op
let level[2] = v(ttop)/5.3u/level[3]

* Ideal: the fixed segment (5 LSB) plus the code
let code0_lsb = level[0]
let code16_lsb = level[1]
let code31_lsb = level[2]
let worst = abs(code0_lsb - 5)
if abs(code16_lsb - 21) > worst
  let worst = abs(code16_lsb - 21)
end
if abs(code31_lsb - 36) > worst
  let worst = abs(code31_lsb - 36)
end
let lsb_ohm = level[3]
echo lsb_ohm = $&lsb_ohm
echo code0_lsb = $&code0_lsb
echo code16_lsb = $&code16_lsb
echo code31_lsb = $&code31_lsb
echo code_error_lsb = $&worst
.endc
.end
