* Grus-Wake refresh: entry, a 1 ms hold and a second refresh, grus_wake_ctrl co-simulated, 2 pF load

.include $ROOT/cells/grus_wake.spice

* Sequencer counts, equal to refresh_seq's parameters. The stimulus times follow from them, and
* the run fails when the measured cycles from en's rise to sample's fall differ.
.param wake_cycles = 62
.param track_cycles = 85
.param track_first_cycles = 320
* Refresh mode rises at 12 us, or later when the exit after reset (wake_cycles + 1) would still run
.param t_mode = {12u + 100n*max(0, wake_cycles - 100)}
.param t_entry_end = {t_mode + 50n + (wake_cycles + track_first_cycles)*100n}
.param t_request = {t_entry_end + 1000.46u - (wake_cycles + track_cycles)*100n}
.param t_stop = {t_request + (wake_cycles + track_cycles)*100n + 7.5u}
vcycles cycles_entry 0 {wake_cycles + track_first_cycles}
vcycles2 cycles_refresh 0 {wake_cycles + track_cycles}
vtstop tstop 0 {t_stop}
vtrecover trecover 0 {(2*wake_cycles + track_first_cycles + 1)*100n + 5u}

* Reset case: reset_after > 0 resets the controller that many us after the first sample opens,
* which the run checks
.param reset_after = 0
.param t_open = {t_entry_end - 0.1u}
.param t_reset = {t_open + max(reset_after, 0.01)*1u}
vcase reset_case 0 {reset_after > 0 ? 1 : 0}
vtreset treset 0 {t_reset}

vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Every controller input switches in 0.5 ns, under the controller's 1 ns output delay, so
* d_cosim never cuts an analog step short (see the trim bench)

* 10 MHz clock in two bursts, so the hold runs without clock edges: entry, then the second
* refresh (or the reset)
.param t_burst = {reset_after > 0 ? max(t_reset - 0.95u, t_entry_end + 8.05u) : t_request - 1.46u}
vclock1 clk clock2 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n {floor(t_entry_end/100n) + 80})
vclock2 clock2 0 pulse(0 {vdd} {t_burst} 0.5n 0.5n 49.5n 100n {2*wake_cycles + track_first_cycles + 100})

* Microcontroller pins: reset released at 0.5 us, refresh mode from t_mode, one refresh request
* timed so that the second sample opens 1 ms after the first
vrst rst_a 0 pwl(0 0 500n 0 500.5n {vdd})
vrst2 rst_b 0 pwl(0 0 500n 0 500.5n {vdd} {t_reset} {vdd} {t_reset + 0.5n} 0 {t_reset + 300n} 0
+ {t_reset + 300.5n} {vdd})
brst rst_n 0 v = v(reset_case) > 0.5 ? v(rst_b) : v(rst_a)
vmode refresh_mode 0 pwl(0 0 {t_mode} 0 {t_mode + 0.5n} {vdd})
vreq refresh 0 pwl(0 0 {t_request} 0 {t_request + 0.5n} {vdd} {t_request + 200n} {vdd} {t_request + 200.5n} 0)
ven_in en_in 0 0
ain [clk rst_n refresh_mode refresh en_in] [clk_d rst_d mode_d refresh_d en_in_d] logic_in
* One threshold for every controller input. With a band between two, an analog step that lands
* inside a 0.5 ns edge gives x, and the controller takes 0 to x and x to 1 as two rising edges.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* grus_wake_ctrl in Icarus, no search (start low, stored code 16)
actrl [clk_d rst_d zero_d zero_d one_d zero_d zero_d zero_d zero_d mode_d refresh_d en_in_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d busy_d done_d en_d sample_d hold_en_d ready_d idle_d]
+ grus_wake_ctrl
.model grus_wake_ctrl d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/grus_wake_ctrl.vvp"]
azero zero_d digital_zero
.model digital_zero d_pulldown
aone one_d digital_one
.model digital_one d_pullup

* Controller outputs through pad drivers of 1 kOhm with 2 ns edges
aout [trim4_d trim3_d trim2_d trim1_d trim0_d en_d sample_d hold_en_d ready_d idle_d]
+ [trim4_out trim3_out trim2_out trim1_out trim0_out en_out sample_out hold_en_out ready idle]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n
rtrim4 trim4_out trim4 1k
rtrim3 trim3_out trim3 1k
rtrim2 trim2_out trim2 1k
rtrim1 trim1_out trim1 1k
rtrim0 trim0_out trim0 1k
ren en_out en 1k
rsample sample_out sample 1k
rhold hold_en_out hold_en 1k
cen en 0 50f
csample sample 0 50f
chold hold_en 0 50f

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
save v(vref) v(xdut.vcore) v(xdut.xhold.g2) v(sample) v(ready) v(en) v(hold_en) v(refresh_mode) v(rst_n) i(vsup)

* Reset in mid-hold: exit keeps the held output while the core wakes, and with refresh_mode
* still high the controller enters again and tracks until ready rises
if @vcase[dc] > 0.5
  let stop_time = @vtreset[dc] + @vtrecover[dc]
  tran 10n $&stop_time 0 1u
  meas tran t_reset when v(rst_n)=0.9 fall=1
  meas tran t_open1 when v(sample)=0.9 fall=1

  * en falls one cycle after sample, so a reset sooner than that is not in the hold
  let into_hold_us = 1e6*(t_reset - t_open1)
  if into_hold_us < 0.15
    echo reset $&into_hold_us us after the sample opened, not inside the hold
    quit 1
  end
  echo into_hold_us = $&into_hold_us
  meas tran t_ready when v(ready)=0.9 rise=1 td=$&t_reset
  let from = t_ready - 1u
  meas tran settled avg v(xdut.vcore) from=$&from to=$&t_ready
  meas tran vref_low min v(vref) from=$&t_reset to=$&t_ready
  meas tran vref_high max v(vref) from=$&t_reset to=$&t_ready
  let reset_error_mv = 1000*abs(vref_high - settled)
  if abs(vref_low - settled) > abs(vref_high - settled)
    let reset_error_mv = 1000*abs(vref_low - settled)
  end
  let recovery_us = 1e6*(t_ready - t_reset)
  echo settled_v = $&settled
  echo recovery_us = $&recovery_us
  echo reset_error_mv = $&reset_error_mv
  quit 0
end

let stop_time = @vtstop[dc]
tran 10n $&stop_time 0 1u

* Edges of the entry and of the second refresh
let supply = @vsup[dc]
let t_mode = -1
let t_enter = -1
let t_close1 = -1
let t_ready = -1
let t_open1 = -1
let t_wake2 = -1
let t_close2 = -1
let t_switch2 = -1
let t_open2 = -1
meas tran t_mode when v(refresh_mode)=0.9 rise=1
meas tran t_enter when v(en)=0.9 rise=1 td=$&t_mode
meas tran t_close1 when v(sample)=0.9 rise=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_open1 when v(sample)=0.9 fall=1
meas tran t_wake2 when v(en)=0.9 rise=1 td=$&t_open1
meas tran t_close2 when v(sample)=0.9 rise=2

* S2's gate leaving ground ends the droop and starts the kick. S2 conducts only later, but its
* gate edge already couples into vref.
let g2_start = 0.1*supply
meas tran t_switch2 when v(xdut.xhold.g2)=$&g2_start rise=1 td=$&t_open1
meas tran t_open2 when v(sample)=0.9 fall=2
if t_mode < 0 | t_enter < 0 | t_close1 < 0 | t_ready < 0 | t_open1 < 0 | t_wake2 < 0
  echo an edge of the entry is missing
  quit 1
end
if t_close2 < 0 | t_switch2 < 0 | t_open2 < 0
  echo an edge of the second refresh is missing
  quit 1
end
if t_close2 < t_wake2 | t_switch2 < t_close2 | t_open2 < t_switch2
  echo edges of the second refresh out of order
  quit 1
end
if t_open2 - t_open1 < 1m
  echo refresh interval shorter than 1 ms
  quit 1
end

* Whole clock cycles from en's rise to sample's fall. Both edges leave the controller on a clock
* edge, so a time more than 10 ns off a whole cycle means a lost or doubled edge.
let entry_exact = (t_open1 - t_enter)/100n
let entry_cycles = floor(entry_exact + 0.5)
let sample_exact = (t_open2 - t_wake2)/100n
let sample_cycles = floor(sample_exact + 0.5)
echo entry_cycles = $&entry_cycles
echo sample_cycles = $&sample_cycles
if abs(entry_exact - entry_cycles) > 0.1 | abs(sample_exact - sample_cycles) > 0.1
  echo en's rise to sample's fall is not a whole number of clock cycles
  quit 1
end
if entry_cycles <> @vcycles[dc] | sample_cycles <> @vcycles2[dc]
  echo the controller's cycles differ from the bench's wake_cycles, track_cycles and track_first_cycles
  quit 1
end

* Settled level: the core's own output with the switches open, before the second sample
let from = t_close2 - 1u
meas tran settled avg v(xdut.vcore) from=$&from to=$&t_close2
meas tran vref_low min v(vref) from=$&t_open1 to=$&t_open2
meas tran vref_high max v(vref) from=$&t_open1 to=$&t_open2
meas tran vref_ready find v(vref) at=$&t_ready
meas tran i_avg avg i(vsup) from=$&t_open1 to=$&t_open2
let from = t_open1 + 100u
let to = t_open2 - 20u
meas tran i_hold avg i(vsup) from=$&from to=$&to
if settled < 0.45
  echo reference not in its working state at the second refresh
  quit 1
end

let hold_error_mv = 1000*abs(vref_high - settled)
if abs(vref_low - settled) > abs(vref_high - settled)
  let hold_error_mv = 1000*abs(vref_low - settled)
end
let ready_error_mv = 1000*abs(vref_ready - settled)
let entry_us = 1e6*(t_ready - t_mode)
let interval_us = 1e6*(t_open2 - t_open1)
let current_ua = -1e6*i_avg
echo settled_v = $&settled
echo interval_us = $&interval_us
echo entry_us = $&entry_us
echo ready_error_mv = $&ready_error_mv
echo hold_error_mv = $&hold_error_mv
echo current_ua = $&current_ua

* Hold error split at S2's gate edge: the droop before it, with S2's opening step and the dip as
* S1 closes, and the kick as the next track starts after it
let vref_error = abs(v(vref) - settled)
let droop_v = -1
let kick_v = -1
meas tran droop_v max vref_error from=$&t_open1 to=$&t_switch2
meas tran kick_v max vref_error from=$&t_switch2 to=$&t_open2
let droop_mv = 1000*droop_v
let kick_mv = 1000*kick_v
echo droop_mv = $&droop_mv
echo kick_mv = $&kick_mv
let split_mv = droop_mv
if kick_mv > droop_mv
  let split_mv = kick_mv
end
if droop_v < 0 | kick_v < 0 | abs(split_mv - hold_error_mv) > 1m
  echo droop and kick do not add up to the hold error
  quit 1
end

* Wake of vcore with C_H held apart: from en's rise until vcore last enters +-0.25 mV of the
* settled level, before sample rises. A wake that has not ended by then is printed as the whole
* window, with wake_vcore_settled = 0.
let vcore_error = abs(v(xdut.vcore) - settled)
let wake_end = -1
let wake_error = -1
meas tran wake_end when vcore_error=0.25m fall=last from=$&t_wake2 to=$&t_close2
meas tran wake_error find vcore_error at=$&t_close2
if wake_error < 0
  echo vcore not found as sample rises
  quit 1
end
let wake_vcore_settled = 0
let wake_vcore_us = 1e6*(t_close2 - t_wake2)
if wake_error <= 0.25m
  if wake_end < 0
    echo vcore never outside the band after en's rise
    quit 1
  end
  let wake_vcore_settled = 1
  let wake_vcore_us = 1e6*(wake_end - t_wake2)
end
echo wake_vcore_us = $&wake_vcore_us
echo wake_vcore_settled = $&wake_vcore_settled

* Track time constant on the entry, where C_H starts empty and vref rises through the core's
* output resistance and the switches: vref's error falls through 10 mV and then 1 mV
let track_10mv = -1
let track_1mv = -1
meas tran track_10mv when vref_error=10m fall=last from=$&t_close1 to=$&t_open1
meas tran track_1mv when vref_error=1m fall=last from=$&t_close1 to=$&t_open1
if track_10mv < 0 | track_1mv < 0
  echo entry track never reaches 1 mV of the settled level
  quit 1
end
if track_10mv < t_close1 | track_1mv <= track_10mv
  echo entry track crossings out of order
  quit 1
end
let tau_track_us = 1e6*(track_1mv - track_10mv)/ln(10)
echo tau_track_us = $&tau_track_us

* Charge of one refresh above the hold current, and the average current it gives against the
* interval, 0.1 to 10 ms
let hold_current_na = -1e9*i_hold
let refresh_charge_nc = -1e9*(i_avg - i_hold)*(t_open2 - t_open1)
echo hold_current_na = $&hold_current_na
echo refresh_charge_nc = $&refresh_charge_nc
set run = $curplot
setplot new
set results = $curplot
let interval_ms = 0.1*exp(2.302585*vector(21)/10)
let average_ua = {$run}.refresh_charge_nc/interval_ms + 1e-3*{$run}.hold_current_na
set wr_singlescale
set wr_vecnames
setscale interval_ms
wrdata refresh_current.dat average_ua
.endc
.end
