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

* The sequencer's entry: enable and hold_en at 2 us, sample from 12 to 32 us, enable low a
* cycle after sample
ven enr 0 pwl(0 0 2u 0 2.003u {vdd} 32.1u {vdd} 32.103u 0)
vhold holdr 0 pwl(0 0 2u 0 2.003u {vdd})
vsample sampler 0 pwl(0 0 12u 0 12.003u {vdd} 32u {vdd} 32.003u 0)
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
tran 10n 1040u 0 1u
meas tran tracked find v(vref) at=31.9u
meas tran held find v(vref) at=1032u
if tracked < 0.45
  echo reference not in its working state at the end of the track
  quit 1
end
let result = vector(2)
let result[0] = tracked
let result[1] = held
wrdata refresh.dat result
.endc
.end
