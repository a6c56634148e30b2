* Grus-Wake trim: on-chip 5-step search against the tester comparator, 2 pF load, transistors

.include $ROOT/cells/grus_wake.spice

* Reference under test, 2 pF of ADC buffer and brown-out comparator gates
vsup vdd 0 {vdd}
xdut vdd 0 en hold_en sample trim4 trim3 trim2 trim1 trim0 vref grus_wake
cload vref 0 2p
cen en 0 50f

* Continuous mode, output switches closed
rhold hold_en 0 1k
rsample sample 0 1k

* Tester connection: 20 pF and 1 nA at most (below), removed once the search is done
stester vref tnode tconn 0 tester_relay
.model tester_relay sw vt=0.9 vh=0.1 ron=10 roff=1e12
ctester tnode 0 20p

* Kit's mismatch switch, 1 in a mismatch sample
vmismatch mismatch 0 {MC_MM_SWITCH}

* Controller pins, 10 MHz clock, virgin part (stored code 0), enable raised
* together with start
ven enr 0 pwl(0 0 1u 0 1.003u {vdd})
* The controller's inputs switch in 0.5 ns, under its 1 ns output delay. An output then never
* lands more than a delay before the end of the analog step that carried its input, so d_cosim
* never cuts a step short, and a cut step that ngspice rejects would send the controller back
* in time.
vclk clk 0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
vrst rst_n 0 pwl(0 0 500n 0 500.5n {vdd})
vstart start 0 pwl(0 0 1u 0 1.0005u {vdd})
ain [clk rst_n start] [clk_d rst_d start_d] logic_in
* One threshold for every controller input. With a band between two, an analog step that lands
* inside a 0.5 ns edge gives x, and the controller takes 0 to x and x to 1 as two rising edges.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* Tester comparator at 0.6 V + LSB/2. In a mismatch sample it sees 0 V, because a level within
* microvolts of its threshold at one code of the DC sweep made the event-driven solution
* alternate until the sweep aborted.
btcmp tcmp 0 v = pick(0, v(tnode))
acmp [tcmp] [cmp_d] tester_comparator
.model tester_comparator adc_bridge in_low=0.60125 in_high=0.60125 rise_delay=10n fall_delay=10n

* trim_search in Icarus
atrim [clk_d rst_d start_d cmp_d zero_d zero_d zero_d zero_d zero_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d busy_d done_d] trim_search
.model trim_search d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/trim_search.vvp"]
azero zero_d digital_zero
.model digital_zero d_pulldown

* Controller outputs through pad drivers of 1 kOhm with 2 ns edges
aout [trim4_d trim3_d trim2_d trim1_d trim0_d busy_d done_d]
+ [trim4_out trim3_out trim2_out trim1_out trim0_out busy done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n

* Mismatch samples search by DC steps in the control block with the comparator's rule, as
* drift and dnl do, and only the corners co-simulate the controller, which takes most of CI's
* time. In a mismatch sample the pins follow vcode in place of the controller: codes 0 to 31
* with the tester's current, 32 to 63 the same codes without it.
vcode code 0 0
.func pick(mine, theirs) {v(mismatch) > 0.5 ? mine : theirs}
.func bit(value, weight) {floor(value/weight + 0.01) - 2*floor(value/(2*weight) + 0.01)}
ben en_drive 0 v = pick({vdd}, v(enr))
btconn tconn 0 v = pick({vdd}, {vdd} - v(done))
btester tnode 0 i = pick(v(code) < 31.5 ? 1n : 0, 1n)
bt4 trim4_drive 0 v = pick({vdd}*bit(v(code), 16), v(trim4_out))
bt3 trim3_drive 0 v = pick({vdd}*bit(v(code), 8), v(trim3_out))
bt2 trim2_drive 0 v = pick({vdd}*bit(v(code), 4), v(trim2_out))
bt1 trim1_drive 0 v = pick({vdd}*bit(v(code), 2), v(trim1_out))
bt0 trim0_drive 0 v = pick({vdd}*bit(v(code), 1), v(trim0_out))
ren en_drive en 1k
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k
ctrim4 trim4 0 50f
ctrim3 trim3 0 50f
ctrim2 trim2 0 50f
ctrim1 trim1 0 50f
ctrim0 trim0 0 50f

.control
set num_threads=1

* DC search of a mismatch sample
if @vmismatch[dc] > 0.5
  optran 0 0 0 200n 20u 0
  save v(vref) v(tnode)
  dc vcode 0 63 1
  if vecmin(v(vref)) < 0.45
    echo reference not in its working state during the DC search
    quit 1
  end
  let code = 0
  let bit = 16
  while bit >= 1
    let trial = code + bit
    if v(tnode)[trial] <= 0.60125
      let code = trial
    end
    let bit = bit/2
  end
  let untrimmed_code = 16 + (0.6 - v(vref)[16])/2.5m
  let vref_final = v(vref)[32 + code]
  let error_pct = 100*(vref_final - 0.6)/0.6
  echo code = $&code
  echo untrimmed_code = $&untrimmed_code
  echo vref_v = $&vref_final
  echo error_pct = $&error_pct
  quit 0
end

save v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 20n 125u
let last = length(time) - 1

* search must finish
meas tran t_done when v(done)=0.9 rise=1
if length(t_done) = 0
  echo trim.failed = 1
  quit 1
end
let t_from = t_done + 8u
let t_to = t_done + 10u
if t_to > time[last]
  echo trim search finished too late
  quit 1
end

* code 16 during the first trial, with the tester connected
meas tran vref_code16 avg v(vref) from=40.5u to=40.9u
let untrimmed_code = 16 + (0.6 - vref_code16)/2.5m

* final output with the tester removed
meas tran vref_final avg v(vref) from=$&t_from to=$&t_to
let code = 16*(v(trim4)[last] gt 0.9) + 8*(v(trim3)[last] gt 0.9) + 4*(v(trim2)[last] gt 0.9) + 2*(v(trim1)[last] gt 0.9) + (v(trim0)[last] gt 0.9)
let error_pct = 100*(vref_final - 0.6)/0.6

echo code = $&code
echo untrimmed_code = $&untrimmed_code
echo vref_v = $&vref_final
echo error_pct = $&error_pct
.endc
.end
