* comp input offset at both square levels
.param vlo=0.75 vhi=1.05
.param span=0.06
.param tramp=2u

* supply
vsup vsup 0 pwl(0 0 20n {vdd})
rsup vsup vdd 1
iib vdd ib 2u
ren vdd en 1k
xdut vdd 0 inp inn out ib en comp
cout out 0 20f

* square level, low for the first pair of ramps and high for the second
vsq sq 0 pwl(0 {vlo} {0.3u + 2*tramp} {vlo} {0.3u + 2*tramp + 1n} {vhi})
rsq sq inp 5k
csq inp 0 100f

* triangle swept slowly through each level, up and down, so the lag of the decision cancels
.param t1={0.2u}
.param t2={t1 + tramp}
.param t3={t2 + tramp}
.param t4={t3 + 0.3u}
.param t5={t4 + tramp}
.param t6={t5 + tramp}
vtri tris 0 pwl(0 {vlo - span} {t1} {vlo - span} {t2} {vlo + span} {t3} {vlo - span}
+ {t3 + 0.1u} {vlo - span} {t3 + 0.101u} {vhi - span} {t4} {vhi - span} {t5} {vhi + span} {t6} {vhi - span})
rtri tris inn 1k
ctri inn 0 100f

.tran 1n {t6 + 50n}
.save v(inp) v(inn) v(out) v(vdd)

.control
set num_threads=1
run

meas tran vsupply find v(vdd) at=100n
let half = vsupply/2

* trip points at the low level
meas tran tup when v(out)=$&half fall=1 td=200n
meas tran vup find v(inn) at=tup
meas tran ref find v(inp) at=tup
meas tran tdown when v(out)=$&half rise=1 td=$&tup
meas tran vdown find v(inn) at=tdown
let offset_lo = ((vup + vdown)/2 - ref)*1e3

* trip points at the high level
meas tran tup when v(out)=$&half fall=1 td=4.6u
meas tran vup find v(inn) at=tup
meas tran ref find v(inp) at=tup
meas tran tdown when v(out)=$&half rise=1 td=$&tup
meas tran vdown find v(inn) at=tdown
let offset_hi = ((vup + vdown)/2 - ref)*1e3

* the mean moves the centre of the triangle, the difference its amplitude
let offset = (offset_lo + offset_hi)/2
let offset_abs = abs(offset)
echo "offset_lo_mv = $&offset_lo"
echo "offset_hi_mv = $&offset_hi"
echo "offset_mv = $&offset"
echo "offset_abs_mv = $&offset_abs"
.endc
.end
