* Grus-Wake model bench: core, amplifier, mirror and start-up with the string replaced by a source

vsup vdd 0 {vdd}
ren vdd en 1k
xmirror pg va vb vref ibias isense vdd 0 bg_mirror
xcore va vb vref ttop 0 bg_core
xamp vb va pg ibias rel hold en_b vdd 0 bg_amp
xstartup pg isense rel hold en en_b vdd 0 bg_startup
cload vref 0 2p

* String stand-in at its mid-code drop; its current is the output current
vshift ttop tmid 0
vttop tmid 0 {ttop}

.control
set num_threads=1
optran 0 0 0 200n 20u 0
save v(vref) i(vttop)

* Level against temperature at the corner supply, with the string's drop moved by -40, 0 and
* +40 mV for the output source's drain dependence
foreach shift -0.04 0 0.04
  alter vshift dc = $shift
  dc temp -40 125 16.5
  if vecmin(i(vttop)) < 3u
    echo core not in its working state in the temperature sweep at drain shift $shift
    quit 1
  end
  wrdata core_temp_$shift v(vref) i(vttop)
end
alter vshift dc = 0

* Output current against the supply
dc vsup 1.62 1.98 0.18
if vecmin(i(vttop)) < 3u
  echo core not in its working state in the supply sweep
  quit 1
end
wrdata core_supply.dat v(vref) i(vttop)
.endc
.end
