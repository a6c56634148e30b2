* bg_hold block: droop over 1 ms of hold, step at S2 opening, on-resistance of S1 and S2

vsup vdd 0 {vdd}

* Core stand-in, 0.6 V through its output resistance; it powers down 2 us after sample falls
vcore src 0 pwl(0 0.6 22u 0.6 23u 0)
rout src vcore 120k
xhold vcore vref hold_en sample vdd 0 bg_hold
cload vref 0 2p

* Hold entered before the run; sample falls at 20 us
vhold hold_r 0 {vdd}
rhold hold_r hold_en 1k
vsample sample_r 0 pwl(0 {vdd} 20u {vdd} 20.003u 0)
rsample sample_r sample 1k

* Second copy in continuous mode for the on-resistance, 100 nA drawn from its output
vcore2 vcore2 0 0.6
xron vcore2 vref2 hold2 sample2 vdd 0 bg_hold
rhold2 hold2 0 1k
rsample2 sample2 0 1k
iron vref2 0 100n

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
save v(vref) v(vcore2) v(vref2) i(vsup)

op
let ron_kohm = (v(vcore2) - v(vref2))/100n/1000
echo ron_kohm = $&ron_kohm

* Hold at the run's temperature, explicit maximum step so the quiet hold is not cut at TSTEP
tran 10n 1.03m 0 1u
meas tran v_track find v(vref) at=19.9u
meas tran v_open find v(vref) at=21.9u
meas tran v_end find v(vref) at=1.0219m
meas tran i_hold avg i(vsup) from=100u to=1m
if v_track < 0.59
  echo held node not tracking the source
  quit 1
end
let step_mv = 1000*(v_open - v_track)
let droop_mv = 1000*(v_open - v_end)
let hold_supply_na = -1e9*i_hold
echo step_mv = $&step_mv
echo droop_mv = $&droop_mv
echo hold_supply_na = $&hold_supply_na

* Droop rate against temperature at the run's process and supply, and the longest interval
* that keeps 1 LSB after the opening step and the 0.25 mV tracking budget
let allowance = 2.45e-3 - 0.25e-3 - abs(step_mv)*1e-3
set allowance = "$&allowance"
foreach t -40 27 85 125
  option temp=$t
  tran 10n 1.03m 0 1u
  meas tran va find v(vref) at=121.9u
  meas tran vb find v(vref) at=1.0219m
  let rate = (va - vb)/0.9m
  set tag = $t
  if $t < 0
    set tag = m40
  end
  echo droop_v_per_s_$tag = $&rate
  * Cold runs can show no change at all in the held node, which leaves no interval to print
  if abs(rate) > 0
    let longest_ms = 1e3*$allowance/abs(rate)
    echo longest_ms_$tag = $&longest_ms
  end
end
.endc
.end
