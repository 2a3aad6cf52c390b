* comp delay, kickback and current at the ramp slope of the corner
* tt slope, ss_hot and ff_cold take 1.6 and 5.0 mV/ns through --at slope_mv_ns
.param slope_mv_ns=2.9
.param ctri=2p
.param itri={slope_mv_ns*1e6*ctri}
.param vlo=0.75 vhi=1.05
.param tsq=40n
.param tcross={tsq + 0.1/(slope_mv_ns*1e6)}
* SQ switches a fifth of the approach after the nominal crossing, which leaves room for
* the crossing to come late on a node 12% over its nominal capacitance
.param tloop={max(3n, 0.2*0.1/(slope_mv_ns*1e6))}
.param tturn={tcross + tloop}
.param tend={tturn + 1.5*(0.3 + tloop*slope_mv_ns*1e6)/(slope_mv_ns*1e6) + 60n}
.param tstop={max(tend, 300n)}

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
vmeas vdd vddc 0
iib vdd ib 2u
ren vdd en 1k
xdut vddc 0 inp ramp out ib en comp
cout out 0 20f

* square input through the reference impedance
vsq sq 0 pwl(0 {vlo} {tsq} {vlo} {tsq+0.2n} {vhi} {tturn} {vhi} {tturn+0.2n} {vlo})
rsq sq inp 5k
csq inp 0 100f

* RAMP behind Rz and the MIM, the pin load on TRI, and an unloaded copy as the
* reference for kickback
.param cramp=50f
itri 0 ramp pwl(0 0 {tsq} 0 {tsq+0.2n} {itri} {tturn} {itri} {tturn+0.2n} {-itri})
cramp ramp 0 {cramp}
xinteg ramp tri 0 integ
cload tri 0 130f
iref 0 rampref pwl(0 0 {tsq} 0 {tsq+0.2n} {itri} {tturn} {itri} {tturn+0.2n} {-itri})
crampref rampref 0 {cramp}
xintegref rampref triref 0 integ
cloadref triref 0 130f
.ic v(ramp)=0.95 v(tri)=0.95 v(rampref)=0.95 v(triref)=0.95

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
.save v(sq) v(ramp) v(rampref) v(inp) v(out) v(vdd) v(out2) i(vmeas) i(vmeas2)

.control
set num_threads=1
run

meas tran vsupply find v(vdd) at=30n
let half = vsupply/2
let diff = v(ramp) - v(inp)
let kick = v(ramp) - v(rampref)

* ramp rising through the high level, out falls
meas tran tx1 when diff=0 rise=1 td=45n
* the output edges are searched from SQ's step on, because at slow ramps an offset
* can move them well ahead of the crossing
meas tran to1 when v(out)=$&half fall=1 td=45n
let dfall = (to1 - tx1)*1e9

* ramp falling through the low level, out rises
let tnext = tx1 + 4n
meas tran tx2 when diff=0 fall=1 td=$&tnext
meas tran to2 when v(out)=$&half rise=1 td=$&to1
let drise = (to2 - tx2)*1e9

echo "delay_rise_ns = $&drise"
echo "delay_fall_ns = $&dfall"

* an offset delays one edge and advances the other by offset / slope
let tback = tx1 - 10n
meas tran r1 find v(rampref) at=$&tback
meas tran r2 find v(rampref) at=$&tx1
let slope = (r2 - r1)*1e3/10
let offset = (dfall - drise)/2*slope
echo "slope_mv_ns = $&slope"
echo "offset_mv = $&offset"

* kickback from each crossing until SQ switches, the part that can push RAMP back
* across SQ, against the window start
meas tran tturn when v(sq)=0.9 fall=1
let k = 0
let tfrom = tx1 - 3n
let tto = tturn - 0.1n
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

* SQ's own switch coupled through the pair onto RAMP, 0.3 V from the next threshold
let s = 0
meas tran k0 find kick at=39n
meas tran khi max kick from=39n to=52n
meas tran klo min kick from=39n to=52n
let s = max(s, max(abs(khi - k0), abs(klo - k0)))
let tfrom = tturn - 0.1n
let tto = tturn + 15n
meas tran k0 find kick at=$&tfrom
meas tran khi max kick from=$&tfrom to=$&tto
meas tran klo min kick from=$&tfrom to=$&tto
let s = max(s, max(abs(khi - k0), abs(klo - k0)))
let smv = s*1e3
echo "sq_step_mv = $&smv"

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
