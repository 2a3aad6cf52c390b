bias positive-feedback loop gain
vsup vsrc 0 {vdd}
rsup vsrc vdd 1
ren vdd en 1k

* the loop is broken at the mirror gate vp, which is forced in AC through 1 F
* so that the operating point stays. x1 then draws Y (1 - T) from its source,
* and x2, whose vn is also held in AC, draws the node admittance Y alone.
x1 vdd 0 en ibm1 ibc1 ibd1 bias
x2 vdd 0 en ibm2 ibc2 ibd2 bias
vt1 t1 0 dc 0 ac 1
ct1 t1 x1.vp 1
vt2 t2 0 dc 0 ac 1
ct2 t2 x2.vp 1
cn2 x2.vn 0 1

* loads as in mult, comp and driver
vim1 ibm1 ibml1 0
vic1 ibc1 ibcl1 0
vid1 ibd1 ibdl1 0
xlm1 ibml1 ibml1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xlc1 ibcl1 ibcl1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xld1 ibdl1 ibdl1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xlm2 ibm2 ibm2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xlc2 ibc2 ibc2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xld2 ibd2 ibd2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1

.nodeset v(x1.vn)=0.6 v(x2.vn)=0.6 v(x1.vp)=1.1 v(x2.vp)=1.1

.control
set num_threads=1
op

* operating point and copy agreement
let iop_ua = i(vim1)*1e6
echo "iop_ua = $&iop_ua"
let copies = vector(3)
let copies[0] = i(vim1)
let copies[1] = i(vic1)
let copies[2] = i(vid1)
let copy_spread_pct = (vecmax(copies) - vecmin(copies))/mean(copies)*100
echo "copy_spread_pct = $&copy_spread_pct"

ac dec 20 1 1g
let t = 1 - i(vt1)/i(vt2)
let mag = abs(t)
let gain_dc = mag[0]
let gain_peak = vecmax(mag)
echo "gain_dc = $&gain_dc"
echo "gain_peak = $&gain_peak"
.endc
.end
