* bg_core alone: vref at the Banba point (va = vb at equal branch currents), ttop at vss

xdut va vb vref ttop 0 bg_core
vttop ttop 0 0

* Fixture: three equal ideal branch currents, 1 uA per volt of vset
vset set 0 5
gva 0 va set 0 1u
gvb 0 vb set 0 1u
gvref 0 vref set 0 1u

.control
set num_threads=1
save v(set) v(va) v(vb) v(vref) v(xdut.e2)

* The working point is the last crossing. Below it the PNPs starve and va - vb is so
* small that solver noise can cross zero.
let branch_ua = 0
dc vset 1 12 0.02
meas dc branch_ua find v(set) when v(va)=v(vb) cross=last
if branch_ua < 1
  echo no working point between 1 and 12 uA
  quit 1
end

alter vset dc = $&branch_ua
op
let vref_v = v(vref)
let dveb_mv = 1000*(v(va) - v(xdut.e2))
echo vref_v = $&vref_v
echo dveb_mv = $&dveb_mv
.endc
.end
