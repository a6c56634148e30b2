* Grus-Wake noise: output noise in continuous operation, and in track mode as sampled onto C_H

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 dc {vdd} ac 1
ren vdd en 1k
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Mid code
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Continuous first (both low), then track mode (both high)
* Each noise run keeps one total a device (the trailing 1), written out for the split by group
vhold hold_s 0 0
rhold hold_s hold_en 1k
rsample hold_s sample 1k

.control
set num_threads=1
set filetype=ascii

* Operating point by a transient from power-up, so the start-up circuit picks the state. The
* linearisation keeps the last step's charge currents, which the trapezoidal rule leaves ringing
* in the PNPs' base current, so the transient runs by Gear to 1 ms and ends on long steps.
option method=gear
optran 0 0 0 1u 1m 0
op
if v(vref) < 0.45
  echo reference not in its working state
  quit 1
end

* Continuous: density at 1 kHz and the total from 10 Hz to 100 kHz
noise v(vref) vsup dec 20 10 100k 1
setplot noise1
let k = 0
while frequency[k] < 999
  let k = k + 1
end
let density_1k = onoise_spectrum[k]
setplot noise2
let total = onoise_total
write noise_continuous.raw all
setplot const
let density_1k_nv = 1e9*noise1.density_1k
let total_uv = 1e6*noise2.total
echo density_1k_nv = $&density_1k_nv
echo total_uv = $&total_uv

* Track mode: the hold capacitor on vref through the closed switches. The held sample carries
* the whole output noise of this state, the switches' kT/C included; the core's 1/f part
* below 1 kHz moves slower than a refresh and is counted in full, which overstates it.
let supply = @vsup[dc]
alter vhold dc = $&supply
op
if v(vref) < 0.45
  echo reference not in its working state in track mode
  quit 1
end
noise v(vref) vsup dec 20 10 10meg 1
setplot noise4
let sampled = onoise_total
write noise_track.raw all
setplot const
let sampled_uv = 1e6*noise4.sampled
echo sampled_uv = $&sampled_uv
.endc
.end
