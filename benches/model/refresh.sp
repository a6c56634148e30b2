* Grus-Wake model bench: the whole circuit through entry and a 1 ms hold at code 16, pins from the deck

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

vt4 trim4s 0 {vdd}
rt4 trim4s trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* The sequencer's entry: enable and hold_en at 2 us, sample from 8.2 to 40.2 us (WAKE_CYCLES and
* TRACK_FIRST_CYCLES), enable low a cycle after sample
ven enr 0 pwl(0 0 2u 0 2.003u {vdd} 40.3u {vdd} 40.303u 0)
vhold holdr 0 pwl(0 0 2u 0 2.003u {vdd})
vsample sampler 0 pwl(0 0 8.2u 0 8.203u {vdd} 40.2u {vdd} 40.203u 0)
ren enr en 1k
rhold holdr hold_en 1k
rsample sampler sample 1k
cen en 0 50f
chold hold_en 0 50f
csample sample 0 50f

.control
set num_threads=1
option gmin=1e-15 abstol=1e-15
save v(vref)
tran 10n 1050u 0 1u
meas tran tracked find v(vref) at=40.1u
meas tran held find v(vref) at=1040.2u
if tracked < 0.45
  echo reference not in its working state at the end of the track
  quit 1
end

* Tracked and held levels as two rows of their own plot
setplot new
set results = $curplot
let row = vector(2)
let level = vector(2)
let {$results}.level[0] = tran1.tracked
let {$results}.level[1] = tran1.held
setplot $results
setscale row
wrdata refresh.dat level
.endc
.end
