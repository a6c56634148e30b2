* bg_mirror alone: systematic matching of MP1 to MP3 and the sense copy at 5 uA a branch

vsup vdd 0 {vdd}
xdut pg va vb vref ibias isense vdd 0 bg_mirror

* Drains held at equal voltage; each source reads its branch current
vva va 0 0.65
vvb vb 0 0.65
vvref vref 0 0.65
vvis isense 0 0.65
vib ibias 0 0.6
vpg pg 0 0.9

* Kit devices of MP1's and MP3's sizes give the intended ratio of MP3 and the sense copy
xref1 dref1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6 ad=13.92 as=13.92 pd=96.6 ps=96.6
xref3 dref3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=6.08 ad=13.92 as=13.92 pd=96.6 ps=96.6
vref1 dref1 0 0.65
vref3 dref3 0 0.65

.control
set num_threads=1
save v(pg) i(vva) i(vvb) i(vvref) i(vvis) i(vib) i(vref1) i(vref3)

* pg for 5 uA in MP1, from a sweep over the whole supply
let vcorner = @vsup[dc]
let pg_v = -1
dc vpg 0 $&vcorner 2m
meas dc pg_v find v(pg) when i(vva)=5u cross=1
if pg_v < 0
  echo no pg between 0 V and the supply gives 5 uA
  quit 1
end

alter vpg dc = $&pg_v
op
let branch = vector(4)
let branch[0] = i(vva)
let branch[1] = i(vvb)
let branch[2] = i(vvref)*i(vref1)/i(vref3)
let branch[3] = i(vvis)*i(vref1)/i(vref3)
let mean = mean(branch)
if mean < 4u
  echo branch current too low: $&mean
  quit 1
end
let match_pct = 100*vecmax(abs(branch - mean))/mean
let branch_ua = mean*1e6
let bias_ua = i(vib)*1e6
echo pg_v = $&pg_v
echo branch_ua = $&branch_ua
echo bias_ua = $&bias_ua
echo match_pct = $&match_pct
.endc
.end
