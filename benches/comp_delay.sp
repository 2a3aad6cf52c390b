* comp delay, kickback and current at the ramp slope of the corner
* tt slope, ss_hot and ff_cold take 1.6 and 5.0 mV/ns through --at slope_mv_ns
.param slope_mv_ns=2.9
.param ctri=2p
.param itri={slope_mv_ns*1e6*ctri}
.param vlo=0.75 vhi=1.05
.param tsq=40n
.param tcross={tsq + 0.1/(slope_mv_ns*1e6)}
.param tloop=3n
.param tturn={tcross + tloop}
.param tend={tturn + (0.3 + tloop*slope_mv_ns*1e6)/(slope_mv_ns*1e6) + 60n}
.param tstop={max(tend, 300n)}

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
vmeas vdd vddc 0
iib vdd ib 2u
ren vdd en 1k
xdut vddc 0 inp tri out ib en comp
cout out 0 20f

* square input through the reference impedance
vsq sq 0 pwl(0 {vlo} {tsq} {vlo} {tsq+0.2n} {vhi} {tturn} {vhi} {tturn+0.2n} {vlo})
rsq sq inp 5k
csq inp 0 100f

* triangle node, with an unloaded copy as the reference for kickback
itri 0 tri pwl(0 0 {tsq} 0 {tsq+0.2n} {itri} {tturn} {itri} {tturn+0.2n} {-itri})
ctri tri 0 {ctri}
iref 0 triref pwl(0 0 {tsq} 0 {tsq+0.2n} {itri} {tturn} {itri} {tturn+0.2n} {-itri})
cref triref 0 {ctri}
.ic v(tri)=0.95 v(triref)=0.95

* decision with INN at the rails, then disabled
vmeas2 vdd vddr 0
iib2 vdd ibr 2u
vinp2 inp2s 0 pwl(0 {vlo} 60n {vlo} 60.2n {vhi} 140n {vhi} 140.2n {vlo} 180n {vlo} 180.2n {vhi})
rinp2 inp2s inp2 5k
cinp2 inp2 0 100f
vinn2 inn2s 0 pwl(0 0 100n 0 100.2n {vdd} 180n {vdd} 180.2n 0)
rinn2 inn2s inn2 1k
ven2 en2 0 pwl(0 0 20n {vdd} 180n {vdd} 180.2n 0)
xrange vddr 0 inp2 inn2 out2 ibr en2 comp
cout2 out2 0 20f

.tran 20p {tstop}
.save v(tri) v(triref) v(inp) v(out) v(vdd) v(out2) i(vmeas) i(vmeas2)

.control
set num_threads=1
run

meas tran vsupply find v(vdd) at=30n
let half = vsupply/2
let diff = v(tri) - v(inp)
let kick = v(tri) - v(triref)

* tri rising through the high level, out falls
meas tran tx1 when diff=0 rise=1 td=45n
let tlate = tx1 - 5n
meas tran to1 when v(out)=$&half fall=1 td=$&tlate
let dfall = (to1 - tx1)*1e9

* tri falling through the low level, out rises
let tnext = tx1 + 4n
meas tran tx2 when diff=0 fall=1 td=$&tnext
let tlate = tx2 - 5n
meas tran to2 when v(out)=$&half rise=1 td=$&tlate
let drise = (to2 - tx2)*1e9

echo "delay_rise_ns = $&drise"
echo "delay_fall_ns = $&dfall"

* an offset delays one edge and advances the other by offset / slope
let tback = tx1 - 10n
meas tran r1 find v(triref) at=$&tback
meas tran r2 find v(triref) at=$&tx1
let slope = (r2 - r1)*1e3/10
let offset = (dfall - drise)/2*slope
echo "slope_mv_ns = $&slope"
echo "offset_mv = $&offset"

* kickback in a window around each event, against the window start
let k = 0
meas tran k0 find kick at=39n
meas tran khi max kick from=39n to=52n
meas tran klo min kick from=39n to=52n
let k = max(k, max(abs(khi - k0), abs(klo - k0)))
let tfrom = tx1 - 3n
let tto = tx1 + 15n
meas tran k0 find kick at=$&tfrom
meas tran khi max kick from=$&tfrom to=$&tto
meas tran klo min kick from=$&tfrom to=$&tto
let k = max(k, max(abs(khi - k0), abs(klo - k0)))
let tfrom = tx2 - 3n
let tto = tx2 + 12n
meas tran k0 find kick at=$&tfrom
meas tran khi max kick from=$&tfrom to=$&tto
meas tran klo min kick from=$&tfrom to=$&tto
let k = max(k, max(abs(khi - k0), abs(klo - k0)))
let kmv = k*1e3
echo "kick_mv = $&kmv"

* running current of the cell alone, the 2 uA into IB excluded
let tfrom = 45n
meas tran iavg avg i(vmeas) from=$&tfrom to=$&tx2
let idd = iavg*1e6
echo "idd_ua = $&idd"

* decision with INN at 0 V and at the supply
meas tran o1 find v(out2) at=59n
meas tran o2 find v(out2) at=99n
meas tran o3 find v(out2) at=139n
meas tran o4 find v(out2) at=179n
let oinn0 = min(o1, o2)
let oinnvdd = max(o3, o4)
echo "out_inn0_v = $&oinn0"
echo "out_innvdd_v = $&oinnvdd"

* disabled
meas tran ooff find v(out2) at=299n
meas tran ioff avg i(vmeas2) from=280n to=300n
let idd_off = ioff*1e6
echo "out_off_v = $&ooff"
echo "idd_off_ua = $&idd_off"
.endc
.end
