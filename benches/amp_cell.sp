* bg_amp alone: open-loop DC gain where out sits 1.0 V below vdd

vsup vdd 0 {vdd}
xdut inp inn out ibias rel hold en_b vdd 0 bg_amp

* Bias as bg_mirror supplies it, switches released, loaded by the mirror gates
iib vdd ibias 1u
vrel rel 0 {vdd}
vhold hold 0 0
venb en_b 0 0
vinn inn 0 0.6
vinp inp 0 dc 0.6 ac 1
cout out 0 7p

.control
set num_threads=1
save v(out) v(inp)

let vcorner = @vsup[dc]
let level = vcorner - 1.0

* Coarse sweep over +-20 mV, then a fine one round the crossing
let vin_c = -1
dc vinp 0.58 0.62 10u
meas dc vin_c find v(inp) when v(out)=$&level cross=1
if vin_c < 0
  echo out never reaches vdd - 1.0 V between 0.58 and 0.62 V on inp
  quit 1
end

let start = vin_c - 50u
let stop = vin_c + 50u
let vin_f = -1
dc vinp $&start $&stop 0.1u
meas dc vin_f find v(inp) when v(out)=$&level cross=1
if vin_f < 0
  echo fine sweep lost the crossing
  quit 1
end

* Gain from the small-signal model at that input, well below the dominant pole. Each
* analysis opens a new plot, so results are carried in variables.
let input_diff_mv = 1000*(vin_f - 0.6)
set input_diff = $&input_diff_mv
set level_text = $&level
alter vinp dc = $&vin_f
op
let level_error_mv = 1000*(v(out) - $level_text)
if abs(level_error_mv) > 50
  echo operating point at $&vin_f V is off the crossing by $&level_error_mv mV
  quit 1
end
set level_error = $&level_error_mv
ac lin 1 1m 1m
let dc_gain_db = vdb(out)
echo level_error_mv = $level_error
echo input_diff_mv = $input_diff
echo dc_gain_db = $&dc_gain_db
.endc
.end
