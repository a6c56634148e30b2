* Grus-Wake startup: output 20 us after enable, from all nodes at 0 V and from a 0.3 V output, mid code

.include $ROOT/cells/grus_wake.spice

* Supply ramps from 0 V in 1 us, enable rises at 2 us
vsup vdd 0 pwl(0 0 1u {vdd})
ven enr 0 pwl(0 0 2u 0 2.003u {vdd})
ren enr en 1k
cen en 0 50f
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Mid code, trim4 driver follows the supply
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* Precharge of the output to 0.3 V through 1 kOhm until enable, second run only
vprecharge pre 0 0.3
vmode mode 0 0
bprecharge pctl 0 v = v(mode)*(time < 2u ? 1 : 0)
sprecharge pre prer pctl 0 precharge_switch
rprecharge prer vref 1k
.model precharge_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* Kit's mismatch switch, 1 in a mismatch sample
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
set num_threads=1
save v(vref) v(xdut.xstartup.lo) v(en)

* Mismatch samples run from 0 V only, the case their rows judge. The precharged run is
* judged at the corners.
let half_runs = 1 - @vmismatch[dc]
set last_run = $&half_runs

* Engagements: the flag high when enable rises, plus each rising edge while enabled
foreach run 0 1
  if $run <= $last_run
    if $run = 1
      alter vmode dc = 1
    end
    tran 10n 23u uic
    meas tran vout find v(vref) at=22u
    meas tran vpre find v(vref) at=1.99u
    let last = length(time) - 1
    let count = 0
    let was_high = 0
    let was_enabled = 0
    let k = 0
    while k <= last
      let high = v(xdut.xstartup.lo)[k] gt 0.9
      let enabled = v(en)[k] gt 0.9
      if enabled > was_enabled
        let count = count + high
      end
      if enabled
        if high > was_high
          let count = count + 1
        end
      end
      let was_high = high
      let was_enabled = enabled
      let k = k + 1
    end
    if $run = 0
      echo from_zero_v = $&vout
      echo engaged_zero = $&count
    else
      echo precharge_v = $&vpre
      echo from_half_v = $&vout
      echo engaged_half = $&count
    end
  end
end
.endc
.end
