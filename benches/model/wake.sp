* Grus-Wake model bench: one wake-up from a settled power-down at code 16

.include $ROOT/cells/grus_wake.spice

vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

vt4 trim4s 0 {vdd}
rt4 trim4s trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Enable at 2 us
ven enr 0 pwl(0 0 2u 0 2.003u {vdd})
ren enr en 1k
cen en 0 50f

.control
set num_threads=1
save v(vref)
tran 10n 16u
wrdata wake.dat v(vref)
.endc
.end
