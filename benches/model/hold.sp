* Grus-Wake model bench: bg_hold alone, step at S2 opening and droop rate against temperature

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

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
save v(vref)

* Results plot, one row for each temperature
setplot new
set results = $curplot
let temperature = vector(4)
let opening_step = vector(4)
let droop_rate = vector(4)

* Explicit maximum step so the quiet hold is not cut at TSTEP
set row = 0
foreach t -40 27 85 125
  option temp=$t
  tran 10n 1.03m 0 1u
  meas tran v_track find v(vref) at=19.9u
  meas tran v_open find v(vref) at=21.9u
  meas tran v_end find v(vref) at=1.0219m
  if v_track < 0.59
    echo held node not tracking the source at $t C
    quit 1
  end
  let {$results}.temperature[$row] = $t
  let {$results}.opening_step[$row] = v_open - v_track
  let {$results}.droop_rate[$row] = (v_open - v_end)/1m
  let next = $row + 1
  set row = "$&next"
end

setplot $results
setscale temperature
wrdata hold.dat opening_step droop_rate
.endc
.end
