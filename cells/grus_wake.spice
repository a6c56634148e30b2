* grus_wake: top of the 0.6 V reference, leaf cells connected

.subckt grus_wake vdd vss en hold_en sample trim4 trim3 trim2 trim1 trim0 vref
xmirror pg va vb vcore ibias isense vdd vss bg_mirror
xcore va vb vcore ttop vss bg_core
xtrim ttop trim4 trim3 trim2 trim1 trim0 vdd vss bg_trim
xamp vb va pg ibias rel hold en_b vdd vss bg_amp
xstartup pg isense rel hold en en_b vdd vss bg_startup
xhold vcore vref hold_en sample vdd vss bg_hold

* Wire estimates until drawn
cwpg pg vss 60f
cwva va vss 20f
cwvb vb vss 20f
cwvcore vcore vss 30f
cwvref vref vss 30f
.ends grus_wake
